* DC PATHS
* A capacitor network leaves the virtual grounds and cmc without a DC level. Each Ci1 gets
* 1 GOhm in series with its working voltage vcm - vcmi, and cmc gets 1 GOhm from a
* common-mode sense, so the operating point is the one the integrator runs at. The
* resistors are noiseless, because they are not part of the circuit.
* The common-mode term in the shunt sources holds the virtual grounds at vcmi, as Cs1 does
* once a cycle in operation. Without it the switch leakage (7 nA at ff_hot) would lift them
* by volts through 1 GOhm.
eshuntp shuntp vgn vol='v(vcm) - v(vcmi) + 1e4*((v(vgp) + v(vgn))/2 - v(vcmi))'
rshuntp outp shuntp 1g noisy=0
eshuntn shuntn vgp vol='v(vcm) - v(vcmi) + 1e4*((v(vgp) + v(vgn))/2 - v(vcmi))'
rshuntn outn shuntn 1g noisy=0
esense sense 0 vol='v(vbn) + 100*((v(outp) + v(outn))/2 - v(vcm))'
rsense sense cmc 1g noisy=0
