comparator decision time for 1 mV at the summer output

.param tclk = {1/1.024meg}
.param ysum = 38.9m
.param ubig1 = 400m
.param x1diff1 = {(ysum - ubig1)/12}
.param ubig2 = -422m
.param x1diff2 = 32.3m
.param x2diff2 = {(ysum - ubig2 - 12*x1diff2)/24}

* SUPPLIES AND CLOCK
vsupply vdd 0 pwl(0 0 1u {vdd})
vcomparator1 vddc1 0 pwl(0 0 1u {vdd})
vcomparator2 vddc2 0 pwl(0 0 1u {vdd})
vground vss 0 0
vclock clksrc 0 pulse(0 {vdd} 1.5u 1n 1n {tclk/2 - 1n} {tclk})
rclock1 clksrc clk1 50
rclock2 clksrc clk2 50

* COMMON MODE
vmid mid 0 {vdd/2}
rmid mid vcm 5k
xdecouple vcm vss cparasitic c=10p

* INPUTS
* u + 12 x1 + 24 x2 is ysum, about 1 mV at the comparator, in two mixes that each reversed small
* decisions at ss_cold through the comparator's kickback into the summer. Each mix has a copy of
* the circuit of its own. Copy 1 takes a 400 mV u with the same sign and an opposing x1, and
* every cycle flips d. Copy 2 takes the sine run's u of -422 mV against x1 and x2, and its sign
* changes every second cycle, so that each sign follows a bit of each sign. Signs change in mid
* phase 2.
vup1 inp1 0 pulse({vdd/2 + ubig1/2} {vdd/2 - ubig1/2} {1.5u + 0.75*tclk} 1n 1n {tclk - 1n} {2*tclk})
vun1 inn1 0 pulse({vdd/2 - ubig1/2} {vdd/2 + ubig1/2} {1.5u + 0.75*tclk} 1n 1n {tclk - 1n} {2*tclk})
vx1p1 x1p1 0 pulse({vdd/2 + x1diff1/2} {vdd/2 - x1diff1/2} {1.5u + 0.75*tclk} 1n 1n {tclk - 1n} {2*tclk})
vx1n1 x1n1 0 pulse({vdd/2 - x1diff1/2} {vdd/2 + x1diff1/2} {1.5u + 0.75*tclk} 1n 1n {tclk - 1n} {2*tclk})
rx2p1 mid x2p1 1k
rx2n1 mid x2n1 1k

vup2 inp2 0 pulse({vdd/2 + ubig2/2} {vdd/2 - ubig2/2} {1.5u + 0.75*tclk} 1n 1n {2*tclk - 1n} {4*tclk})
vun2 inn2 0 pulse({vdd/2 - ubig2/2} {vdd/2 + ubig2/2} {1.5u + 0.75*tclk} 1n 1n {2*tclk - 1n} {4*tclk})
vx1p2 x1p2 0 pulse({vdd/2 + x1diff2/2} {vdd/2 - x1diff2/2} {1.5u + 0.75*tclk} 1n 1n {2*tclk - 1n} {4*tclk})
vx1n2 x1n2 0 pulse({vdd/2 - x1diff2/2} {vdd/2 + x1diff2/2} {1.5u + 0.75*tclk} 1n 1n {2*tclk - 1n} {4*tclk})
vx2p2 x2source2 0 pulse({vdd/2 + x2diff2/2} {vdd/2 - x2diff2/2} {1.5u + 0.75*tclk} 1n 1n {2*tclk - 1n} {4*tclk})
vx2n2 x2nsource2 0 pulse({vdd/2 - x2diff2/2} {vdd/2 + x2diff2/2} {1.5u + 0.75*tclk} 1n 1n {2*tclk - 1n} {4*tclk})
rx2p2 x2source2 x2p2 1k
rx2n2 x2nsource2 x2n2 1k

* CIRCUIT
xclkgen1 vdd vss clk1 ph1_1 ph1b_1 ph1d_1 ph1db_1 ph2_1 ph2b_1 ph2d_1 ph2db_1 phc1 phs1 clkgen
xsummer1 vdd vss inp1 inn1 x1p1 x1n1 x2p1 x2n1 vcm ph1d_1 ph1db_1 ph2d_1 ph2db_1 yp1 yn1 summer
xcomparator1 vddc1 vss yp1 yn1 phc1 phs1 d1 db1 comparator
xregister1 q1 qb1 clk1 d1 vdd vdd vss sg13g2_dfrbp_1

