.subckt summer vdd vss inp inn x1p x1n x2p x2n vcm ph1d ph1db ph2d ph2db yp yn

* INPUT TRACKING
* Switch width scales with the array it drives, so C0, C1 and C2 track with about the same time constant.
xt0pn inp ph1d b0p vss sg13_lv_nmos w=0.15u l=0.13u ; minimum width, C0 is one unit
xt0pp inp ph1db b0p vdd sg13_lv_pmos w=0.15u l=0.13u
xt0nn inn ph1d b0n vss sg13_lv_nmos w=0.15u l=0.13u
xt0np inn ph1db b0n vdd sg13_lv_pmos w=0.15u l=0.13u
xt1pn x1p ph1d b1p vss sg13_lv_nmos w=1u l=0.13u ; ss_cold Vgs 0.54 V is gm/ID 20 at 3.65 uA/um, 1u/1u is 150 kOhm, tau 45 ns on C1
xt1pp x1p ph1db b1p vdd sg13_lv_pmos w=1u l=0.13u
xt1nn x1n ph1d b1n vss sg13_lv_nmos w=1u l=0.13u
xt1np x1n ph1db b1n vdd sg13_lv_pmos w=1u l=0.13u
xt2pn x2p ph1d b2p vss sg13_lv_nmos w=2u l=0.13u ; twice C1 switch for twice the capacitance
xt2pp x2p ph1db b2p vdd sg13_lv_pmos w=2u l=0.13u
xt2nn x2n ph1d b2n vss sg13_lv_nmos w=2u l=0.13u
xt2np x2n ph1db b2n vdd sg13_lv_pmos w=2u l=0.13u

* RESET TO VCM
xr0pn b0p ph2d vcm vss sg13_lv_nmos w=0.15u l=0.13u
xr0pp b0p ph2db vcm vdd sg13_lv_pmos w=0.15u l=0.13u
xr0nn b0n ph2d vcm vss sg13_lv_nmos w=0.15u l=0.13u
xr0np b0n ph2db vcm vdd sg13_lv_pmos w=0.15u l=0.13u
xr1pn b1p ph2d vcm vss sg13_lv_nmos w=1u l=0.13u
xr1pp b1p ph2db vcm vdd sg13_lv_pmos w=1u l=0.13u
xr1nn b1n ph2d vcm vss sg13_lv_nmos w=1u l=0.13u
xr1np b1n ph2db vcm vdd sg13_lv_pmos w=1u l=0.13u
xr2pn b2p ph2d vcm vss sg13_lv_nmos w=2u l=0.13u
xr2pp b2p ph2db vcm vdd sg13_lv_pmos w=2u l=0.13u
xr2nn b2n ph2d vcm vss sg13_lv_nmos w=2u l=0.13u
xr2np b2n ph2db vcm vdd sg13_lv_pmos w=2u l=0.13u
xrypn yp ph2d vcm vss sg13_lv_nmos w=3u l=0.13u ; tau 52 ns at ss_cold on the 0.93 pF top node and the comparator's 150 fF, so no trace of the last y is left
xrypp yp ph2db vcm vdd sg13_lv_pmos w=3u l=0.13u
xrynn yn ph2d vcm vss sg13_lv_nmos w=3u l=0.13u
xrynp yn ph2db vcm vdd sg13_lv_pmos w=3u l=0.13u

