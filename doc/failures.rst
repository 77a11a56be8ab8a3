Design failures
===============

Each entry is a failure that a simulation showed while the block was designed, with its cause, the fix and the run that showed it. All runs are schematic simulations of the circuits in ``ip/`` through ``signoff sim`` unless an entry says otherwise.

Reference off by 4.5% at ff_hot
-------------------------------
The reference node settled at 418 mV against the 400 mV of vref at ff_hot. The OTA's nfet_01v8 load diode sat at 0.62 V while the source of the low-threshold input pair was at 0.79 V, which pushed the reference side of the pair into triode. The load mirror is now nfet_01v8_lvt (W 2 um, L 2 um), and the reference is within 3 mV of vref at all three corners with the array as load. Shown by an operating point of puf_bias alone at ff_hot, then by ``signoff sim signoff/puf.toml bias_loop --corner ff_hot`` (``loop_vr_mv``).

Compensation capacitor weak at ss_cold
--------------------------------------
The pfet_01v8 MOS capacitor that compensates the reference loop was only weakly inverted at ss_cold, because the OTA output sits about 1 V below the supply there. The crossing doubled to 5.9 MHz and the phase margin fell to 67.9 degrees. A pfet_01v8_lvt capacitor stays inverted, and the margin is 67.7 to 75 degrees over the corners. Shown by ``signoff sim signoff/puf.toml bias_loop --corner ss_cold``.

Tail current read through a balanced latch
------------------------------------------
The preselect bench first read the tail current from the core's supply, and it jumped between 18.8 and 24.0 uA from code to code. At some codes the operating point left the output latch balanced (both nodes at 0.69 V), and its crowbar current was counted. The bench now reads the tail sink's own drain current. Note that the balanced latch is a valid DC solution, so a DC bench must never take the block's supply current from an operating point. Shown by ``signoff sim signoff/puf.toml preselect --corner tt``.

Pre-selection steps spread under mismatch
-----------------------------------------
The DAC and mirror copies first used ``m`` on small W 1 um, L 1 um PMOS units, so every copy shared one mismatch draw, and the forced offset at code +7 ranged from 5.1 to 8.8 mV over five samples, with steps of 0.70 to 1.34 mV. The PMOS copies are now W 16 um, L 2 um, and the DAC is built from repeated nfet_01v8 units (W 1 um, L 4 um) off the tail diode. Over five samples at tt the offset at code +7 now ranges from 6.80 to 7.00 mV. Shown by ``signoff sim signoff/puf.toml preselect --corner tt --samples 5``.

Mirror ratios broken by mixed lengths
-------------------------------------
With the master at L 1 um and the copies at L 2 um, the tail rose to 26.5 uA and the ref common mode to 1.45 V at tt, which nearly pushed the common-mode feed into triode at ss_cold. Every PMOS copy now has the master's length, and the tail sink is 40 of the DAC's own W 1 um, L 4 um unit. Shown by ``signoff sim signoff/puf.toml preselect --corner tt``.

Amplify state bistable with equal loads
---------------------------------------
With the diode and cross-coupled pairs identical, the amplify state had no symmetric operating point at ss_cold and ff_hot (sense nodes at 0.50 V and 1.05 V at ss_cold), because the net conductance G of a side was zero or negative. The diode pair's degeneration is now shorter (85 um of res_high_po against 99 um for the cross pair), which sets G near 3 uS. Shown by a DC sweep of the sense amplifier alone at ss_cold.

Output latch kicked back into the sense nodes
---------------------------------------------
A 10 mV offset forced at the cell gate was measured as 10.66 mV and a 20 mV one as 19.34 mV, and the output before the trigger was -12 mV at the balance point. The sense-gated transistor sat at the top of each stack of the output latch, so the charge of its channel at capture depended on the bit already held. The capture transistor is now on top and the sense input at the foot, and the same offsets read 10.00 mV and 19.96 mV. Shown by the offsets bench at tt with a series source at the cell gate.

Offset search moved only one bound
----------------------------------
The balance-point bisection of the offsets bench always moved its upper bound, so 16 of 40 samples failed in the post script and the rest read exactly -40, 0 or +40 mV. A logical ``let`` followed by ``if`` did not test as intended in ngspice's control language. The bench now compares a signed product in the ``if``. Shown by ``signoff sim signoff/puf.toml offsets --corner tt --samples 40``.

Noise sweep short of the band
-----------------------------
The noise post script refused a sweep that ended at 6.03 MHz, because 50 points per decade from 1 Hz do not land on 6.25 MHz. The sweep now runs to 10 MHz and the density is integrated up to 6.25 MHz. Shown by ``signoff sim signoff/puf.toml noise --corner tt``.

Pair in triode at ff_hot on a 1.62 V supply
-------------------------------------------
At the crossing of the fast process and 110 C with the low supply, the amplified output was 46.5 mV (gain 9.3). An nfet_01v8 column switch passes at most the supply minus its threshold, so the column node sat at 0.78 V with the sense node at 1.21 V, and with the ref common mode at 1.40 V the pair was in triode (gm 38 uS against an output conductance of 16 uS). The row and column switches are now nfet_01v8_lvt, which gives 70.4 mV there. The case is kept as the project's own row ``amplified_output_fast_low_supply``. Shown by ``signoff sim signoff/puf.toml amplify --corner ff_hot --at vdd=1.62``.

One-mV codes read wrong at ff_hot
---------------------------------
With the first output latch, the whole-block read at ff_hot returned six wrong bits, every one of them at a code of +-1 mV. The differential before the trigger had the right sign (-3.1 mV for +1), but it also carried about 11 mV left over from the bit of the previous read, and the sense amplifier then settled the wrong way. With capture held low the effect went away, which placed the cause in the latch's kickback (see "Output latch kicked back into the sense nodes"). After the latch was changed, +-1 mV codes give +-16.7 mV before the trigger and the read has no error at any corner. Shown by ``signoff sim signoff/puf.toml read --corner ff_hot``.

Unknown outputs reported by Icarus
----------------------------------
The first run of the sequencer's testbench reported 748 unknown outputs while every output was known. Icarus 13.0 returns 1 from ``$isunknown`` on a concatenation. The testbench now checks for unknown values through a reduction XOR of the outputs. This is a tool problem, not a design one. Shown by ``python3 -m pytest tests/test_read_ctrl.py``.

Gain short with slow transistors and low-value resistors
--------------------------------------------------------
At the crossing of the slow process, -40 C and 1.62 V with low-value resistors and capacitors, the amplified output for 5 mV was 47.3 mV (gain 9.5), against 70.3 mV at ss_cold. This entry first put the cause in the load, and the diode degeneration was lengthened from 85 um to 91 um of res_high_po to recover 63.4 mV. The real cause was the pair's headroom. The reference current rises as the resistors fall, so the tail ran at 23 uA, and with the row and column switches dropping 147 mV the pair's Vds minus Vdsat was only 46 mV. Its output conductance (9.2 uS) then set the net conductance of a side at 4.0 uS against 1.8 uS at tt. The row switches are now W 1 um and the column switches W 2 um, which cut the drop to 84 mV and leave the pair 93 mV of margin. The load was resized afterwards (see "Sense amplifier held the previous bit"). The crossing is kept as the corner ``ss_cold_passives_low``, with the rows pair_headroom, switch_drop and amplified_output_low_threshold_pair (both references 30 mV high) at that corner. Shown by an operating point of the amplify state in a scratch deck (since kept as ``benches/headroom.sp``) and ``signoff sim signoff/puf.toml amplify --corner ss_cold_passives_low``.

Sense amplifier held the previous bit
-------------------------------------
Four reads of one mismatch-free cell at codes +5, 0, -5 and 0 showed the code-0 reads following the previous bit. On the first cut at ss_cold the sense nodes were 109 mV apart when amplify started and the code-0 outputs were +-5.8 mV before the trigger, because the pfet_01v8_lvt equaliser faded out near balance. The sense nodes are now pulled to the supply while pre_n is low, and they start within 1 mV of each other. That alone left +-7.5 mV at tt and ss_cold. The losing diode's source node is pulled down at the trigger, when its branch switch opens, and recovers through 30 kOhm and the device's gate capacitance in about 5 ns, so it was still low when amplify started. A reset of diode_p and diode_n to the supply during precharge halved the memory to +-3.5 mV. The rest came from the cross devices' source nodes, which the rising loser kicks 128 mV above the supply through the cross device's gate as precharge starts, and which recover in about 7 ns. cross_p and cross_n are now reset during precharge too. The code-0 outputs are now +-0.06 mV at tt and +-0.04 mV at ss_cold, 2 uV at the input. Shown by ``signoff sim signoff/puf.toml memory`` (a deck first kept in a scratch copy, now ``benches/memory.sp``).

