Design review
=============

The plan of the block was reviewed before design work started, by reviewers who read only the requirements and the plan and worked concrete cases through it. A second review of the plan added the last two rows. The table keeps each finding with its failing case, its severity, the fix that the design carries, and the bench, row or test that covers it now. A finding whose cover needs a part that is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - After the trigger the losing sense node is pulled down only by half the tail (10 uA into 100 to 200 fF), so the swing reaches 80% of the supply at least 12 ns after the trigger and the output latch reads its own threshold.
     - Blocking
     - An NMOS cross-coupled pair with a footer switched by ``trig`` carries at least 50 uA at ss_cold while triggered. The output latch has gate-only inputs.
     - regeneration_time (at most 5 ns, every corner) in the read bench. read_corners and resolve_2mv fail on a wrong bit.
   * - 2
     - The common-mode replica had two current sources in series on one node and no path for the DAC current, so the node could move by 0.2 V with the code or a 2% mirror error.
     - Blocking
     - One diode-connected nfet_01v8 fed by a mirror sets the common mode. The DAC always draws 7 units from it, k through R_p or R_n and the rest directly.
     - preselect prints the common-mode movement over codes -7 to +7 at every corner. tail_sink_headroom (at least 200 mV, every corner) in the read bench.
   * - 3
     - The gain budget was a width ratio. With the diode 5% to 15% wider than the cross device and the pair's output conductance, the gain at 90 ns is 9 to 13 and the 5 mV row gives 46 mV.
     - Blocking
     - The net conductance G of one side is budgeted, every output conductance included, with A = (gm/G)(1 - exp(-G T / C)). The pair is longer.
     - amplified_output at every corner (schematic now, extracted slice later). latched_in_amplify holds every one of the 40 offset samples at 0.
   * - 4
     - The kit multiplies nfet_01v8 mismatch by a geometry factor of 4.15 at the minimum size, so the minimum pair has a sigma of 78 mV and the forced offsets of 7 mV would cover only 7% of the cells.
     - Serious
     - The pair is W 0.42 um, L about 0.5 um, near 23 mV.
     - cell_offset_sigma over 40 samples.
   * - 5
     - The pair's input-referred flicker noise over 1 Hz to 6.25 MHz is about 1.26 mV at the minimum size.
     - Blocking
     - Longer pair. Its length and current are chosen together with the noise row.
     - input_noise at every corner (schematic now, extracted slice later).
   * - 6
     - The planned load runs at high gm/Id, so its offset referred to the inputs is 8 to 11 mV, and a load with less gm needs 1.1 V of Vsg at ss_cold.
     - Serious
     - res_high_po source degeneration of the load. The offset formula counts g_d + g_x of one side. The sense common mode is checked at ss_cold before and after the trigger.
     - sa_offset_sigma over 40 samples. sense_common_mode (at least 670 mV at the trigger, every corner) in the read bench.
   * - 7
     - The kit's mismatch switch is global, so a balance point is V_cell + V_sa in every sample and its sigma is the cell's.
     - Serious
     - One bench measures the same cell through a straight and a crossed column switch. Half the sum is the sense amplifier's offset and half the difference is the cell's.
     - offsets.
   * - 8
     - The replica ran its tail copy at half the tail's current density, which put it in triode and took the real tail to about 15 uA at ss_cold.
     - Serious
     - Replaced by the single diode of finding 2.
     - tail_sink_headroom in the read bench. preselect prints the tail current.
   * - 9
     - The model-agreement row took the model's gain from the same transient that it was compared with, so it could never fail.
     - Serious
     - The model predicts the output from gm, G and C of operating-point and small-signal runs, and is compared with the transient at codes +5 and -5.
     - model_agreement at every corner (model_agreement bench). The planted fault ``short_cross_degeneration`` (cross degeneration segments cut to 12 um in the schematic and the layout) latches the load in the amplify state. The small-signal run then finds a latched operating point, the bench says so, and the formula's prediction misses the transient by 198% at tt (``signoff sim signoff/puf.toml model_agreement --corner tt`` on a patched copy). The model bench refuses such a point outright.
   * - 10
     - Scaling vref to force an exact offset also scales the tail current.
     - Minor
     - vref is never scaled. amplify refers its output to exactly 5 mV by the measured forced offset. resolve applies 2 mV both by code and from an exact series source.
     - amplify and resolve.
   * - 11
     - A real population keeps 32 cells at step 7, so enrollment's lower steps and its failure flag never run.
     - Serious
     - The sequencer bench forces populations that reach every step and the failure flag.
     - sequencer_bench. Besides 22 typical blocks, the model writes forced blocks that stop at each step from 7 to 1 and one that fails. The planted fault ``enroll_step_low`` (the step also counted down at the step that is kept) fails it.
   * - 12
     - The whole-block read cannot tell which cell was read. A row decoder that drives row 8 for row 9, or two rows at once, still returns bits that follow their codes, because the cells have no mismatch and share ref_p and ref_n.
     - Serious
     - At each address, late in amplify, the read bench checks that the addressed pair carries the tail current and the other 47 carry almost none, and counts a failure as a read error.
     - read_typical and read_corners. The planted fault ``row_decode_alias`` (row 8 driven for row 9) fails read_typical with 4 read errors while every bit follows its code (``signoff sim signoff/puf.toml read --corner tt`` on a patched copy, and the faults check of the sign-off run).
   * - 13
     - A DC balance point exists only in the amplify state, where the NMOS latch pair is off, so the sense amplifier's offset row leaves that pair out. A fast NMOS pair adds about 5 mV at the inputs.
     - Serious
     - Each balance point is the input at which a complete triggered read flips, through the straight and the crossed column switch.
     - sa_offset_sigma and cell_offset_sigma over 40 samples. The planted fault ``minimum_latch_pair`` (NMOS latch pair at nfet_01v8 W 0.42 um, L 0.15 um) gave a sense amplifier sigma of 6.7 mV on the first cut (``signoff sim signoff/puf.toml offsets --corner tt --samples 40`` on a patched copy). On the present sense amplifier it gives 3.59 mV and fails sa_offset_sigma in the faults check of the clean-clone sign-off run of commit 818dc7e.

