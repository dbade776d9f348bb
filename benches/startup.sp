modulator start-up
.include benches/modulator_env.spice
* The common modes settle within about 6 us of the first clock edge, and the figure reads the
* last 8 of 32 cycles.
.param tstop={tclock + 32*period}

vinp inp_source 0 pwl(0 0 {tramp} {vdd/2})
vinn inn_source 0 pwl(0 0 {tramp} {vdd/2})

* SECOND REFERENCE, SUPPLY ALREADY UP
* Its nodes are held at the zero-current state through the operating point and released
* at time zero, so only the start-up branch can bring it up.
vwarm warm_vdd 0 {vdd}
xwarm warm_vdd 0 0 warm_vbp warm_vbn warm_vcp warm_vcn warm_vcm warm_vcmi bias
.ic v(warm_vbp)={vdd} v(warm_vbn)=0 v(xwarm.core)=0 v(xwarm.cg)=0 v(xwarm.kick)=0

* The core current is read as its drop across xrcore, at node src, which the extraction keeps.
.tran 1n {tstop} 0 7n

.control
set num_threads=1
save v(vdd) v(xdut.ph1) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.xbias.src) v(xwarm.src)
run
wrdata startup.txt v(vdd) v(xdut.ph1) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.xbias.src) v(xwarm.src)
.endc
.end