Shared load well doubled the sense capacitance
----------------------------------------------
To let the load be drawn interdigitated, its four devices were first put in one well at the supply. The capacitance of each sense node rose from 78 fF to 163 fF against the same design with each well tied to its source, and the output for 5 mV fell to 79.6 mV at tt and to 37.3 mV at ss_cold_passives_low, below the specification's 50 mV there. Each load finger pair now has its own well tied to its source, and the wells are placed as a common centroid. Shown by an AC impedance run of the sense nodes in the amplify state (a scratch deck, since kept as ``benches/headroom.sp``) and by ``signoff sim signoff/puf.toml amplify``.

Cross bypass leaked at 110 C
----------------------------
The pfet_01v8_lvt bypass of the cross degeneration (W 4 um, L 0.35 um) leaked 0.39 uA at ff_hot with its gate at the supply, 7% of the cross device's current, which shunted the degeneration and lowered the load's net conductance to 0.71 uS. The bypass is now a pfet_01v8 (W 4 um, L 0.15 um). The load alone now has 1.84 uS at ff_hot and 1.16 uS at ss_cold, its least. Shown at the review of the first cut by a single-device operating point of the bypass at ff_hot, and now by ``signoff sim signoff/puf.toml load``.

Extracted slice favoured one sign
---------------------------------
The first drawing of the slice gave outputs 8 mV apart for +5 mV and -5 mV at tt on the extracted netlist, where the schematic gives the same output for both signs. The sense and source-node tracks were laid in one order across both rows of the load, so sens_p and sens_n crossed different neighbours and their wiring capacitance differed. The second load row now takes the mirrored track order and the sense and column lines have shields on both sides. The two signs now give 114.9 mV and 115.4 mV. Shown by ``signoff run signoff/puf_slice.toml`` (the amplify bench's vout_pos_mv and vout_neg_mv), and now held by sense_wiring_balance.

Resistor segments extracted short
---------------------------------
The degeneration segments were first drawn 0.16 um shorter than the schematic, because the device table of Magic's technology file adds 0.16 um to a res_high_po's length. Magic reported the drawn length of the poly.res marker instead, so every segment extracted at 23.84 um. The marker now covers exactly the schematic length, and the segments extract as 24 um and 24.75 um. Shown by ``signoff extract signoff/puf_slice.toml`` (``build/extracted/puf_slice.spice``).

Read bench voided by a co-simulation time reversal
--------------------------------------------------
With the extracted slice in the block, the read bench at ss_cold and ss_cold_passives_low stopped with "time reversal in Icarus Shim VPI", at the falling clock edges of 1.425, 2.825 and 4.225 us. ngspice had rejected a time step by 3 to 19 ps after the Verilog side had advanced, and the shim reports any step back of more than one Verilog tick, which was 1 ps. The sequencer and its driver now run at a precision of 100 ps, within which the shim takes such a step as the normal misalignment of the two time bases. The phases are 5 to 80 ns long, so 100 ps costs them nothing. All 48 reads then return the right bit at every corner. Shown by ``signoff run signoff/puf.toml`` (read at ss_cold and ss_cold_passives_low), then ``signoff sim signoff/puf.toml read --corner ss_cold``.

Pins beside a power stripe on the core's edge
---------------------------------------------
With the flow's default margin of 1 um between core and die, a trial of the logic flow at 30% core utilisation still had 5 to 11 metal spacing violations on met3 after 20 iterations of detailed routing. A met4 power stripe fell on the right edge of the core, and the met3 pads of its via stack sat beside the met3 pins at the die edge. The core margin is now 4 um, and the same trial routed clean after four iterations. The trial ran on a stand-in for puf_ctrl with the same ports, before the controller was merged. Shown by ``python3 flow/run_flow.py CORE_UTILIZATION=30 PLACE_DENSITY=0.5``.

Model samples slowed by DC sweeps
---------------------------------
The model bench first found each sample's balance points from a DC sweep of the amplify state and searched the triggered read only near them. Under the sign-off's ngspice settings one sample took 7.7 minutes against 20 s in a plain run, because each point of the sweep near balance needed dynamic gmin stepping (2432 times in one sample). The bench now searches triggered reads alone, over the whole span at enrollment and in a window around the enrollment's point at each read temperature. A sample takes about 20 s on one core. Shown by a hand run of one sample with the sign-off's ngspice settings (``SPICE_USERINIT_DIR``).

Model read window too narrow
----------------------------
With a window of 0.5 mV around the enrollment's balance point, 5 of the first 14 samples at tt moved further at -40 C or 110 C (up to 0.44 mV plus the search's resolution), and each of them was run again with wide windows. The window is now 1 mV. Shown by ``signoff sim signoff/puf.toml model --corner tt``.


Planted fault uncaught when the agreement bench refused to run
--------------------------------------------------------------
The agreement bench was made to stop with an error when its operating point at code 0 was latched. Under the planted fault ``short_cross_degeneration`` every corner then gave no figure, and the sign-off's faults check counts only a row that goes from a figure that passes to one that fails, so the fault went uncaught. The agreement bench now says that the point is latched and still compares the formula's prediction with the transient, which misses by 198% at tt. The model bench, which gates no row on the gain, still refuses a latched point. Shown by ``.ci/run`` on a clean clone of commit 5a49cd1 (SIGNOFF FAIL, faults 3 of 4).

CI over its 30 minutes
----------------------
The first clean-clone CI run with the model, the sequencer and the flow took 30 min 52 s on 8 cores, and its spec stage 1381 s. The model bench (20 samples at four corners, with four searches for each sample) and the offsets bench (160 runs of 24 reads) took most of the time, and the faults stage waited on the 40 offsets samples of ``minimum_latch_pair``. The offsets bench's crossed search now starts from the straight balance point (9 reads over 32 mV in place of 12 over 160 mV, 11 reads for the straight one), the model takes 16 samples and skips a read search that repeats enrollment, and the mutation run uses six cores. The next run took 23 min 41 s. Shown by ``.ci/run`` on clean clones of commits 75a6853 and 58e0dd0.


Forced offsets lost in a supply step
------------------------------------
A read during a step of the supply from 1.62 V to 1.98 V in 80 ns forced 8.16 mV at code +1 at tt and 11.55 mV at ss_cold, where 1.0 mV is settled, and one bit of code -1 came back wrong at ss_cold. The error lasted about 500 ns after each edge. The loop's compensation capacitor tied the OTA output to vdd, while the loop driver XMdrv is an NMOS referenced to vss, so every supply edge moved the driver's gate and with it the reference current and the DAC. The compensation is now four MiM units (3.25 pF) from the OTA output to vss. The same reads now force within 4.6% of their settled values at ss_cold and 3.9% at tt, with no wrong bit. The old netlist is kept as the planted fault ``compensation_to_vdd``. Shown by ``signoff sim signoff/puf.toml supply_step --corner tt`` and ``--corner ss_cold``, on the old netlist and on the repaired one.

Supply-step references taken too early
--------------------------------------
The first supply-step bench took its settled values 400 ns after each edge. On the old netlist the reads of one code then differed by 157% at tt, and the post script stopped without a figure, so the row could not fail. The settled values now come only from the stretches before the rise and before the fall, at least 700 ns after the run start or the rise, and the reads after the fall are judged against the values before the rise. Shown by ``signoff sim signoff/puf.toml supply_step --corner tt`` on a copy with the old compensation.

Tail sink short of 200 mV at fs, 1.62 V, 110 C
----------------------------------------------
With the common-mode replica on 13 resistor units (0.26 V), the read bench at fs, 1.62 V, 110 C with low-value passives found the tail sink at 197.1 mV late in amplify, against 216 mV in the operating point. With 15 units (0.30 V) the tail is safe, but at sf, 1.62 V, -40 C with low passives the pair's output conductance grows and the 5 mV output falls from 74.1 mV to 66.0 mV (59.5 mV with both references 30 mV high). The replica now sits on 14 units (0.28 V). The tail sink then keeps 212 mV at fs and the output at sf is 70.1 mV (64.2 mV with the references high). Shown by ``signoff sim build/crossings/crossings.toml read --corner fs_1v62_110c_low`` and ``python3 benches/crossings.py --points sf_1v62_m40c_low --benches amplify``, with ``build/crossings/crossings.toml`` written by ``benches/crossings.py``.

