.subckt ota2 vdd vss inp inn outp outn cmc vbp vbn vcp vcn

* INPUT PAIR
xmtail tail vbp vdd vdd sg13_lv_pmos w=80u l=3u ng=8 ; two vbp units, 10 uA
xminp foldn inp tail tail sg13_lv_pmos w=16u l=1u ng=2 ; gm/ID 17 at L 1u, 0.31 uA/um -> 16u for 5 uA
xminn foldp inn tail tail sg13_lv_pmos w=16u l=1u ng=2

* CURRENT SINKS
* Half a unit per side takes cmc, to keep the gate load on the CMFB capacitors near 0.4 pF.
* The output stacks are sized as in ota1, at the same densities.
xmsinkn foldn vbn vss vss sg13_lv_nmos w=47.2u l=4u ng=6 ; 1.475 vbn units, 7.4 uA
xmsinkp foldp vbn vss vss sg13_lv_nmos w=47.2u l=4u ng=6
xmtrimn foldn cmc vss vss sg13_lv_nmos w=16u l=4u ng=2 ; half a vbn unit, 2.5 uA
xmtrimp foldp cmc vss vss sg13_lv_nmos w=16u l=4u ng=2

* CASCODES AND SOURCES
xmncasn outn vcn foldn vss sg13_lv_nmos w=15u l=1u ng=3 ; gm/ID 24 at L 1u, 0.33 uA/um -> 15u for 5 uA
xmncasp outp vcn foldp vss sg13_lv_nmos w=15u l=1u ng=3
xmpcasn outn vcp topn vdd sg13_lv_pmos w=25u l=0.35u ng=5 ; gm/ID 25 at L 0.35u, 0.2 uA/um -> 25u for 5 uA
xmpcasp outp vcp topp vdd sg13_lv_pmos w=25u l=0.35u ng=5
xmsrcn topn vbp vdd vdd sg13_lv_pmos w=40u l=3u ng=4 ; one vbp unit, 5 uA
xmsrcp topp vbp vdd vdd sg13_lv_pmos w=40u l=3u ng=4

* WIRE LOADS
xwtail tail vss cparasitic c=3f
xwfoldn foldn vss cparasitic c=3f
xwfoldp foldp vss cparasitic c=3f
xwoutn outn vss cparasitic c=3f
xwoutp outp vss cparasitic c=3f
.ends ota2
