* TOLERANCES
* Tighter than the project default, because the figure resolves 0.1% of a 0.2 V step.
.options reltol=1e-4 vntol=1e-6 abstol=1e-12

* TIMING
* The same cycles as int1_step.sp: references open in cycle 36, the 2 FS step at ph2d of cycle 40.
.param tramp = 2u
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

* INPUT PINS
vinp inpsrc 0 pwl(0 0 {tramp} {vdd/2} {tstep - period/4} {vdd/2} {tstep - period/4 + 1n} {vdd/2 + 0.3})
vinn innsrc 0 pwl(0 0 {tramp} {vdd/2} {tstep - period/4} {vdd/2} {tstep - period/4 + 1n} {vdd/2 - 0.3})
rinp inpsrc inp 1k
rinn innsrc inn 1k

* BIT
vbit bitsrc 0 pwl(0 0 {tstep - 0.75*period} 0 {tstep - 0.75*period + 1n} {vdd} {tstep + period/4} {vdd} {tstep + period/4 + 1n} 0)
vbitb bitbsrc 0 pwl(0 0 {tdac} 0 {tdac + 1n} {vdd} {topen} {vdd} {topen + 1n} 0 {tstep + period/4} 0 {tstep + period/4 + 1n} {vdd})
rbit bitsrc d 50
rbitb bitbsrc db 50

* CIRCUIT
xbias vdd vss vss vbp vbn vcp vcn vcm vcmi bias
xint1 vdd vss inp inn refp refn d db vbp vbn vcp vcn vcm vcmi ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db x1p x1n int1

* NEXT STAGE
* Ideal switches on the phases of int2_sc and the summer. Integrator 2's virtual grounds are a
* copy of vcmi, so that the Cs2 dump lands in no node that int1 shares.
.model nextswitch sw vt={vdd/2} vh=0.05 ron=1k roff=1t
evg2 vg2 0 vcmi 0 1

* CS2 OF INTEGRATOR 2
ccs2p top2p bot2p {cs2}
ccs2n top2n bot2n {cs2}
sbot2pin x1p bot2p ph1d 0 nextswitch
sbot2nin x1n bot2n ph1d 0 nextswitch
sbot2pcm bot2p vcm ph2d 0 nextswitch
sbot2ncm bot2n vcm ph2d 0 nextswitch
stop2pcm top2p vcmi ph1 0 nextswitch
stop2ncm top2n vcmi ph1 0 nextswitch
stop2pvg top2p vg2 ph2 0 nextswitch
stop2nvg top2n vg2 ph2 0 nextswitch
cwbot2p bot2p 0 {wire_bot2}
cwbot2n bot2n 0 {wire_bot2}
cwtop2p top2p 0 {wire_top2}
cwtop2n top2n 0 {wire_top2}

* C1 OF THE SUMMER
* C0 and C2 hang on the top node with their bottom plates on held levels during phase 1.
cc1p yp b1p {c1}
cc1n yn b1n {c1}
crestp yp 0 {c0 + c2 + wire_top}
crestn yn 0 {c0 + c2 + wire_top}
sb1pin x1p b1p ph1d 0 nextswitch
sb1nin x1n b1n ph1d 0 nextswitch
sb1pcm b1p vcm ph2d 0 nextswitch
sb1ncm b1n vcm ph2d 0 nextswitch
sypcm yp vcm ph2d 0 nextswitch
syncm yn vcm ph2d 0 nextswitch
cwb1p b1p 0 {wire_b1}
cwb1n b1n 0 {wire_b1}

.tran 0.1n {tstop} {tstep - period/4} 2n

.control
set num_threads=1
source int1_stack.ctl
save $columns
run
wrdata int1_step.txt $columns
.endc