Reference 4.6% low at fs, 1.62 V, 110 C
---------------------------------------
At the fs corner at 1.62 V and 110 C with low passives the reference node settled at 381.4 mV against 400 mV, with 19 dB of loop gain. The loop driver XMdrv (W 4 um) needed 0.59 V of Vgs there, so the OTA output sat at 0.59 V, while the low-threshold input pair's source was only 0.77 V. The feedback input had 0.16 V of Vsd against 0.23 V of Vdsat, in triode. XMdrv is now W 8 um, and the reference is within 0.5% of vref at all five corners (398.1 mV at fs), with 28 dB of loop gain at fs and 67.8 to 75.6 degrees of phase margin. A W 16 um driver gave 35 dB at fs, but the OTA's systematic offset put the reference 1.3% high there and the margin fell to 64.4 degrees. Shown by ``signoff sim signoff/puf.toml bias_loop --corner fs_hot_low_supply`` and an operating point of its deck.

Pre-selection steps spread under mismatch
-----------------------------------------
Over 10 mismatch samples at tt the least step of a sample ranged from 0.807 to 0.980 mV, with a sigma of 0.055 mV. Each DAC unit and each forcing resistor draws its own mismatch, and the step from code 3 to code 4 takes the difference of seven unit currents. Each diode and DAC unit is now four of the tail sink's W 1 um, L 4 um devices, two in parallel twice in series, and R_p and R_n are each four R_ref units in the same arrangement, so each keeps its value and its share of head resistance with half the mismatch. Over 40 samples the least step of a sample is now at least 0.899 mV at tt and 0.874 mV at ss_cold, the corner with the smallest step, with no reversal. With the wider loop driver that followed, the clean-clone run of commit 588773c gives 0.889 mV and 0.861 mV. The common part of the spread, about 3%, comes from the OTA's offset and the PMOS copies, which set the remaining margin. Shown by ``signoff sim signoff/puf.toml preselect --corner tt --samples 40`` and the same at ss_cold.

Tail slowed by a larger sink
----------------------------
A first resizing put the diode, DAC and tail sink units at W 2 um, L 8 um. The read bench at ss_cold then found the tail sink at 180.9 mV at the first trigger (limit 200 mV) and the sense common mode at 699.1 mV, because the tail rises from 0 V when the first row is selected and four times the gate capacitance on gate_t recovered four times slower. The tail sink is now single W 1 um, L 4 um devices, and the read bench gives 252 mV. Shown by ``signoff sim signoff/puf.toml read --corner ss_cold``.

Tail ratio broken by stacked units
----------------------------------
With single W 1 um, L 4 um devices in the tail sink against W 2 um, L 8 um diode units, the tail carried 14.75, 11.86, 18.33 and 16.23 uA at tt, ss_cold, ff_hot and ss_cold_passives_low, 0.68 to 0.85 of its design value and different at every corner. The diode units are now built from the tail's own device. A stack of four carries about 8% less than one device at every corner, so 37 devices make the 20 uA tail (19.4 uA at tt, 17.3 to 22.9 uA over the five corners). Shown by ``signoff sim signoff/puf.toml preselect --corner tt --samples 0`` and at each corner.

Gain short of its 65 mV target when hot at fs
---------------------------------------------
The sweep of the range holds the output for 5 mV to 65 mV, 1.3 times the specification's 50 mV, also with both references 30 mV high. After the repairs it misses at the four fs points at 110 C, with 58.7 mV at fs, 1.62 V, 110 C and low passives (58.0 mV with the references high), and with the references high at sf, 1.62 V, -40 C and low passives (64.5 mV). At the fs points the pair keeps 142 mV or more of margin, and the gain is set by the load. Its own net conductance there is 2.8 uS against 1.2 to 1.4 uS elsewhere, while the pair's gm falls to 45 uS and C rises to 154 fF. Three changes were tried. The common-mode replica raised the fs point from 50.5 mV to 58.7 mV but could not reach the load. Cross degeneration segments of 24.4 um in place of 24.75 um lowered the load's conductance at fs by only 0.24 uS, while it fell from 1.22 to 0.99 uS at tt and to 0.94 uS at the cold corners, closer to a load that latches during amplify. A tail of 24 uA raised the schematic output at fs from 63.4 mV to 67.4 mV, about 62 mV extracted, for 4 uA more supply current and 20 mV less sense common mode at sf, -40 C, where the margin to 670 mV is 20 mV. None was kept. The 50 mV limit holds at every point of the range, and the misses are listed in ``signoff/pending``. Shown by ``make crossings`` (section "After the repairs" of ``doc/crossings.rst``), ``signoff sim build/crossings/crossings.toml load --corner fs_1v62_110c_low --schematic`` and ``amplify`` at the same point.

Switch drop above 100 mV wherever the switches saturate
-------------------------------------------------------
The sweep holds the drop across the row and column switches to 100 mV. It misses at 32 of the 41 points, up to 503 mV at fs, 1.98 V, 110 C. The switches are nfet_01v8_lvt with their gates at the supply, and at tt their threshold with body effect is 0.73 V, so wherever the sense nodes sit above the supply less that threshold the switches saturate and run as cascodes. There the drop costs the pair nothing: it keeps 107 mV or more of Vds over Vdsat at every point, and the net conductance of a side is lower than where the switches are in triode. Switches four times wider (W 4 um and W 8 um) gave 92 mV at tt and still 212 mV at ff, 1.98 V, 110 C, since no width takes the drain above the supply less the threshold. A lower sense common mode would break sense_common_mode at sf, -40 C. The switch_drop row is held where headroom is set (ss_cold, 78 mV, and sf_cold_passives_low, 31 mV), and the misses are listed in ``signoff/pending``. Shown by ``make crossings`` and ``signoff sim build/crossings/crossings.toml headroom --corner tt --schematic`` with the wider switches.

Planted latch-pair fault no longer caught
-----------------------------------------
In the clean-clone run of commit 588773c the planted fault ``minimum_latch_pair`` (the NMOS latch pair at the minimum nfet_01v8 size) gave a sense amplifier sigma of 3.02 mV at tt over 40 samples, under the 3.2 mV limit, so the faults check failed. The design itself gives 1.28 mV. The stacked DAC units added devices ahead of the sense amplifier in the netlist, so every sample now draws other mismatch values, and the fault's figure moved from 6.7 mV in the first cut to 3.02 mV. The fault is kept as it is, as a listed miss in ``signoff/pending``. Shown by ``.ci/run`` on a clean clone of commit 588773c (faults 4 of 5).

The four-device replica of the references' common mode moved the draws again, and the fault now gives 3.83 mV at tt over 40 samples, over the limit, so it is caught and has left the pending list. How far it lands over the limit depends on the draws, not on the fault, which is unchanged. Shown by ``signoff run signoff/puf.toml --only faults`` on commit bd5df5a.

CI far over its 30 minutes
--------------------------
The clean-clone run of commit 588773c took 94 minutes on 8 cores, with ``make crossings`` sharing the machine for its first 20 minutes. The spec stage of the block took 71 minutes and the faults stage 16 minutes. The fifth corner, the offsets bench's 40 samples at four corners, the 80 preselect samples and the 8 preselect_cells samples (about 2 minutes each on one core) make most of the growth. No run without the sweep beside it has been timed yet, and the time has not been cut. Shown by ``.ci/run`` on a clean clone of commit 588773c.

Pair in triode when hot at the low supply
-----------------------------------------
At ss, 1.62 V, 110 C with low passives the pair's Vds was 40.5 mV below its Vdsat, and at sf, 1.62 V, 110 C with low passives the output for 5 mV was 47.5 mV (40.5 mV with both references 30 mV high), under the 50 mV limit. The common mode of the references came from a diode of L 2.7 um, whose Vgs grows faster with temperature and falls slower with the resistors than the pair's (L 0.5 um), so the tail sink took 430 mV where 200 mV is enough and the pair was left none. The diode is now a replica of one pair device at the pair's current on 14 units of the reference resistor, which holds the tail at 0.28 V at every point. The worst pair margin of the range is now 107.5 mV and the worst output 58.7 mV. Shown by ``make crossings``, sections "Before the repairs" (commit 3d81ce9) and "After the repairs" (commit 7d95fc5) of ``doc/crossings.rst``.

