clkgen phase timing with estimated switch loads

.param tclk = {1/1.024meg}

* SUPPLY AND CLOCK
vsupply vdd 0 pwl(0 0 1u {vdd})
vground vss 0 0
vclock clksrc 0 pulse(0 {vdd} 1.5u 1n 1n {tclk/2 - 1n} {tclk})
rclock clksrc clk 50

xclkgen vdd vss clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db phc phs clkgen

* SWITCH GATE LOADS
* Gate charge of int1_sc, int2_sc, summer and comparator at ff_hot, plus 30 fF of routing (10 fF on phc
* and on phs).
xload1 ph1 vss cparasitic c=105f
xload2 ph1b vss cparasitic c=40f
xload3 ph2 vss cparasitic c=125f
xload4 ph2b vss cparasitic c=75f
xload5 ph1d vss cparasitic c=80f
xload6 ph1db vss cparasitic c=90f
xload7 ph2d vss cparasitic c=65f
xload8 ph2db vss cparasitic c=55f
xload9 phc vss cparasitic c=30f
xload10 phs vss cparasitic c=15f ; the comparator's 0.5/1 strobe inverter and 10 fF of routing

.control
set num_threads=1
save vdd clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db phc phs i(vsupply)
tran 0.02n 4u 0 0.2n

meas tran supply find v(vdd) at=2u
let vdd = supply
let half = vdd/2
let low = 0.1*vdd
let high = 0.9*vdd
* Phase 2 of cycle 2 and phase 1 of cycle 3 are timed, each from 20 ns before its clock edge.
let period = 1/1.024meg
let early = 1.5u + 1.5*period - 20n
let late = 1.5u + 2*period - 20n
let start = early
let stop = start + period

* NON-OVERLAP
* Taken at 10% of the supply on the true phases and at 90% on the complements, where their switches start to conduct.
meas tran gap12 trig v(ph1) val=$&low td=$&early fall=1 targ v(ph2) val=$&low td=$&early rise=1
meas tran gap21 trig v(ph2) val=$&low td=$&late fall=1 targ v(ph1) val=$&low td=$&late rise=1
meas tran gapb12 trig v(ph1b) val=$&high td=$&early rise=1 targ v(ph2b) val=$&high td=$&early fall=1
meas tran gapb21 trig v(ph2b) val=$&high td=$&late rise=1 targ v(ph1b) val=$&high td=$&late fall=1
meas tran gapd12 trig v(ph1d) val=$&low td=$&early fall=1 targ v(ph2) val=$&low td=$&early rise=1
meas tran gapd21 trig v(ph2d) val=$&low td=$&late fall=1 targ v(ph1) val=$&low td=$&late rise=1

* DELAYED PHASES
meas tran lag1f trig v(ph1) val=$&half td=$&early fall=1 targ v(ph1d) val=$&half td=$&early fall=1
meas tran lag1r trig v(ph1) val=$&half td=$&late rise=1 targ v(ph1d) val=$&half td=$&late rise=1
meas tran lag2r trig v(ph2) val=$&half td=$&early rise=1 targ v(ph2d) val=$&half td=$&early rise=1
meas tran lead2f trig v(ph2d) val=$&half td=$&late fall=1 targ v(ph2) val=$&half td=$&late fall=1
meas tran window trig v(ph1) val=$&half td=$&early fall=1 targ v(ph2d) val=$&half td=$&early rise=1
meas tran lagc trig v(ph1) val=$&half td=$&early fall=1 targ v(phc) val=$&half td=$&early rise=1

* COMPARATOR CLOCK
* phc closes one gate delay after ph2 rises. phs, the StrongARM's strobe, rises with phc and
* falls one gate delay after ph2d rises, so the reset comes well after the latch gates shut.
meas tran widthc trig v(phc) val=$&half td=$&early rise=1 targ v(phc) val=$&half td=$&early fall=1
meas tran closec trig v(ph2) val=$&half td=$&early rise=1 targ v(phc) val=$&half td=$&early fall=1
meas tran resetc trig v(phc) val=$&half td=$&early fall=1 targ v(phs) val=$&half td=$&early fall=1
meas tran lags trig v(ph1) val=$&half td=$&early fall=1 targ v(phs) val=$&half td=$&early rise=1
meas tran resets trig v(ph2d) val=$&half td=$&early rise=1 targ v(phs) val=$&half td=$&early fall=1
let quiet = late + 40n
meas tran glitchc max v(phc) from=$&late to=$&quiet
meas tran glitchs max v(phs) from=$&late to=$&quiet

