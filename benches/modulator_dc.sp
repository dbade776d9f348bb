modulator DC conversion
.param dcin=0.1
.include benches/modulator_env.spice
.param warmup=8 cycles=256
.param tstop={tclock + (warmup + cycles + 1)*period}

vinp inp_source 0 pwl(0 0 {tramp} {vdd/2 + 0.3*dcin})
vinn inn_source 0 pwl(0 0 {tramp} {vdd/2 - 0.3*dcin})

* The script keeps the last 256 cycles. The step cap of 16 ns only bounds the steps between
* the clock edges, where the integrators hold; the edges themselves are set by the truncation
* error.
.tran 1n {tstop} 0 16n

.control
set num_threads=1
set probes = ( v(clk) v(q) v(d) v(xdut.ph1) v(xdut.ph2) v(xdut.phc) v(xdut.xint1.xsc_dacp) v(xdut.xint1.xsc_dacn) v(xdut.x1p) v(xdut.x1n) v(vdd) i(vdd) )
save $probes
run
wrdata modulator_dc.txt $probes
.endc
.end
