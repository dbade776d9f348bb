.subckt ota1 vdd vss inp inn outp outn cmc vbp vbn vcp vcn

* INPUT PAIR
* The pair is wide and short for the most gate area per farad, because its flicker sets the
* in-band noise and its gate capacitance loads the virtual ground (beta 0.78 with Ci1 and Cs1).
xmtail tail vbp vdd vdd sg13_lv_pmos w=480u l=3u ng=48 ; twelve vbp units, 60 uA
xminp foldn inp tail tail sg13_lv_pmos w=900u l=0.5u ng=90 ; gm/ID 29 at L 0.5u, 0.033 uA/um -> 900u for 30 uA
xminn foldp inn tail tail sg13_lv_pmos w=900u l=0.5u ng=90

* CURRENT SINKS
* Only one unit per side takes cmc. Whole sinks on cmc would load the CMFB capacitors with
* 20 pF and leak 3 nA into them at ff_hot. The sinks see the vbn unit's drain voltage, and the
* PMOS source of that unit sees the drain voltage of the OTA sources, so only the tail, at a
* larger Vds, carries about 1 % more than its units. 10.9 fixed units leave cmc 8 mV below to
* 10 mV above vbn over process, supply and temperature.
* The output stacks run at a third to a quarter of their first density. At 1.08 V and 125 C
* each side of the output has 0.45 V for two devices, and the 50 mV margin on each leaves
* 0.35 V for the two Vdsat, 0.17 V for a sink or source and 0.15 V for a cascode.
xmsinkn foldn vbn vss vss sg13_lv_nmos w=348.92u l=4u ng=44 ; 10.9 vbn units, 54.5 uA, gm/ID 21 at tt
xmsinkp foldp vbn vss vss sg13_lv_nmos w=348.92u l=4u ng=44
xmtrimn foldn cmc vss vss sg13_lv_nmos w=32u l=4u ng=4 ; one vbn unit, 5 uA
xmtrimp foldp cmc vss vss sg13_lv_nmos w=32u l=4u ng=4

* CASCODES AND SOURCES
xmncasn outn vcn foldn vss sg13_lv_nmos w=90u l=1u ng=18 ; gm/ID 24 at L 1u, 0.33 uA/um -> 90u for 30 uA
xmncasp outp vcn foldp vss sg13_lv_nmos w=90u l=1u ng=18
xmpcasn outn vcp topn vdd sg13_lv_pmos w=150u l=0.35u ng=30 ; gm/ID 25 at L 0.35u, 0.2 uA/um -> 150u for 30 uA
xmpcasp outp vcp topp vdd sg13_lv_pmos w=150u l=0.35u ng=30
xmsrcn topn vbp vdd vdd sg13_lv_pmos w=240u l=3u ng=24 ; six vbp units, 30 uA, gm/ID 16 at tt
xmsrcp topp vbp vdd vdd sg13_lv_pmos w=240u l=3u ng=24

.ends ota1
