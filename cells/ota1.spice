.subckt ota1 vdd vss inp inn outp outn cmc vbp vbn vcp vcn

* INPUT PAIR
xmtail tail vbp vdd vdd sg13_lv_pmos w=60u l=1u ng=20 ; ten vbp units, gm/ID 12 at L 1u -> 50 uA
xminp foldn inp tail tail sg13_lv_pmos w=80u l=1u ng=8 ; gm/ID 17 at L 1u, 0.31 uA/um -> 80u for 25 uA
xminn foldp inn tail tail sg13_lv_pmos w=80u l=1u ng=8

* FOLDED CASCODE
xmsinkn foldn cmc vss vss sg13_lv_nmos w=19u l=1u ng=9 ; vbn unit density 2.5 uA/um, gm/ID 13.5 -> 47.5 uA
xmsinkp foldp cmc vss vss sg13_lv_nmos w=19u l=1u ng=9
xmncasn outn vcn foldn vss sg13_lv_nmos w=22.5u l=1u ng=9 ; gm/ID 18 at L 1u, 1 uA/um -> 22.5u for 22.5 uA
xmncasp outp vcn foldp vss sg13_lv_nmos w=22.5u l=1u ng=9
xmpcasn outn vcp topn vdd sg13_lv_pmos w=45u l=0.35u ng=18 ; gm/ID 19.5 at L 0.35u, 0.5 uA/um -> 45u for 22.5 uA
xmpcasp outp vcp topp vdd sg13_lv_pmos w=45u l=0.35u ng=18
xmsrcn topn vbp vdd vdd sg13_lv_pmos w=27u l=1u ng=9 ; 4.5 vbp units, gm/ID 12 -> 22.5 uA
xmsrcp topp vbp vdd vdd sg13_lv_pmos w=27u l=1u ng=9

* WIRE LOADS
xwtail tail vss cparasitic c=5f
xwfoldn foldn vss cparasitic c=5f
xwfoldp foldp vss cparasitic c=5f
xwoutn outn vss cparasitic c=5f
xwoutp outp vss cparasitic c=5f
.ends ota1