Population and supply-step benches slowed by the sequencer co-simulation
------------------------------------------------------------------------
The population and supply_step benches ran the read sequencer in d_cosim under Icarus, although neither figure depends on the logic. The co-simulation's 10 ns clock puts a 100 ps edge into the transient every 5 ns, and the old supply_step run took 19,463 time points at tt and 20,079 at ss_cold for 3.7 us. Both benches now drive the same buf_2 drivers from pulse and PWL sources with the sequencer's edges (70 ps after each clock edge, 100 ps ramps), and read each bit from the buffered dout as trig falls. The new supply_step run keeps both supply ramps and takes 8,310 time points at tt, so the ramps were not the cost. The old bench took only 8% longer at ss_cold than at tt.

The two versions were run side by side on a shared machine, with a load average of 6 to 11 on 8 cores, so the times are only comparable within a row. The population times are for both samples of ``--samples 2`` run at once.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Old figure
     - New figure
     - Old time
     - New time
   * - population, tt, samples 1 and 2
     - 19 and 32 ones of 48
     - the same 48 bits in each sample
     - 276 s of CPU (152 s wall)
     - 114 s of CPU (64 s wall), 61.3 and 59.7 s of analysis
   * - population, ss_cold, samples 1 and 2
     - 19 and 32 ones of 48
     - the same 48 bits in each sample
     - 303 s of CPU (194 s wall)
     - 113 s of CPU (60 s wall), 53.8 and 57.6 s of analysis
   * - supply_step, tt
     - 4.770%, 0 bits
     - 4.769%, 0 bits
     - 97 s of CPU (104 s wall)
     - 47 s of CPU (53 s wall), 50.3 s of analysis
   * - supply_step, ss_cold
     - 4.342%, 0 bits
     - 4.343%, 0 bits
     - 105 s of CPU (116 s wall)
     - 50 s of CPU (56 s wall), 52.8 s of analysis

In supply_step every one of the 36 reads returned the same code and bit in both versions, and the forced offsets at the triggers agree within 0.5 uV. A maximum time step of 5 ns in place of 1 ns in the population bench gave the same bits at both corners with about 8,000 time points in place of 11,000, and 45.7 to 55.0 s of analysis a sample in place of 53.8 to 61.3 s. The gain is within the spread of the shared machine, so the bench keeps 1 ns. Shown by ``signoff sim signoff/puf.toml population --corner tt --samples 2`` and ``--corner ss_cold --samples 2``, and by ``signoff sim signoff/puf.toml supply_step`` at tt and ss_cold, on commit d2e09b9 and on the new benches.

Supply-step fault aimed at a long bench
---------------------------------------
The planted fault ``compensation_to_vdd`` was aimed at supply_step_offset, so the faults stage ran the whole 36-read block at two corners for it. The fault acts in the reference loop alone, so it now fails bias_step_offset, a row of its own on a bench that holds the core in amplify as the load of the bias generator and steps the supply as supply_step does. Codes +1, -1 and +7 take turns every 100 ns, and no read is triggered, so one run takes about 14 s of one core.

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - ss_cold
   * - bias_step, clean design
     - 3.571%
     - 4.242%
   * - bias_step, fault planted
     - 1073%
     - 1687%
   * - supply_step at tt with the fault planted, old and new bench
     - 1082% and 1080.6%, 2 wrong bits each
     -

In each run the worst sample is the first one after the rise. Shown by ``signoff sim signoff/puf.toml bias_step`` at tt and ss_cold, on the clean tree and on a copy with ``tests/faults/compensation_to_vdd.patch`` applied, and by ``signoff sim signoff/puf.toml supply_step --corner tt`` on the patched copies of both benches.

Resolve bench slowed by a 50 ps step
------------------------------------
The resolve bench ran its 1.6 us transient with a print step of 50 ps, which ngspice also takes as the maximum time step, so a run took 32,786 time points at ss_cold and about 110 s of one core. The sixteen reads need no step that fine, because the pulse edges are breakpoints and the time-step control still shortens the step during regeneration. The step is now 0.5 ns, and a run takes 5,083 time points. All sixteen bits are the same at all five corners, and each output before the trigger is the same to 0.1 mV. A 1 ns step gave the same bits in 15 to 16 s, a gain too small to give up the finer waves.

Each time in these tables is the span of one run folder, from its first to its last file, with two runs at once on a machine shared with other work (load average 5 to 6 on 8 cores). A change of a figure was accepted when it stayed under 1% of the figure's margin to its limit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Old figure
     - New figure
     - Old time
     - New time
   * - tt
     - 0 wrong bits, 47.162 mV least output
     - 0 wrong bits, 47.166 mV
     - 109.3 s
     - 18.4 s
   * - ss_cold
     - 0 wrong bits, 39.707 mV
     - 0 wrong bits, 39.708 mV
     - 108.9 s
     - 19.1 s

At ff_hot, sf_cold_passives_low and fs_hot_low_supply the least outputs moved by at most 0.019 mV, and the runs took 19 to 22 s in place of 92 to 105 s. Shown by ``signoff sim signoff/puf.toml resolve`` at each corner with both steps, on commit 94300ff and on the new deck.

Amplify bench slowed by a 50 ps step
------------------------------------
The amplify bench's 200 ns transient had the same 50 ps step as the resolve bench, and took 4,104 time points. The step is now 0.5 ns, which takes 601 points. The output is sampled at the trigger, which is a breakpoint of the PWL sources, so the coarser step costs no resolution there.

.. list-table::
   :header-rows: 1

   * - Corner
     - Old figure
     - New figure
     - Old time
     - New time
   * - tt
     - 117.26 mV
     - 117.26 mV
     - 14.0 s
     - 3.2 s
   * - ss_cold
     - 99.926 mV
     - 99.925 mV
     - 13.9 s
     - 3.0 s

No run of the 24 at tt, ss_cold, ff_hot, sf_cold_passives_low and fs_hot_low_supply, with and without the rows' supply, temperature and reference shift, moved by more than 0.038 mV (tt at 110 C, 43 mV of margin). The least figure, 58.70 mV at fs_hot_low_supply, moved by 0.001 mV. Shown by ``signoff sim signoff/puf.toml amplify`` at each corner with both steps.

Memory bench slowed by a 50 ps step
-----------------------------------
The memory bench's four reads took 8,231 time points with a 50 ps step. With a 0.5 ns step they take 1,235, and every bit is the same at all five corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Old figure
     - New figure
     - Old time
     - New time
   * - tt
     - 2.2559 uV
     - 2.2579 uV
     - 27.5 s
     - 5.2 s
   * - ss_cold
     - 2.1876 uV
     - 2.1865 uV
     - 26.3 s
     - 5.3 s

At the other three corners the figure moved by at most 0.006 uV against a margin of 97 uV. Shown by ``signoff sim signoff/puf.toml memory`` at each corner with both steps.

Agreement transient slowed by a 50 ps step
------------------------------------------
The transient that the model_agreement bench compares with the formula is a copy of the amplify bench's deck in ``model/simulate.py``, and it had the same 50 ps step. It now has 0.5 ns, like the amplify bench. The times below are those of the whole bench, with its operating point and AC run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Old figure
     - New figure
     - Old time
     - New time
   * - tt
     - 6.8677%
     - 6.8689%
     - 15.6 s
     - 5.1 s
   * - ss_cold
     - 5.9830%
     - 5.9825%
     - 15.3 s
     - 4.7 s

At the other three corners the figure moved by at most 0.037 points (1.1048% to 1.1417% at ff_hot) against a margin of at least 11.4 points. Shown by ``signoff sim signoff/puf.toml model_agreement`` at each corner with both steps.

Triggered searches started far from their answers
-------------------------------------------------
The offsets bench found each balance point by bisecting complete 100 ns reads over 128 mV either side of zero (11 reads through the straight switch, then 9 over 32 mV either side of that point through the crossed one), and the model bench did the same at enrollment (11 and 7 reads) with four reads over 1 mV either side of the enrollment's point at each read temperature. Each search now starts from the DC balance point of the amplify state, which about ten operating points find at 0.1 to 0.13 s each, against 0.6 to 0.7 s for a read near its balance point. The triggered point differs from the DC point by the NMOS latch pair's offset and the dynamic offsets. On 16 samples at tt and ss_cold it lay 0.25 mV below the DC point on average, within 0.9 mV of that, and the crossed point moved from its own DC point as far as the straight one within 0.35 mV. So the straight search reads 0.25 mV below its DC point and steps away by 0.5 mV, doubling until the bit changes, and the crossed search starts from its DC point moved by the straight point's move with a first step of 0.125 mV. A read search of the model starts from the enrollment's point moved as far as the DC point moved since enrollment, with a first step of 0.125 mV. Started from the enrollment's point alone, a read search took 3.7 reads on average at ss_cold, and the DC move took the first three samples there from 92 to 66 reads. Every read lies on the grid of the old bisections, so a search ends on the same pair of reads wherever the bit is monotonic. The process pool of the model bench is gone, because signoff already runs its corners side by side.

