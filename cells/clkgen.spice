.subckt clkgen vdd vss clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db phc

* INPUT BUFFER
xclkbn clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ; gate_delay inv 0.5/1 fo4 0.08 ns at ss_cold
xclkbp clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xclkin clki clkb vss vss sg13_lv_nmos w=1u l=0.13u ; gate_delay inv 1/2 fo4 0.08 ns at ss_cold
xclkip clki clkb vdd vdd sg13_lv_pmos w=2u l=0.13u

* PHASE 1 ENABLE
* b1 = clk and not f2, where f2 is ph2 delayed, so ph1 waits a few ns after ph2 falls
xb1na b1 clkb vss vss sg13_lv_nmos w=1u l=0.13u ; gate_delay nor2 1/4 fo4 0.11 ns at ss_cold
xb1nb b1 f2 vss vss sg13_lv_nmos w=1u l=0.13u
xb1pa b1s clkb vdd vdd sg13_lv_pmos w=4u l=0.13u
xb1pb b1 f2 b1s vdd sg13_lv_pmos w=4u l=0.13u

* PH1 SHORT DELAY
xs1an s1a b1 vss vss sg13_lv_nmos w=0.5u l=2u ; gate_delay inv L2 fo1 0.76 + 1.87 ns a pair at tt
xs1ap s1a b1 vdd vdd sg13_lv_pmos w=1u l=2u
xs1bn s1 s1a vss vss sg13_lv_nmos w=0.5u l=2u
xs1bp s1 s1a vdd vdd sg13_lv_pmos w=1u l=2u

* PH1 LONG DELAY
xl1an l1a b1 vss vss sg13_lv_nmos w=0.5u l=4u ; gate_delay inv L4 fo1 2.7 + 7.2 ns a pair at tt
xl1ap l1a b1 vdd vdd sg13_lv_pmos w=1u l=4u
xl1bn l1b l1a vss vss sg13_lv_nmos w=0.5u l=4u
xl1bp l1b l1a vdd vdd sg13_lv_pmos w=1u l=4u
xl1cn l1c l1b vss vss sg13_lv_nmos w=0.5u l=2u ; gate_delay inv L2 pair 2.6 ns, trims the lag to 13 ns
xl1cp l1c l1b vdd vdd sg13_lv_pmos w=1u l=2u
xl1dn l1 l1c vss vss sg13_lv_nmos w=0.5u l=2u
xl1dp l1 l1c vdd vdd sg13_lv_pmos w=1u l=2u

* PH1D GATE
* ph1d rises with the long delay and falls with the short one
xnd1na nd1 s1 nd1s vss sg13_lv_nmos w=1u l=0.13u ; gate_delay nand2 1/1 fo4 0.1 ns at ss_cold
xnd1nb nd1s l1 vss vss sg13_lv_nmos w=1u l=0.13u
xnd1pa nd1 s1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnd1pb nd1 l1 vdd vdd sg13_lv_pmos w=1u l=0.13u

* PHASE 2 ENABLE
xb2na b2 clki vss vss sg13_lv_nmos w=1u l=0.13u ; gate_delay nor2 1/4 fo4 0.11 ns at ss_cold
xb2nb b2 ph1d vss vss sg13_lv_nmos w=1u l=0.13u
xb2pa b2s clki vdd vdd sg13_lv_pmos w=4u l=0.13u
xb2pb b2 ph1d b2s vdd sg13_lv_pmos w=4u l=0.13u

* PH2 SHORT DELAY
xs2an s2a b2 vss vss sg13_lv_nmos w=0.5u l=2u ; gate_delay inv L2 fo1 0.76 + 1.87 ns a pair at tt
xs2ap s2a b2 vdd vdd sg13_lv_pmos w=1u l=2u
xs2bn s2 s2a vss vss sg13_lv_nmos w=0.5u l=2u
xs2bp s2 s2a vdd vdd sg13_lv_pmos w=1u l=2u

* PH2 LONG DELAY
xl2an l2a s2 vss vss sg13_lv_nmos w=0.5u l=4u ; gate_delay inv L4 fo1 2.7 + 7.2 ns a pair at tt
xl2ap l2a s2 vdd vdd sg13_lv_pmos w=1u l=4u
xl2bn l2b l2a vss vss sg13_lv_nmos w=0.5u l=4u
xl2bp l2b l2a vdd vdd sg13_lv_pmos w=1u l=4u
xl2cn l2c l2b vss vss sg13_lv_nmos w=0.5u l=2u ; gate_delay inv L2 pair 2.6 ns, trims the lag to 13 ns
xl2cp l2c l2b vdd vdd sg13_lv_pmos w=1u l=2u
xl2dn l2 l2c vss vss sg13_lv_nmos w=0.5u l=2u
xl2dp l2 l2c vdd vdd sg13_lv_pmos w=1u l=2u

* PH2D GATE
* ph2d falls with b2, ahead of ph2, which waits for the short delay
xnd2na nd2 b2 nd2s vss sg13_lv_nmos w=1u l=0.13u ; gate_delay nand2 1/1 fo4 0.1 ns at ss_cold
xnd2nb nd2s l2 vss vss sg13_lv_nmos w=1u l=0.13u
xnd2pa nd2 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnd2pb nd2 l2 vdd vdd sg13_lv_pmos w=1u l=0.13u

