.subckt bias vdd vss pd vbp vbn vcp vcn vcm vcmi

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
xmmirror1 vbp vbp vdd vdd sg13_lv_pmos w=40u l=3u ng=4 ; vbp unit, gm/ID 16 at L 3u, 0.125 uA/um -> 40u for 5 uA
xmmirror2 cg vbp vdd vdd sg13_lv_pmos w=40u l=3u ng=4

* VBN UNIT
* The unit sits under a copy of the OTA NMOS cascodes, so its drain follows the fold nodes
* and the sinks copy it at any level of vcn. Its source sits under a copy of the OTA PMOS
* cascodes for the same reason. The gate hangs 0.25 V below the cascode drain, on a resistor
* that carries a quarter unit through a stack of its own, because vbn drops to 0.13 V at
* ff_hot and would leave the cascode copy in triode. The capacitor makes the loop a plain
* diode above 1 MHz.
xmvbnsrc vbntop vbp vdd vdd sg13_lv_pmos w=50u l=3u ng=5 ; 1.25 vbp units
xmvbnpcas vbnd vcp vbntop vdd sg13_lv_pmos w=31u l=0.35u ng=6 ; OTA PMOS cascode density, 0.2 uA/um
xmvbncas vbnd vcn nvbn vss sg13_lv_nmos w=15u l=1u ng=3 ; OTA NMOS cascode density, 0.33 uA/um
xmvbn nvbn vbn vss vss sg13_lv_nmos w=32u l=4u ng=4 ; vbn unit, gm/ID 21 at L 4u, 0.16 uA/um -> 32u for 5 uA
xrvbnshift vbnd vbn vss rppd w=0.5u l=390u ; 200 kOhm
xmvbnshiftcas vbn vcn nshift vss sg13_lv_nmos w=3.75u l=1u ; OTA NMOS cascode density
xmvbnshift nshift vbn vss vss sg13_lv_nmos w=8u l=4u ; a quarter unit, 1.25 uA
xcvbnshift vbnd vbn cap_cmim w=25u l=25u

* START-UP
* The pull-up is always on and loses to the detector once the vbn unit carries current, so
* the kick also fires when the supply is already up and every node sits at zero. It pulls vcp
* as well as vbp, because the vbn unit needs vcp and vcp needs vbn, and both can rest at zero.
xmpullup kick pd vdd vdd sg13_lv_pmos w=0.15u l=10u
xmdetect kick vbnd vss vss sg13_lv_nmos w=4u l=1u ; on vbnd, since vbn alone left kick at 0.34 V cold
xmkick vbp kick vss vss sg13_lv_nmos w=0.5u l=1u
xmkickcp vcp kick vss vss sg13_lv_nmos w=0.5u l=1u

* CASCODE GATES
* Each replica runs at its cascode's current density, so its source node sets the drain
* voltage of the OTA current sources. ncs mixes a fraction of vdd with the replica current
* in the divider's parallel resistance (PTAT), so the fold nodes rise with Vdsat when hot
* and leave the cascodes their room when cold.
xmvcnsrc vcn vbp vdd vdd sg13_lv_pmos w=20u l=3u ng=2 ; half a vbp unit, 2.5 uA
xmvcnrep vcn vcn ncs vss sg13_lv_nmos w=7.5u l=1u ; OTA NMOS cascode density, 0.33 uA/um
xmcutncs ncstop pd vdd vdd sg13_lv_pmos w=4u l=0.13u ; wide enough that ncs moves under 0.4 mV
xrncshigh ncstop ncs vss rppd w=0.5u l=449u ; 230 kOhm
xrncslow ncs vss vss rppd w=0.5u l=68.5u ; 35 kOhm, ncs = 0.13 vdd + 30 kOhm x 2.5 uA