xclkgen2 vdd vss clk2 ph1_2 ph1b_2 ph1d_2 ph1db_2 ph2_2 ph2b_2 ph2d_2 ph2db_2 phc2 phs2 clkgen
xsummer2 vdd vss inp2 inn2 x1p2 x1n2 x2p2 x2n2 vcm ph1d_2 ph1db_2 ph2d_2 ph2db_2 yp2 yn2 summer
xcomparator2 vddc2 vss yp2 yn2 phc2 phs2 d2 db2 comparator
xregister2 q2 qb2 clk2 d2 vdd vdd vss sg13g2_dfrbp_1

* LOADS
* The clock generator bench's switch loads less the summer's own gate charge, and routing on phc
* and phs.
xload1_1 ph1_1 vss cparasitic c=105f
xload2_1 ph1b_1 vss cparasitic c=40f
xload3_1 ph2_1 vss cparasitic c=125f
xload4_1 ph2b_1 vss cparasitic c=75f
xload5_1 ph1d_1 vss cparasitic c=70f
xload6_1 ph1db_1 vss cparasitic c=80f
xload7_1 ph2d_1 vss cparasitic c=47f
xload8_1 ph2db_1 vss cparasitic c=37f
xload9_1 phc1 vss cparasitic c=10f
xload10_1 phs1 vss cparasitic c=10f
xdac1_1 d1 vss cparasitic c=20f
xdac2_1 db1 vss cparasitic c=20f

xload1_2 ph1_2 vss cparasitic c=105f
xload2_2 ph1b_2 vss cparasitic c=40f
xload3_2 ph2_2 vss cparasitic c=125f
xload4_2 ph2b_2 vss cparasitic c=75f
xload5_2 ph1d_2 vss cparasitic c=70f
xload6_2 ph1db_2 vss cparasitic c=80f
xload7_2 ph2d_2 vss cparasitic c=47f
xload8_2 ph2db_2 vss cparasitic c=37f
xload9_2 phc2 vss cparasitic c=10f
xload10_2 phs2 vss cparasitic c=10f
xdac1_2 d2 vss cparasitic c=20f
xdac2_2 db2 vss cparasitic c=20f

.control
set num_threads=1
save vdd clk1 clk2 phc1 yp1 yn1 d1 db1 q1 phc2 yp2 yn2 d2 db2 q2 i(vcomparator1)
tran 0.02n 8.92u 0 0.5n

meas tran supply find v(vdd) at=1.4u
let half = supply/2
let period = 1/1.024meg
let worst = 0
let valid = 0
let ysmall = 1
let window = 1
let errors = 0

* CYCLES 2 TO 7 OF EACH COPY
* A measurement that finds no crossing keeps its value from the cycle before, so stale times are
* counted as errors.
foreach copy 1 2
  let pattern = 2*$copy
  let cycle = 2
  while cycle < 8
    let fall = 1.5u + (cycle - 0.5)*period
    let before = fall - 0.1*period
    let after = fall + 0.25*period
    let next = fall + 0.75*period
    meas tran tclock when v(clk$copy)=$&half fall=1 td=$&before
    meas tran tphc when v(phc$copy)=$&half rise=1 td=$&before
    meas tran tclose when v(phc$copy)=$&half fall=1 td=$&tphc
    meas tran ypos find v(yp$copy) at=$&tphc
    meas tran yneg find v(yn$copy) at=$&tphc
    let ydiff = ypos - yneg
    meas tran tdp when v(d$copy)=$&half cross=1 td=$&before
    meas tran tdn when v(db$copy)=$&half cross=1 td=$&before
    meas tran dlate find v(d$copy) at=$&after
    meas tran qlate find v(q$copy) at=$&next
    let phase = cycle - 1.25 - pattern*floor((cycle - 1.25)/pattern)
    if phase >= pattern/2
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

* Timing only where the bit changes, because d and db cross nowhere else.
    let lastphase = cycle - 2.25 - pattern*floor((cycle - 2.25)/pattern)
    let flip = 0
    if phase >= pattern/2
      if lastphase < pattern/2
        let flip = 1
      end
    else
      if lastphase >= pattern/2
        let flip = 1
      end
    end
    if flip > 0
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
    end
    if tclose - tphc < window
      let window = tclose - tphc
    end
    if ymag < ysmall
      let ysmall = ymag
    end
    let cycle = cycle + 1
  end
end

* POWER
* Copy 1 flips d every cycle.
let start = 1.5u + 5.4*period
let stop = start + period
meas tran current avg i(vcomparator1) from=$&start to=$&stop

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