The reviewers also checked and found sound: the supply-current budget, the ratio-metric pre-selection step, leakage of the unselected cells at ff_hot, kickback on ref_p and ref_n at the trigger, and the CI time.

Review of the first cut
-----------------------

The first cut (every block as transistors, every transistor row met on the schematic) was reviewed by reading its netlists and by operating points, small-signal runs and waveforms at each corner. Its findings changed the sense amplifier and the switches. Figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - Reads at codes +5, 0, -5, 0 at ss_cold left the sense nodes 110 mV apart when amplify started, and the code-0 read followed the previous bit by 5.8 mV before the trigger (about 0.3 mV at the input). The pfet_01v8_lvt equaliser had 0.77 V of Vsg against a threshold of 0.70 V near balance.
     - Loses margin
     - The sense nodes are pulled to the supply while pre_n is low, and the degeneration source nodes of the diode and cross devices are reset to the supply as well, since they also hold the previous bit (see the failure notes).
     - precharge_memory (at most 100 uV at the input, every corner) in the memory bench.
   * - 15
     - The low-threshold cross bypass switches leaked 0.39 uA each at ff_hot, 7% of the cross device's current, so the load's own net conductance fell from 1.72 uS at tt to 0.71 uS at ff_hot and the sense amplifier's offset moved by about 1.1 mV rms between tt and ff_hot.
     - Loses margin
     - The bypass and every new reset switch are standard-threshold pfet_01v8. The load's own net conductance is now measured without the pair.
     - load_conductance (at least 0.5 uS, every corner) in the load bench, sa_offset_sigma_corners (40 samples at ss_cold, ff_hot and ss_cold_passives_low), and the model bench's sa_shift figures, the rms move of the sense amplifier's offset from enrollment at 27 C to each read temperature on the same samples.
   * - 16
     - At ss_cold_passives_low the pair's Vds minus Vdsat was 46 mV, the switches dropped 147 mV and the pair's output conductance set the gain. Both references 30 mV high gave 54.2 mV for 5 mV.
     - Loses margin
     - Row switches W 1 um and column switches W 2 um, which cut the drop to 84 mV and raise the pair's margin to 93 mV there.
     - pair_headroom (every corner and ff_hot at 1.62 V), switch_drop (ss_cold and ss_cold_passives_low), amplified_output_low_threshold_pair (both references +30 mV at ss_cold_passives_low) in the headroom and amplify benches.
   * - 17
     - The four load devices had four bulk nets, so LVS needed four wells and no interdigitation was possible, and the two branches had different resistor head counts.
     - Breaks at layout
     - Each load device is four W 8 um fingers whose wells are tied to their sources and placed as a cross-quad common centroid. Each degeneration branch is four equal res_high_po segments, so every branch has the same number of heads. A shared well at the supply was tried and rejected, because it doubled the sense-node capacitance.
     - LVS of the drawn slice, and the wiring balance of the extracted slice.
   * - 18
     - 19 of 45 single-line mutations of the measurement scripts passed their tests, six of them on figures that sign-off judges.
     - Minor
     - Tests were added for each listed mutation.
     - ``make mutations`` (every listed mutation is caught).
   * - 19
     - ``make read`` printed nothing for two minutes, then its figures twice, and its read_corners line read as if the corners were met.
     - Minor
     - The target says what it runs and for how long, prints each figure once, and says that only tt was simulated.
     - ``make read``.

