bias start-up alone
.param tramp=10u twake=3u tstop=25u

* SUPPLY RAMP FROM ZERO
vramp ramp_vdd 0 pwl(0 0 {tramp} {vdd})
xramp ramp_vdd 0 0 ramp_vbp ramp_vbn ramp_vcp ramp_vcn ramp_vcm ramp_vcmi bias

* SUPPLY UP, RELEASED FROM THE ZERO-CURRENT STATE
* The nodes are held at zero current through the operating point and released at time zero,
* so only the start-up branch can bring the reference up.
vwarm warm_vdd 0 {vdd}
xwarm warm_vdd 0 0 warm_vbp warm_vbn warm_vcp warm_vcn warm_vcm warm_vcmi bias
.ic v(warm_vbp)={vdd} v(warm_vbn)=0 v(xwarm.core)=0 v(xwarm.cg)=0 v(xwarm.kick)=0

* SUPPLY UP, PD FALLING
vwake wake_vdd 0 {vdd}
vpd wake_pd 0 pwl(0 {vdd} {twake} {vdd} {twake + 1n} 0)
xwake wake_vdd 0 wake_pd wake_vbp wake_vbn wake_vcp wake_vcn wake_vcm wake_vcmi bias

* OTA LOADS
* Gate capacitance of ota1 and ota2 on each line, two thirds of W L Cox in saturation, and
* about 1 pF of switch and wiring load on the common modes.
.subckt otaload vdd vbp vbn vcp vcn vcm vcmi
cvbp vbp vdd 39p
cvbn vbn 0 33p
cvcp vcp vdd 1.4p
cvcn vcn 0 2.2p
cvcm vcm 0 1p
cvcmi vcmi 0 1p
.ends otaload
xrampload ramp_vdd ramp_vbp ramp_vbn ramp_vcp ramp_vcn ramp_vcm ramp_vcmi otaload
xwarmload warm_vdd warm_vbp warm_vbn warm_vcp warm_vcn warm_vcm warm_vcmi otaload
xwakeload wake_vdd wake_vbp wake_vbn wake_vcp wake_vcn wake_vcm wake_vcmi otaload

.tran 1n {tstop} 0 20n

.control
set num_threads=1
save v(ramp_vdd) v(xramp.src) v(xwarm.src) v(xwake.src) v(wake_vcm) i(vwake)
run
wrdata bias_startup.txt v(ramp_vdd) v(xramp.src) v(xwarm.src) v(xwake.src) v(wake_vcm) i(vwake)
.endc
.end