* EDGES
let edge = 0
foreach node ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db
  meas tran rise trig v($node) val=$&low td=$&start rise=1 targ v($node) val=$&high td=$&start rise=1
  meas tran fall trig v($node) val=$&high td=$&start fall=1 targ v($node) val=$&low td=$&start fall=1
  if rise > edge
    let edge = rise
  end
  if fall > edge
    let edge = fall
  end
end

* POWER
meas tran current avg i(vsupply) from=$&start to=$&stop

let gap = gap12
foreach other gap21 gapb12 gapb21
  if $other < gap
    let gap = $other
  end
end
let nonoverlap_ns = 1e9*gap
let ph1d_to_ph2_ns = 1e9*gapd12
let ph2d_to_ph1_ns = 1e9*gapd21
let ph1d_fall_lag_ns = 1e9*lag1f
let ph1d_rise_lag_ns = 1e9*lag1r
let ph2d_rise_lag_ns = 1e9*lag2r
let ph2d_fall_lead_ns = 1e9*lead2f
let ph1_to_ph2d_ns = 1e9*window
let phc_lag_ns = 1e9*lagc
let edge_ns = 1e9*edge
let power_uw = -1e6*vdd*current
let phc_width_ns = 1e9*widthc
let phc_close_ns = 1e9*closec
let phc_to_phs_ns = 1e9*resetc
let phs_lag_ns = 1e9*lags
let ph2d_to_phs_ns = 1e9*resets
let phc_glitch_pct = 100*glitchc/vdd
let phs_glitch_pct = 100*glitchs/vdd

* TIMING TABLE
let errors = 0
foreach gapname gap12 gap21 gapb12 gapb21 gapd12 gapd21 lag1r lead2f lagc lags resets
  if $gapname <= 0
    let errors = errors + 1
  end
end
if gap21 < 2n
  let errors = errors + 1
end
if lag1f < 2n
  let errors = errors + 1
end
if lag1f > 5n
  let errors = errors + 1
end
if lag2r < 10n
  let errors = errors + 1
end
if lag2r > 20n
  let errors = errors + 1
end
if resetc < 5n
  let errors = errors + 1
end
if glitchc > low
  let errors = errors + 1
end
if glitchs > low
  let errors = errors + 1
end
if edge > 1n
  let errors = errors + 1
end
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "ph1d_to_ph2_ns = $&ph1d_to_ph2_ns"
echo "ph2d_to_ph1_ns = $&ph2d_to_ph1_ns"
echo "ph1d_fall_lag_ns = $&ph1d_fall_lag_ns"
echo "ph1d_rise_lag_ns = $&ph1d_rise_lag_ns"
echo "ph2d_rise_lag_ns = $&ph2d_rise_lag_ns"
echo "ph2d_fall_lead_ns = $&ph2d_fall_lead_ns"
echo "ph1_to_ph2d_ns = $&ph1_to_ph2d_ns"
echo "phc_lag_ns = $&phc_lag_ns"
echo "edge_ns = $&edge_ns"
echo "power_uw = $&power_uw"
echo "phc_width_ns = $&phc_width_ns"
echo "phc_close_ns = $&phc_close_ns"
echo "phc_to_phs_ns = $&phc_to_phs_ns"
echo "phs_lag_ns = $&phs_lag_ns"
echo "ph2d_to_phs_ns = $&ph2d_to_phs_ns"
echo "phc_glitch_pct = $&phc_glitch_pct"
echo "phs_glitch_pct = $&phs_glitch_pct"
echo "timing_errors = $&errors"

* EDGES AGAINST THE CLOCK
* Each phase edge of one period, timed from clk rising at mid-supply, with its 10-90% time.
* The int1_step bench of the drawn integrator rebuilds the phases from these figures.
foreach node ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
  meas tran riseat trig v(clk) val=$&half td=$&late rise=1 targ v($node) val=$&half td=$&late rise=1
  meas tran fallat trig v(clk) val=$&half td=$&late rise=1 targ v($node) val=$&half td=$&late fall=1
  meas tran risetime trig v($node) val=$&low td=$&late rise=1 targ v($node) val=$&high td=$&late rise=1
  meas tran falltime trig v($node) val=$&high td=$&late fall=1 targ v($node) val=$&low td=$&late fall=1
  let value = 1e9*riseat
  echo "{$node}_rise_at_ns = $&value"
  let value = 1e9*fallat
  echo "{$node}_fall_at_ns = $&value"
  let value = 1e9*risetime
  echo "{$node}_rise_time_ns = $&value"
  let value = 1e9*falltime
  echo "{$node}_fall_time_ns = $&value"
end
.endc

.end