Review of the changed sense amplifier
-------------------------------------

The repairs above changed the sense amplifier, so the changed design was reviewed again by a reviewer who had no part in it and was given only the specification and the netlists. The review simulated operating points, impedances and waveforms of the schematic at ss_cold, ss_cold_passives_low, ff_hot and ff_hot at 1.62 V, and read sequences on two cells. It found nothing that breaks a read. It did not run the offsets bench with mismatch, the noise, resolve and preselect benches, or the whole read bench at the corners; the sign-off run covers those.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - The row and column switches drop 312 mV at ff_hot and 295 mV at ff, 110 C, 1.62 V, three times the 0.1 V of the headroom table. The sense nodes sit at 1.2 to 1.5 V there, so the switches run near threshold as cascodes.
     - Loses margin
     - No circuit change. The 0.1 V budget holds where headroom is set (78 mV at ss_cold, 84 mV at ss_cold_passives_low), and at the fast corners the pair keeps 119 mV or more of Vds over Vdsat. The switch comments were corrected and the pair's margin is now a row at every corner.
     - pair_headroom (every corner), pair_headroom_fast_low_supply (ff_hot at 1.62 V), switch_drop (ss_cold and ss_cold_passives_low).
   * - 21
     - Subtracting the pair's gds from the net conductance of a side suggested that the load alone is negative (-0.4 to -2.0 uS) at the slow corners and at ff_hot at 1.62 V, so that stability would rest on the pair.
     - Loses margin, if true
     - The load's own conductance was measured with the pair replaced by two equal sinks: 1.16 to 1.93 uS over the corners at 8 to 12 uA a side. The pair's gds does not add in full because the switches cascode it.
     - load_conductance (at least 0.5 uS, every corner), latched_in_amplify (40 samples at four corners).
   * - 22
     - While trig is high the diode branch floats and is bootstrapped by the winning sense node. At ss_cold diode_n reaches 2.10 V and top_n 2.06 V on a 1.62 V supply, which forward-biases the drain junction of the diode switch by 0.45 V for 10 ns of every read. At ff_hot the excursion is 0.09 V.
     - Minor
     - None. The forward bias is largest at -40 C, where a junction at 0.45 V passes a negligible current, and no device sees more than the supply between its terminals. Clamping the node to the supply would let the losing diode fight the regeneration.
     - No row. Recorded here.
   * - 23
     - At the start of precharge at ff_hot, as the bypass turns off, cross_n reaches 2.24 V and sens_n 2.18 V on a 1.98 V supply, so the drain junction of the precharge switch is forward-biased by 0.2 V for a fraction of a nanosecond.
     - Minor
     - None, for the same reason as finding 22.
     - No row. Recorded here.
   * - 24
     - The trigger pulls the tail down to 0.10 to 0.15 V, and at the end of precharge the tail and the reference common mode are still 18 to 78 mV from their steady values. The state is the same whatever the previous bit. A first read from rest sees a forced offset 0.8 to 1.1% smaller than a read that follows another.
     - Minor
     - None. The bit does not depend on it, and the pre-selection steps are judged at DC.
     - precharge_memory shows no dependence on the previous bit. The read history of two cells (codes -7, +1, +7, +1) gave +1 outputs within 3 uV of each other.

Review of the model, the sequencer and the flow
-----------------------------------------------

