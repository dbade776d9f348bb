Design review
=============

The plan was reviewed against the requirements before design work started. Each finding
below was shown with a concrete failing case. The plan was corrected as stated and no
requirement was eased. A second reading of the plan added the last three rows.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The first-integrator swing read as max|x1p - x1n| over the run includes the ph2d kick
       (up to 1.7 FS on the Cs1 bottom plates) and reads about 105% of full scale, against
       27 to 29% for the settled value.
     - High
     - The swing is the settled output sampled once per clock, 2 ns before ph1 falls. The
       kick is reported separately as int1_step's excursion.
     - ``modulator_sine`` (int1_swing_pct); ``tests/test_measure.py``
       (``test_swing_samples_before_the_falling_edge``, a trace with a 1 V kick after each edge);
       ``int1_step`` (excursion_mv)
   * - 2
     - Model agreement on the closed-loop 256-cycle peak of x1 is decided by chaos: small
       perturbations move the peak by more than 10% in most draws.
     - High
     - The model's first integrator is run open loop with noise off, replaying the transistor
       run's input samples and bits from the transistor's x1 at the window start. The
       closed-loop swing is printed and gates nothing.
     - ``modulator_sine`` (model_error_pct, printed only when the loop and bit-path rows of
       the window hold); ``tests/test_model.py`` (``test_replay_*``: an ideal loop's own bits
       reproduce its x1 exactly, a doubled k1 disagrees); ``tests/test_blocks.py``
       (``test_replay_gate_reads_the_rows``)
   * - 3
     - The settling budget left out the ph2d kick and slewing; at ss_cold the 2 FS step took
       198 to 237 ns against 200 ns.
     - High
     - ota1 at about 95 uA with a 50 uA tail. int1_step applies the worst 2 FS step, times it
       from ph2d and reports excursion and output-stack headroom.
     - ``int1_step`` at every corner
   * - 4
     - The summer reset on ph2 shorted the comparator input 2 to 5 ns into its decision.
     - High
     - The summer holds y on its floating top node until ph2d and resets on ph2d.
     - ``modulator_dc`` at ss_cold; ``comparator_decision`` (recorded design check, 1 mV at ss_cold).
       An evaluating comparator whose latch gates were still open lost its decision at the
       summer reset, so the latch gates now shut on ph2 rising (phc), well before ph2d. The
       StrongARM itself resets on ph2d (phs), behind shut gates, where its reset shares the
       time steps of the ph2d edge.
   * - 5
     - In .op every capacitor is open, so the loop and noise benches linearise an OTA sitting
       at a rail. The phase-1 hold state crosses near 35 MHz, higher than phase 2.
     - High
     - Each Ci gets a 1 GOhm shunt and cmc a 1 GOhm common-mode sense. The shunt sources also
       hold the virtual-ground common mode at vcmi, because switch leakage (7 nA at ff_hot)
       would otherwise lift it by volts. No figure is printed unless the operating point
       holds. Margins are the lower of the two phases.
     - ``int1_loop``, ``int2_loop``, ``noise`` at every corner
   * - 6
     - The planted Cs1 fault (one unit instead of four) was expected to fail the model's sndr
       row, but it gives 87 to 89 dB and passes.
     - Medium
     - The Cs1 fault is attached to the noise row. The fault that moves a model figure is summer
       C1 of one unit instead of twelve, which turns the loop unstable.
     - ``[[fault]] cs1_one_unit`` fails the noise row and ``[[fault]] summer_c1_one_unit``
       fails the model's sndr row (28.4 dB at tt from a ``signoff sim`` of the model bench on
       a patched copy).
   * - 7
     - With k2 = 1/2 the second integrator clips for DC inputs above 0.88 of full scale.
     - Medium
     - k2 = 1/4 (Cs2 : Ci2 = 2 : 8) and summer weights 1 : 12 : 24.
     - ``modulator_dc``; the model's DC sweep to 0.95 of full scale (``make records``,
       doc/records.md).
   * - 8
     - The model replay feeds the transistor's own bits to the model's first integrator. With
       the summer's C2 switches on the wrong phase the loop is first order, yet the swing,
       the DC means, the replay and the capacitor-count sndr all pass.
     - High
     - modulator_sine checks every cycle that x2 steps by k2 x1 and that the bit equals
       sign(u + 12 x1 + 24 x2) where that sum is clear of zero.
     - ``modulator_sine`` (x2_step_error_pct, bit_errors); ``tests/test_measure.py``
       (``test_loop_consistency_*``, including a first-order loop that must be flagged)
   * - 9
     - Integrator 1's layout is checked as two separate leaves, so crossed wiring between
       ota1 and int1_sc would pass every check.
     - High
     - int1 is drawn, checked and extracted as one cell, and every bench that uses integrator
       1 runs on that netlist. The planted layout fault leaves one Ci1 unit unconnected.
     - signoff/integrator1.toml (DRC, LVS, extraction, ``[[fault]] ci1_unit_open`` caught by
       LVS); ``int1_step`` and ``int1_loop`` on the extracted int1
   * - 10
     - The only start-up run is a 10 us supply ramp, whose displacement current can start a
       reference with a dead start-up branch.
     - High
     - The startup bench also releases a second bias cell from its zero-current state with
       the supply already up. bias_us is the slower of the two start-ups.
     - ``startup`` (bias_us)

