modulator incremental readings
.param first=-0.5 second=0.5 readings=2
.include benches/modulator_env.spice
* The modulator wakes from power-down with the host's first request: rst is held for the 32
* cycles of the wake count from pd falling, and each reading runs 256 cycles from rst falling.
* Between two readings rst is high for two periods while the input steps.
.param edge0={tclock + 0.5n}
.param twake={edge0 + 4.3*period}
.param release1={edge0 + 37*period}
.param reset2={release1 + 256*period} release2={reset2 + 2*period}
.param tstop={release1 + readings*256*period + (readings - 1)*2*period + 2*period}

vinp inp_source 0 pwl(0 0 {tramp} {vdd/2 + 0.3*first} {reset2 + period/2} {vdd/2 + 0.3*first} {reset2 + period/2 + 10n} {vdd/2 + 0.3*second})
vinn inn_source 0 pwl(0 0 {tramp} {vdd/2 - 0.3*first} {reset2 + period/2} {vdd/2 - 0.3*first} {reset2 + period/2 + 10n} {vdd/2 - 0.3*second})

* MODE PINS
vchop chop 0 pwl(0 0 {tramp} {vdd})
vpd pd 0 pwl(0 0 {tramp} {vdd} {twake} {vdd} {twake + 1n} 0)
vrst rst 0 pwl(0 0 {tramp} {vdd} {release1} {vdd} {release1 + 0.2n} 0 {reset2} 0 {reset2 + 0.2n} {vdd} {release2} {vdd} {release2 + 0.2n} 0)

.tran 1n {tstop} 0 16n

.control
set num_threads=1
set probes = ( v(clk) v(q) v(d) v(rst) v(pd) v(xdut.ph1) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) )
save $probes
run
wrdata incremental.txt $probes
.endc
.end
