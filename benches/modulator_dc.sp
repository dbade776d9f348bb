modulator DC conversion
.param dcin=0.1
.include benches/modulator_env.spice
.param warmup=32 cycles=256
.param tstart={tclock + warmup*period} tstop={tclock + (warmup + cycles + 1)*period}

vinp inp_source 0 pwl(0 0 {tramp} {vdd/2 + 0.3*dcin})
vinn inn_source 0 pwl(0 0 {tramp} {vdd/2 - 0.3*dcin})

.tran 1n {tstop} {tstart} 10n

.control
set num_threads=1
save v(clk) v(q) v(xdut.ph1) v(xdut.x1p) v(xdut.x1n) v(vdd) i(vdd)
run

* SUPPLY POWER
let window_start = time[0]
let window_stop = time[length(time) - 1]
let supply_power = -v(vdd)*i(vdd)
meas tran power_avg avg supply_power from=$&window_start to=$&window_stop
let supply_uw = power_avg*1e6
echo "supply_uw = $&supply_uw"

wrdata modulator_dc.txt v(clk) v(q) v(xdut.ph1) v(xdut.x1p) v(xdut.x1n)
.endc
.end
