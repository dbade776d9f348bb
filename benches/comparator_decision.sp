comparator decision time for 1 mV at the summer output

.param tclk = {1/1.024meg}
.param ysum = 38.9m
.param ubig = 400m
.param x1diff = {(ysum - ubig)/12}

* SUPPLIES AND CLOCK
vsupply vdd 0 pwl(0 0 1u {vdd})
vcomparator vddc 0 pwl(0 0 1u {vdd})
vground vss 0 0
vclock clksrc 0 pulse(0 {vdd} 1.5u 1n 1n {tclk/2 - 1n} {tclk})
rclock clksrc clk 50

* COMMON MODE
vmid mid 0 {vdd/2}
rmid mid vcm 5k
xdecouple vcm vss cparasitic c=10p

* INPUTS
* The sign of the difference alternates every cycle and changes in mid phase 2, so every cycle's decision flips d.
* u + 12 x1 + 24 x2 is ysum, about 1.05 mV at the comparator, made of a large u with the same sign and an
* opposing x1. The summer's input switches then differ most between the two sides, which is where the
* comparator's kickback into the summer once reversed 1.5 mV decisions.
vup inp 0 pulse({vdd/2 + ubig/2} {vdd/2 - ubig/2} {1.5u + 0.75*tclk} 1n 1n {tclk - 1n} {2*tclk})
vun inn 0 pulse({vdd/2 - ubig/2} {vdd/2 + ubig/2} {1.5u + 0.75*tclk} 1n 1n {tclk - 1n} {2*tclk})
vx1p x1p 0 pulse({vdd/2 + x1diff/2} {vdd/2 - x1diff/2} {1.5u + 0.75*tclk} 1n 1n {tclk - 1n} {2*tclk})
vx1n x1n 0 pulse({vdd/2 - x1diff/2} {vdd/2 + x1diff/2} {1.5u + 0.75*tclk} 1n 1n {tclk - 1n} {2*tclk})
rx2p mid x2p 1k
rx2n mid x2n 1k

* CIRCUIT
xclkgen vdd vss clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db phc clkgen
xsummer vdd vss inp inn x1p x1n x2p x2n vcm ph1d ph1db ph2d ph2db yp yn summer
xcomparator vddc vss yp yn phc d db comparator
xregister q qb clk d vdd vdd vss sg13g2_dfrbp_1

* LOADS
* The clock generator bench's switch loads less the summer's own gate charge, and routing on phc.
xload1 ph1 vss cparasitic c=105f
xload2 ph1b vss cparasitic c=40f
xload3 ph2 vss cparasitic c=125f
xload4 ph2b vss cparasitic c=75f
xload5 ph1d vss cparasitic c=70f
xload6 ph1db vss cparasitic c=80f
xload7 ph2d vss cparasitic c=47f
xload8 ph2db vss cparasitic c=37f
xload9 phc vss cparasitic c=10f
xdac1 d vss cparasitic c=20f
xdac2 db vss cparasitic c=20f

.control
set num_threads=1
save vdd clk phc yp yn d db q i(vcomparator)
tran 0.02n 6.97u 0 0.5n

meas tran supply find v(vdd) at=1.4u
let half = supply/2
let period = 1/1.024meg
let worst = 0
let valid = 0
let ysmall = 1
let window = 1
let errors = 0

* CYCLES 2 TO 5
* Odd cycles carry a positive difference, even cycles a negative one. A measurement that finds no
* crossing keeps its value from the cycle before, so stale times are counted as errors.
let cycle = 2
while cycle < 6
  let fall = 1.5u + (cycle - 0.5)*period
  let before = fall - 0.1*period
  let after = fall + 0.25*period
  let next = fall + 0.75*period
  meas tran tclock when v(clk)=$&half fall=1 td=$&before
  meas tran tphc when v(phc)=$&half rise=1 td=$&before
  meas tran tclose when v(phc)=$&half fall=1 td=$&tphc
  meas tran ypos find v(yp) at=$&tphc
  meas tran yneg find v(yn) at=$&tphc
  let ydiff = ypos - yneg
  meas tran tdp when v(d)=$&half cross=1 td=$&before
  meas tran tdn when v(db)=$&half cross=1 td=$&before
  meas tran dlate find v(d) at=$&after
  meas tran qlate find v(q) at=$&next
  let positive = cycle - 2*floor(cycle/2)
  if positive > 0
    if dlate < 0.9*supply
      let errors = errors + 1
    end
    if qlate < 0.9*supply
      let errors = errors + 1
    end
    let ymag = ydiff
  else
    if dlate > 0.1*supply
      let errors = errors + 1
    end
    if qlate > 0.1*supply
      let errors = errors + 1
    end
    let ymag = -ydiff
  end
  if tphc < before
    let errors = errors + 1
  end
  if tdp < tphc
    let errors = errors + 1
  end
  if tdn < tphc
    let errors = errors + 1
  end
  let settle = tdp
  if tdn > settle
    let settle = tdn
  end
  if settle - tphc > worst
    let worst = settle - tphc
  end
  if settle - tclock > valid
    let valid = settle - tclock
  end
  if tclose - tphc < window
    let window = tclose - tphc
  end
  if ymag < ysmall
    let ysmall = ymag
  end
  let cycle = cycle + 1
end

* POWER
let stop = before + period
meas tran current avg i(vcomparator) from=$&before to=$&stop

let decision_ns = 1e9*worst
let d_valid_ns = 1e9*valid
let y_in_mv = 1e3*ysmall
let phc_ns = 1e9*window
let comparator_uw = -1e6*supply*current
echo "bit_errors = $&errors"
if errors = 0
  echo "decision_ns = $&decision_ns"
  echo "d_valid_ns = $&d_valid_ns"
  echo "y_in_mv = $&y_in_mv"
  echo "phc_ns = $&phc_ns"
end
echo "comparator_uw = $&comparator_uw"
.endc

.end