First whole circuit
-------------------

The landed transistor modulator was reviewed as netlists and waveforms, with held-out
whole-modulator runs at tt and block benches at two extra crossings. Each row below gives the
failing case and what now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 11
     - Every whole-modulator run at ss_cold and the tt run at +0.1 of full scale stopped with
       "timestep too small" at a switching event, 27 to 240 us into the run. The node that
       ngspice names was not the cause.
     - High
     - Solver recipe for every bench: gear, reltol 1e-4, 0.1 fF (cshunt) and 1 TOhm (rshunt)
       from every node to ground, and a step cap of 10 ns on the whole-modulator runs and 7 ns
       on start-up. See the design failure notes for the attempts on the way.
     - Every whole-modulator bench completing at tt, ss_cold and ff_hot in the CI run;
       ``make convert`` on a fresh clone
   * - 12
     - A clear decision was reversed at ph2d (tt, +0.3 of full scale, cycle 207), and the
       register missed a bit at ff_hot. d dipped 112 mV at ph2d in every cycle because the
       DAC drivers coupled into the latch's own output.
     - High
     - d and db are driven by inverters from the SR latch nodes. Two per-cycle counts are
       rows of their own: changes of d outside the comparator window, and cycles in which
       the register differs from the bit the DAC applied. The largest dip of d outside the
       window is printed beside them.
     - ``modulator_dc`` and ``modulator_sine`` at every corner (rows ``bit_path_*``);
       ``tests/test_measure.py`` (``test_stray_changes_*``, ``test_register_misses_*``,
       ``test_bit_path_*``)
   * - 13
     - vcmi = vdd/4 put ota1's input pair 23 mV over vdsat at ff, 1.08 V, 125 C and into
       triode at sf, 1.08 V, 125 C.
     - Medium
     - vcmi follows a replica of the fold node and the pair's gate-source voltage. The OTA
       headroom is checked at vcm and at vcm plus and minus the settled swing.
     - ``ota_headroom`` at every corner, ``make headroom`` over process, supply and
       temperature, and the crossing runs (``make crossings``, doc/crossings.md)
   * - 14
     - The loop benches did not load x1 with its next stage, the CPU figures did not say how
       they were taken, and the kit flip-flop was defined twice.
     - Low
     - int1_loop loads x1 with integrator 2, the summer and the comparator. CPU times name
       their conditions. The kit flip-flop comes only from signoff.
     - ``int1_loop`` at every corner; README

Model
-----

The model was built with its parameters taken from block runs at each corner, and its
findings were worked through the same way.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 15
     - The model clips each OTA where the least margin of its devices over Vdsat falls to
       50 mV. At ss_cold ota1 reaches that at 0.093 V differential (15.5 % of full scale, set
       by the NMOS cascode), below the transistors' sampled x1 peak of 25.9 %, so the model's
       SNDR at ss_cold falls to 44.6 dB although the transistor loop converts there.
     - High
     - The output stacks run at a quarter of their former current density, and the cascode
       gates are set from replicas. ota1 now keeps 50 mV up to 0.366 V differential (61 % of
       full scale) at ss_cold, and every device keeps 50 mV at the settled swing over all 45
       combinations of process, supply and temperature.
     - ``model`` at ss_cold (sndr); ``modulator_sine`` (model_error_pct);
       ``make headroom``
   * - 16
     - One record of 2^17 samples holds 128 bins in the band, and its SNDR moves by about
       0.8 dB between noise seeds, enough to pass or fail a row by the draw.
     - Medium
     - The model bench averages signal, noise and harmonic power over eight fixed seeds.
     - ``model`` (sndr_db)
   * - 17
     - The comparator's own noise cannot be simulated, because ngspice's devices are silent
       in a transient and a StrongARM has no steady operating point for .noise.
     - Low
     - The summer's reset noise on its top node (kT/C of C0 + C1 + C2 and its wiring) stands
       in for the comparator noise. It is shaped by the loop like the comparator offset.
     - ``model`` (comparator_noise_uvrms)