A maximum time step of 1 ns in place of 0.5 ns made a read 22% cheaper, but moved the crossed point of sample 1 at tt by 0.125 mV (a read at 2.0625 mV gave 0 in place of 1), so the step stays 0.5 ns.

The table gives the old and the new bench on the same seeds. A run's time is the CPU time of the whole ``signoff sim`` command over its runs. The old and new offsets benches ran side by side on one core each. The old model bench at tt ran on one core beside a new one on another, and the final new benches at tt and ss_cold ran later side by side in the same way. At ss_cold the old model bench ran its pool of four on two cores, under a different load. A run costs half as much while its reads fell to a third, because a read near its balance point regenerates slowly and takes more time steps than one far from it.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Runs
     - Reads of a run, old
     - Reads of a run, new
     - CPU time of a run, old
     - CPU time of a run, new
   * - offsets, tt
     - 8
     - 20
     - 6 to 8, and 8 to 11 operating points
     - 14.5 s
     - 7.0 s
   * - offsets, ss_cold
     - 8
     - 20
     - 6 to 8, and 8 to 10 operating points
     - 11.4 s
     - 5.5 s
   * - model, tt
     - 1 (16 samples)
     - 34 a sample
     - 14 to 24 a sample
     - 454 s
     - 219 s
   * - model, ss_cold
     - 1 (16 samples)
     - 42 a sample, 2 samples run again wider
     - 18 to 30 a sample
     - 528 s
     - 293 s

In the offsets bench all 32 balance points of the 16 samples are the same as before, and so are the offsets (sa_offset_sigma 1.1346 mV at tt and 1.1022 mV at ss_cold over 8 samples, cell_offset_sigma 20.133 mV and 20.155 mV) and latched_in_amplify (0 in every sample). With the planted fault ``minimum_latch_pair`` the 12 balance points of 6 samples at tt are the same too (sa_offset_sigma 2.560 mV), and the straight search takes 6 to 10 reads. The model bench at tt prints the same 44 figures. At ss_cold 14 of 16 samples are the same. Samples 2 and 14 had fallen outside the old read window and were searched again over wider spans, whose grids are half a step off the new ones, and their offsets differ by 0.031 mV. One point differs by more than a step. The crossed point of sample 2 at 27 C and 1.62 V reads 28.8125 mV against 28.625 mV, because the triggered bit is not monotonic there: inputs of 28.5625, 28.6875, 28.75 and 28.875 mV read 1, 0, 1 and 0, in either order of reads. Over the corner, cell_sigma_mv moved from 26.7096 to 26.7077 mV, sa_sigma_mv from 1.1479 to 1.1487 mV, the shifts by at most 0.011 mV, and error_pct (0%), masked_pct (23.86%) and kept_bits (804) are unchanged. Shown by ``signoff sim signoff/puf.toml offsets --corner tt --samples 8`` and ``--corner ss_cold --samples 8``, and ``signoff sim signoff/puf.toml model --corner tt`` and ``--corner ss_cold``, on the new benches, on commit d2e09b9 for the old offsets bench and on commit 91a8f0f, which holds the old model bench, for the old model bench.

The preselect_cells bench searched each of its two cells by 11 reads over 128 mV either side of zero. Its search now starts at the DC balance point of the whole core's amplify state (5 to 7 operating points), where both cells' triggered points lay 0.15 mV below on average and within 0.75 mV, and takes 4 to 6 reads. On 8 samples at ss_cold the 16 offsets, the step codes and the bad_cells count (0) are the same as before, and a run takes 53.1 s of CPU time against 61.0 s, since the code sweep of 1500 ns for each cell is left as it was. Shown by ``signoff sim signoff/puf.toml preselect_cells --corner ss_cold --samples 8`` on commit 91a8f0f, which holds the old bench, and on the new bench, each on two or three cores.

Tail sink under the replica's mismatch
--------------------------------------
The common mode of the references came from one replica of a pair device (W 0.42 um, L 0.5 um), whose own threshold spread of about 17 mV went straight into the tail sink's Vds. With the headroom bench taken at each cell's balance point, 40 samples at fs_hot_low_supply gave a tail Vds of 194.4 mV to 263.4 mV (sigma 18.4 mV), under the 200 mV target, and a pair margin of 88.1 mV to 190.0 mV (sigma 22.1 mV), on the circuit of commit d2e09b9. The replica is now four pair devices, two in parallel twice in series, at the same current. Its area halves the spread, and its lower half runs near the pair's own Vds, so its Vgs follows the pair's within 1 mV to 9 mV over the five processes at -40 C, 27 C and 110 C, against 8 mV to 20 mV for one diode (operating points of single devices at 10 uA with the source at 0.26 V). Over the same 40 samples the tail Vds is 231.7 mV to 292.2 mV (sigma 14.6 mV) and the pair margin 65.7 mV to 154.5 mV. Shown by ``signoff sim signoff/puf.toml headroom --corner fs_hot_low_supply --samples 40``, before and after. The bench now finds the balance by bisection (see "Headroom balance found on the wrong branch by a DC sweep" below), and the clean-clone run of commit 7e0d509 gives the same least tail Vds, 231.7 mV, and a least pair margin at 110 C of 95.7 mV on ss and 138.9 mV on sf.

OTA inputs at the edge of triode when hot on fs
-----------------------------------------------
At fs, 1.62 V, 110 C with low passives the OTA's feedback input XMin_fb had 3.2 mV less Vsd than its Vsdsat, because its drain, the OTA output, sits at the loop driver's Vgs (538.6 mV) while the input pair's source was at 751.5 mV. At 1.98 V the reference input XMin_ref, whose drain is the load mirror's diode, was 1.85 mV into triode. The loop gain there was 28.2 dB against 48.8 dB at tt. Four attempts were run, each through headroom (least saturation margin of the bias generator) and bias_loop at the five corners:

- Loop driver W 32 um and load mirror W 8 um: the inputs kept 93.5 mV, but the phase margin fell to 57.1 degrees at sf_cold_passives_low, because the wider mirror's pole moved close to the crossing, and the loop gain was 38.0 dB at fs_hot_low_supply.
- Input pair W 2 um L 4 um in place of W 4 um L 2 um, the same area and so the same offset, with the driver at W 8 um: the inputs kept 57.5 mV and 63.7 mV and the phase margin was 74.5 to 78.6 degrees, but the loop gain was 35.5 dB at fs_hot_low_supply.
- The longer inputs with the driver at W 16 um: 39.9 dB at fs_hot_low_supply.
- The longer inputs with the driver at W 32 um, which is kept: the loop gain is 42.6 dB to 51.9 dB, the phase margin 70.0 to 74.2 degrees, and the inputs keep 68.4 mV at 1.62 V and 63.6 mV at 1.98 V on fs at 110 C. The unequal drains of the input pair leave the reference 405.0 mV at fs_hot_low_supply, 1.2% above vref, which moves the step and the tail current by as much.

Shown by ``signoff sim signoff/puf.toml headroom`` and ``bias_loop`` at each corner on each attempt.

Headroom balance found on the wrong branch by a DC sweep
--------------------------------------------------------
The first balance search of the headroom bench was a DC sweep of the series input. Under the sign-off options nearly every point needed gmin stepping, which took about 90 s a run, and at fs_hot_low_supply on sample 1 it returned a zero at -11.2 mV where the transfer crosses at +18.1 mV. With 500 iterations a point the sweep converged at fs, but at ss, 1.62 V, 110 C it still stepped gmin at 104 points and took a minute a run. The bench now bisects the input with 14 operating points, which takes about 8 s a run at every corner. A run whose sense nodes still differ by more than 10 mV after the bisection fails, so a balance outside the 150 mV span is never judged as one; a copy of the bench with its span moved to 100 to 300 mV fails at tt that way. Shown by ``signoff sim signoff/puf.toml headroom --corner fs_hot_low_supply --samples 40`` and ``--corner ss_cold --at temp=110 --samples 40``.

DC balance search ended at its first point
------------------------------------------
On the circuit with the four-device replica, sample 11 at tt has a straight DC balance point within 0.02 mV of zero, so the first operating point of the offsets bench's search, at 0 V, already had less than 1 mV of output. The search stopped there before it had measured a slope, and its check that the output rises through the point failed the run. The model bench's sample 11 failed the same way at four corners, so cell_offset_sigma, sa_offset_sigma, latched_in_amplify and error_after_masking gave no value. The searches of the offsets, preselect_cells and model benches now accept a point near balance only once a slope has been measured. Sample 11 then gives a cell offset inside the spread of the others and no latched read. Shown by ``signoff run signoff/puf.toml --only spec`` on commit 27997c5 and ``signoff sim signoff/puf.toml offsets --corner tt --samples 12`` after the change, and by the test of a balance at the first point in ``tests/test_offsets_search.py``.

