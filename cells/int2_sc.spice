.subckt int2_sc vdd vss inp inn vcmi vcm vbn ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db rst rstb vgp vgn outp outn cmc

* SAMPLING CAPACITORS CS2
xcsp1 topp botp cap_cmim w=9.13u l=9.13u ; 0.125 pF unit
xcsp2 topp botp cap_cmim w=9.13u l=9.13u
xcsn1 topn botn cap_cmim w=9.13u l=9.13u
xcsn2 topn botn cap_cmim w=9.13u l=9.13u

* INTEGRATING CAPACITORS CI2
xcip1 vgn outp cap_cmim w=9.13u l=9.13u
xcip2 vgn outp cap_cmim w=9.13u l=9.13u
xcip3 vgn outp cap_cmim w=9.13u l=9.13u
xcip4 vgn outp cap_cmim w=9.13u l=9.13u
xcip5 vgn outp cap_cmim w=9.13u l=9.13u
xcip6 vgn outp cap_cmim w=9.13u l=9.13u
xcip7 vgn outp cap_cmim w=9.13u l=9.13u
xcip8 vgn outp cap_cmim w=9.13u l=9.13u
xcin1 vgp outn cap_cmim w=9.13u l=9.13u
xcin2 vgp outn cap_cmim w=9.13u l=9.13u
xcin3 vgp outn cap_cmim w=9.13u l=9.13u
xcin4 vgp outn cap_cmim w=9.13u l=9.13u
xcin5 vgp outn cap_cmim w=9.13u l=9.13u
xcin6 vgp outn cap_cmim w=9.13u l=9.13u
xcin7 vgp outn cap_cmim w=9.13u l=9.13u
xcin8 vgp outn cap_cmim w=9.13u l=9.13u

* TOP PLATES
xtpcn topp ph1 vcmi vss sg13_lv_nmos w=2u l=0.18u ; ron 1.2 kOhm at 0.3 V, ss_cold
xtncn topn ph1 vcmi vss sg13_lv_nmos w=2u l=0.18u
xtpgn topp ph2 vgn vss sg13_lv_nmos w=2u l=0.18u
xtngn topn ph2 vgp vss sg13_lv_nmos w=2u l=0.18u

* BOTTOM PLATES TO INPUTS
xbpin botp ph1d inp vss sg13_lv_nmos w=2u l=0.25u ; with the pmos 14 kOhm at worst (0.58 V), ss_cold
xbpip botp ph1db inp vdd sg13_lv_pmos w=4u l=0.13u
xbnin botn ph1d inn vss sg13_lv_nmos w=2u l=0.25u
xbnip botn ph1db inn vdd sg13_lv_pmos w=4u l=0.13u

* BOTTOM PLATES TO VCM
xbpmn botp ph2d vcm vss sg13_lv_nmos w=2u l=0.25u
xbpmp botp ph2db vcm vdd sg13_lv_pmos w=4u l=0.13u
xbnmn botn ph2d vcm vss sg13_lv_nmos w=2u l=0.25u
xbnmp botn ph2db vcm vdd sg13_lv_pmos w=4u l=0.13u

* RESET
* Each short joins the two sides, so both keep their common mode and the charge a switch
* releases lands alike on both. Shorting each Ci2 instead would tie ota2's inputs to vcm.
* The NMOS carries the output short at ss_cold, where vcm is 0.54 V and the PMOS is nearly off.
* At L 0.25u its vth is 0.40 V there, against 0.49 V at 0.13u (gm/ID table, ss_cold).
xrstout outp rst outn vss sg13_lv_nmos w=2u l=0.25u ; 9.7 kOhm at vcm, ss_cold
xrstoutp outp rstb outn vdd sg13_lv_pmos w=2u l=0.13u ; cancels part of the nmos charge at release
xrstvg vgp rst vgn vss sg13_lv_nmos w=1u l=0.13u ; 0.78 V of drive at vcmi, 3.2 kOhm at ss_cold

* COMMON-MODE FEEDBACK
* Cr joins Cc during phase 1 and is recharged to vcm - vbn during phase 2.
xccp cmc outp cap_cmim w=9.13u l=9.13u
xccn cmc outn cap_cmim w=9.13u l=9.13u
xcx cmc vss cap_cmim w=9.13u l=9.13u ; divides the feedback, 76 deg at ff_hot in phase 1
xcrp crcp crop cap_cmim w=9.13u l=9.13u
xcrn crcn cron cap_cmim w=9.13u l=9.13u
xropn crop ph1 outp vss sg13_lv_nmos w=1u l=0.25u
xropp crop ph1b outp vdd sg13_lv_pmos w=2u l=0.13u
xronn cron ph1 outn vss sg13_lv_nmos w=1u l=0.25u
xronp cron ph1b outn vdd sg13_lv_pmos w=2u l=0.13u
xrpmn crop ph2 vcm vss sg13_lv_nmos w=1u l=0.25u
xrpmp crop ph2b vcm vdd sg13_lv_pmos w=2u l=0.13u
xrnmn cron ph2 vcm vss sg13_lv_nmos w=1u l=0.25u
xrnmp cron ph2b vcm vdd sg13_lv_pmos w=2u l=0.13u
xrpc crcp ph1 cmc vss sg13_lv_nmos w=0.5u l=0.13u ; small, because its gate current flows into cmc
xrnc crcn ph1 cmc vss sg13_lv_nmos w=0.5u l=0.13u
xrpb crcp ph2 vbn vss sg13_lv_nmos w=1u l=0.18u
xrnb crcn ph2 vbn vss sg13_lv_nmos w=1u l=0.18u

* WIRE LOADS
xwvgp vgp vss cparasitic c=10f
xwvgn vgn vss cparasitic c=10f
xwoutp outp vss cparasitic c=30f
xwoutn outn vss cparasitic c=30f
xwtopp topp vss cparasitic c=5f
xwtopn topn vss cparasitic c=5f
xwbotp botp vss cparasitic c=10f
xwbotn botn vss cparasitic c=10f
xwcmc cmc vss cparasitic c=5f

.ends int2_sc