* POSITIVE ARRAY
xc0p yp b0p cap_cmim w=4.08u l=4.08u ; unit of 25 fF
xc1p1 yp b1p cap_cmim w=4.08u l=4.08u
xc1p2 yp b1p cap_cmim w=4.08u l=4.08u
xc1p3 yp b1p cap_cmim w=4.08u l=4.08u
xc1p4 yp b1p cap_cmim w=4.08u l=4.08u
xc1p5 yp b1p cap_cmim w=4.08u l=4.08u
xc1p6 yp b1p cap_cmim w=4.08u l=4.08u
xc1p7 yp b1p cap_cmim w=4.08u l=4.08u
xc1p8 yp b1p cap_cmim w=4.08u l=4.08u
xc1p9 yp b1p cap_cmim w=4.08u l=4.08u
xc1p10 yp b1p cap_cmim w=4.08u l=4.08u
xc1p11 yp b1p cap_cmim w=4.08u l=4.08u
xc1p12 yp b1p cap_cmim w=4.08u l=4.08u
xc2p1 yp b2p cap_cmim w=4.08u l=4.08u
xc2p2 yp b2p cap_cmim w=4.08u l=4.08u
xc2p3 yp b2p cap_cmim w=4.08u l=4.08u
xc2p4 yp b2p cap_cmim w=4.08u l=4.08u
xc2p5 yp b2p cap_cmim w=4.08u l=4.08u
xc2p6 yp b2p cap_cmim w=4.08u l=4.08u
xc2p7 yp b2p cap_cmim w=4.08u l=4.08u
xc2p8 yp b2p cap_cmim w=4.08u l=4.08u
xc2p9 yp b2p cap_cmim w=4.08u l=4.08u
xc2p10 yp b2p cap_cmim w=4.08u l=4.08u
xc2p11 yp b2p cap_cmim w=4.08u l=4.08u
xc2p12 yp b2p cap_cmim w=4.08u l=4.08u
xc2p13 yp b2p cap_cmim w=4.08u l=4.08u
xc2p14 yp b2p cap_cmim w=4.08u l=4.08u
xc2p15 yp b2p cap_cmim w=4.08u l=4.08u
xc2p16 yp b2p cap_cmim w=4.08u l=4.08u
xc2p17 yp b2p cap_cmim w=4.08u l=4.08u
xc2p18 yp b2p cap_cmim w=4.08u l=4.08u
xc2p19 yp b2p cap_cmim w=4.08u l=4.08u
xc2p20 yp b2p cap_cmim w=4.08u l=4.08u
xc2p21 yp b2p cap_cmim w=4.08u l=4.08u
xc2p22 yp b2p cap_cmim w=4.08u l=4.08u
xc2p23 yp b2p cap_cmim w=4.08u l=4.08u
xc2p24 yp b2p cap_cmim w=4.08u l=4.08u

* NEGATIVE ARRAY
xc0n yn b0n cap_cmim w=4.08u l=4.08u ; unit of 25 fF
xc1n1 yn b1n cap_cmim w=4.08u l=4.08u
xc1n2 yn b1n cap_cmim w=4.08u l=4.08u
xc1n3 yn b1n cap_cmim w=4.08u l=4.08u
xc1n4 yn b1n cap_cmim w=4.08u l=4.08u
xc1n5 yn b1n cap_cmim w=4.08u l=4.08u
xc1n6 yn b1n cap_cmim w=4.08u l=4.08u
xc1n7 yn b1n cap_cmim w=4.08u l=4.08u
xc1n8 yn b1n cap_cmim w=4.08u l=4.08u
xc1n9 yn b1n cap_cmim w=4.08u l=4.08u
xc1n10 yn b1n cap_cmim w=4.08u l=4.08u
xc1n11 yn b1n cap_cmim w=4.08u l=4.08u
xc1n12 yn b1n cap_cmim w=4.08u l=4.08u
xc2n1 yn b2n cap_cmim w=4.08u l=4.08u
xc2n2 yn b2n cap_cmim w=4.08u l=4.08u
xc2n3 yn b2n cap_cmim w=4.08u l=4.08u
xc2n4 yn b2n cap_cmim w=4.08u l=4.08u
xc2n5 yn b2n cap_cmim w=4.08u l=4.08u
xc2n6 yn b2n cap_cmim w=4.08u l=4.08u
xc2n7 yn b2n cap_cmim w=4.08u l=4.08u
xc2n8 yn b2n cap_cmim w=4.08u l=4.08u
xc2n9 yn b2n cap_cmim w=4.08u l=4.08u
xc2n10 yn b2n cap_cmim w=4.08u l=4.08u
xc2n11 yn b2n cap_cmim w=4.08u l=4.08u
xc2n12 yn b2n cap_cmim w=4.08u l=4.08u
xc2n13 yn b2n cap_cmim w=4.08u l=4.08u
xc2n14 yn b2n cap_cmim w=4.08u l=4.08u
xc2n15 yn b2n cap_cmim w=4.08u l=4.08u
xc2n16 yn b2n cap_cmim w=4.08u l=4.08u
xc2n17 yn b2n cap_cmim w=4.08u l=4.08u
xc2n18 yn b2n cap_cmim w=4.08u l=4.08u
xc2n19 yn b2n cap_cmim w=4.08u l=4.08u
xc2n20 yn b2n cap_cmim w=4.08u l=4.08u
xc2n21 yn b2n cap_cmim w=4.08u l=4.08u
xc2n22 yn b2n cap_cmim w=4.08u l=4.08u
xc2n23 yn b2n cap_cmim w=4.08u l=4.08u
xc2n24 yn b2n cap_cmim w=4.08u l=4.08u

* WIRE LOADS
xwyp yp vss cparasitic c=8f
xwyn yn vss cparasitic c=8f
xwb0p b0p vss cparasitic c=2f
xwb0n b0n vss cparasitic c=2f
xwb1p b1p vss cparasitic c=6f
xwb1n b1n vss cparasitic c=6f
xwb2p b2p vss cparasitic c=12f
xwb2n b2n vss cparasitic c=12f

.ends summer
