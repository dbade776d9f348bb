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

* FOLD REPLICA AND INPUT COMMON MODE
* ncs stands in for the OTA fold nodes and x for the tail of the ota1 pair, and vcmi hangs one
* pair |Vgs| below x. ncs sits near vdd/5, which shares the room below vcm - 90 mV evenly
* between the sinks and the NMOS cascodes when hot. x - ncs, the pair's Vds, is near
* 0.47 vdd - 0.15 V. vcmi so runs from 0.24 V (ss, 1.08 V, -40 C) to 0.55 V (ff, 1.32 V, 125 C),
* and the pair keeps 150 mV over vdsat at 1.08 V and 125 C, where vdd/4 left it in triode.
xrfold1 vdd x vss rppd w=0.5u l=243u ; 125 kOhm
xrfold2 x xb vss rppd w=0.5u l=170.5u ; 175 kOhm in two
xrfold3 xb ncs vss rppd w=0.5u l=170.5u
xrfold4 ncs vss vss rppd w=0.5u l=146u ; 75 kOhm
xmvcnsrc vcn vbp vdd vdd sg13_lv_pmos w=4u l=6u ; a fifth of a vbp unit, 1 uA
xmvcnrep vcn vcn ncs vss sg13_lv_nmos w=1u l=1u ; OTA NMOS cascode density, 1 uA/um
xmpair x vcmi vcmi x sg13_lv_pmos w=60u l=0.5u ng=6 ; ota1 pair density, 0.033 uA/um at gm/ID 29
xmvcmisink vcmi vbn vss vss sg13_lv_nmos w=6.4u l=8u ; two fifths of a vbn unit, 2 uA

* PMOS CASCODE GATE
* pcs stands in for the source drains and sits near vdd/5 + 50 mV below vdd, which shares the
* room above vcm + 90 mV evenly between the sources and the PMOS cascodes when hot.
xmvcpsrc vcp vbn vss vss sg13_lv_nmos w=3.2u l=8u ; a fifth of a vbn unit, 1 uA
xmvcprep vcp vcp pcs vdd sg13_lv_pmos w=2u l=0.35u ; OTA PMOS cascode density, 0.5 uA/um
xrvcp1 vdd pcs vss rppd w=0.5u l=148.5u ; 76.2 kOhm
xrvcp2 pcs pb1 vss rppd w=0.5u l=146u ; 75 kOhm unit
xrvcp3 pb1 pb2 vss rppd w=0.5u l=146u
xrvcp4 pb2 pb3 vss rppd w=0.5u l=146u
xrvcp5 pb3 vss vss rppd w=0.5u l=146u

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