Modes, logic and run budget
---------------------------

The plan for the telemetry modes, the first logic and the run budget was read against the
landed circuit. The parts that these rows concern are not all built yet, and each such row
stands in signoff/pending under its key until its run exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 18
     - At ff_hot (125 C, capacitors 10 % low) kT/C of Cs1 is 4.9 uV and ota1's sampled white
       noise about 4 uV, so chopping alone leaves about 6.4 uV against the 5.3 uV that the
       stretch SNDR of 95 dB needs.
     - High
     - ota1 is chopped, and Cs1 and Ci1 grow together (for example 7 and 42 units a side)
       with ota1's current scaled to hold the settling time. The chopped noise target is
       5.0 uV at every corner.
     - Not built yet: the noise bench with chop high at every corner and the model's stretch
       row (signoff/pending, ``chopped_noise``).
   * - 19
     - A reading requested in the cycle that pd falls starts about 2 us later, while the bias
       may take up to 20 us to wake. At N = 256 the earliest bits weigh about 0.78 % of full
       scale each, so the lost cycles move the reading far past 0.1 %.
     - High
     - The sequencer holds rst for 32 cycles from pd falling, freezes chop and pd during a
       conversion and keeps its valid strobes low until the first whole result.
     - Not built yet: the logic's self-checking bench and the sequenced whole-modulator run,
       each with a reading requested as pd falls (signoff/pending, ``wake_reading``).
   * - 20
     - The locked rows and the mode rows need about 3,000 to 3,650 cycles of whole-modulator
       simulation. At 17 CPU-minutes a run of 272 cycles that is about 200 CPU-minutes, some
       100 minutes of CI on a 2-core machine.
     - High
     - A table of runs by count, start-up, power-down and wake-up in one bench a corner, the
       readings of a corner in one run, and a budget of 8 CPU-minutes a run.
     - ``scripts/signoff-all.sh`` and ``.ci/run`` print the CPU-minutes of the sign-off and
       of ``make check``; the CPU of one run alone is on signoff/pending (``cpu_whole_run``)
       until it meets 8 CPU-minutes.
   * - 21
     - Integrator 2's offset e2 adds 12 e2 / (N - 1) to an incremental reading, 0.078 % of
       full scale for 10 mV at N = 256, and the free-running rows never show it.
     - Medium
     - ota2's offset from a 30-sample mismatch run enters the incremental budget, and ota2 is
       chopped with ota1 if its share passes 0.03 %.
     - The ``ota2_offset`` stretch row (30 samples at tt) gives -4.45 to +4.50 mV, a share of
       0.035 %, so ota2 is to be chopped (signoff/pending, ``ota2_chopper``). The model bench
       prints the reading error over those offsets (``incremental_error_pct``).
   * - 22
     - With the sequencer simulated at tt only, the release of rst against ph2, ph2d and ph1
       is never exercised slow or fast, and the bridge of the logic puts an ideal edge on rst.
     - Medium
     - One sequenced run at every corner, two readings at tt and one elsewhere, with rst
       through a kit buffer at transistor level.
     - Not built yet: the incremental rows at every corner (signoff/pending, ``logic_corners``).

