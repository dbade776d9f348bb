# Design failures

Each entry gives what failed, the cause and the fix.

## Comparator decided 1 mV the wrong way every cycle
- What: with a 1 mV input the comparator output stayed low whatever the sign.
- Cause: the NAND SR latch inputs loaded the two StrongARM outputs with gate capacitance that depends on the stored bit, which unbalanced the latch.
- Fix: two small inverters on each side between the StrongARM outputs and the latch.

## Comparator slower than its target at ss_cold
- What: with a 4 um input pair the decision took 3.46 ns at ss_cold for 1 mV, against a 5 ns target with too little margin.
- Cause: too little input-pair gm against the latch and buffer load.
- Fix: 8 um input pair and tail, giving 2.73 ns at ss_cold for about 0.1 uW.

## Clock bench paired the wrong edges
- What: clkgen_phases reported a lag of -959 ns at ff, 1.08 V, 125 C.
- Cause: the ph1d rising edge fell just after a fixed measurement start, so the measurement paired edges of different cycles.
- Fix: each measurement starts 20 ns before its own clock edge.

## ngspice control-section printing
- What: `echo $var` printed nothing for measured values, and `v(yp,yn)` was refused in a control-section meas.
- Cause: measured values are vectors, read with `$&var`, and meas takes single node voltages.
- Fix: `$&var` and two separate finds. A failed meas inside a control loop deletes its vector, so the decks print nothing in that case.

## Reference current spread too wide
- What: the plain beta-multiplier current ran from -36% to +62% of typical over the corners.
- Cause: the wide core device sat at Vds = vbp, and its drain-induced barrier lowering raised the effective K at the hot corner.
- Fix: a cascode pair on the core, which brought the spread to -32% and +35%.

## cmc settled 30 mV below vbn
- What: with the common-mode loop closed, cmc sat 30 mV below vbn instead of on it.
- Cause: the OTA sinks used 9.5 um fingers while the vbn unit is one 2 um finger, and the narrow-width effect differs between them.
- Fix: every mirror finger matches its unit device (sinks 2.1 um, PMOS sources 3 um, cascodes 2.5 um a finger).

## Cascode bias lost margin at one corner or the other
- What: a cascode gate set by a current times a resistor (PTAT) could not keep 50 mV of saturation margin at both ss_cold and ff_hot.
- Cause: the PTAT drop spread 0.74 to 1.24 of typical, where 0.9 to 1.1 was needed.
- Fix: each cascode replica sits on a node that mixes a fraction of vdd from an rppd divider with the PTAT drop.

## vcp replica current drifted over corners
- What: the vcp replica current spread 0.59 to 1.49 of typical.
- Cause: its current source was a 1 um NMOS at vbn, whose narrow-width effect and DIBL differ from the 2 um unit.
- Fix: two stacked vbn unit devices.

## Bias start-up check stalled
- What: a scratch start-up run of bias and ota1 stalled the transient for 16 minutes.
- Cause: an unbounded ideal common-mode loop drove the sink gates far past the rails.
- Fix: cmc tied to vbn in that check. Loop benches limit or filter their ideal common-mode sense.

## Whole-modulator run far over its CPU budget
- What: the first 256-cycle conversion at tt took 20 CPU-minutes with reltol 1e-4 and a 10 ns step cap, against a 10-minute budget.
- Cause: device evaluation of the 280 PSP transistors took 90% of the time, and the first clock generator, with long-channel delay chains, about half of all time points and Newton iterations.
- Fix, in part: a clock generator of 34 transistors with RC delays, which cut the CPU time of a 44 us run by about 35%. Looser tolerances and a larger step cap were tried and dropped, because they corrupted latches or stalled the time step (see below). With gear integration, default tolerances and the 5 ns step cap that robustness needs, a run takes well over 10 CPU-minutes, which stays on the pending list.

## Bit-dependent charge from the DAC into Ci1
- What: a scratch run showed a 3% reference error in integrator 1.
- Cause: the references were released on ph2d falling, while the top plates were still on the virtual grounds, so the switch charge that depends on the bit went into Ci1.
- Fix: a NOR latch in the DAC drivers holds the reference switches from ph2d until ph1 rises, after the top plates have left the virtual grounds.

## Wide single-finger PMOS switches
- What: a 40 um single-finger sg13_lv_pmos switch showed 930 Ohm on-resistance, against 133 Ohm with four fingers.
- Cause: the model's on-resistance rises with single-finger width beyond about 10 um.
- Fix: every switch uses fingers of 5 um or less.

## NMOS-only virtual-ground switch
- What: the Cs1 top-plate switch to the virtual ground nearly turned off during the ph2d step.
- Cause: the ph2d kick lifts the virtual ground to about 0.7 V, too close to the NMOS gate drive.
- Fix: a transmission gate.

## Leakage on the 1 GOhm loop-bench shunts
- What: in the loop benches the virtual grounds sat 50 to 130 mV above vcmi at tt.
- Cause: gate and junction leakage (about 7 nA at ff_hot) through the 1 GOhm shunts.
- Fix: the shunt sources carry a common-mode term that holds the virtual grounds at vcmi, so the shunts stay 1 GOhm.

