int2 reset from a driven-apart output
.include cells/int2.spice

* TIMING
* x1 steps to +0.4 V in phase 2 before tstep, so three cycles of integration leave x2 at
* +0.3 V. rst is high for the period from the clock edge at treset. x1 stays up through the
* reset, so Cs2 dumps its charge into the shorted integrator in the reset's own phase 2.
.param period = {1/1.024meg}
.param tramp = 2u
.param tclock = 0.25u
.param tstep = {tclock + 24*period}
.param treset = {tstep + 3*period}
.param trelease = {treset + period}
.param tstop = {trelease + period/2 + 30n}
.param xstep = 0.4

* SUPPLY
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
vground vss 0 0

* CLOCK AND RESET
vclock clksrc 0 pulse(0 {vdd} {tclock} 1n 1n {period/2 - 1n} {period})
rclock clksrc clk 50
vreset rstsrc 0 pwl(0 0 {treset} 0 {treset + 1n} {vdd} {trelease} {vdd} {trelease + 1n} 0)
vresetb rstbsrc 0 pwl(0 0 {tramp} {vdd} {treset} {vdd} {treset + 1n} 0 {trelease} 0 {trelease + 1n} {vdd})
rreset rstsrc rst 50
rresetb rstbsrc rstb 50

* FIRST INTEGRATOR OUTPUT
vx1p x1psrc 0 pwl(0 0 {tramp} {vdd/2} {tstep - period/4} {vdd/2} {tstep - period/4 + 1n} {vdd/2 + xstep/2})
vx1n x1nsrc 0 pwl(0 0 {tramp} {vdd/2} {tstep - period/4} {vdd/2} {tstep - period/4 + 1n} {vdd/2 - xstep/2})
rx1p x1psrc x1p 1k
rx1n x1nsrc x1n 1k
vinput insrc 0 pwl(0 0 {tramp} {vdd/2})
rinp insrc inp 1k
rinn insrc inn 1k

* CIRCUIT
xbias vdd vss vss vbp vbn vcp vcn vcm vcmi bias
xclkgen vdd vss clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db phc phs clkgen
xint2 vdd vss x1p x1n vbp vbn vcp vcn vcm vcmi ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db rst rstb x2p x2n int2
xsummer vdd vss inp inn x1p x1n x2p x2n vcm ph1d ph1db ph2d ph2db yp yn summer

.tran 0.1n {tstop} {tstep - period/4} 2n

.control
set num_threads=1
save v(x2p) v(x2n) v(xint2.vgp) v(xint2.vgn) v(vcm) v(vcmi)
run
* The control section cannot read .param, so the instants are rebuilt here.
let period = 1/1.024e6
let treset = 0.25e-6 + 27*period
let trelease = treset + period
let early = treset - 2e-9
let late = trelease - 2e-9
let sample = trelease + period/2 - 5e-9
let output = v(x2p) - v(x2n)
let ground = v(xint2.vgp) - v(xint2.vgn)
let output_cm = (v(x2p) + v(x2n))/2 - v(vcm)
let ground_cm = (v(xint2.vgp) + v(xint2.vgn))/2 - v(vcmi)

* BEFORE AND AT THE END OF THE RESET
meas tran before find output at=$&early >> measures.log
meas tran before_output_cm find output_cm at=$&early >> measures.log
meas tran before_ground_cm find ground_cm at=$&early >> measures.log
meas tran after find output at=$&late >> measures.log
meas tran after_ground find ground at=$&late >> measures.log
meas tran after_output_cm find output_cm at=$&late >> measures.log
meas tran after_ground_cm find ground_cm at=$&late >> measures.log

* LAST ENTRY INTO 1 MV
* Both differences must stay inside 1 mV from their last entry to the end of the reset.
let output_size = abs(output)
let ground_size = abs(ground)
meas tran output_first when output_size=1e-3 cross=1 from=$&treset to=$&late >> measures.log
meas tran output_entry when output_size=1e-3 cross=last from=$&treset to=$&late >> measures.log
meas tran ground_entry when ground_size=1e-3 cross=last from=$&treset to=$&late >> measures.log

* FIRST SAMPLE AFTER THE RELEASE
* Taken 5 ns before the clock falls, ahead of ph1 falling.
meas tran residual find output at=$&sample >> measures.log

let discharge_ns = (output_first - treset)*1e9
let output_settle_ns = (output_entry - treset)*1e9
let ground_settle_ns = (ground_entry - treset)*1e9
let start_mv = before*1000
let reset_output_mv = abs(after)*1000
let reset_ground_mv = abs(after_ground)*1000
let output_cm_shift_mv = abs(after_output_cm - before_output_cm)*1000
let ground_cm_shift_mv = abs(after_ground_cm - before_ground_cm)*1000
let residual_uv = residual*1e6
echo "start_mv = $&start_mv"
echo "reset_output_mv = $&reset_output_mv"
echo "reset_ground_mv = $&reset_ground_mv"
echo "discharge_ns = $&discharge_ns"
echo "output_settle_ns = $&output_settle_ns"
echo "ground_settle_ns = $&ground_settle_ns"
echo "output_cm_shift_mv = $&output_cm_shift_mv"
echo "ground_cm_shift_mv = $&ground_cm_shift_mv"
echo "residual_uv = $&residual_uv"
.endc
.end
