comparator input offset from a slow ramp at the summer inputs

.param tclk = {1/1.024meg}
.param tstart = 2u
.param cycles = 64
.param span = 32m

* SUPPLIES AND CLOCK
vsupply vdd 0 pwl(0 0 1u {vdd})
vground vss 0 0
vclock clksrc 0 pulse(0 {vdd} 1.5u 1n 1n {tclk/2 - 1n} {tclk})
rclock clksrc clk 50

* COMMON MODE
vmid mid 0 {vdd/2}
rmid mid vcm 5k
xdecouple vcm vss cparasitic c=10p

* INPUTS
* Every summer input carries the same difference, which rises by span/cycles a cycle.
vsigp sigp 0 pwl(0 {vdd/2 - span/4} {tstart} {vdd/2 - span/4} {tstart + cycles*tclk} {vdd/2 + span/4})
vsign sign 0 pwl(0 {vdd/2 + span/4} {tstart} {vdd/2 + span/4} {tstart + cycles*tclk} {vdd/2 - span/4})
rinp sigp inp 1k
rinn sign inn 1k
rx1p sigp x1p 1k
rx1n sign x1n 1k
rx2p sigp x2p 1k
rx2n sign x2n 1k

* CIRCUIT
xclkgen vdd vss clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db phc phs clkgen
xsummer vdd vss inp inn x1p x1n x2p x2n vcm ph1d ph1db ph2d ph2db yp yn summer
xcomparator vdd vss yp yn phc phs d db comparator

* LOADS
xload1 ph1 vss cparasitic c=0.3p
xload2 ph1b vss cparasitic c=0.3p
xload3 ph2 vss cparasitic c=0.3p
xload4 ph2b vss cparasitic c=0.3p
xload5 ph1d vss cparasitic c=1p
xload6 ph1db vss cparasitic c=1p
xload7 ph2d vss cparasitic c=1p
xload8 ph2db vss cparasitic c=1p
xdac1 d vss cparasitic c=20f
xdac2 db vss cparasitic c=20f

.tran 1n {tstart + (cycles + 1)*tclk} 0 10n

.control
set num_threads=1
save clk phc yp yn d
run
wrdata comparator_offset.txt v(clk) v(phc) v(yp) v(yn) v(d)
.endc

.end