## Phase-1 common-mode margin
- What: the common-mode loop of int1 had 63 degrees at ff_hot in the phase-1 hold state, and int2 67 degrees.
- Cause: too much common-mode loop gain from the CMFB capacitors in the hold state.
- Fix: a capacitor Cx from cmc to vss (0.5 pF in int1, 0.125 pF in int2), which gives 74 and 76 degrees.

## Integrator step bench started off range
- What: the supply ramp left x1 at +100 mV, and a floating DAC stopped the virtual-ground common-mode reset.
- Cause: the references and the DAC were active from the first cycle, before the bias and the common mode had settled.
- Fix: a warm-up with the references at mid-supply and the DAC active from cycle 3, the references released at cycle 36, then the -FS/6 cycle and the 2 FS step.

## Time step stalled at the reference pins
- What: whole-modulator runs stopped with "timestep too small" at node refp or refn, at clock edges 30 to 150 us into the run.
- Cause: two causes were found. Early stalls came about 20 ns after ph1 fell, at the summer reset, where the comparator was driven through its balanced state (see the lost decisions below). Later ones came from 0.1 Ohm of series resistance that had been put on the 10 nF pin capacitors: the same runs went through with the capacitor straight on the pin.
- Fix, first attempt: the comparator is in reset before the summer resets, the decimator register is held in reset through the supply ramp (its latch resolving at power-up stalled one run at 7 us), and the transient benches used a 5 ns step cap. That cap still stalled the tt run at +0.1 of full scale and every ss_cold run.
- Later finding: the pin capacitor and its series resistance were not the cause. The node that ngspice names is the first node with no source on it, whichever node fails. The stalls sit at switching events where the step has grown during a quiet stretch, and they repeat exactly because the runs are deterministic. See the solver recipe below.

## ota1 flicker noise six times its budget
- What: the first ota1 gave 24.4 uV of input-referred flicker noise from 1 Hz to 1 kHz at tt (27.1 uV at ff_hot), so the noise bench read 25.1 uV against 10 uV.
- Cause: sinks and sources at L 1 um with a high gm, and an input pair of only 80 um x 1 um. The NMOS sinks gave 45% of the flicker, the PMOS sources 29% and the pair 24%.
- Fix: input pair 900 um x 0.5 um (beta stays 0.78), sinks at L 8 um and sources and tail at L 6 um, with the bias unit devices moved to the same lengths. The noise bench now reads 7.1, 6.2 and 8.3 uV at tt, ss_cold and ff_hot.

## Operating point held by gate current
- What: with an unbounded cmc sense, .op settled with cmc tens of volts off and reported it as a solution.
- Cause: gate current of the sinks balanced the ideal sense.
- Fix: a bounded common-mode sense in the offset bench and the scratch benches.

## Start-up kick half on at ss_cold
- What: the start-up kick node sat at 0.38 V at ss_cold with the reference running.
- Cause: the longer vbn unit lowered vbn to 0.32 V, and the detector lost to the always-on pull-up.
- Fix: a wider detector (4 um x 1 um).

## Input pair near triode at ff_hot
- What: the ota1 input pair sat 46 mV from saturation at ff_hot.
- Cause: its |Vgs| drops to 0.15 V at the large width and high temperature, so the fold node was too high.
- Fix: the NMOS cascode gate replica sits on half a vbn unit plus 7.8 kOhm, so the fold nodes follow vbn.

## cmc 30 mV off vbn at ff_hot
- What: with the common-mode loop closed, cmc settled 30 mV from vbn at ff_hot, which would move the x1 common mode as much.
- Cause: the drain voltage of the sinks did not match that of the vbn unit, and whole sinks on cmc carried 20 pF and 3 nA of gate leakage.
- Fix: each sink is 10.8 fixed vbn units plus one unit on cmc, with the fold nodes tracking vbn.

## Comparator decisions lost after they were made
- What: in whole-modulator runs about one decision in seven was reversed, with y as large as 380 mV, and x1 swung to 96% of full scale on the sine. The same event stalled the time step at the reference pins.
- Cause: the StrongARM stayed in evaluation through phase 2, so the summer reset on ph2d drove its regenerated outputs through the balanced state and flipped the SR latch. With the reset moved earlier, the reset itself flipped the latch: the output that had stayed high dips while the internal nodes precharge.
- Fix: phc is high only from ph1 falling to ph2 rising, well before the summer reset, and the latch inputs are NAND gates that pass a decision only while phc is high.

## Loose solver tolerances corrupted the latches
- What: with reltol 1e-3, vntol 10 uV, abstol 100 pA and trtol 10, the comparator's SR latch flipped at the comparator reset with both latch inputs held high, and small decisions came out wrong.
- Cause: the solver stepped over the reset edge in three points 0.6 ns apart, so the latch state was not resolved. The flips were numerical.
- Fix: ngspice's default tolerances for the whole-modulator benches. The comparator keeps its latch gates, which close before the reset in any case.