CI still over its 30 minutes after the short benches
----------------------------------------------------
A clean clone of commit d2e09b9 took 47 minutes on 8 cores (spec stage 1997 s, faults stage 653 s), with a process pool in each model run and the population and supply-step benches co-simulating the sequencer. With the short benches, the searches started near their answers and the pool gone, a clean clone of commit 7e0d509 took 33 min 25 s (spec stage 1349 s, faults stage 431 s), although it also runs the 128 headroom runs and the bias_step bench added with the bias margins. That misses the 30-minute aim by 3.4 minutes. The spec stage keeps all eight cores busy for 202 core-minutes of run spans, of which the model bench takes 40, the offsets bench 29, the read bench 24, the population bench 22, the headroom bench 15 and the preselect_cells and preselect benches 14 and 13. The faults stage is as long as its slowest fault, ``minimum_latch_pair``, whose copy runs its 40 offsets samples one after another in 430 s. The time is listed in ``signoff/pending``. Shown by ``.ci/run`` on a clean clone of commit 7e0d509 and ``python3 doc/budget.py`` on its folders.

Operating points that stepped gmin after a failed direct solution
-----------------------------------------------------------------
Every operating point of the offsets, model, preselect and headroom decks, and most of those of the preselect_cells deck, first ran ngspice's 100 Newton iterations from its initial guess, failed, and was then found by dynamic gmin stepping, which starts again from zero. The reads' own operating points did the same. A direct solution converges on the offsets deck only with about 2000 iterations, and a DC sweep of the preselect deck at ss_cold steps gmin at each of its 15 codes even from the code before, also with 200 iterations a point. These decks now set ``option noopiter``, which goes to gmin stepping at once. In a copy of the offsets deck of sample 7 at tt an operating point takes 0.068 s in place of 0.115 s and gives the same output to ten digits (``rusage time`` around each analysis). The population deck keeps its direct solution, which converges.

Triggered reads and the population with a small time step
---------------------------------------------------------
The triggered reads of the offsets, model and preselect_cells benches had a maximum step of 0.5 ns, and the population bench 1 ns. The truncation error of the amplify state allows 2 ns, and the decks now use it. A read of the offsets deck takes 153 time points in place of 285 and 0.44 s in place of 0.69 s, and its output before the trigger moves by less than 1 uV. The population run of sample 1 at tt takes 8,990 points in place of 11,110, since most of its points follow the edges of its reads.

A read whose input lies within about a microvolt of its trigger point can still change its bit with the step, so a balance point can move by one step of its 0.125 mV grid. An earlier attempt at 1 ns was turned down for one such move. It is kept now, because one step is the search's own resolution and no row's figure moves by more than a small part of its margin. In the offsets bench, sample 8 at tt read 0 at -9.8125 mV through the crossed switch with an output of -11.637 mV before the trigger, against 1 with -11.620 mV before.

Each bench was run old and new on the same seeds at two corners.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs at tt and ss_cold
     - Balance points or bits that moved
     - Row figures, old and new
   * - offsets
     - 40 and 40 samples
     - 1 of 80 and 2 of 80 points, by one step
     - sa_offset_sigma 1.1571 and 1.1543 mV at tt, 1.0896 and 1.0877 mV at ss_cold. cell_offset_sigma 23.577 and 23.578 mV, 23.557 and 23.553 mV. latched_in_amplify 0 in every sample
   * - model
     - 16 and 16 samples
     - 6 of 96 and 15 of 128 points, by one step
     - error_pct 0% at both. cell_sigma_mv 18.183 and 18.184 at tt, 18.279 and 18.277 at ss_cold. sa_sigma_mv 1.061 and 1.053, 1.048 and 1.046. The shifts moved by at most 0.016 mV, masked_pct from 28.88% to 28.79% and kept_bits from 751 to 752 at ss_cold
   * - preselect_cells
     - 2 and 8 samples
     - none and 1 of 16 points, by one step
     - Every step code the same, bad_cells 0
   * - preselect
     - 1 and 41 runs
     - none
     - Every printed figure the same
   * - population
     - 2 and 2 samples
     - none of the 96 and 96 bits
     - ones_fraction the same

CPU times of the whole ``signoff sim`` command at tt, the old and the new bench side by side on one core each:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Old
     - New
   * - offsets
     - 8 samples
     - 66.9 s
     - 45.6 s
   * - model
     - 1 (16 samples)
     - 281.0 s
     - 204.4 s
   * - preselect_cells
     - 2 samples
     - 154.8 s
     - 125.9 s
   * - preselect
     - 1
     - 6.8 s
     - 5.7 s
   * - population
     - 2 samples
     - 181.1 s
     - 159.3 s

Shown by ``signoff sim signoff/puf.toml BENCH --corner tt`` and ``--corner ss_cold`` with the sample counts above, on commit 7e80005 for the old benches and on the new ones. The old offsets, model, preselect and preselect_cells figures at ss_cold are those of the clean-clone run of commit 7e0d509, whose benches are the same; the old benches at tt gave that run's figures again.

Headroom balance found by 14 bisections
---------------------------------------
The headroom bench bisected its series input 14 times over 150 mV either side of zero and then ran one more operating point at the midpoint. It now bisects only while the output is beyond 200 mV, takes secant steps inside the bracket after that, and ends once the sense nodes differ by less than 0.1 mV, with the last operating point as the balance. A run takes 6.3 operating points on average at fs_hot_low_supply over 41 runs, in place of 15. Against the old bench, the balance moved by at most 10 uV, the pair margin by at most 0.011 mV, the tail Vds by at most 0.004 mV and the switch drop by at most 0.16 mV (at tt, where the first point, at 0 V, is already within 0.1 mV of balance). The three runs at tt take 5.2 s of CPU time in place of 20.0 s, side by side. Shown by ``signoff sim signoff/puf.toml headroom --corner tt --samples 0`` and ``--corner fs_hot_low_supply --samples 40``, against the clean-clone run of commit 7e0d509, and by ``tests/test_headroom_search.py``.

Read bench slowed by its clock source
-------------------------------------
The read bench clocked the sequencer from a pulse source of 10 ns period with 100 ps edges and reset it from a PWL source, both through an input bridge, although neither reaches the analog side. Every corner of the pulse is a breakpoint after which ngspice starts again with a short step, and at tt 16,010 of the run's 26,045 time points lay in the first 0.5 ns after a clock edge. The driver now makes the clock and the reset itself with Verilog delays, and only dout still enters the logic through a bridge.

With the outputs delayed by 10 ps as before, each output fell inside an analog step that ngspice had already taken. d_cosim then cuts that step back to the output, ngspice often rejects the shorter first-order step as well, and the Icarus shim reported 202 time reversals at tt and 341 at ss_cold, which void the runs. The outputs are now delayed by 1.09 ns, more than the 1 ns step limit, so that no step has to be cut back, and the driver's clock and reset run 1.09 ns early. At the precision of 100 ps chosen in "Read bench voided by a co-simulation time reversal", 46 of the 496 output edges at tt still went out 4 to 97 ps late, whenever a clock edge fell on the tick where the shim had paused the Verilog. The driver is therefore back at 1 ps. None of the runs below reported a time reversal, and neither did the new bench at sf_cold_passives_low, ff_hot and fs_hot_low_supply, where read_errors was 0 as well.

With the pulse source the logic saw 868 of the 978 clock edges at tt 80 ps after the 10 ns grid, where the input bridge switched at the first time point past mid-edge and added its 10 ps. On 109 rising edges that time point was the end of the edge, so the logic saw them 110 ps after the grid, and one falling edge came at 70 ps. Reset was released with the second falling edge, and still is. The outputs followed 10 or 30 ps later, so the 496 output edges reached the bridges 89 to 120 ps after the grid. All of them now reach the bridges 90 ps after it, 0 to 30 ps earlier than before (16 ps on average), with the same 100 ps ramps. The logic samples dout 8.9 ns after the trigger edge leaves the bridges in place of 10 ns, and at tt dout settled within 2.7 ns of it.

