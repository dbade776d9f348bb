.subckt comparator vdd vss yp yn phc phs d db

* EVALUATION CLOCK
* The StrongARM runs on phs, which falls with ph2d, long after phc has shut the latch gates
* below, so its reset needs no delay of its own. Two fast inverters buffer it for the tail.
xdelay1n phsb phs vss vss sg13_lv_nmos w=0.5u l=0.13u ; gate_delay inv 0.5/1 fo4 0.08 ns at ss_cold
xdelay1p phsb phs vdd vdd sg13_lv_pmos w=1u l=0.13u
xdelay2n phcd phsb vss vss sg13_lv_nmos w=1u l=0.13u ; gate_delay inv 1/2 fo4, drives the tail and the reset gates
xdelay2p phcd phsb vdd vdd sg13_lv_pmos w=2u l=0.13u

* STRONGARM
xtail tail phcd vss vss sg13_lv_nmos w=8u l=0.13u ; as wide as the pair, so it takes little of the 0.54 V at ss_cold
xinp p1 yp tail vss sg13_lv_nmos w=8u l=0.13u ; ss_cold Vgs 0.54 V is gm/ID 20 at 3.65 uA/um, 30 uA per side at the start
xinn p2 yn tail vss sg13_lv_nmos w=8u l=0.13u
xlatnp outm outp p1 vss sg13_lv_nmos w=1u l=0.13u ; gate_delay inv 1/2 fo4 0.08 ns, regenerates in about 0.1 ns
xlatnn outp outm p2 vss sg13_lv_nmos w=1u l=0.13u
xlatpp outm outp vdd vdd sg13_lv_pmos w=1u l=0.13u
xlatpn outp outm vdd vdd sg13_lv_pmos w=1u l=0.13u

* INPUT HOLD
* Within a decision the summer's bottom plates float behind input switches whose resistance
* depends on the level, so each summing node looks like about 140 fF rather than 1 pF and part
* of the pair's kick turns differential. These capacitors halve the kick (25 mV at ss_cold) and
* leave at most 0.25 mV of it differential in either mix, at a cost of 14 % of the summed signal.
* Nothing here is driven from phcd. A balance capacitor on phcd lifted both nodes 67 mV about
* 0.3 ns ahead of the pair's own pull, which reversed decisions where u opposed the sum.
xholdp1 yp vss cap_cmim w=4.08u l=4.08u ; six units of the summer's 25 fF, so the signal cost stays the same fraction at every corner
xholdp2 yp vss cap_cmim w=4.08u l=4.08u
xholdp3 yp vss cap_cmim w=4.08u l=4.08u
xholdp4 yp vss cap_cmim w=4.08u l=4.08u
xholdp5 yp vss cap_cmim w=4.08u l=4.08u
xholdp6 yp vss cap_cmim w=4.08u l=4.08u
xholdn1 yn vss cap_cmim w=4.08u l=4.08u
xholdn2 yn vss cap_cmim w=4.08u l=4.08u
xholdn3 yn vss cap_cmim w=4.08u l=4.08u
xholdn4 yn vss cap_cmim w=4.08u l=4.08u
xholdn5 yn vss cap_cmim w=4.08u l=4.08u
xholdn6 yn vss cap_cmim w=4.08u l=4.08u

* RESET
xrstop outm phcd vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrston outp phcd vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrstip p1 phcd vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrstin p2 phcd vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* OUTPUT BUFFERS
* Buffer both outputs before the latch. A latch input loads its StrongARM output with a gate
* capacitance that depends on the stored bit, which skewed 1 mV decisions toward the last bit.
xbm1n bm outm vss vss sg13_lv_nmos w=0.5u l=0.13u ; gate_delay inv 0.5/1 fo4 0.08 ns at ss_cold
xbm1p bm outm vdd vdd sg13_lv_pmos w=1u l=0.13u
xbp1n bp outp vss vss sg13_lv_nmos w=0.5u l=0.13u
xbp1p bp outp vdd vdd sg13_lv_pmos w=1u l=0.13u

* LATCH GATES
* The latch inputs pass a decision only while phc is high. At reset the output that had
* stayed high dips while the internal nodes precharge, and an open gate let that dip flip
* the latch. phc shuts the gates at ph2, some 14 ns before phs starts the reset.
xbm2na sb bm sm vss sg13_lv_nmos w=1u l=0.13u ; gate_delay nand2 1/1, series pair twice the inverter width
xbm2nb sm phc vss vss sg13_lv_nmos w=1u l=0.13u
xbm2pa sb bm vdd vdd sg13_lv_pmos w=1u l=0.13u
xbm2pb sb phc vdd vdd sg13_lv_pmos w=1u l=0.13u
xbp2na rb bp sp vss sg13_lv_nmos w=1u l=0.13u
xbp2nb sp phc vss vss sg13_lv_nmos w=1u l=0.13u
xbp2pa rb bp vdd vdd sg13_lv_pmos w=1u l=0.13u
xbp2pb rb phc vdd vdd sg13_lv_pmos w=1u l=0.13u

* SR LATCH
* Both gates sit high while phc is low, so the NAND latch holds the last bit.
xsdna latch sb sd vss sg13_lv_nmos w=1u l=0.13u ; gate_delay nand2 1/1 fo4 0.1 ns
xsdnb sd latchb vss vss sg13_lv_nmos w=1u l=0.13u
xsdpa latch sb vdd vdd sg13_lv_pmos w=1u l=0.13u
xsdpb latch latchb vdd vdd sg13_lv_pmos w=1u l=0.13u
xrdna latchb rb rd vss sg13_lv_nmos w=1u l=0.13u
xrdnb rd latch vss vss sg13_lv_nmos w=1u l=0.13u
xrdpa latchb rb vdd vdd sg13_lv_pmos w=1u l=0.13u
xrdpb latchb latch vdd vdd sg13_lv_pmos w=1u l=0.13u

* OUTPUT DRIVERS
* The DAC drivers switch on ph2d and kick d through their gate capacitance. Driving d and db
* from inverters keeps that kick off the latch nodes, where it once reversed a decision.
xdrvdn d latchb vss vss sg13_lv_nmos w=2u l=0.13u ; gate_delay inv 2/4 into 30 fF, 0.1 ns at ss_cold
xdrvdp d latchb vdd vdd sg13_lv_pmos w=4u l=0.13u
xdrvbn db latch vss vss sg13_lv_nmos w=2u l=0.13u
xdrvbp db latch vdd vdd sg13_lv_pmos w=4u l=0.13u

* WIRE LOADS
xwop outp vss cparasitic c=2f
xwom outm vss cparasitic c=2f
xwp1 p1 vss cparasitic c=1f
xwp2 p2 vss cparasitic c=1f
xwl latch vss cparasitic c=1f
xwlb latchb vss cparasitic c=1f

.ends comparator
