.subckt int1_sc vdd vss inp inn refp refn d db vcmi vcm vbn ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vgp vgn outp outn cmc

* SAMPLING CAPACITORS CS1
* The p half samples inp and dumps into vgn, and the n half mirrors it.
xcsp1 topp botp cap_cmim w=18.26u l=18.26u ; 0.5 pF unit
xcsp2 topp botp cap_cmim w=18.26u l=18.26u
xcsp3 topp botp cap_cmim w=18.26u l=18.26u
xcsp4 topp botp cap_cmim w=18.26u l=18.26u
xcsn1 topn botn cap_cmim w=18.26u l=18.26u
xcsn2 topn botn cap_cmim w=18.26u l=18.26u
xcsn3 topn botn cap_cmim w=18.26u l=18.26u
xcsn4 topn botn cap_cmim w=18.26u l=18.26u

* INTEGRATING CAPACITORS CI1
xcip1 vgn outp cap_cmim w=18.26u l=18.26u
xcip2 vgn outp cap_cmim w=18.26u l=18.26u
xcip3 vgn outp cap_cmim w=18.26u l=18.26u
xcip4 vgn outp cap_cmim w=18.26u l=18.26u
xcip5 vgn outp cap_cmim w=18.26u l=18.26u
xcip6 vgn outp cap_cmim w=18.26u l=18.26u
xcip7 vgn outp cap_cmim w=18.26u l=18.26u
xcip8 vgn outp cap_cmim w=18.26u l=18.26u
xcip9 vgn outp cap_cmim w=18.26u l=18.26u
xcip10 vgn outp cap_cmim w=18.26u l=18.26u
xcip11 vgn outp cap_cmim w=18.26u l=18.26u
xcip12 vgn outp cap_cmim w=18.26u l=18.26u
xcip13 vgn outp cap_cmim w=18.26u l=18.26u
xcip14 vgn outp cap_cmim w=18.26u l=18.26u
xcip15 vgn outp cap_cmim w=18.26u l=18.26u
xcip16 vgn outp cap_cmim w=18.26u l=18.26u
xcip17 vgn outp cap_cmim w=18.26u l=18.26u
xcip18 vgn outp cap_cmim w=18.26u l=18.26u
xcip19 vgn outp cap_cmim w=18.26u l=18.26u
xcip20 vgn outp cap_cmim w=18.26u l=18.26u
xcip21 vgn outp cap_cmim w=18.26u l=18.26u
xcip22 vgn outp cap_cmim w=18.26u l=18.26u
xcip23 vgn outp cap_cmim w=18.26u l=18.26u
xcip24 vgn outp cap_cmim w=18.26u l=18.26u
xcin1 vgp outn cap_cmim w=18.26u l=18.26u
xcin2 vgp outn cap_cmim w=18.26u l=18.26u
xcin3 vgp outn cap_cmim w=18.26u l=18.26u
xcin4 vgp outn cap_cmim w=18.26u l=18.26u
xcin5 vgp outn cap_cmim w=18.26u l=18.26u
xcin6 vgp outn cap_cmim w=18.26u l=18.26u
xcin7 vgp outn cap_cmim w=18.26u l=18.26u
xcin8 vgp outn cap_cmim w=18.26u l=18.26u
xcin9 vgp outn cap_cmim w=18.26u l=18.26u
xcin10 vgp outn cap_cmim w=18.26u l=18.26u
xcin11 vgp outn cap_cmim w=18.26u l=18.26u
xcin12 vgp outn cap_cmim w=18.26u l=18.26u
xcin13 vgp outn cap_cmim w=18.26u l=18.26u
xcin14 vgp outn cap_cmim w=18.26u l=18.26u
xcin15 vgp outn cap_cmim w=18.26u l=18.26u
xcin16 vgp outn cap_cmim w=18.26u l=18.26u
xcin17 vgp outn cap_cmim w=18.26u l=18.26u
xcin18 vgp outn cap_cmim w=18.26u l=18.26u
xcin19 vgp outn cap_cmim w=18.26u l=18.26u
xcin20 vgp outn cap_cmim w=18.26u l=18.26u
xcin21 vgp outn cap_cmim w=18.26u l=18.26u
xcin22 vgp outn cap_cmim w=18.26u l=18.26u
xcin23 vgp outn cap_cmim w=18.26u l=18.26u
xcin24 vgp outn cap_cmim w=18.26u l=18.26u

* TOP PLATES TO VCMI
xtpcn topp ph1 vcmi vss sg13_lv_nmos w=10u l=0.18u ng=2 ; ron 200 Ohm at 0.3 V, ss_cold
xtncn topn ph1 vcmi vss sg13_lv_nmos w=10u l=0.18u ng=2

