
* TIMING
* x1 sits at vcm through the warm-up, so x2 stays at zero by symmetry while the common-mode
* feedback settles. It steps to +0.4 V in the middle of phase 2 of the cycle before the step,
* Cs2 samples it in phase 1, and ph2d of the step cycle moves x2 by k2 x1 = 0.1 V.
.param period = {1/1.024meg}
.param tramp = 2u
.param tclock = 0.25u
.param tstep = {tclock + 24*period}
.param tstop = {tstep + 1.5*period + 30n}
.param xstep = 0.4

* SUPPLY
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
vground vss 0 0

* CLOCK
vclock clksrc 0 pulse(0 {vdd} {tclock} 1n 1n {period/2 - 1n} {period})
rclock clksrc clk 50

* FIRST INTEGRATOR OUTPUT
* Bench sources through 1 kOhm stand in for ota1's output, which the modulator's benches
* judge in its own place.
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
xint2 vdd vss x1p x1n vbp vbn vcp vcn vcm vcmi ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vss vdd x2p x2n int2
xsummer vdd vss inp inn x1p x1n x2p x2n vcm ph1d ph1db ph2d ph2db yp yn summer

.tran 0.1n {tstop} {tstep - period/4} 2n