Landed modulator, third look
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 23
     - The drawn integrator's configuration ended SIGNOFF OPEN on a row marked as a tool fault.
       Its int1_step bench clocked int1 with the schematic clock generator and loaded it with
       the schematic int2_sc and summer, and signoff holds a row of kind analog on the
       schematic while any cell of its bench has no layout, as its help says.
     - Medium
     - bias is drawn with its own configuration and start-up row. The drawn integrator's
       int1_step holds int1 and bias only, with phase sources shaped as clkgen_phases measures
       them at the corner and the next stage as its sampled capacitors behind ideal switches.
     - SIGNOFF PASS of signoff/integrator1.toml and signoff/bias.toml; ``make phases``
       regenerates the phase table from clkgen_phases.
   * - 24
     - A fresh-clone CI took 220.5 CPU-minutes and, pinned to 2 cores, 116 min 32 s against
       CI's limit of 120 minutes.
     - High
     - Not fixed yet. Recipes that cut a cycle from 549 time points to between 180 and 316
       stalled at ss_cold and ff_hot, and grouping the clock edges saved 1 %
       (doc/simulation_cost.md). With the clock generator, comparator and amplifiers replaced
       by ideal stand-ins, the switched-capacitor networks alone take 333 points a cycle, above
       the budget of about 260, so edge work cannot close it at the landed tolerances
       (doc/simulation_cost.md, Sixth round). What is kept: 8 warm-up cycles, 32 cycles of start-up, and
       the summer C1 fault on a bench of seconds in place of the model bench.
     - The CPU-minutes printed by ``scripts/signoff-all.sh`` and ``.ci/run``;
       signoff/pending (``cpu_whole_run``, ``ci_cpu``).
   * - 25
     - A whole-modulator DC run at an input that no row names stopped at ss_cold with
       "timestep too small", so the solver recipe held only at the rows' own inputs.
     - High
     - The reference pin capacitors return to their source nodes, the comparator resets on
       the ph2d edge, a capacitor holds the ph2d sense node and the step cap is 16 ns. With
       that recipe every one of the twenty DC runs of the sweep completed, with errors of
       0.010 to 0.078 % of full scale.
     - ``make dcsweep`` (doc/dc_sweep.md): DC inputs from -0.9 to +0.9 of full scale in
       steps of 0.2 at ss_cold and ff_hot.

Fourth look
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 26
     - The cost budget was quoted in CPU-minutes, and CPU per time point moved by 2.3 times
       between two machines at the same 549 points a cycle.
     - High
     - A run's cost is given as accepted points and Newton iterations of a fixed short deck at
       tt, ss_cold and ff_hot, and CPU only as a ratio against the earlier recipe run side by
       side in the same batch.
     - ``scripts/clock_cost.py`` at the three corners, recorded in doc/simulation_cost.md.
   * - 27
     - Each drawn block makes every whole-modulator run dearer: the extracted bias cost 11 %
       more CPU than its schematic at the same points and iterations.
     - Medium
     - Each extraction's cost is measured when its block is drawn. No block was drawn in
       this round.
     - The cost record of each drawing; the blocks still to draw are on signoff/pending.
   * - 28
     - A charge tolerance of 1e-12 C switches the truncation check off on small nodes, and the
       recipes with it stalled.
     - Medium
     - Levers that keep the check: the comparator's reset moved onto the ph2d edge, a
       capacitor that keeps the ph2d sense node from switching inside one step, and a 16 ns
       step cap between the edges, each measured side by side: 8 to 10 % fewer iterations.
       trtol 14, with reltol and so the Newton tolerance left at 1e-4, took 0.8 of the CPU and
       completed 15 screening runs, but stalled 2 of 31 whole runs and was dropped.
     - doc/simulation_cost.md, Fourth round; ``make dcsweep`` (doc/dc_sweep.md).
   * - 29
     - The drawn integrator's ph1 wire couples 5.40 fF into inp and 0.22 fF into inn, and every
       DC conversion on the extraction decodes about 0.2 mV low (int1_offset -183.6 uV at tt).
     - Medium
     - Not built yet: ph1 routed at equal distance from inp and inn when integrator 1 is
       redrawn with its mode switches.
     - ``int1_offset`` (tt only so far) and the DC runs' mean errors; signoff/pending
       (``int1_ph1_coupling``).
   * - 30
     - The DC sweep stopped after six of its twenty runs, one of them stalled.
     - Medium
     - The whole sweep, failures too, with the recipe landed in this round: all twenty runs
       completed.
     - ``make dcsweep`` (doc/dc_sweep.md).
   * - 31
     - The project's own 3600 s limit on each ngspice run failed a fresh-clone CI on a busier
       machine.
     - High
     - No limit in seconds in the project's code: a run is bounded by its cycles, and signoff's
       minutes per bench are the one guard in time.
     - moiremodulator/kit.py runs ngspice without a time-out; the clean-clone ``.ci/run``.
   * - 32
     - The result tables quoted ota1's offset from before bias was drawn, and the start-up of a
       bias cell with nothing on its lines.
     - Low
     - Both rows quote the current sign-off run; start-up from bias_startup, with OTA loads.
     - ``ota1_offset``; ``bias_startup`` (bias_us)