## Register lost its data under trapezoidal integration
- What: with trapezoidal integration the kit flip-flop in comparator_decision kept q high through every cycle, and in the sine run the register bits differed from the comparator's bits.
- Cause: the master latch flipped at the rising clock edge in the solution. With gear integration at the same tolerances the same deck gave no bit error, and the flip-flop alone worked with either method.
- Fix: gear integration for every bench.

## Time step stalled with the first solver recipe
- What: with gear, reltol 1e-4 and a 20 ns step cap, the ss_cold sine run stopped with "timestep too small" 124.8 us in (4 ns after the clock fell) and the ss_cold run at +0.5 of full scale 235.1 us in (11 ns after it fell), once the comparator had its output drivers. The tt runs at +0.1 and +0.3 and the ff_hot sine run completed.
- Cause: not found. Any change of the circuit or of an option moves the events, and Newton then fails at every smaller step.
- Fix, first attempt: trtol 1 completed the ss_cold sine run but took 28 CPU-minutes beside seven other runs. A 10 ns step cap with reltol 1e-4 completed the ss_cold run at +0.5 in 17 CPU-minutes beside seven other runs.
- Second stall: the comparator offset bench, a small deck of clkgen, summer and comparator, stopped the same way at ss_cold 32.27 us in, 4 ns after the clock fell, while the StrongARM regenerated from a balanced input (outputs at 0.60 and 0.64 V). It repeats in 34 s, so options could be compared on it. itl4 = 100 and gmin = 1e-10 stalled at the same instant. trtol = 1, maxord = 1, rshunt = 1e12 and cshunt = 1e-16 went through.
- Second attempt: cshunt = 1e-16, which puts 0.1 fF from every node to ground. With the new clock generator and the drawn int1 the tt run at +0.5 of full scale then stopped 17.39 us in, at ph2d, and that stall also repeats in a minute. There, cshunt = 1e-15, itl4 = 50 and gmin changes stalled at the same instant, while rshunt = 1e12 went through, as it did on the comparator stall.
- Fix: the recipe is gear, reltol 1e-4, cshunt 1e-16, rshunt 1e12 and a 10 ns step cap on the whole-modulator runs. rshunt gives every node 1 TOhm to ground, a thousand times above the 1 GOhm DC paths of the loop benches, so floating nodes (the summer's top node, the capacitor plates between phases) keep a DC level while their switches are open. It moves the operating points of nodes that float in .op, so the common-mode margin of int2 fell from 75.2 to 69.2 degrees at tt (65.7 at ff_hot, limit 60), while int1's margins moved by less than 3 degrees and the noise estimate by 0.05 uV.

## d kicked by the DAC drivers at ph2d
- What: with reltol 1e-4, d dipped 112 mV at ph2d in every cycle, and with the default reltol one clear decision was reversed there.
- Cause: the DAC drivers switch on ph2d and couple into d through their gate capacitance, and d was the SR latch's own output node.
- Fix: d and db are driven by inverters from the latch nodes. The dip is 36 mV at tt and 41 mV at ff_hot, with no change of d outside the comparator window and no register miss.

## Kit flip-flop defined twice
- What: ngspice warned "redefinition of .subckt sg13g2_dfrbp_1, ignored" in every bench with the register.
- Cause: the configuration included the kit's standard-cell netlist while signoff already supplied the cell.
- Fix: the include is gone. The sine bench, a command, lists the kit flip-flop among its cells.

## Loop bench operating point with the next stage
- What: with integrator 2 and the summer loading x1, the phase-1 operating point of int1_loop put x1 162 mV above vcm and the PMOS cascodes 11 mV from saturation.
- Cause: in the phase-1 configuration the summer's top node floats, so .op had no DC level for it and settled on a wrong solution.
- Fix: 1 GOhm from each summer top node to vcm in the bench, like the other DC paths.

## Extracted integrator simulated finger by finger
- What: Magic's extraction of the drawn int1 held 436 MOS devices against 59 in the schematic, which would have made every whole-modulator run about twice as slow.
- Cause: every PCell finger is extracted as a device of its own.
- Fix: scripts/merge_fingers.py joins parallel fingers of one model, length, gate and bulk into one multi-finger device with the summed width and junction areas, drops shorted dummies, and keeps every parasitic capacitor. The merged netlist is the one simulated.

## Output stacks short of headroom at low supply and hot
- What: with vcmi tracking the fold node, the OTA input pairs and tails kept at least 96 mV over Vdsat at every combination of process, supply and temperature, but the cascodes and current sources of ota1 and ota2 fell below 50 mV at the settled swing in 22 of 45 combinations, down to -57.6 mV (ota1 NMOS cascode, ss, 1.08 V, 125 C).
- Cause: at 1.08 V each side of the output has 0.45 V for two devices, and with the 50 mV margin on each the two Vdsat must stay under 0.35 V. At ss, 1.08 V, 125 C the sink and NMOS cascode took 0.215 and 0.181 V, and the PMOS source and cascode 0.252 and 0.165 V. The fold nodes sat near vbn, which left the sinks 120 mV and the NMOS cascodes -58 mV.
- First attempt: the cascode gates were regenerated to share the room evenly. cmc moved up to 22 mV off vbn, because the sinks no longer copied the vbn unit's drain voltage. The old generators stayed, and vcmi came from a fold replica on a sink of its own.
- Second attempt, the fix: the output stacks of both OTAs run at a third to a quarter of their density. The vbn unit is 32u/4u and the vbp unit 40u/3u (twice as wide, half as long, same area), so the sinks, sources and tail keep their area and their units. The NMOS cascodes are three times and the PMOS cascodes two and a half times as wide. At ss, 1.08 V, 125 C the four Vdsat are now 0.166, 0.153, 0.178 and 0.150 V. The vbn unit sits under a copy of the NMOS cascode, with its gate 0.25 V below the cascode drain on a resistor, and its PMOS source under a copy of the PMOS cascode. The sinks so copy the unit at whatever level vcn sets, and cmc stays near vbn. ncs is 0.13 vdd plus the replica current in 30 kOhm, which lets the fold nodes rise from 0.19 V cold to 0.24 V hot. pcs is vdd less 0.18 vdd and the replica current in 13 kOhm, nearly flat over temperature.
- Result: `make headroom` finds no combination below 50 mV. The least margins are 59.7 mV (ota1 PMOS source, ss, 1.08 V, 125 C) and 60.1 mV (ota2, same device and combination). The input pairs keep at least 127.6 mV and the tails 231.6 mV. cmc - vbn runs from -8.0 to +10.1 mV in ota1 and from -1.7 to +4.2 mV in ota2, against -3.3 to +2.6 mV before. The bias draws 15.6 uA more at tt (the two dividers and the level shift), about 19 uW at 1.2 V. The whole-modulator benches were not rerun.

| Bench | tt | ss_cold | ff_hot | Before (tt / ss_cold / ff_hot) |
|---|---|---|---|---|
| int1_loop, differential / common mode (deg) | 74.0 / 91.1 | 74.3 / 90.7 | 72.6 / 90.8 | 73.2 / 87.8, 73.9 / 88.1, 71.7 / 86.5 |
| int2_loop, differential / common mode (deg) | 81.8 / 77.6 | 88.5 / 78.2 | 79.7 / 75.5 | 82.1 / 69.2, 88.9 / 70.6, 79.9 / 65.7 |
| int1_step settling (ns) | 74.3 | 106.1 | 57.9 | 71.3, 99.9, 56.7 |
| noise (uVrms) | 7.48 | 6.57 | 8.73 | 7.14, 6.28, 8.34 |
| ota1 offset, mean +-3 sigma (mV) | -0.75 to +0.67 | -0.68 to +0.63 | -0.92 to +0.81 | -0.71 to +0.66 at tt |

## Start-up kick held on by the new vbn unit
- What: with the vbn unit at 32u/4u the start-up kick sat at 0.34 to 0.50 V cold and raised the reference current to 7.5 uA a unit at ss, 1.32 V, -40 C, against 3.8 uA.
- Cause: vbn fell to 0.25 V at tt, -40 C, too low for the detector to win against the pull-up.
- Fix: the detector sits on vbnd, 0.25 V above vbn. kick now stays below 4 mV.

## vcp and the vbn unit held each other off
- What: int1_step at ss_cold gave no settling figure. The outputs sat 200 mV above vcm, with vcp at 0.95 V, vbn at 0.095 V and kick at vdd.
- Cause: the PMOS cascode over the vbn unit takes its gate from vcp, and vcp is pulled down by two vbn units, so both could rest off. The kick only pulled vbp.
- Fix: the kick also pulls vcp. Scratch start-ups of bias, ota1 and ota2, from a supply ramp and from every node at zero with the supply up, settled within 4 us at six corners.

## Gate current of the CMFB switches into cmc
- What: int2_loop at ff_hot gave no figure, because the phase-1 outputs sat 8.1 mV from vcm (limit 5 mV).
- Cause: in phase 1 the 1u/0.18u switches from Cr to cmc have their gates at vdd. With cmc following the lower vbn (0.134 V, was 0.239 V) each passed 0.21 nA of gate current into cmc, and the bench's 1 GOhm common-mode path turns that into the output error.
- Fix: 0.5u/0.13u switches in int1_sc and int2_sc, drawn in int1 as well.

## Operating points of the headroom bench did not converge cold
- What: ota_headroom found no operating point at sf, 1.2 V, 27 C and fs, 1.32 V, 27 C.
- Cause: a high-gain feedback loop in the bench, started from nothing at the full swing.
- Fix: one DC sweep out from vcm, a feedback gain of 10, and starting guesses on the bias nodes.

## Substrate taps too short in the drawn int1
- What: KLayout's DRC reported 90 LU.a and 24 LU.b errors in the first int1 layout.
- Cause: the tap lengths were set before the PCells were measured, so every tap was a few um long.
- Fix: the devices are drawn first and each row's tap spans the row.

## Tap too far from the PMOS switch row
- What: six LU.a errors beside the PMOS switches.
- Cause: every source and drain strip had a track of its own, which pushed the row's tap 25 um away.
- Fix: one track per net.

## Unused port with no shape
- What: LVS reported a label on no drawn shape for ph2db, which nothing inside int1 uses.
- Cause: the port had no metal, and the first stub left the label just beside it.
- Fix: a labelled Metal3 stub under the label.

## Virtual grounds coupled through the array wiring
- What: the first extraction gave 151 fF between vgp and vgn.
- Cause: their Metal3 lines ran side by side through the capacitor array and in neighbouring trunks.
- Fix: fixed line slots in the array and a set trunk order, which brought it to 79 fF.

## Start-up run stalled at ss_cold
- What: with the full recipe the ss_cold start-up run stopped with "timestep too small" 34.95 us in, 1 ns after the clock fell, while every other whole-modulator run completed.
- Cause: the same solver stall as above, at another switching event.
- Fix: the start-up bench uses a 7 ns step cap. On the same deck a 12 ns cap stalled 58.4 us in, and 7 ns ran through at ss_cold, tt and ff_hot.

## Clock generator edges
- What: the first grouped-edge clock generator gave ph1b a 1.2 ns falling edge, a ph1d lag of 2.5 to 5.1 ns, and a ph2d lag of 15.1 to 28.2 ns across the corners.
- Cause: a NAND held half on by a slow guard ramp, a sense gate that also drove the 90 fF ph1db load, and a Schmitt-type sense that followed Vtn.
- Fix: ph1b is taken from ph1, a small sense gate feeds separate drivers, and ph2d uses an NMOS-heavy 0.3 um sense on a falling ramp (lag spread 1.11 over the corners). ph2 trails ph1d by 0.4 ns so that phc stays 6 ns wide at ss_cold. Without rshunt in the recipe this generator stalled full runs at tt and ss_cold, and so did the old one at ss_cold; with the present recipe every whole-modulator run completes with it.

## Small decisions reversed by kickback at ss_cold
- What: the ss_cold sine run gave one low bit with y = +58 mV (+1.57 mV at the comparator) in cycle 94 of the window, and none at tt or ff_hot. A scratch deck of clkgen, summer, comparator and register with that cycle's input levels repeated it in 45 s. With the clock generator bench's switch loads, less the summer's own, phc is 5.96 ns wide at ss_cold, and the wrong decision split 3.6 ns after phc rose, so the window was not the limit.
- Cause: kickback into the summer. As the tail turns on, the input pair pulls both summer nodes down by 59 mV at ss_cold and 67 mV at tt. ph1d falls only 3.9 ns after phc rises, so the input switches are still on and refill the bottom plates through an on-resistance that depends on the input level. With a large u (+177 mV) and an opposing x1, that turned the common-mode step into about 2 mV of differential error against the input, and +1.5 mV at the summer stood near -0.6 mV while the latch decided. The same difference carried by x2 alone was decided correctly at 0.5 mV. The previous bit only tipped decisions that were already balanced.
- Before the fix, after a decision of the other sign and with u at 177 mV against the sign of x1, 1.5 mV was decided wrong at ss_cold and 2 mV correctly in 3.54 ns (phc rising to d), 0.5 mV wrong at tt and 1 mV correctly in 1.33 ns, and 0.25 mV wrong at ff_hot.
- Fix, first attempt, kept: a 2 um x 2 um MIM capacitor (6.3 fF) from phcd to each summer node, which lifts both nodes by the charge that the pair takes. 2.5 ns into the evaluation the common-mode step is now +1.0, -1.5 and -3.8 mV at ss_cold, tt and ff_hot, against -49, -9 and -12 mV before. Every decision comes out right down to the smallest levels tried: 0.08 mV at ss_cold and 0.05 mV at tt with u at 177 mV, and 0.25 mV at ff_hot and with u at 400 mV. 1 mV is decided in 2.16 ns at ss_cold and 1.29 ns at tt, and 0.08 mV in 2.71 ns at ss_cold. The static offset stays at 0.24 mV. The sine runs at ss_cold, tt and ff_hot give no wrong bit, no change of d outside its window and no register miss. The ss_cold run at +0.5 of full scale gives a mean error of 0.036 % with no change of d outside its window and no register miss.
- The comparator_decision bench now loads the phases with the same estimates instead of 0.3 to 1 pF, prints the narrowest phc window, and makes its 1 mV from a 400 mV u with an opposing x1. On it the old comparator decides all four measured cycles wrong at ss_cold (bit_errors 8, counting d and q), and the new one decides in 2.06 ns within a 5.97 ns window.

## Model bench lost its device models at ff_hot
- What: the ota_dc deck of the model bench stopped at ff_hot with "Unknown model type pspnqs103va", while the same deck ran at tt and ss_cold.
- Cause: the block decks run side by side in one folder, and each run rewrote the shared .spiceinit. One ngspice read it half written and missed the line that loads the PSP NQS model.
- Fix: each run writes its .spiceinit under a name of its own and renames it into place, so a reader sees the whole file or the previous one.

## Model swing limited by the output stacks at ss_cold
- What: before the OTA output stacks were resized, the model bench found ota1 at 50 mV of margin over Vdsat at 0.093 V differential (15.5 % of full scale) at ss_cold, set by the NMOS cascode. The model clipped x1 there, below the transistors' sampled peak of 25.9 %, and gave 44.6 dB of SNDR.
- Cause: the same lack of output-stack headroom that `make headroom` found at low supply.
- Fix: the resized output stacks (see above). ota1 now keeps 50 mV up to 0.366 V differential at ss_cold, and the model gives 93.7 dB there.

## Small decisions reversed by kickback at ss_cold, second attempt
- What: after the OTA output stacks and the bias were changed, the ss_cold sine run gave one low bit again, in window cycle 171 with u = -422 mV, x1 = +32.3 mV, x2 = +4.4 mV and y = +72 mV (+1.87 mV at the comparator). tt and ff_hot gave no wrong bit. In the sine run a dip as ph1 fell had already brought the comparator input down to between 0.6 and 1.0 mV when phc rose.
- Cause: the balance capacitors of the first attempt. phcd rises in about 0.4 ns, and through them it lifted both summing nodes by 67 mV about 0.3 ns before the pair's own pull brought them back. Within a decision the summer's bottom plates float behind input switches whose resistance depends on the level, so each summing node behaves as about 140 fF rather than 1 pF, and the side with the stronger u switch follows differently. A kick of either sign therefore turns partly differential, and its sign follows the sign of u. The first attempt was checked only with u of the same sign as y, where the upward step helps. With the sine run's mix and no ph1 dip, a short deck of clkgen, summer, comparator and register at ss_cold kept only 0.07 mV of the 1.89 mV one ns into the evaluation, and it decided all six cycles wrong at 0.80 mV (y = 30 mV), whatever the previous bit.
- Tried and dropped: without the balance capacitors the kick was -51 mV, which helps this mix and fails the old one. A u switch of 1u NMOS and 3u PMOS, for a resistance nearer symmetric about vcm, reversed the sign of the error instead of removing it, so the level-dependent junction capacitance matters as much as the resistance.
- Fix, second attempt, kept: no capacitor is driven from phcd, and 150 fF from each summing node to vss, six units of the summer's 25 fF, holds the fast load. The kick at ss_cold is now -25 mV and +2 mV at most, and one ns into the evaluation the input has moved by +0.01 mV with the sine run's mix and -0.25 mV with the old one (0.86 mV at the start). The capacitors cost 14 % of the summed signal.
- comparator_decision now runs both mixes side by side, each in a copy of the circuit of its own, at y = 38.9 mV. The second copy takes the sine run's mix, with its sign changing every second cycle, so that each sign follows a bit of each sign. The comparator of the first attempt decides every cycle of the second copy wrong at ss_cold (bit_errors 12). The new one gives no error, with these figures.

| corner | bit_errors | decision_ns | d_valid_ns | y_in_mv | phc_ns | comparator_uw |
|---|---|---|---|---|---|---|
| ss_cold | 0 | 2.67 | 3.99 | 0.860 | 5.97 | 0.163 |
| tt | 0 | 1.26 | 2.04 | 0.882 | 4.84 | 0.220 |
| ff_hot | 0 | 1.07 | 1.60 | 0.881 | 4.43 | 0.657 |

- The sine runs at ss_cold and tt complete and give no wrong bit, no change of d outside its window and no register miss. The ff_hot sine run and the other whole-modulator benches were not run. A first ss_cold run, with the same capacitance drawn as one 10 um square per side, stopped with "timestep too small" at refp 256.1 us in, at a rising clock edge, past the cycle that had failed.

## DC run stalled again after the OTA resizing
- What: in the clean-clone CI run after the OTA output stacks and the bias changed, the tt run at -0.5 of full scale stopped with "timestep too small, trouble with node refp" 227.35 us in. Every other whole-modulator run completed.
- Cause: the same solver stall as before, at another switching event of the changed circuit.
- Fix, first: a 7 ns step cap, as start-up has. The same run completed with 7 ns (1055 s) and with 8 ns (1036 s) beside other simulations, with the same mean error of 0.024 %.
- Second stall: once the comparator had its hold capacitors, the next clean-clone CI run stopped the same tt run at -0.5 with 7 ns, 36.9 us in, again at refp.
- Fix, second: an 8 ns step cap. All five DC runs (tt at -0.5, +0.1 and +0.5, ss_cold and ff_hot at +0.5) completed with 8 ns and with 6 ns, ten runs side by side, with the same means to 0.001 %. 8 ns was kept because it costs fewer time points.

## Drawn-integrator row held on schematic cells
- What: signoff/integrator1.toml ended SIGNOFF OPEN on its settling row, listed as a fault of signoff.
- Cause: its int1_step bench clocked int1 with the schematic clkgen and loaded it with the schematic int2_sc and summer. A row of kind analog holds the schematic while any cell of its bench has no layout, as signoff documents, so the row could never judge drawn cells.
- Fix: the drawn configuration's int1_step holds int1 and bias only. Sources rebuild the eight phases from clkgen_phases at the corner, and Cs2 and the summer's C1 load x1 through ideal switches. It settles in 74.4, 106.6 and 57.8 ns at tt, ss_cold and ff_hot, against 74.3, 106.1 and 57.9 ns with the real clock generator and next stage. The row now waits only for the drawn bias.

## Clock generator delays at the crossings
- What: at ff, 1.32 V and 125 C with slow passives, ph1d fell 5.32 ns after ph1 (target 2 to 5 ns) and ph2d rose 20.9 ns after ph2 (target 10 to 20 ns).
- Cause: both delays are an rppd resistor into a MIM ramp, sensed by an NMOS-heavy inverter whose threshold rises with Vtn. That tracks the process corners, where slow transistors come with slow passives, but adds up at the crossings. At ss, 1.08 V and -40 C with fast passives the same delays were 3.37 and 10.9 ns, a spread of 1.9 against the window's 2.
- Fix: both resistors shortened (44.5 to 38 um and 88 to 82.5 um), which centres the delays in their windows. clkgen_phases now gives ph1d 3.00 to 4.63 ns and ph2d 10.30 to 19.64 ns over tt, ss_cold, ff_hot and the six crossings.

## Power-down pull-downs leaked into the bias lines at ff_hot
- What: with pd low, the first power-down switches moved vcm by -1.9 mV, vcmi by -3.7 mV and vcn by -1.6 mV at ff_hot, where tt and ss_cold moved less than 0.6 mV.
- Cause: each line had an NMOS pull-down of 0.5u by 0.5u, which leaks 19 nA with its gate at vss at ff, 125 C. The lv NMOS leaks least at the shortest channel, where the halo implant raises the threshold: 0.3u by 0.13u leaks 1.4 nA there.
- Fix: every pull-down is 0.3u by 0.13u. With pd low the lines now stay within 0.7 mV of their values without pd at tt, ss_cold and ff_hot.

## Resistor tracks of the bias layout over the pair row
- What: the first bias layout shorted x and ncstop to vdd in LVS, and DRC found four Metal2 spacing errors near the tap of the pair row.
- Cause: the rppd array stood a fixed 8 um above the transistor rows, but the fifteen tracks under it reach 11.7 um down, so they ran over the pair row's tracks and tap line.
- Fix: the array's position counts the tracks under it. DRC and LVS are clean.

## Core current raised by the finger width of the drawn core
- What: the first extracted bias ran 4 % more core current than the schematic at ff_hot (7.04 against 6.77 uA), which moved vcn by +6.3 mV, vcmi by -7.7 mV and vbp by -3.2 mV. tt and ss_cold moved by about 1 mV.
- Cause: xmcore and its copies were drawn as two 10 um fingers each, where the schematic has one 20 um finger. The kit's model sets the constant-gm current of the weak-inversion core differently for narrower fingers, most when hot, as the schematic with the core split the same way showed.
- Fix: the core devices are drawn as single 20 um fingers. The extracted bias now stays within 1.6 mV of the schematic without pd at tt, ss_cold and ff_hot.

## Faster solver recipes stalled at the slow corner
- What: a charge tolerance of 1e-12 C cut a whole-modulator cycle from 549 to about 200 time points and the CPU time by 2.2 to 2.8 times, but full runs stopped with "timestep too small" at ss_cold and ff_hot. With abstol 1e-9 or cshunt 1e-15 added, and with chgtol 1e-13, every finished run of the first sweep inputs at ss_cold stalled as well.
- Cause: with the looser truncation check a latch chain or a slow inverter switches within one step, and the accepted state overshoots the supply. The stalls came at the same time whatever the Newton iteration limit, and KLU, pivrel, maxord 1 and a run without the register did not remove them.
- Fix: none kept. The landed recipe stays, and doc/simulation_cost.md records the attempts with their figures. The run's CPU time stays on the pending list.

## ph2d edge stalled the run once the truncation check was loosened
- What: with trtol 28, 40 or 70 in place of 7, short whole-modulator runs stopped with "timestep too small" on the ph2d edge (tt at 35.94 and 25.20 us, ss_cold at 23.25 us).
- Cause: ph2d is timed by a 14 ns RC ramp sensed by a skewed inverter. Along the ramp the step grew to about 2 ns, and the inverter's output late2, on 2 fF of wire, crossed most of its swing inside one step. The solve of the next step, with late2b, ph2d, the DAC drivers and the reference pins switching at once, failed, and a failed solve with the kit's OSDI models restarts from its own failed iterate (doc/simulation_cost.md), so every smaller step failed too.
- Fix: a 20 fF MIM capacitor on late2, with the ramp resistor shortened from 82.5 to 79 um to keep ph2d centred in its window. 10 fF was not enough at trtol 70 and ss_cold.

## trtol 70 stalled at the clock edges
- What: with the late2 capacitor, trtol 70 halved the iterations of a short run at all three corners, but 6 of 15 screening runs stalled, 0 to 0.5 ns after clk rises and 5.7 ns after it as ph1 rises.
- Cause: the same single failed solve, now on edges with several gates switching in one step.
- Fix: none for trtol 70. trtol 14 completed all 15 screening runs and is the one taken.

## trtol 14 stalled a sine run of CI
- What: with trtol 14, the late2 capacitor and a 16 ns cap, 15 screening runs and 19 of the 20 DC sweep runs completed, but the clean-clone CI's ff_hot sine run stopped with "timestep too small" 30.56 us in, 0.4 ns after clk rose, and the sweep's ff_hot run at -0.5 of full scale stopped on the ph2d edge.
- Cause: the looser truncation check lets the step grow further before edges that are not at a breakpoint of a source, and one failed solve ends the run (doc/simulation_cost.md, What a stall is).
- Fix: trtol is back at its default of 7; the comparator's reset on ph2d, the late2 capacitor and the 16 ns cap stay.

## Comparator offset bench counted a decision made before the clock ran
- What: in the same CI the model bench stopped at ss_cold: "the decisions do not change once from 0 to 1 along the ramp (3 changes)".
- Cause: while the supply ramps up, before clk runs, phc opened the latch gates once while phs still held the StrongARM idle, so d kept its reset value for an input of +0.93 mV. The offset measurement took that pulse as the ramp's first decision.
- Fix: the offset measurement counts only evaluations after clk first rises, and the bench saves clk for it; a test record with such a pulse gives its known trip point.

## Reset bench measured nothing
- What: the first int2_reset deck printed no figure, and ngspice refused every `at=` of its measurements ("RHS invalid").
- Cause: a .control section cannot read .param values, so instants written as `{treset - 2n}` do not exist there.
- Fix: the deck rebuilds its instants with `let` from the same numbers and passes them as `$&name`.

## ota2 offset too large for an incremental reading
- What: the 30-sample ota2_offset run at tt gives -4.44 to +4.49 mV (mean -+3 sigma, sigma 1.49 mV), six times the spread of ota1. In a reading of 256 cycles 4.49 mV leaves 2 e2 / (k1 (N - 1)) = 0.035 % of full scale, over the 0.03 % share that ota2 may take.
- Cause: ota2's pair is 16 um x 1 um and its sinks 47.2 um x 4 um, sized for 20 uA and a light load, not for matching.
- Fix: ota2 is to be chopped in the same gap as ota1. It is not built yet and stands on signoff/pending (`ota2_chopper`).

## Trapezoidal integration stalled two runs of CI
- What: with `method=trap` and the landed tolerances, the short runs took 0.81 to 0.84 of gear's CPU and all 15 screening runs completed, but a clean-clone CI lost the ff_hot sine run (268.4 us in) and the ss_cold start-up run (23.7 us in) with "timestep too small" on refp.
- Cause: a larger step allowed by trap's smaller truncation error, then a failed solve at an edge that the run cannot recover from (doc/simulation_cost.md, What a stall is). The reference pin node is the first node named, not necessarily the cause.
- Fix: gear stays for every bench.

## Mode circuits raised the cost of every run
- What: the clock generator with chop phases and power-down grew from 46 to 117 MOS and a short whole-modulator run cost 1.37 of the CPU at tt; a leaner one of 97 MOS still cost 1.21 to 1.37 at the three corners. The chopped integrator 1 adds 15 MOS.
- Cause: CPU per time point grows with the MOS instances, and the interlocked chop swap puts four more transitions in series between ph1d and ph2 (46 to 60 points a cycle there, from 18 to 21).
- Fix: not landed. The mode circuits wait until a run is cheap enough to carry them (signoff/pending, `cpu_whole_run`, `chopped_noise`, `power_down`).

## A solver option appended to the cost deck did not take effect
- What: the network-only cost variant with `reltol=1e-3` appended to the deck's `.option` line gave exactly the counts of the landed tolerance (333.3 points a cycle, 57,652 iterations).
- Cause: the line already set reltol=1e-4, and ngspice kept the first of the two settings.
- Fix: scripts/cost_variants.py replaces an option that the line sets and appends only a new one, with a test for each; the rerun gave 166.3 points a cycle.

## Bias core fingers too far from a substrate tie
- What: in the drawn bias cell the lower 4 um of each of the eleven 20 um fingers of the xmcore row (xmcore, its eight wide copies and two dummies) lay more than 20 um from a substrate tie, up to 24 um, against LU.b of the layout rules (Latch-up). `signoff run` passed the cell's DRC.
- Cause: each transistor row had one tap, above its source and drain tracks, and the kit's DRC deck flags only an N+Activ shape of which no part comes within 20 um of a tie, so a finger whose top is close passes it.
- Fix: layout/draw.py gives a row whose active reaches farther than 20 um from its tap a second tap under its gate tracks, and `make latchup` (scripts/latchup.py, in `make check`) measures every part of N+Activ in the drawn cells; the farthest is now 15.70 um in bias.
