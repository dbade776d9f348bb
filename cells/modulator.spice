.subckt modulator vdd vss inp inn refp refn clk d db
* The top cell has no pd pin, so bias is held powered.
xbias vdd vss vss vbp vbn vcp vcn vcm vcmi bias
* The top cell has no rst pin yet, so kit tie cells hold the integrators out of reset.
xrsttie rst vdd vss sg13g2_tielo
xrstbtie rstb vdd vss sg13g2_tiehi
xclock vdd vss clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db phc phs clkgen
xint1 vdd vss inp inn refp refn d db vbp vbn vcp vcn vcm vcmi ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db x1p x1n int1
xint2 vdd vss x1p x1n vbp vbn vcp vcn vcm vcmi ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db rst rstb x2p x2n int2
xsummer vdd vss inp inn x1p x1n x2p x2n vcm ph1d ph1db ph2d ph2db yp yn summer
xcomparator vdd vss yp yn phc phs d db comparator
.ends modulator
