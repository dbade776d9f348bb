.subckt int1 vdd vss inp inn refp refn d db vbp vbn vcp vcn vcm vcmi ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db outp outn
xota vdd vss vgp vgn outp outn cmc vbp vbn vcp vcn ota1
xsc vdd vss inp inn refp refn d db vcmi vcm vbn ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vgp vgn outp outn cmc int1_sc
.ends int1
