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
xmmirror1 vbp vbp vdd vdd sg13_lv_pmos w=6u l=1u ng=2 ; vbp unit, gm/ID 12 at L 1u, 0.84 uA/um -> 6u for 5 uA
xmmirror2 cg vbp vdd vdd sg13_lv_pmos w=6u l=1u ng=2

* VBN UNIT
xmvbnsrc vbn vbp vdd vdd sg13_lv_pmos w=6u l=1u ng=2
xmvbn vbn vbn vss vss sg13_lv_nmos w=2u l=1u ; vbn unit, gm/ID 13.5 at L 1u, 2.5 uA/um -> 2u for 5 uA

* START-UP
* The pull-up is always on and loses to the detector once vbn carries current, so the
* kick also fires when the supply is already up and every node sits at zero.
xmpullup kick vss vdd vdd sg13_lv_pmos w=0.15u l=10u
xmdetect kick vbn vss vss sg13_lv_nmos w=2u l=1u
xmkick vbp kick vss vss sg13_lv_nmos w=0.5u l=1u

* CASCODE GATES
* Each replica runs at its cascode's current density, so its source node sets the drain
* voltage of the OTA current sources. That node mixes a vdd fraction with a PTAT drop,
* because neither alone keeps 50 mV of saturation margin at both ss_cold and ff_hot.
xmvcnsrc vcn vbp vdd vdd sg13_lv_pmos w=3u l=1u ; half a vbp unit, 2.5 uA
xmvcnrep vcn vcn ncs vss sg13_lv_nmos w=2.5u l=1u ; one finger of the OTA NMOS cascodes, 1 uA/um
xrvcnlow ncs vss vss rppd w=0.5u l=98u ; 50 kOhm
xrvcnhigh vdd ncs vss rppd w=0.5u l=685u ; 352 kOhm, ncs = 0.26 V at tt
xmvcpsrc1 vcp vbn vcpmid vss sg13_lv_nmos w=2u l=1u ; two stacked vbn units, about 2.5 uA
xmvcpsrc2 vcpmid vbn vss vss sg13_lv_nmos w=2u l=1u
xmvcprep vcp vcp pcs vdd sg13_lv_pmos w=5u l=0.35u ng=2 ; two fingers of the OTA PMOS cascodes, 0.5 uA/um
xrvcplow vdd pcs vss rppd w=0.5u l=98u ; 50 kOhm
xrvcphigh pcs vss vss rppd w=0.5u l=685u ; 352 kOhm, pcs = vdd - 0.26 V at tt

* COMMON-MODE DIVIDER
* vcmi = vdd/4 because at ss_cold the table puts the PMOS pair at |Vgs| 0.52 V (gm/ID 17, L 1u),
* which leaves its tail 0.29 V of drain voltage against 0.15 V of saturation voltage.
xrdiv1 vdd div vss rppd w=0.5u l=232u ; 119 kOhm each, 2.5 uA at tt
xrdiv2 div vcm vss rppd w=0.5u l=232u
xrdiv3 vcm vcmi vss rppd w=0.5u l=232u
xrdiv4 vcmi vss vss rppd w=0.5u l=232u

* DECOUPLING
xcvcm1 vcm vss cap_cmim w=40u l=40u
xcvcm2 vcm vss cap_cmim w=40u l=40u
xcvcm3 vcm vss cap_cmim w=40u l=40u
xcvcm4 vcm vss cap_cmim w=40u l=40u
xcvcmi1 vcmi vss cap_cmim w=40u l=40u
xcvcmi2 vcmi vss cap_cmim w=40u l=40u
xcvcmi3 vcmi vss cap_cmim w=40u l=40u
xcvcmi4 vcmi vss cap_cmim w=40u l=40u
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
