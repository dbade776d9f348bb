.subckt clkgen vdd vss clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db phc phs

* Every phase edge costs the whole-modulator run a burst of small time steps, so the edges
* switch in few groups: ph1d rises right behind ph1, ph2 about 0.4 ns behind ph1d, and ph2d
* falls right ahead of ph2. The drivers are sized for edges near 0.5 ns at tt and under 1 ns
* at ss_cold, because sharper gate edges on the switches cost more time points as well.

* PHASE 1
xr1na request1b clk stack1 vss sg13_lv_nmos w=1u l=0.13u ; gate_delay nand2 1/1 fo4 0.1 ns at ss_cold
xr1nb stack1 guard vss vss sg13_lv_nmos w=1u l=0.13u
xr1pa request1b clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xr1pb request1b guard vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; only holds request1b while clk is high and guard low
xph1n ph1 request1b vss vss sg13_lv_nmos w=1u l=0.13u ; gate_delay inv 1/2 into 0.05p, 0.7 / 0.8 ns edges into 115 fF at ss_cold
xph1p ph1 request1b vdd vdd sg13_lv_pmos w=2u l=0.13u
xph1bn ph1b ph1 vss vss sg13_lv_nmos w=0.5u l=0.13u ; gate_delay inv 0.5/1, 0.6 ns edges into 40 fF at ss_cold
xph1bp ph1b ph1 vdd vdd sg13_lv_pmos w=1u l=0.13u

* PH1D DELAY
* ramp1 falls through the resistor and is recharged at once as ph1 rises.
xrs1 ph1 ramp1 vss rppd w=0.5u l=38u ; 20 kOhm into 100 fF, ph1d 3.0 to 4.6 ns behind ph1 over the corners and crossings
xcs1 ramp1 vss cap_cmim w=8.16u l=8.16u
xset1 ramp1 request1b vdd vdd sg13_lv_pmos w=1u l=0.13u ; ph1d rises 0.2 to 0.6 ns behind ph1
xs1n late1 ramp1 vss vss sg13_lv_nmos w=4u l=0.3u ; NMOS-heavy and long, so its threshold rises with Vtn at ss_cold where the RC is slow
xs1p late1 ramp1 vdd vdd sg13_lv_pmos w=1u l=0.3u
xph1dn ph1d late1 vss vss sg13_lv_nmos w=1u l=0.13u ; gate_delay inv 1/2 into 0.05p, 0.5 / 0.6 ns edges into 80 fF at ss_cold
xph1dp ph1d late1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xph1dbn ph1db ph1d vss vss sg13_lv_nmos w=1u l=0.13u ; gate_delay inv 1/2 into 0.05p, 0.6 ns edges into 90 fF at ss_cold
xph1dbp ph1db ph1d vdd vdd sg13_lv_pmos w=2u l=0.13u

* COMPARATOR CLOCKS
* phc opens the comparator's latch gates from ph1 falling to ph2 rising while clk is low, so d
* is held from ph2 on. phs strobes the StrongARM over the same start and keeps it evaluating
* until ph2d rises: its reset then falls on the edge where the summer resets, so the reset's
* kick lands on summing nodes tied to vcm, and the reset's time steps are shared with the
* ph2d burst rather than spent in a group of their own.
xphcna phc clk vss vss sg13_lv_nmos w=0.5u l=0.13u ; gate_delay nor2 0.5/2 fo4 0.12 ns at ss_cold, one more series PMOS
xphcnb phc ph1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xphcnc phc ph2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xphcpa phcstack1 clk vdd vdd sg13_lv_pmos w=2u l=0.13u
xphcpb phcstack2 ph1 phcstack1 vdd sg13_lv_pmos w=2u l=0.13u
xphcpc phc ph2 phcstack2 vdd sg13_lv_pmos w=2u l=0.13u
xphsna phs clk vss vss sg13_lv_nmos w=0.5u l=0.13u ; gate_delay nor2 0.5/2 fo4 0.12 ns at ss_cold, as phc
xphsnb phs ph1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xphsnc phs ph2d vss vss sg13_lv_nmos w=0.5u l=0.13u
xphspa phsstack1 clk vdd vdd sg13_lv_pmos w=2u l=0.13u
xphspb phsstack2 ph1 phsstack1 vdd sg13_lv_pmos w=2u l=0.13u
xphspc phs ph2d phsstack2 vdd sg13_lv_pmos w=2u l=0.13u

