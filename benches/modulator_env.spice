* SUPPLY
.param period=976.5625n tramp=10u tclock=12u
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vss vss 0 0

* REFERENCE PINS
vrefp refp_source 0 pwl(0 0 {tramp} {vdd/2 + 0.3})
vrefn refn_source 0 pwl(0 0 {tramp} {vdd/2 - 0.3})
rrefp refp_source refp 50
rrefn refn_source refn 50

* The pin capacitors return to the source nodes, which are AC grounds, so each pin still sees
* 50 Ohm and 10 nF. Returned to ground they hold 9 nC, and two short runs with a looser charge
* tolerance stalled on the pin node at switching edges ("timestep too small") that completed
* this way.
crefp refp refp_source 10n
crefn refn refn_source 10n

* CLOCK
vclk clk_source 0 pulse(0 {vdd} {tclock} 1n 1n {period/2 - 1n} {period})
rclk clk_source clk 50

* INPUT PINS
rinp inp_source inp 1k
rinn inn_source inn 1k

* DEVICE UNDER TEST
.include cells/int1.spice
.include cells/int2.spice
.include cells/modulator.spice
xdut vdd vss inp inn refp refn clk d db modulator

* FIRST DECIMATOR REGISTER
* The register has a supply of its own to keep it out of the supply-pin power. It is held in
* reset until the supply is up, as the decimator will be, because a latch resolving on the
* ramp stalled the time step.
vreg vreg 0 pwl(0 0 {tramp} {vdd})
vregreset register_reset 0 pwl(0 0 {tramp + 1u} 0 {tramp + 1.01u} {vdd})
xreg q qb clk d register_reset vreg 0 sg13g2_dfrbp_1