* TOP PLATES TO VIRTUAL GROUNDS
* These are full gates because the ph2d step swings the virtual grounds about 0.4 V either way.
xtpgn topp ph2 vgn vss sg13_lv_nmos w=20u l=0.18u ng=4 ; with the pmos 100 Ohm at 0.3 V, 2.6 kOhm at worst (0.58 V), ss_cold
xtpgp topp ph2b vgn vdd sg13_lv_pmos w=20u l=0.13u ng=4
xtngn topn ph2 vgp vss sg13_lv_nmos w=20u l=0.18u ng=4
xtngp topn ph2b vgp vdd sg13_lv_pmos w=20u l=0.13u ng=4

* BOTTOM PLATES TO INPUTS
xbpin botp ph1d inp vss sg13_lv_nmos w=10u l=0.25u ng=2 ; with the pmos 1.4 kOhm mid-supply, 2.1 kOhm at worst, ss_cold
xbpip botp ph1db inp vdd sg13_lv_pmos w=20u l=0.13u ng=4
xbnin botn ph1d inn vss sg13_lv_nmos w=10u l=0.25u ng=2
xbnip botn ph1db inn vdd sg13_lv_pmos w=20u l=0.13u ng=4

* BOTTOM PLATES TO REFERENCES
* refp sits 0.3 V above mid-supply and refn 0.3 V below, so one device type serves each.
xbprp botp dacpb refp vdd sg13_lv_pmos w=40u l=0.13u ng=8 ; ron 130 Ohm at 0.84 V, ss_cold
xbprn botp dacn refn vss sg13_lv_nmos w=20u l=0.18u ng=4 ; ron 75 Ohm at 0.24 V, ss_cold
xbnrp botn dacnb refp vdd sg13_lv_pmos w=40u l=0.13u ng=8
xbnrn botn dacp refn vss sg13_lv_nmos w=20u l=0.18u ng=4

* DAC WINDOW
* The references are held from ph2d until ph1 rises, so they let go after the top plates
* have left the virtual grounds. Releasing them on ph2d would put the switch charge, which
* depends on the bit, into Ci1 as a 3% reference error.
xwrna window ph1 vss vss sg13_lv_nmos w=1u l=0.13u
xwrnb window windowb vss vss sg13_lv_nmos w=1u l=0.13u
xwrpa wrs ph1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xwrpb window windowb wrs vdd sg13_lv_pmos w=4u l=0.13u
xwsna windowb ph2d vss vss sg13_lv_nmos w=1u l=0.13u
xwsnb windowb window vss vss sg13_lv_nmos w=1u l=0.13u
xwspa wss ph2d vdd vdd sg13_lv_pmos w=4u l=0.13u
xwspb windowb window wss vdd sg13_lv_pmos w=4u l=0.13u

* DAC DRIVERS
* dacp = d and window, dacn = db and window
xgpna dacpb d gpn vss sg13_lv_nmos w=4u l=0.13u
xgpnb gpn window vss vss sg13_lv_nmos w=4u l=0.13u
xgppa dacpb d vdd vdd sg13_lv_pmos w=4u l=0.13u
xgppb dacpb window vdd vdd sg13_lv_pmos w=4u l=0.13u
xdpn dacp dacpb vss vss sg13_lv_nmos w=2u l=0.13u
xdpp dacp dacpb vdd vdd sg13_lv_pmos w=4u l=0.13u
xgnna dacnb db gnn vss sg13_lv_nmos w=4u l=0.13u
xgnnb gnn window vss vss sg13_lv_nmos w=4u l=0.13u
xgnpa dacnb db vdd vdd sg13_lv_pmos w=4u l=0.13u
xgnpb dacnb window vdd vdd sg13_lv_pmos w=4u l=0.13u
xdnn dacn dacnb vss vss sg13_lv_nmos w=2u l=0.13u
xdnp dacn dacnb vdd vdd sg13_lv_pmos w=4u l=0.13u

* COMMON-MODE FEEDBACK
* Cr joins Cc during phase 1 and is recharged to vcm - vbn during phase 2.
xccp cmc outp cap_cmim w=12.91u l=12.91u ; 0.25 pF
xccn cmc outn cap_cmim w=12.91u l=12.91u
xcx cmc vss cap_cmim w=18.26u l=18.26u ; divides the feedback, 74 deg at ff_hot in phase 1
xcrp crcp crop cap_cmim w=12.91u l=12.91u
xcrn crcn cron cap_cmim w=12.91u l=12.91u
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

.ends int1_sc