* PHASE 2
xq2na request2 clk vss vss sg13_lv_nmos w=0.5u l=0.13u
xq2nb request2 ph1d vss vss sg13_lv_nmos w=1u l=0.13u ; low threshold on ph1d, so ph2 starts once ph1d is nearly off
xq2pa stack2 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xq2pb request2 ph1d stack2 vdd sg13_lv_pmos w=0.5u l=0.13u
xph2bn ph2b request2 vss vss sg13_lv_nmos w=1u l=0.13u ; gate_delay inv 1/2 into 0.05p, 0.5 ns edges into 85 fF at ss_cold
xph2bp ph2b request2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xph2n ph2 ph2b vss vss sg13_lv_nmos w=1u l=0.13u ; gate_delay inv 1/2 into 0.05p, 0.8 / 0.9 ns edges into 125 fF at ss_cold
xph2p ph2 ph2b vdd vdd sg13_lv_pmos w=2u l=0.13u

* PH2D DELAY
* ramp2 falls through the resistor as ph2b falls and is refilled at once as ph2 falls, so the
* sense chain switches back inside the clock edge and not later in phase 1. The slow ramp lets
* the simulator's time step grow to a few ns before the sense inverter turns over; on 2 fF of
* wire late2 then crossed most of its swing inside one step, and the chain behind it (late2b,
* ph2d and the DAC drivers) could not be solved from there ("timestep too small"). The MIM
* capacitor on late2 holds its edge long enough for the step to shrink first.
xrs2 ph2b ramp2 vss rppd w=0.5u l=79u ; 41 kOhm into 250 fF, with the late2 capacitor centred in the 10 to 20 ns window between slow-cold and fast-hot crossings
xcs2 ramp2 vss cap_cmim w=12.9u l=12.9u
xreset2 ramp2 ph2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xs2n late2 ramp2 vss vss sg13_lv_nmos w=4u l=0.3u ; as the ph1d sense, ph2d 13.5 to 15.5 ns after ph2 over the corners
xs2p late2 ramp2 vdd vdd sg13_lv_pmos w=1u l=0.3u
xcl2 late2 vss cap_cmim w=3.65u l=3.65u ; 20 fF, so late2 turns over across several time steps rather than in one
xs3n late2b late2 vss vss sg13_lv_nmos w=0.5u l=0.13u ; gate_delay inv 0.5/1 fo4 0.08 ns at ss_cold
xs3p late2b late2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xd2na ph2d clk vss vss sg13_lv_nmos w=2u l=0.13u ; clk input twice as wide, so ph2d falls ahead of ph2
xd2nb ph2d late2b vss vss sg13_lv_nmos w=1u l=0.13u ; 0.8 / 0.3 ns edges into 65 fF at ss_cold
xd2pa stack2d clk vdd vdd sg13_lv_pmos w=2u l=0.13u
xd2pb ph2d late2b stack2d vdd sg13_lv_pmos w=2u l=0.13u
xph2dbn ph2db ph2d vss vss sg13_lv_nmos w=0.5u l=0.13u ; gate_delay inv 0.5/1, 0.6 / 0.8 ns edges into 55 fF at ss_cold
xph2dbp ph2db ph2d vdd vdd sg13_lv_pmos w=1u l=0.13u

* PHASE 1 GUARD
* ph1 waits for guard, which trails ph2b, so it rises a few ns after ph2 falls.
xrg ph2b guard vss rppd w=0.5u l=90u ; 47 kOhm into 100 fF
xcg guard vss cap_cmim w=8.16u l=8.16u

* WIRE LOADS
xw1 request1b vss cparasitic c=2f
xw2 late1 vss cparasitic c=2f
xw3 request2 vss cparasitic c=2f
xw4 late2 vss cparasitic c=2f
xw5 late2b vss cparasitic c=2f

.ends clkgen
