.subckt clkgen vdd vss clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db phc

* PHASE 1
xr1na request1b clk stack1 vss sg13_lv_nmos w=1u l=0.13u ; gate_delay nand2 1/1 fo4 0.1 ns at ss_cold
xr1nb stack1 guard vss vss sg13_lv_nmos w=1u l=0.13u
xr1pa request1b clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xr1pb request1b guard vdd vdd sg13_lv_pmos w=1u l=0.13u
xph1n ph1 request1b vss vss sg13_lv_nmos w=2u l=0.13u ; gate_delay inv 2/4 into 0.1p 0.25 / 0.28 ns edges at ss_cold
xph1p ph1 request1b vdd vdd sg13_lv_pmos w=4u l=0.13u
xph1bn ph1b ph1 vss vss sg13_lv_nmos w=1u l=0.13u ; gate_delay inv 1/2 into 0.05p 0.27 / 0.28 ns edges at ss_cold
xph1bp ph1b ph1 vdd vdd sg13_lv_pmos w=2u l=0.13u

* COMPARATOR CLOCK
* phc is high only from ph1 falling to ph2 rising while clk is low, so the comparator is in
* reset long before the summer resets on ph2d. A comparator still evaluating at ph2d was
* driven through its balanced state by the reset and lost its decision.
xphcna phc clk vss vss sg13_lv_nmos w=1u l=0.13u ; gate_delay nor2 1/4 fo4 0.11 ns at ss_cold, one more series PMOS
xphcnb phc ph1 vss vss sg13_lv_nmos w=1u l=0.13u
xphcnc phc ph2 vss vss sg13_lv_nmos w=1u l=0.13u
xphcpa phcstack1 clk vdd vdd sg13_lv_pmos w=4u l=0.13u
xphcpb phcstack2 ph1 phcstack1 vdd sg13_lv_pmos w=4u l=0.13u
xphcpc phc ph2 phcstack2 vdd sg13_lv_pmos w=4u l=0.13u

* PH1D DELAY
* Every delay is an RC ramp into one gate, so internal edges stay sharp and the transient takes few steps.
* The sense inverter is wide and 0.3 um long to cross the slow ramp quickly at ss_cold.
xrs1 ph1 ramp1 vss rppd w=0.5u l=56u ; 29 kOhm into 100 fF, the falling ramp sets the 2 to 5 ns lag
xcs1 ramp1 vss cap_cmim w=8.16u l=8.16u
xs1n sense1 ramp1 vss vss sg13_lv_nmos w=2u l=0.3u ; gate_delay inv 2/4 L0.3 fo1 0.06 / 0.09 ns at ss_cold
xs1p sense1 ramp1 vdd vdd sg13_lv_pmos w=4u l=0.3u
xph1dn ph1d sense1 vss vss sg13_lv_nmos w=2u l=0.13u ; gate_delay inv 2/4 into 0.1p 0.25 / 0.28 ns edges at ss_cold
xph1dp ph1d sense1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xph1dbn ph1db ph1d vss vss sg13_lv_nmos w=2u l=0.13u ; gate_delay inv 2/4 into 0.1p 0.25 / 0.28 ns edges at ss_cold
xph1dbp ph1db ph1d vdd vdd sg13_lv_pmos w=4u l=0.13u

* PHASE 2
* ph2 trails request2 by about 1 ns, so it rises after ph1d falls and falls after ph2d.
* A longer delay here costs simulation time, because an edge close behind its cause shares its small time steps.
xq2na request2 clk vss vss sg13_lv_nmos w=0.5u l=0.13u ; gate_delay nor2 0.5/2 fo4 0.12 ns at ss_cold
xq2nb request2 ph1d vss vss sg13_lv_nmos w=0.5u l=0.13u
xq2pa stack2 clk vdd vdd sg13_lv_pmos w=2u l=0.13u
xq2pb request2 ph1d stack2 vdd sg13_lv_pmos w=2u l=0.13u
xrs2 request2 ramp2 vss rppd w=0.5u l=20u ; 10 kOhm into 100 fF
xcs2 ramp2 vss cap_cmim w=8.16u l=8.16u
xs2n sense2 ramp2 vss vss sg13_lv_nmos w=0.5u l=0.13u ; gate_delay inv 0.5/1 fo4 0.08 ns at ss_cold
xs2p sense2 ramp2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xph2n ph2 sense2 vss vss sg13_lv_nmos w=2u l=0.13u ; gate_delay inv 2/4 into 0.1p 0.25 / 0.28 ns edges at ss_cold
xph2p ph2 sense2 vdd vdd sg13_lv_pmos w=4u l=0.13u
xph2bn ph2b ph2 vss vss sg13_lv_nmos w=2u l=0.13u ; gate_delay inv 2/4 into 0.1p 0.25 / 0.28 ns edges at ss_cold
xph2bp ph2b ph2 vdd vdd sg13_lv_pmos w=4u l=0.13u

* PH2D DELAY
* ph2d falls with request2 at once, ahead of ph2.
xrl2 ph2 ramp2d vss rppd w=0.5u l=150u ; 77 kOhm into 250 fF, crosses the gate threshold 14 ns after ph2
xcl2 ramp2d vss cap_cmim w=12.9u l=12.9u
xd2na request2db request2 stack2d vss sg13_lv_nmos w=2u l=0.13u ; gate_delay nand2 2/2 fo4 0.09 ns at ss_cold
xd2nb stack2d ramp2d vss vss sg13_lv_nmos w=4u l=0.13u ; ramp input doubled for a sharp output at ss_cold
xd2pa request2db request2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xd2pb request2db ramp2d vdd vdd sg13_lv_pmos w=4u l=0.13u
xph2dn ph2d request2db vss vss sg13_lv_nmos w=2u l=0.13u ; gate_delay inv 2/4 into 0.1p 0.25 / 0.28 ns edges at ss_cold
xph2dp ph2d request2db vdd vdd sg13_lv_pmos w=4u l=0.13u
xph2dbn ph2db ph2d vss vss sg13_lv_nmos w=1u l=0.13u ; gate_delay inv 1/2 into 0.05p 0.27 / 0.28 ns edges at ss_cold
xph2dbp ph2db ph2d vdd vdd sg13_lv_pmos w=2u l=0.13u

* PHASE 1 GUARD
* ph1 waits for guard, which trails ph2b, so it rises a few ns after ph2 falls.
xrg ph2b guard vss rppd w=0.5u l=80u ; 41 kOhm into 100 fF
xcg guard vss cap_cmim w=8.16u l=8.16u

* WIRE LOADS
xw1 request1b vss cparasitic c=2f
xw2 sense1 vss cparasitic c=2f
xw3 request2 vss cparasitic c=2f
xw4 sense2 vss cparasitic c=2f
xw5 request2db vss cparasitic c=2f

.ends clkgen
