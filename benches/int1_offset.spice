* TOLERANCES
* Tighter than the project default, because the figure rests on a drift of some 30 uV a cycle.
.options reltol=1e-4 vntol=1e-6 abstol=1e-12

* SUPPLY
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
vground vss 0 0

* REFERENCE PINS
vrefp refp_source 0 pwl(0 0 {tramp} {vdd/2 + 0.3})
vrefn refn_source 0 pwl(0 0 {tramp} {vdd/2 - 0.3})
rrefp refp_source refp 50
rrefn refn_source refn 50
crefp refp refp_source 10n
crefn refn refn_source 10n

* CLOCK
vclock clk_source 0 pulse(0 {vdd} {tclock} 1n 1n {period/2 - 1n} {period})
rclock clk_source clk 50

* INPUT PINS
vinp inp_source 0 pwl(0 0 {tramp} {vdd/2})
vinn inn_source 0 pwl(0 0 {tramp} {vdd/2})
rinp inp_source inp 1k
rinn inn_source inn 1k

* BIT
rbit bit_source d 50
rbitb bitb_source db 50

* CIRCUIT
.include cells/int2.spice
xbias vdd vss vss vbp vbn vcp vcn vcm vcmi bias
xclkgen vdd vss clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db phc phs clkgen
xint1 vdd vss inp inn refp refn d db vbp vbn vcp vcn vcm vcmi ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db x1p x1n int1
xint2 vdd vss x1p x1n vbp vbn vcp vcn vcm vcmi ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vss vdd x2p x2n int2
xsummer vdd vss inp inn x1p x1n x2p x2n vcm ph1d ph1db ph2d ph2db yp yn summer

.tran 1n {tstop} {tsave} 8n

.control
set num_threads=1
save v(ph1) v(d) v(x1p) v(x1n)
run
wrdata int1_offset.txt v(ph1) v(d) v(x1p) v(x1n)
.endc