Of the 17,541 time points now taken at tt, 11,665 lie in the 15 ns after each trigger, where the sense nodes regenerate, the latch captures and the core precharges, 1,878 lie in the 5 ns after precharge ends, and 3,998 lie in the rest of the run, about one for each nanosecond of the step limit. The output bridges still break the step at both ends of each 100 ps ramp, at four instants in a read. Without those corners the buffer inputs would no longer see the same edges, so they stay.

The two versions were run side by side on a shared machine, one corner at a time, with a load average of 2 to 3 on 8 cores, so the times are only comparable within a corner. Each time is the CPU time of an ngspice process running the run.sp that ``signoff sim`` had written, with its .spiceinit. The new bench took 23% less CPU time at tt and 21% less at ss_cold.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, old
     - tt, new
     - ss_cold, old
     - ss_cold, new
   * - read_errors, bits in read_log.txt
     - 0, 48 bits
     - 0, the same 48 bits
     - 0, 48 bits
     - 0, the same 48 bits
   * - idd_ua
     - 58.510
     - 58.511
     - 50.368
     - 50.368
   * - regen_ns
     - 2.638
     - 2.638
     - 3.138
     - 3.140
   * - tail_vds_mv
     - 247.4
     - 247.4
     - 240.7
     - 240.6
   * - sense_cm_mv
     - 1138.8
     - 1138.8
     - 766.0
     - 765.9
   * - time points
     - 26,045
     - 17,541
     - 26,565
     - 17,982
   * - CPU time of ngspice
     - 199.7 s
     - 153.7 s
     - 212.6 s
     - 167.7 s

Each figure moved by less than its sampling resolves. The worst regeneration at ss_cold is interpolated between time points 245 to 274 ps apart and moved by 2.6 ps. The tail Vds and the common mode are sampled at times taken from the trigger edges, which moved by up to 30 ps, and they moved by at most 0.05 mV and 0.15 mV before rounding. Every read kept its address, code and bit, and the addressed pair's drain Vds moved by at most 0.1 mV. The planted fault ``row_decode_alias`` still fails read_typical at tt with read_errors = 4, as it did on the old bench, because reads 36 to 39 select other cells while every bit is right. Shown by ``signoff sim signoff/puf.toml read --corner tt`` and ``--corner ss_cold`` on commit 7e80005 and on commit b7a5d93, by the same command at sf_cold_passives_low, ff_hot and fs_hot_low_supply on b7a5d93 and at tt on copies of both commits with ``tests/faults/row_decode_alias.patch`` applied, and by copies of the tt decks that also save the bridge outputs and dump the digital nodes. The time reversals and the late edges were seen in the same way on working copies of the new bench, with the 10 ps delay and with the 100 ps precision.

CI within its time after the cheaper operating points and reads
---------------------------------------------------------------
With the changes above, a clean clone of commit 3f6eb1a took 18 min 47 s on 8 cores and 107.5 core-minutes of user time. The spec stage of ``signoff/puf.toml`` took 688 s and its faults stage 271 s, 16.0 minutes together against the 20 minutes that leave room for the open work. The same run of commit 7e0d509 had taken 33 min 25 s (1349 s and 431 s) and 194.6 core-minutes. Of the run spans, the model bench now takes 20.6 core-minutes, the offsets bench 15.0, the population bench 12.6 and the read bench 12.5. The faults stage is still as long as ``minimum_latch_pair``, whose 40 offsets samples take 270 s on the copy's one core.

Only part of the fall comes from the benches. Measured side by side, they take 12% to 74% less CPU time, which accounts for about 45 of the 87 core-minutes. The rest came with the machine, on which the same runs were slower at 7e0d509 (a read run took 285 s to 308 s of span there and about 150 s here, against 22% less from its new clock). On a machine as slow as that one the same run would take about 29 minutes.

The budget script had counted the folders of the flow's output tree as processes of their own, and the runs of a fault's copy that were waiting for its one core as running. At 7e0d509 it gave the flow 9.8 core-minutes for a run of 2.5 minutes and ``minimum_latch_pair`` 14.3 core-minutes for a copy of 430 s on one core. Both are fixed, with tests. Shown by ``.ci/run`` on a clean clone of commit 3f6eb1a and ``python3 doc/budget.py`` on its folders.

Drift term three times below the silicon
----------------------------------------
The model's own drift term came from the Monte Carlo result of "A Reliable Low-area Low-power PUF-based Key Generator", Section II (3.4% of TSID cells change sign between -40 C and +120 C), which gave 0.67 thousandths of the offset sigma per kelvin (12.2 uV/K at tt). With it the model's error without masking at tt was 1.8% at 110 C, while the same paper's silicon (Sections I and IV) shows up to 5% without pre-selection. The term is now calibrated to that 5%: its ratio to the offset sigma is 1.853 thousandths per kelvin, which gives 5.0% without masking at tt at 110 C (33.7 uV/K). The tt run calibrates it again by bisection on its own population and prints how far the committed ratio lies from that (drift_calibration, at most 2%). Under the calibrated term the error after masking at tt is 0.070% and at fs_hot_low_supply 0.125%, against 0% before at every corner. The sweep of the term on the same population at tt holds 1% up to 56.9 uV/K, 1.69 times the calibrated value, and the Monte Carlo end gives 0.00001%. The comment that the kit's mismatch varies the threshold alone holds for the combined models that the sign-off runs include, where delvto carries the only mismatch, but the kit's per-device models also vary toxe, voff and nfactor. Neither varies a temperature coefficient, and the model now says so. Shown by ``signoff sim signoff/puf.toml model --corner tt`` and ``--corner fs_hot_low_supply`` on the new bench, with the calibration first found on the parameters that the clean-clone run of commit 3f6eb1a printed at tt.

Populations too small to resolve the rows
-----------------------------------------
The model ran 22 blocks (1056 cells) a corner, so at ss_cold_passives_low one erring cell of 757 kept bits made its figure, and an error of zero bounded the share of erring cells only at 0.40%. Its parameters came from 16 mismatch samples a corner, which put a sigma only within 0.74 to 1.55 times its estimate. The model now runs 2200 blocks a corner (105,600 cells, about 2.5 s a population), prints the erring cells with their exact binomial 95% upper bound, computed in logarithms so that it stays finite for any number of kept bits, and takes 40 samples at fs_hot_low_supply, the corner with the highest error after masking (0.089% against 0.070% to 0.079% at the other corners from 16 samples under the calibrated term). Each sigma is printed with its 95% chi-square interval, and the error again with the cell sigma at the low end and the other spreads at the high end of their intervals. At fs_hot_low_supply the 40 samples give a cell sigma of 23.91 mV (19.59 to 30.71 mV), where 16 samples had given 18.40 mV, 224 erring cells of 79,087 kept bits (share below 0.32%), and 0.27% at the pessimistic end. At tt, with 16 samples, the pessimistic end gives 0.41%. The 40 samples take 11 minutes on one core, the longest run of CI, and the clean-clone run of commit ff7d28c gave the figures above at both corners. Shown by ``signoff sim signoff/puf.toml model --corner tt`` and ``--corner fs_hot_low_supply``, and by ``tests/test_model_statistics.py``.

Enrollment that failed open
---------------------------
After a reset in the middle of an enrollment, the controller showed mask 0 (every cell kept, the weak ones too), step 0 and enroll_fail 0, so a consumer could build a key of every cell. enroll_start acted on its level, so a start held high enrolled again two cycles after enroll_done and rewrote the mask, nothing told as a level whether mask and step were valid, and reads at any code stayed open to software after boot. The enrollment now works on a trial mask and step, and publishes them only at an enroll_done that keeps 32 cells, with a new output enrolled high. Reset, the start of an enrollment and a failed one leave every cell masked, step 0 and enrolled low. enroll_start acts on its rising edge. A sticky lock input refuses every later read and enrollment request until reset, with a request_refused strobe for each. The enrollment bench now holds the first start high through its enrollment, gives the rising edge while busy from a held start as well, checks the published outputs after reset, while busy and after each enrollment, resets an enrollment in its middle, and sends a read, an enrollment and a read under the lock. The planted fault ``lock_cleared_by_read``, a lock that the next read request clears, fails it with 1470 failures over the model's 30 cases, and the three planted faults of the enrollment sequencer were carried over to the new code. Shown by ``python3 benches/sequencer.py`` and ``benches/sequencer_reset.py``, clean and on copies with each patch, and by ``tests/test_sequencer.py``.

