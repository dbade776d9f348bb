.subckt bias vdd vss vbp vbn vcp vcn vcm vcmi

* CONSTANT-GM CORE
* The cascodes hold both core devices near the same drain voltage. Without them the drain
* of the wide side sits at vbp and its DIBL stretches the current spread to -36/+62 %.
xmcascl cg cg core vss sg13_lv_nmos w=10u l=1u
xmcascr vbp cg nx vss sg13_lv_nmos w=10u l=1u
xmcore core core vss vss sg13_lv_nmos w=20u l=1u ; weak inversion, 0.25 uA/um at L 1u (beyond gm/ID 20)
xmwide1 nx core src vss sg13_lv_nmos w=20u l=1u ; eight copies of xmcore, K = 8
xmwide2 nx core src vss sg13_lv_nmos w=20u l=1u
xmwide3 nx core src vss sg13_lv_nmos w=20u l=1u
xmwide4 nx core src vss sg13_lv_nmos w=20u l=1u
xmwide5 nx core src vss sg13_lv_nmos w=20u l=1u
xmwide6 nx core src vss sg13_lv_nmos w=20u l=1u
xmwide7 nx core src vss sg13_lv_nmos w=20u l=1u
xmwide8 nx core src vss sg13_lv_nmos w=20u l=1u
xrcore src vss vss rppd w=1u l=49.5u ; 12.8 kOhm, 5 uA at tt
xmmirror1 vbp vbp vdd vdd sg13_lv_pmos w=20u l=6u ng=2 ; vbp unit, gm/ID 9.5 at L 6u, 0.25 uA/um -> 20u for 5 uA
xmmirror2 cg vbp vdd vdd sg13_lv_pmos w=20u l=6u ng=2

* VBN UNIT
xmvbnsrc vbn vbp vdd vdd sg13_lv_pmos w=20u l=6u ng=2
xmvbn vbn vbn vss vss sg13_lv_nmos w=16u l=8u ng=2 ; vbn unit, gm/ID 14 at L 8u, 0.31 uA/um -> 16u for 5 uA

* START-UP
* The pull-up is always on and loses to the detector once vbn carries current, so the
* kick also fires when the supply is already up and every node sits at zero.
xmpullup kick vss vdd vdd sg13_lv_pmos w=0.15u l=10u
xmdetect kick vbn vss vss sg13_lv_nmos w=4u l=1u ; holds kick below 30 mV at ss_cold, where vbn is 0.32 V
xmkick vbp kick vss vss sg13_lv_nmos w=0.5u l=1u

* CASCODE GATES
* Each replica runs at its cascode's current density, so its source node sets the drain
* voltage of the OTA current sources. On the NMOS side that node sits on half a vbn unit,
* so the sinks see nearly the drain voltage of the vbn unit and mirror it at every corner.
* The resistor lifts the node 20 mV above vbn at ss_cold and 40 mV at ff_hot, which keeps the
* sinks 50 mV out of triode when hot.
xmvcnsrc vcn vbp vdd vdd sg13_lv_pmos w=10u l=6u ; half a vbp unit, 2.5 uA
xmvcnrep vcn vcn ncs vss sg13_lv_nmos w=2.5u l=1u ; one finger of the OTA NMOS cascodes, 1 uA/um
xmvcnlevel ncs ncs nlevel vss sg13_lv_nmos w=8u l=8u ; half a vbn unit
xrvcnlevel nlevel vss vss rppd w=1u l=30u ; 7.8 kOhm

xmvcpsrc1 vcp vbn vcpmid vss sg13_lv_nmos w=16u l=8u ng=2 ; two stacked vbn units, about 2.5 uA
xmvcpsrc2 vcpmid vbn vss vss sg13_lv_nmos w=16u l=8u ng=2
xmvcprep vcp vcp pcs vdd sg13_lv_pmos w=5u l=0.35u ng=2 ; two fingers of the OTA PMOS cascodes, 0.5 uA/um
xrvcplow vdd pcs vss rppd w=0.5u l=98u ; 50 kOhm
xrvcphigh pcs vss vss rppd w=0.5u l=486u ; 250 kOhm, pcs = vdd - 0.31 V at tt

* INPUT COMMON MODE
* fold copies the OTA fold nodes with a cascode replica on a sink of its own, and x stands in
* for the tail of the ota1 pair, so vcmi hangs one pair |Vgs| below x and follows it. x sits
* halfway between fold and vdd, less the drop of the pair replica's current in the upper
* resistor. The ota1 pair so keeps 0.28 to 0.33 V of Vds at 1.08 V, and the ota2 tail, whose
* |Vgs| is larger, the rest. vcmi runs from 0.28 V (ss, 1.08 V, -40 C) to 0.52 V (ff, 1.32 V,
* 125 C). The chain stays off ncs, so the sinks keep the vbn unit's drain voltage and cmc its
* place within 5 mV of vbn.
xmfold vdd vcn fold vss sg13_lv_nmos w=0.75u l=1u ; near the OTA NMOS cascode density, 1.5 uA less the chain
xmfoldsink fold vbn vss vss sg13_lv_nmos w=4.8u l=8u ; 0.3 vbn unit, 1.5 uA
xrcmi1 vdd x vss rppd w=0.5u l=780u ; 400 kOhm
xrcmi2 x fold vss rppd w=0.5u l=780u ; 400 kOhm
xmpair x vcmi vcmi x sg13_lv_pmos w=20u l=0.5u ng=2 ; ota1 pair density, 0.033 uA/um at gm/ID 29
xmvcmisink vcmi vbn vss vss sg13_lv_nmos w=2.2u l=8u ; 0.14 vbn unit, 0.69 uA

* COMMON-MODE DIVIDER
xrdiv1 vdd div vss rppd w=0.5u l=232u ; 119 kOhm each, 2.5 uA at tt
xrdiv2 div vcm vss rppd w=0.5u l=232u
xrdiv3 vcm divlow vss rppd w=0.5u l=232u
xrdiv4 divlow vss vss rppd w=0.5u l=232u

* DECOUPLING
xcvcm1 vcm vss cap_cmim w=40u l=40u
xcvcm2 vcm vss cap_cmim w=40u l=40u
xcvcm3 vcm vss cap_cmim w=40u l=40u
xcvcm4 vcm vss cap_cmim w=40u l=40u
xcvcmi1 vcmi vss cap_cmim w=40u l=40u
xcvcmi2 vcmi vss cap_cmim w=40u l=40u
xcvcmi3 vcmi vss cap_cmim w=40u l=40u
xcvcmi4 vcmi vss cap_cmim w=40u l=40u
xcx x vss cap_cmim w=40u l=40u ; x takes half of any supply ripple through 200 kOhm, pole near 300 kHz
xcvbp vbp vdd cap_cmim w=20u l=20u
xcvbn vbn vss cap_cmim w=20u l=20u
xcvcp vcp vdd cap_cmim w=20u l=20u
xcvcn vcn vss cap_cmim w=20u l=20u

* WIRE LOADS
xwvbp vbp vss cparasitic c=20f
xwvbn vbn vss cparasitic c=20f
xwvcp vcp vss cparasitic c=20f
xwvcn vcn vss cparasitic c=20f
xwvcm vcm vss cparasitic c=30f
xwvcmi vcmi vss cparasitic c=30f
.ends bias