The block model, the enrollment sequencer, the flow script and their tests were reviewed by reading them and by runs on patched copies, by a reviewer who had no part in them. Nothing was found that changes a sign-off figure. The findings are kept here with their fixes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - The model's tests passed with a factor of 2 in the read noise, the enrollment noise, the sense amplifier sigma, the own temperature coefficient, a simulated shift, or the step (the step was 1.0 mV in every test), and with the step or the capacitance off by 2 in the parameter arithmetic.
     - Serious
     - Closed-form tests of each term on populations of known offsets, a test at a step of 0.8 mV, and the step, G and C arithmetic moved into tested Python functions.
     - tests/test_model.py (70 tests). Four more mutations in ``make mutations`` (35 of 35 caught).
   * - 26
     - Under the planted fault ``short_cross_degeneration`` the small-signal run found a latched operating point (-1226 mV at code 0) and its gain was used without notice, so only one code missed.
     - Loses margin
     - The agreement bench says when its operating point is latched and still compares the prediction with the transient. The model bench refuses a latched point.
     - model_agreement. The fault fails it by 198% to 199% at every corner in the faults check of the clean-clone run of 818dc7e.
   * - 27
     - No bench enrolled twice without reset or pulsed enroll_start while busy, so a kept fail flag or a restart while busy went unseen.
     - Minor
     - The enrollment bench enrolls every case a second time without reset and pulses enroll_start in the middle of each enrollment.
     - sequencer_bench. Test-only faults ``enroll_fail_kept`` and ``enroll_restart_busy`` in tests/test_sequencer.py.
   * - 28
     - The forced blocks for steps 6 to 1 all expected an empty mask.
     - Minor
     - Five cells of each forced block lie just inside its step, so every step's mask differs from the next.
     - sequencer_bench.
   * - 29
     - No test showed that the reset bench ever counts an unknown output.
     - Minor
     - A test runs the reset bench on a copy with the reset of psel_mag removed and expects a count above 0 (33).
     - tests/test_sequencer.py.
   * - 30
     - The capture port was constrained by one output delay on both edges, so its rise, launched on the rising edge, had 7.8 ns where the other phase outputs have 2.8 ns.
     - Minor
     - Rise and fall are constrained apart, and the arc from trig_late to the rise of capture, which cannot occur, is cut.
     - flow_setup_slack (0.745 ns, the rise of capture at the slow corner).
   * - 31
     - A cell's drift is fixed, so the reads of a bit add no resolution to the share of cells that err. With about 755 kept cells and none erring, a share of 0.4% cannot be told from 0.
     - Minor
     - The model bench prints the erring cells and a 95% upper bound of their share (0.40% with none).
     - error_after_masking is resolved. The 0.3% stretch row is not, and the datasheet says so.

Review of the signed-off block over the whole range
---------------------------------------------------

