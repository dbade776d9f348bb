modulator power-down and wake-up
.include benches/modulator_env.spice
* The modulator starts, runs 16 cycles, sleeps 16 cycles with the clock running and wakes for
* 32. pd changes away from the clock edges, because the host drives it at any time.
.param tsleep={tclock + 16.3*period} twake={tsleep + 16.4*period}
.param tstop={twake + 32*period}

vinp inp_source 0 pwl(0 0 {tramp} {vdd/2})
vinn inn_source 0 pwl(0 0 {tramp} {vdd/2})

* MODE PINS
vchop chop 0 pwl(0 0 {tramp} {vdd})
vpd pd 0 pwl(0 0 {tsleep} 0 {tsleep + 1n} {vdd} {twake} {vdd} {twake + 1n} 0)
vrst rst 0 0

.tran 1n {tstop} 0 16n

.control
set num_threads=1
set probes = ( v(vdd) i(vdd) v(pd) v(xdut.ph1) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.xbias.src) )
save $probes
run
wrdata power_down.txt $probes
.endc
.end