xmvcpsrc1 vcp vbn vcpmid vss sg13_lv_nmos w=32u l=4u ng=4 ; two stacked vbn units, about 2.5 uA
xmvcpsrc2 vcpmid vbn vss vss sg13_lv_nmos w=32u l=4u ng=4
xmvcprep vcp vcp pcs vdd sg13_lv_pmos w=12.5u l=0.35u ng=5 ; OTA PMOS cascode density, 0.2 uA/um
xrvcplow vdd pcs vss rppd w=0.5u l=31u ; 16 kOhm
xrvcphigh pcs pcsfoot vss rppd w=0.5u l=141u ; 72 kOhm, pcs = vdd - 0.22 V (-40 C) to 0.24 V (125 C) at 1.08 V
xmcutpcs pcsfoot pdb vss vss sg13_lv_nmos w=4u l=0.13u ; in the lower leg, where it moves pcs least (0.6 mV)

* INPUT COMMON MODE
* fold copies the OTA fold nodes with a cascode replica on a sink of its own, and x stands in
* for the tail of the ota1 pair, so vcmi hangs one pair |Vgs| below x and follows it. x sits
* halfway between fold and vdd, less the drop of the pair replica's current in the upper
* resistor. The ota1 pair so keeps 0.27 to 0.39 V of Vds at 1.08 V, and the ota2 tail, whose
* |Vgs| is larger, the rest. vcmi runs from 0.19 V (ss, 1.08 V, -40 C) to 0.48 V (ff, 1.32 V,
* 125 C).
xmfold vdd vcn fold vss sg13_lv_nmos w=2.25u l=1u ; near the OTA NMOS cascode density, 1.5 uA less the chain
xmfoldsink fold vbn vss vss sg13_lv_nmos w=9.6u l=4u ; 0.3 vbn unit, 1.5 uA
xmcutcmi cmitop pd vdd vdd sg13_lv_pmos w=4u l=0.13u ; under 1 mV of drop at the chain's 1.5 uA
xrcmi1 cmitop x vss rppd w=0.5u l=780u ; 400 kOhm
xrcmi2 x fold vss rppd w=0.5u l=780u ; 400 kOhm
xmpair x vcmi vcmi x sg13_lv_pmos w=20u l=0.5u ng=2 ; ota1 pair density, 0.033 uA/um at gm/ID 29
xmvcmisink vcmi vbn vss vss sg13_lv_nmos w=4.4u l=4u ; 0.14 vbn unit, 0.69 uA

* COMMON-MODE DIVIDER
* A switch at each end, of about equal resistance, so that vcm stays at vdd/2.
xmcutdivhigh divtop pd vdd vdd sg13_lv_pmos w=6u l=0.13u ; three times the NMOS width for equal resistance
xrdiv1 divtop div vss rppd w=0.5u l=232u ; 119 kOhm each, 2.5 uA at tt
xrdiv2 div vcm vss rppd w=0.5u l=232u
xrdiv3 vcm divlow vss rppd w=0.5u l=232u
xrdiv4 divlow divfoot vss rppd w=0.5u l=232u
xmcutdivlow divfoot pdb vss vss sg13_lv_nmos w=2u l=0.13u

* POWER-DOWN
* pd high holds every bias line at the rail that turns its devices off, and holds the kick
* low with its pull-up off. The core then rests in the zero-current state, from which the
* start-up branch brings it up when pd falls.
xmpdinvp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ; small, it drives only switch gates
xmpdinvn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xmoffvbp vbp pdb vdd vdd sg13_lv_pmos w=1u l=0.5u ; long, under 2 nA off at ff_hot
xmoffvcp vcp pdb vdd vdd sg13_lv_pmos w=1u l=0.5u
xmoffvbn vbn pd vss vss sg13_lv_nmos w=0.3u l=0.13u ; shortest, the halo keeps it near 1.4 nA off at ff_hot
xmoffvcn vcn pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xmoffcore core pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xmoffcg cg pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xmoffkick kick pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xmoffvcm vcm pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xmoffvcmi vcmi pd vss vss sg13_lv_nmos w=0.3u l=0.13u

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

.ends bias