The block at commit 3d81ce9, signed off at four corners, was reviewed by running points of the stated range that no corner reached, a supply step during reads, and the preselect bench under mismatch. The figures below are from the extracted slice with the other blocks as schematics. The fixes were then checked by ``make crossings`` over the 40 extremes of the range and the typical corner, before and after the repairs (``doc/crossings.rst``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - At sf, 1.62 V, 110 C with low passives the output for 5 mV was 47.5 mV (40.5 mV with both references 30 mV high), with 24.5 mV of pair Vds over Vdsat, 115 mV across the switches and 430 mV on the tail sink where 200 mV is enough. sf is the slowest corner of pfet_01v8_lvt.
     - Fails a locked row
     - The common mode of the references is now a replica of one pair device at the pair's current on 14 units of the reference resistor, so the tail sink keeps 0.28 V at every point and the rest of the headroom goes to the pair. After the repairs that point gives 76.3 mV (74.3 mV with the references high) and 218 mV of margin.
     - ``make crossings``. amplified_output_hot_low_supply (sf_cold_passives_low at 110 C) and the corner sf_cold_passives_low.
   * - 33
     - At ss, 1.62 V, 110 C with low passives the pair was in triode (Vds 40.5 mV below Vdsat), the switches dropped 261 mV, and gm fell to 35 uS.
     - Loses margin
     - As 32. The point now keeps 107.5 mV of margin, the least of the sweep.
     - ``make crossings``. pair_headroom_hot_low_supply (ss_cold and sf_cold_passives_low at 110 C).
   * - 34
     - At sf, 1.62 V, -40 C with low passives the net conductance of a side was 5.89 uS, 4.5 uS of it the pair's output conductance, and the output was 53.5 mV (45.6 mV with the references high).
     - Loses margin
     - As 32, which gives 4.46 uS and 70.4 mV (64.5 mV). G is budgeted at each point as the value at which (gm/G)(1 - exp(-G T / C)) still reaches 13, from that point's gm and C. Where G exceeds it, the fs points at 110 C, the pair's gm is 41 to 47 uS and C 150 to 156 fF, and the load's own conductance sets G.
     - ``make crossings`` prints G, its budget and their ratio at every point. The corner sf_cold_passives_low, with amplified_output_low_threshold_pair there. The misses of the 65 mV design target are listed in ``signoff/pending``.
   * - 35
     - A supply step from 1.62 V to 1.98 V in 80 ns during a read, and back, forced -13.7 mV for code -1 and 0.5 mV for code +3, and the bias took 100 to 300 ns to recover. The compensation tied the OTA output to vdd while the loop driver is referenced to vss.
     - Wrong forced offsets
     - Four MiM units (3.25 pF) from the OTA output to vss. The loop driver is also W 8 um, which keeps the OTA's feedback input saturated at fs, 1.62 V, 110 C.
     - supply_step_reads and supply_step_offset at tt and ss_cold (4.77% and 4.34% against 25% in the clean-clone run of 588773c). bias_step_offset at tt and ss_cold (3.57% and 4.24% in ``signoff sim``), which the planted fault ``compensation_to_vdd`` fails with 1073% and 1687% in a ``signoff sim`` of the patched copy.
   * - 36
     - Over 10 mismatch samples at tt the least step of a sample was 0.807 to 0.980 mV.
     - Thin margin
     - Diode and DAC units of four devices each and R_p, R_n of four resistor units each. Over 40 samples the least step is 0.889 mV at tt and 0.861 mV at ss_cold (clean-clone run of 588773c).
     - preselect_step_min_mismatch, preselect_step_max_mismatch and preselect_monotonic_mismatch over 40 samples at tt and ss_cold. preselect_cells, the behaviour of Table II, on 8 samples at ss_cold.
   * - 37
     - The estimated wire loads of rows 4 to 11 assumed a row pitch of 2.5 um, against 4.45 um drawn.
     - Minor
     - The loads in puf_core now follow the drawn pitch and the drawn width of the array (3.6 fF a column line, 33 fF for each of ref_p, ref_n and tail).
     - Every bench through puf_core. Rows 4 to 11 are now drawn on the slice's pitch and simulated from their extraction, and puf_core keeps only the loads of the routes that are not drawn (3.6 fF for each trunk from the bias generator, 2 fF for each row feed).

Review of the range repairs
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 38
     - Read bench at fs_hot_low_supply, mismatch sample 2 of two: the tail sink's Vds was 181.3 mV, under its 200 mV target, in 4 of 48 reads. Over 40 samples its sigma was 16.2 mV, most of it from the replica of the references' common mode, one W 0.42 um L 0.5 um device. At ss, 1.62 V, 110 C the pair margin's sigma was 18.4 mV.
     - Loses margin
     - The replica is four pair devices, two in parallel twice in series, at the same current. The headroom bench takes its margins at the cell's balance point. Over 40 samples at fs_hot_low_supply the tail Vds is at least 231.7 mV (sigma 14.6 mV), and over 40 samples at 110 C the pair margin is at least 95.7 mV on ss and 138.9 mV on sf (clean-clone run of 7e0d509).
     - tail_sink_headroom_mismatch (40 samples at fs_hot_low_supply) and pair_headroom_mismatch (40 samples at ss_cold and sf_cold_passives_low, both at 110 C).
   * - 39
     - At fs_hot_low_supply the OTA's feedback input was 3.2 mV into triode (output 538.6 mV, input source 751.5 mV) and the loop gain 28.2 dB against 48.8 dB at tt. At fs, 1.98 V, 110 C the reference input was 1.85 mV into triode.
     - Loses margin
     - The input pair is W 2 um L 4 um, which keeps its area and raises its source, and the loop driver is W 32 um. Both inputs keep at least 63.6 mV over Vdsat on fs at 110 C, and the loop gain is at least 42.6 dB at the five corners with 70.0 to 74.2 degrees of phase margin (clean-clone run of 7e0d509).
     - bias_loop_gain at every corner. The headroom bench prints the least saturation margin in the bias generator (bias_margin_mv) and names its device, and ``make crossings`` prints both at every point.
   * - 40
     - A clean clone of commit d2e09b9 took 47 minutes on 8 cores (spec stage 1997 s, faults stage 653 s). The population bench and the supply-step bench co-simulated the sequencer although neither figure depends on it, the model bench ran a pool of four in each of its five runs, and the offsets and model searches bisected from far off.
     - Time budget
     - Population and supply_step drive the sequencer's edges from pulse and PWL sources, the compensation fault moved to the short bias_step bench, the searches start from the DC balance point, the model bench has no pool, and four transients take a 0.5 ns step in place of 50 ps. After that, the search decks go straight to gmin stepping, the triggered reads and the population take a 2 ns step, the headroom balance takes secant steps, and the read bench's driver makes its own clock. Every row, corner, sample count and limit is kept, and each changed bench was run old and new at two corners.
     - The clean-clone run of commit 3f6eb1a: 18 min 47 s (spec stage 688 s, faults stage 271 s), against 33 min 25 s for commit 7e0d509. The comparisons are in ``doc/failures.rst``, which also says how much of the fall came with the machine.
   * - 41
     - 30 minutes on 8 cores is 240 core-minutes, and the sample counts of commit d2e09b9 took more than that before the open work adds the model's 2200 blocks and 40 samples, a third Liberty corner and the drawn blocks.
     - Time budget
     - ``doc/budget.py`` sums each bench's runs in core-minutes from a finished sign-off run, and the README keeps its table with the run that made it.
     - The table of the clean-clone run of commit 5fa443b in the README, with every analog block drawn and extracted: 61 min 52 s for the whole of ``.ci/run``, over the 30 minutes that CI aims at, and listed in ``signoff/pending``. Commit 20fe6af, before the drawn blocks, took 23 min 12 s. Tests of the script are in ``tests/test_budget.py``.

Review of the key path
----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 42
     - The model's own drift term, 12.7 uV/K from the Monte Carlo result of "A Reliable Low-area Low-power PUF-based Key Generator", Section II, is about three times below what the same paper's silicon implies (Sections I and IV, up to 5% without pre-selection), so 0% after masking rested on an optimistic drift.
     - Loses margin
     - The term is calibrated so that the model's error without masking at tt is 5% at the worse read temperature (1.853 thousandths of the offset sigma per kelvin, 33.7 uV/K at tt). The Monte Carlo value is kept as the optimistic end, and a sweep of the term from 0 to 80 uV/K gives the largest one that holds 1% (drift_margin_uv_per_k).
     - error_after_masking at every corner under the calibrated term, and drift_calibration at tt, which recalibrates on the run's own population and holds the committed ratio within 2%. The drift curve is in the datasheet.
   * - 43
     - At ss_cold_passives_low the 0.004% of the sign-off run was one erring cell of 757, the printed bound of 0.40% held only for no erring cell, and 16 mismatch samples put a sigma only within 0.74 to 1.55 times its estimate.
     - Loses margin
     - 2200 blocks a corner with the seed as an argument, the erring cells with their exact binomial bound, 40 samples at fs_hot_low_supply, the corner with the highest error, each sigma with its 95% interval, and the error again at the pessimistic ends of the intervals.
     - error_after_masking from 105,600 cells at every corner, and error_after_masking_pessimistic at fs_hot_low_supply (0.27% in the clean-clone run of ff7d28c), with the statistics in ``tests/test_model_statistics.py``.
   * - 44
     - After a reset in the middle of an enrollment the consumer saw mask 0 (every cell kept), step 0 and fail 0. A held enroll_start enrolled again two cycles after done and rewrote the mask. Nothing said as a level that mask and step were valid, and reads at any code stayed open after boot.
     - Security
     - Mask all ones and step 0 until an enrollment completes, an enrolled output, enroll_start on its rising edge, and a lock input that refuses and flags every later request until reset.
     - sequencer_bench (the held start, a rising edge while busy, the outputs after reset and while busy, a reset in the middle of an enrollment, and requests under the lock) and sequencer_reset. The planted fault ``lock_cleared_by_read`` fails sequencer_bench.
   * - 45
     - The flow timed ss_100C_1v60 and ff_n40C_1v95 only. With ss_n40C_1v60 added the setup slack fell from 0.742 ns to 0.476 ns.
     - Minor
     - The flow times the slow-cold corner beside the other two, and flow_setup_slack and flow_hold_slack take the worst of the three.
     - flow_setup_slack, flow_hold_slack and flow_violations, with the report parser's tests in ``tests/test_flow_reports.py``.
   * - 46
     - A reset in the middle of a read drops that read with no strobe and no flag, and the datasheet did not say so.
     - Minor
     - The datasheet says that a read cut by a reset returns no strobe, and that the host issues it again.
     - The datasheet, Reading a cell.
   * - 47
     - The documents said that the lock hides read_data, gave the 40-sample cell sigma without its interval, and the power-down current without its code.
     - Minor
     - Both documents say what holds.
     - The datasheet's Key figures, Pins and Reading a cell.
