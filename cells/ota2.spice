.subckt ota2 vdd vss inp inn outp outn cmc vbp vbn vcp vcn

* INPUT PAIR
xmtail tail vbp vdd vdd sg13_lv_pmos w=40u l=6u ng=4 ; two vbp units, 10 uA
xminp foldn inp tail tail sg13_lv_pmos w=16u l=1u ng=2 ; gm/ID 17 at L 1u, 0.31 uA/um -> 16u for 5 uA
xminn foldp inn tail tail sg13_lv_pmos w=16u l=1u ng=2

* CURRENT SINKS
* Half a unit per side takes cmc, to keep the gate load on the CMFB capacitors near 0.4 pF.
xmsinkn foldn vbn vss vss sg13_lv_nmos w=23.6u l=8u ng=3 ; 1.475 vbn units, 7.4 uA
xmsinkp foldp vbn vss vss sg13_lv_nmos w=23.6u l=8u ng=3
xmtrimn foldn cmc vss vss sg13_lv_nmos w=8u l=8u ; half a vbn unit, 2.5 uA
xmtrimp foldp cmc vss vss sg13_lv_nmos w=8u l=8u

* CASCODES AND SOURCES
xmncasn outn vcn foldn vss sg13_lv_nmos w=5u l=1u ng=2 ; gm/ID 18 at L 1u, 1 uA/um -> 5u for 5 uA
xmncasp outp vcn foldp vss sg13_lv_nmos w=5u l=1u ng=2
xmpcasn outn vcp topn vdd sg13_lv_pmos w=10u l=0.35u ng=4 ; gm/ID 19.5 at L 0.35u, 0.5 uA/um -> 10u for 5 uA
xmpcasp outp vcp topp vdd sg13_lv_pmos w=10u l=0.35u ng=4
xmsrcn topn vbp vdd vdd sg13_lv_pmos w=20u l=6u ng=2 ; one vbp unit, 5 uA
xmsrcp topp vbp vdd vdd sg13_lv_pmos w=20u l=6u ng=2

* WIRE LOADS
xwtail tail vss cparasitic c=3f
xwfoldn foldn vss cparasitic c=3f
xwfoldp foldp vss cparasitic c=3f
xwoutn outn vss cparasitic c=3f
xwoutp outp vss cparasitic c=3f
.ends ota2
