.subckt ota1 vdd vss inp inn outp outn cmc vbp vbn vcp vcn

* INPUT PAIR
* The pair is wide and short for the most gate area per farad, because its flicker sets the
* in-band noise and its gate capacitance loads the virtual ground (beta 0.78 with Ci1 and Cs1).
xmtail tail vbp vdd vdd sg13_lv_pmos w=240u l=6u ng=24 ; twelve vbp units, 60 uA
xminp foldn inp tail tail sg13_lv_pmos w=900u l=0.5u ng=90 ; gm/ID 29 at L 0.5u, 0.033 uA/um -> 900u for 30 uA
xminn foldp inn tail tail sg13_lv_pmos w=900u l=0.5u ng=90

* CURRENT SINKS
* Only one unit per side takes cmc. Whole sinks on cmc would load the CMFB capacitors with
* 20 pF and leak 3 nA into them at ff_hot. The fixed part is 10.8 units rather than 11. The
* sink drains sit 30 mV above the vbn unit's and the source drains 0.2 V below the vbp unit's,
* which leaves 1.5 % more sink current than the PMOS side carries, and cmc would otherwise
* settle 15 to 27 mV below vbn to take it back.
xmsinkn foldn vbn vss vss sg13_lv_nmos w=173u l=8u ng=22 ; 10.8 vbn units, 54 uA
xmsinkp foldp vbn vss vss sg13_lv_nmos w=173u l=8u ng=22
xmtrimn foldn cmc vss vss sg13_lv_nmos w=16u l=8u ng=2 ; one vbn unit, 5 uA
xmtrimp foldp cmc vss vss sg13_lv_nmos w=16u l=8u ng=2

* CASCODES AND SOURCES
xmncasn outn vcn foldn vss sg13_lv_nmos w=30u l=1u ng=6 ; gm/ID 18 at L 1u, 1 uA/um -> 30u for 30 uA
xmncasp outp vcn foldp vss sg13_lv_nmos w=30u l=1u ng=6
xmpcasn outn vcp topn vdd sg13_lv_pmos w=60u l=0.35u ng=12 ; gm/ID 19.5 at L 0.35u, 0.5 uA/um -> 60u for 30 uA
xmpcasp outp vcp topp vdd sg13_lv_pmos w=60u l=0.35u ng=12
xmsrcn topn vbp vdd vdd sg13_lv_pmos w=120u l=6u ng=12 ; six vbp units, 30 uA
xmsrcp topp vbp vdd vdd sg13_lv_pmos w=120u l=6u ng=12

.ends ota1
