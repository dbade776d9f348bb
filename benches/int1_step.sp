int1 step: +FS input with the bit at -FS, a 2 FS step at ph2d

* TOLERANCES
* Tighter than the project default, because the figure resolves 0.1% of a 0.2 V step.
.options reltol=1e-4 vntol=1e-6 abstol=1e-12

* TIMING
* The clock runs from the start of the supply ramp. Through the warm-up the references sit at
* mid-supply, so the DAC switches from cycle 3 on without moving x1 from zero. Meanwhile Cs1
* pulls the virtual grounds to vcmi by about a seventh of the error a cycle, and the warm-up is
* long because the error also pumps vcmi. The references open to 0.6 V in cycle 36 while the
* DAC rests. Cycle 39 (bit high, zero input) takes x1 to -FS/6, and cycle 40 (bit low, +FS)
* moves the Cs1 bottom plates by 2 FS at ph2d and x1 to +FS/6.
.param period = {1/1.024meg}
.param tramp = 2u
.param tclock = 0.25u
.param tdac = {tclock + 3.25*period}
.param topen = {tclock + 36.25*period}
.param tstep = {tclock + 40*period}
.param tstop = {tstep + 1.5*period + 30n}

* SUPPLY
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
vground vss 0 0

* REFERENCE PINS
vrefp refpsrc 0 pwl(0 0 {tramp} {vdd/2} {topen} {vdd/2} {topen + 1n} {vdd/2 + 0.3})
vrefn refnsrc 0 pwl(0 0 {tramp} {vdd/2} {topen} {vdd/2} {topen + 1n} {vdd/2 - 0.3})
rrefp refpsrc refp 50
rrefn refnsrc refn 50
crefp refp 0 10n
crefn refn 0 10n

* CLOCK
vclock clksrc 0 pulse(0 {vdd} {tclock} 1n 1n {period/2 - 1n} {period})
rclock clksrc clk 50

* INPUT PINS
* The input steps to +FS in the middle of phase 2 of cycle 39.
vinp inpsrc 0 pwl(0 0 {tramp} {vdd/2} {tstep - period/4} {vdd/2} {tstep - period/4 + 1n} {vdd/2 + 0.3})
vinn innsrc 0 pwl(0 0 {tramp} {vdd/2} {tstep - period/4} {vdd/2} {tstep - period/4 + 1n} {vdd/2 - 0.3})
rinp inpsrc inp 1k
rinn innsrc inn 1k

* BIT
* The bit and its complement change in the middle of phase 1, where the DAC ignores them. Both
* are low during the ramp and while the references settle, which leaves the Cs1 bottom plates
* floating in phase 2 and x1 at zero by symmetry.
vbit bitsrc 0 pwl(0 0 {tstep - 0.75*period} 0 {tstep - 0.75*period + 1n} {vdd} {tstep + period/4} {vdd} {tstep + period/4 + 1n} 0)
vbitb bitbsrc 0 pwl(0 0 {tdac} 0 {tdac + 1n} {vdd} {topen} {vdd} {topen + 1n} 0 {tstep + period/4} 0 {tstep + period/4 + 1n} {vdd})
rbit bitsrc d 50
rbitb bitbsrc db 50

* CIRCUIT
xbias vdd vss vss vbp vbn vcp vcn vcm vcmi bias
xclkgen vdd vss clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db phc phs clkgen
.include cells/int1.spice
.include cells/int2.spice
xint1 vdd vss inp inn refp refn d db vbp vbn vcp vcn vcm vcmi ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db x1p x1n int1
xint2 vdd vss x1p x1n vbp vbn vcp vcn vcm vcmi ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vss vdd x2p x2n int2
xsummer vdd vss inp inn x1p x1n x2p x2n vcm ph1d ph1db ph2d ph2db yp yn summer

.tran 0.1n {tstop} {tstep - period/4} 2n

.control
set num_threads=1

* OUTPUT STACK OF OTA1
* An extracted int1 has its devices renumbered, so the post script finds the stack devices in
* this run's netlist by their terminal nets and writes the columns to save.
shell python3 $ROOT/benches/int1_step_post.py --probes cells.spice int1_stack.ctl int1_stack.json
source int1_stack.ctl

save $columns
run
wrdata int1_step.txt $columns
.endc
.end