Flow timed at two Liberty corners only
--------------------------------------
The flow timed puf_ctrl at ss, 100 C, 1.60 V and ff, -40 C, 1.95 V. At 1.60 V the slow cells are slower at -40 C on the critical path, and with ss, -40 C, 1.60 V added the setup slack fell from 0.742 ns to 0.476 ns. The flow now times the three corners and its rows take the worst of them. With the new ports of puf_ctrl the routed design has a setup slack of 0.650 ns at the slow corner and 0.346 ns at the cold one, and a hold slack of 0.171 ns at the cold one, the worst of the three. Shown by ``signoff sim signoff/puf.toml flow`` with the cold corner and by the clean-clone run of commit ff7d28c, which gave the same slacks.

Block that drew its full current whenever the SoC was powered
-------------------------------------------------------------
The block had no power-down, so it drew its 51 uA at tt (59 uA at ff_hot) whenever the SoC was powered, although it is read only at boot. puf_bias now has a pd pin. While it is high, a foot switch opens the OTA's 1 MOhm bias chain, and shunts hold the OTA tail's gate and the PMOS mirror gates at the supply and the loop driver's gate, the NMOS mirror gates, the common mode and the tail at ground, so ref_p and ref_n fall to ground through the forcing resistors and no node of the array floats. Every switch is off while pd is low, and the foot switch takes 2 mV of the chain's 1.8 V. On the block, idle with pre_n low, the supply current 2 us to 3 us after pd rises is 1.6 nA at tt and 230 nA at ff_hot, against 0.1 uA and 1 uA (pd_current and pd_current_fast_hot). Before the common-mode shunt was added, ref_p still sat at 415 mV after 3 us at tt, held only by the replica in subthreshold, and the current at ff_hot was 275 nA. With the pin low, the preselect, bias_loop and headroom figures at tt are those of the clean-clone run of commit ff7d28c within 0.01 mV and 0.01 dB, and the start-up settles in 1.596 us against 1.589 us. The planted fault ``bias_chain_without_switch``, the chain without its foot switch, draws 1.78 uA at tt and fails pd_current. At this point puf_ctrl did not drive pd yet (see the next entry). Shown by ``signoff sim signoff/puf.toml pd_current --corner tt`` and ``--corner ff_hot``, on a patched copy, and by ``signoff sim`` of preselect, bias_loop, headroom and startup at tt.

Power-down that nothing drove
-----------------------------
With the pd pin added to the block, puf_ctrl still left it low, so the block drew its full current whenever the SoC was powered. The controller now holds pd high from reset and whenever nothing is pending. A read request or a rising edge of enroll_start lowers it, reads wait 300 cycles, and pd rises again after 16 idle cycles. From pd falling, the reference node settles within 1% in 0.67 us (ff_hot) to 1.66 us (ss_cold), and the first two reads, at codes +1 and -1, are right at every corner, so the wake-up takes 3.2 us against 5 us (wake_up and wake_up_reads). The enrollment bench fails any trigger while pd is high or within the wake-up, and checks that pd rises once the block is idle and stays high under the lock. A copy with a wake-up of 30 cycles fails it, and so does every planted enrollment fault. With the wake-up logic the routed controller has a setup slack of 0.200 ns and a hold slack of 0.132 ns, both at the cold corner, and the planted fault ``minimum_latch_pair`` is caught with 3.42 mV against 3.2 mV, since the new devices of the bias generator moved the mismatch draws (3.83 mV before). Shown by ``signoff sim signoff/puf.toml wake_up`` at the five corners, ``python3 benches/sequencer.py``, ``tests/test_sequencer.py`` and the clean-clone run of commit a1f1caa, which gave the same wake-up and power-down figures.

Worst corner that moved with the draws
--------------------------------------
With the power-down devices in the bias generator the mismatch draws of every sample changed, and with 16 samples at tt the cell sigma came out 24.7 mV and ss_cold gave the highest error after masking (0.135%), not fs_hot_low_supply, which ran 40. The model now runs 40 samples at every corner, and error_after_masking_pessimistic holds at every corner. The clean-clone run of commit 20fe6af gives 0.100% to 0.121% after masking (fs_hot_low_supply worst), 0.22% to 0.26% at the pessimistic ends, drift margins of 67.6 to 68.1 uV/K and drift_calibration 1.10%, in 23 min 12 s of CI with the spec stage at 943 s and the faults stage at 228 s.

Wake-up figure tied to the deck's times by constants
----------------------------------------------------
The wake-up post script took the fall of pd and the end of the reads from constants that repeated the deck's PWL times, so a change of the deck's timing would have been judged against the old times without a sign. It now finds the fall of pd and the last fall of trig in the waves that the deck writes, and fails when pd does not fall exactly once or no read ends after it. At ss_cold it gives 1.6645 us of settling and 3.2001 us of wake-up, against 1.6647 us and 3.2 us with the constants. Shown by ``signoff sim signoff/puf.toml wake_up --corner ss_cold`` and ``tests/test_post_wake_up.py``.

Sweep generator that could overwrite a recorded sweep
-----------------------------------------------------
``make crossings`` ran the sweep with the default section title "After the repairs", so a plain run on a new circuit would have replaced the recorded sweep of commit 7d95fc5. A run started that way on the power-down circuit was stopped before it wrote anything, and doc/crossings.rst was compared with its committed text. The title is now required, and the Makefile asks for it. The sweep then ran as "After the power-down" on commit ef5664b, with the same worst figures within 0.1 mV as after the bias margins.

Mutation list left behind by a model change
-------------------------------------------
The clean-clone run of commit 5b3321d stopped in its mutation stage, because one listed mutation still named the line that drew the cells' tempco, which the model's drift sweep had rewritten. The entry now names the new line, and every listed line was checked to occur once before the following runs.

Fault patch left behind by a comment
------------------------------------
The clean-clone run of commit 8f29373 failed in its faults stage, because the patch of ``bias_chain_without_switch`` no longer applied to ``ip/puf_bias.spice`` once the reasons for the power-down sizes had been added above the foot switch. The patch was written again from the current file. Every patch under ``tests/faults`` is now tried with ``patch -p1 --dry-run`` on a clean tree before a commit that touches the files that they patch.

Outer column lines light in the drawn rows
------------------------------------------
The first drawing of rows 4 to 11 gave 6.58 fF on col_p0 and col_n3 against 6.73 to 6.75 fF on the other column lines, 2.29% apart in the worst column. Every inner column line runs 0.72 um from one of the metal 3 trunks of ref_p, tail and ref_n, and the outer two had no such neighbour. A metal 3 line tied to vss now runs at the same distance outside each of them, and the worst column is 0.14% apart. Shown by ``signoff run signoff/puf_rows.toml`` before and after.

Dummy devices that LVS kept
---------------------------
In the mirror half of the bias generator, a dummy finger whose two ends sat on one net that was not a supply (a gate or drain net at the end of a row) was not dropped by netgen, and LVS found an extra device. Where a row ends on such a net, its dummy is now poly over field, with no diffusion under it. Shown by ``signoff extract signoff/puf_bias_mirrors.toml`` while the mirror half was drawn.

Planted compensation fault that voided its cold run
---------------------------------------------------
With the OTA drawn, ``compensation_to_vdd`` plants the MiM plates on vdd in the schematic and the layout. In the clean-clone run of commit c2fd8ef it gave 2770% at tt, but at ss_cold the reference had not recovered from the rise 800 ns later, so the settled samples of code -1 differed by 11.7% and the post script refused the run. A run that gives no value is no catch, and the faults stage failed. The bias step bench now holds each end of the supply for 1.5 us and takes its settled values 1 us after a step. The fault gives 2770% at tt and 3858% at ss_cold, and the clean block gives the same figures as before at ss_cold (15.76%). Shown by ``signoff sim signoff/puf.toml bias_step`` at tt and ss_cold, clean and on a patched copy, and by ``tests/test_post_bias_step.py``.

Supply rejection of the drawn bias generator
--------------------------------------------
With both halves of the bias generator extracted, the error of the forced offset through a supply step rose from 3.57% and 4.24% (tt, ss_cold, schematic, clean-clone run of 588773c) to 13.5% and 15.8% for bias_step_offset, and to 12.9% and 14.7% for supply_step_offset, against 25%. At ss_cold the mirror half's extraction alone gives 15.3% and the OTA's alone 8.5%, and the worst sample is the first after the rise, 2 ns after the supply reaches 1.98 V. The extraction splits the mirrors into W 2 um and W 1 um fingers, whose model bin differs from the schematic's single wide devices, and adds 12.4 fF from gate_p and 8.7 fF from vdd onto the common-mode node cm. Which of these sets the error was not found in this run of work, and both rows still hold. Shown by ``signoff sim signoff/puf.toml bias_step --corner ss_cold`` with each half's layout key removed in a scratch copy.