* PHASE 2 TO PHASE 1 GUARD
xf2an f2a ph2 vss vss sg13_lv_nmos w=0.5u l=2u ; gate_delay inv L2 fo1 0.76 + 1.87 ns a pair at tt
xf2ap f2a ph2 vdd vdd sg13_lv_pmos w=1u l=2u
xf2bn f2 f2a vss vss sg13_lv_nmos w=0.5u l=2u
xf2bp f2 f2a vdd vdd sg13_lv_pmos w=1u l=2u

* PH1 DRIVERS
xp1an p1a b1 vss vss sg13_lv_nmos w=1u l=0.13u ; gate_delay inv 1/2 fo4 0.08 ns at ss_cold
xp1ap p1a b1 vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xp1bn p1b p1a vss vss sg13_lv_nmos w=0.5u l=0.13u ; gate_delay inv 0.5/1 fo4 0.08 ns, one stage of skew
xp1bp p1b p1a vdd vdd sg13_lv_pmos w=1.25u l=0.13u
xph1n ph1 p1a vss vss sg13_lv_nmos w=2u l=0.13u ; gate_delay inv 2/4 into 0.3p 0.7 / 0.81 ns edges at ss_cold
xph1p ph1 p1a vdd vdd sg13_lv_pmos w=5u l=0.13u
xph1bn ph1b p1b vss vss sg13_lv_nmos w=2u l=0.13u
xph1bp ph1b p1b vdd vdd sg13_lv_pmos w=5u l=0.13u

* PH1D DRIVERS
xq1an q1a nd1 vss vss sg13_lv_nmos w=1u l=0.13u ; gate_delay inv 1/2 fo4 0.08 ns at ss_cold
xq1ap q1a nd1 vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xq1bn q1b q1a vss vss sg13_lv_nmos w=0.5u l=0.13u
xq1bp q1b q1a vdd vdd sg13_lv_pmos w=1.25u l=0.13u
xph1dn ph1d q1b vss vss sg13_lv_nmos w=4u l=0.13u ; gate_delay inv 4/10 into 1p 1.07 / 1.09 ns edges at ss_cold
xph1dp ph1d q1b vdd vdd sg13_lv_pmos w=10u l=0.13u
xph1dbn ph1db q1a vss vss sg13_lv_nmos w=4u l=0.13u
xph1dbp ph1db q1a vdd vdd sg13_lv_pmos w=10u l=0.13u

* PH2 DRIVERS
xp2an p2a s2 vss vss sg13_lv_nmos w=1u l=0.13u ; gate_delay inv 1/2 fo4 0.08 ns at ss_cold
xp2ap p2a s2 vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xp2bn p2b p2a vss vss sg13_lv_nmos w=0.5u l=0.13u
xp2bp p2b p2a vdd vdd sg13_lv_pmos w=1.25u l=0.13u
xph2n ph2 p2a vss vss sg13_lv_nmos w=2u l=0.13u ; gate_delay inv 2/4 into 0.3p 0.7 / 0.81 ns edges at ss_cold
xph2p ph2 p2a vdd vdd sg13_lv_pmos w=5u l=0.13u
xph2bn ph2b p2b vss vss sg13_lv_nmos w=2u l=0.13u
xph2bp ph2b p2b vdd vdd sg13_lv_pmos w=5u l=0.13u

* PH2D DRIVERS
xq2an q2a nd2 vss vss sg13_lv_nmos w=1u l=0.13u ; gate_delay inv 1/2 fo4 0.08 ns at ss_cold
xq2ap q2a nd2 vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xq2bn q2b q2a vss vss sg13_lv_nmos w=0.5u l=0.13u
xq2bp q2b q2a vdd vdd sg13_lv_pmos w=1.25u l=0.13u
xph2dn ph2d q2b vss vss sg13_lv_nmos w=4u l=0.13u ; gate_delay inv 4/10 into 1p 1.07 / 1.09 ns edges at ss_cold
xph2dp ph2d q2b vdd vdd sg13_lv_pmos w=10u l=0.13u
xph2dbn ph2db q2a vss vss sg13_lv_nmos w=4u l=0.13u
xph2dbp ph2db q2a vdd vdd sg13_lv_pmos w=10u l=0.13u

* COMPARATOR CLOCK
xphcn phc ph1 vss vss sg13_lv_nmos w=1u l=0.13u ; gate_delay inv 1/2 fo4 0.08 ns at ss_cold
xphcp phc ph1 vdd vdd sg13_lv_pmos w=2.5u l=0.13u

* WIRE LOADS
xw1 b1 vss cparasitic c=3f
xw2 s1 vss cparasitic c=2f
xw3 l1 vss cparasitic c=2f
xw4 nd1 vss cparasitic c=3f
xw5 b2 vss cparasitic c=3f
xw6 s2 vss cparasitic c=2f
xw7 l2 vss cparasitic c=2f
xw8 nd2 vss cparasitic c=3f
xw9 f2 vss cparasitic c=2f

.ends clkgen
