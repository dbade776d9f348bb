.subckt int2 vdd vss inp inn vbp vbn vcp vcn vcm vcmi ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db rst rstb outp outn
xota vdd vss vgp vgn outp outn cmc vbp vbn vcp vcn ota2
xsc vdd vss inp inn vcmi vcm vbn ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db rst rstb vgp vgn outp outn cmc int2_sc
.ends int2
