# dulcet-seed

dulcet-seed is a 48-cell physically unclonable function (PUF) block on SKY130, built as the key source of a secure-boot root key in an SoC without non-volatile memory. It uses the two-stage identification (TSID) cell. A selected bit cell is an nfet_01v8 differential pair whose drain currents flow through row and column switches into a shared PMOS load. The load first amplifies the pair's mismatch at high impedance for 80 ns, and only then does a trigger turn it into a latch, so noise at the moment of decision matters far less than in a latch or SRAM cell. Weak cells are found by pre-selection, which forces an offset of either sign onto the cell inputs through res_high_po resistors.

Every block is a hand-written SPICE subcircuit at transistor level on the sky130A PDK. The read and enrollment sequencers are synthesisable SystemVerilog. The read sequencer runs in ngspice's d_cosim under Icarus in the whole-block bench, and both go through the PDK's stock OpenROAD flow. A Python model of the block, whose parameters come from simulations of the block at each corner, runs a population of 1056 cells (22 blocks) through enrollment and reads over temperature. The datasheet is `doc/datasheet.rst`.

```
  vref --> puf_bias ---- ref_p, ref_n, tail -------------------+
             ^  psel_sign, psel_mag[2:0]                       |
             |                                                 v
  +------------------------------------------------------------------+
  | puf_core                                                         |
  |   12 rows x 4 columns of puf_cell (pair and two row switches)    |
  |   rows 0-3 and the sensing path in puf_slice, rows 4-11 in       |
  |   puf_rows                                                       |
  |   col_p[3:0], col_n[3:0] --> 4 x puf_colsw --> sens_p, sens_n    |
  |   puf_sa (load, trigger, NMOS latch pair) --> puf_latch --> dout |
  +------------------------------------------------------------------+
        ^ row[11:0], col[3:0], pre_n, trig, capture       | dout
        |                                                 v
  clk, rst_n, start, address, code --> puf_read_ctrl --> data, valid
```

## Quick start

On a machine with the tools listed under Requirements, these two commands do all the set-up and run the block:

```
make read     # read the 48 cells once at the typical corner, print each bit and the error count
make test     # measurement and logic tests, then the whole sign-off run
```

`make read` builds the sequencer and simulates the whole block with the sequencer in the loop, which takes about two minutes on one core. It then prints one line for each read (address, forced code, bit read, the smaller drain Vds of the addressed pair and the largest drain Vds among all the other pairs), followed by the bench's figures. The bench forces codes of alternating sign on mismatch-free cells, so a bit must follow the sign of its code.

`make read` judges the typical corner alone, so its line for read_corners covers tt only. The corners are judged by `make test`.

## Results

Every row of the specification and of the project's own checks is given with its figure at each of the five corners in the datasheet (`doc/datasheet.rst`, Characteristics), in a table that `doc/tables.py` writes from a sign-off run. The last such run is `.ci/run` on a clean clone of commit 5fa443b, which ran the configurations of the five drawn blocks and `signoff run signoff/puf.toml` with every drawn block extracted in the block. All six ended in SIGNOFF PASS: each drawn block's DRC, LVS, extraction and rows with its planted fault where it has one, and the block's spec stage with 50 of 50 items and its faults stage with all seven faults caught. The datasheet's tables and curves come from that run.

Every analog block is drawn, and every bench simulates the extraction of each drawn block that it reaches: the slice, rows 4 to 11, both halves of the bias generator and the output latch. Two benches still place blocks as schematics, because the circuit that they need does not exist in the layout. The offsets bench reads one cell through a straight and a crossed column switch, and the crossed switch exists only there, so its cell, switches and sense amplifier are schematics (its bias generator and latch are extracted). The load bench measures the sense amplifier's own conductance with DC sinks in place of the array, on the puf_sa schematic. The wire loads of the routes between the drawn blocks are estimates in puf_core and puf_bias. The noise figure is an estimate from `.noise`, because ngspice has no periodic noise analysis. Mismatch rows use 40 fixed-seed samples, preselect_cells 8.

The whole range of the specification (every process of the kit at 1.62 V and 1.98 V, -40 C and 110 C, with passives low and high) is swept by `make crossings`, outside CI, on the amplify, headroom, resolve, load and memory benches. `doc/crossings.rst` holds the sweep before and after the repairs, after the bias margins and after the power-down. `make crossings TITLE="..."` adds a section of that title, and replaces one of the same title. These are the worst figures of each, from the extracted slice with the other blocks as schematics. The sweep has not yet run with the other blocks drawn:

| Figure | Target | Before (3d81ce9) | After the repairs (7d95fc5) | After the bias margins (883e522) |
|---|---|---|---|---|
| output for 5 mV | at least 50 mV (limit), 65 mV (target) | 47.5 mV, sf, 1.62 V, 110 C, low | 58.7 mV, fs, 1.62 V, 110 C, low | 58.3 mV, same point |
| the same, both references 30 mV high | the same | 40.5 mV, sf, 1.62 V, 110 C, low | 58.0 mV, fs, 1.62 V, 110 C, low | 57.4 mV, same point |
| pair Vds over Vdsat | at least 50 mV | -40.5 mV, ss, 1.62 V, 110 C, low | 107.5 mV, same point | 85.7 mV, same point |
| least saturation margin in puf_bias | at least 50 mV | not swept | not swept | 63.6 mV, XMin_ref, fs, 1.98 V, 110 C, low |
| resolve_2mv | 0 wrong bits | 0 | 0 | 0 |
| precharge memory | at most 100 uV | 3.9 uV | 3.9 uV | 3.9 uV |

The sweep ran again after the power-down devices were added (section "After the power-down", on commit ef5664b with uncommitted changes to the comments of puf_bias and to the wake-up bench's post-processing, neither of which changes a simulated circuit), and every worst figure above is the same within 0.1 mV.

The four-device replica of the bias margins raises the tail sink's Vds by about 16 mV, which the pair's margin gives up, so the pair keeps 85.7 mV at its worst point against 107.5 mV before. The sweep after the bias margins ran on commit 883e522 with the sweep's own fix (no mismatch samples) and an edit of `signoff/pending` uncommitted, which the generator reports as a change. Its circuits and benches are those of 7e0d509.

The specification's limits hold at every point after the repairs. Two design targets do not: 65 mV for 5 mV at the fs points at 110 C, where the load's own net conductance sets the gain, and 100 mV across the row and column switches at the 32 points where the switches saturate as cascodes. Both are listed in `signoff/pending`, which `make test` prints, with their best figures. `doc/failures.rst` records the attempts and the reasons. Nothing of the specification is unbuilt.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines, which judges every row of the specification from the project's benches. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list. The locked limits are in `signoff/puf.limits.toml` and `signoff/puf_slice.limits.toml`, and each is included by the configuration of its name.

Each drawn block has a configuration of kind analog that judges it alone: DRC in the kit's KLayout deck and in Magic's rules, LVS, extraction, and rows on its extraction. `signoff/puf.toml` (kind models) judges the whole block, and every bench simulates the extraction of each drawn block that it reaches.

| Configuration | Block | Rows on the extraction | Planted fault |
|---|---|---|---|
| `signoff/puf_slice.toml` | puf_slice (sense amplifier, column switches, rows 0 to 3) | slice_amplified_output (locked), sense_wiring_balance, column_wiring_balance | `sens_p_detour` |
| `signoff/puf_rows.toml` | puf_rows (rows 4 to 11 and a dummy row) | column_wiring_balance | |
| `signoff/puf_bias_ota.toml` | puf_bias_ota (error amplifier, its bias chain, compensation and power-down) | ota_gain, the OTA's own gain at 10 Hz, at least 23 dB, which with the mirror half's 17.1 dB from out to vr (its schematic at tt, ss_cold and ff_hot, in `signoff sim` runs made while the OTA was drawn) gives the loop's 40 dB | |
| `signoff/puf_bias_mirrors.toml` | puf_bias_mirrors (loop driver, mirrors, resistors, DAC) | mirror_step_min, mirror_step_max, mirror_step_reversals, the pre-selection steps in the loop with the OTA's schematic | `rp_unit_off_centroid` |
| `signoff/puf_latch.toml` | puf_latch | latch_capture_delay (at most 4 ns, 1 ns inside the 5 ns that capture is high), latch_wrong_bits | |

`make test` runs every one of them before `signoff/puf.toml`.

Besides the locked corners tt, ss_cold and ff_hot, the project holds the two worst points of the range that `make crossings` found for the sensing path:

| Corner | Process | Supply | Temperature | Passives | Why |
|---|---|---|---|---|---|
| sf_cold_passives_low | sf | 1.62 V | -40 C | low | lowest sense common mode and largest net conductance of a side, because sf is the slowest corner for pfet_01v8_lvt |
| fs_hot_low_supply | fs | 1.62 V | 110 C | low | least gain and least tail sink Vds |

The project's own rows are:

| Row | Limit | Corners |
|---|---|---|
| amplified_output_fast_low_supply | at least 50 mV | ff_hot at 1.62 V |
| amplified_output_hot_low_supply | at least 50 mV | sf_cold_passives_low at 110 C |
| amplified_output_low_threshold_pair, both references 30 mV high | at least 50 mV | sf_cold_passives_low, fs_hot_low_supply |
| regeneration_time | at most 5 ns | every corner |
| tail_sink_headroom | at least 200 mV | every corner |
| sense_common_mode, at the trigger | at least 670 mV | every corner |
| pair_headroom, pair Vds minus Vdsat | at least 50 mV | every corner, ff_hot at 1.62 V, and ss_cold and sf_cold_passives_low at 110 C |
| switch_drop, row and column switches | at most 100 mV | ss_cold, sf_cold_passives_low |
| load_conductance, the load's own, per side | at least 0.5 uS | every corner |
| precharge_memory, referred to the input | at most 100 uV | every corner |
| latched_in_amplify, 40 samples | 0 in every sample | tt, ss_cold, ff_hot, sf_cold_passives_low |
| sa_offset_sigma_corners, 40 samples | at most 3.2 mV | ss_cold, ff_hot, sf_cold_passives_low |
| preselect_step_min_mismatch, preselect_step_max_mismatch, 40 samples | 0.75 to 1.25 mV in every sample | tt, ss_cold (the smallest step) |
| preselect_monotonic_mismatch, 40 samples | 0 reversals in every sample | tt, ss_cold |
| preselect_cells, 8 samples | 0 cells | ss_cold |
| supply_step_reads | 0 bits | tt, ss_cold |
| supply_step_offset | at most 25% | tt, ss_cold |
| tail_sink_headroom_mismatch, 40 samples, at the cell's balance point | at least 200 mV in every sample | fs_hot_low_supply |
| pair_headroom_mismatch, 40 samples, at the cell's balance point | at least 50 mV in every sample | ss_cold and sf_cold_passives_low at 110 C |
| bias_loop_gain, at 10 Hz | at least 40 dB | every corner |
| bias_step_offset | at most 25% | tt, ss_cold |

Every row above is judged on the extraction of each drawn block that its bench reaches, except the four rows of the offsets bench (cell_offset_sigma, sa_offset_sigma, sa_offset_sigma_corners, latched_in_amplify), whose cell, column switches and sense amplifier are schematics, and load_conductance, which is the puf_sa schematic alone. The model's rows take gm, G and C, the noise, the step and the supply moves from the extraction and the offset spreads from the offsets bench's circuit.

Nine faults are planted, each a patch applied to a copy:

| Fault | Slip | Must fail |
|---|---|---|
| `row_decode_alias` | the row decoder drives row 8 for row 9 | read_typical |
| `minimum_latch_pair` | the NMOS latch pair at the minimum nfet_01v8 size | sa_offset_sigma |
| `short_cross_degeneration` | the cross branches' degeneration segments cut to 12 um in the schematic and the layout | model_agreement |
| `compensation_to_vdd` | the compensation's MiM bottom plates tied to vdd in the schematic and the layout | bias_step_offset |
| `bias_chain_without_switch` | the OTA's bias chain without its power-down foot switch, in the schematic and the layout | pd_current |
| `enroll_step_low` | enrollment counts the step down also at the step that it keeps | sequencer_bench |
| `lock_cleared_by_read` | the lock cleared by the next read request | sequencer_bench |
| `sens_p_detour` (slice) | the sens_p track runs 6 um past the last column | sense_wiring_balance |
| `rp_unit_off_centroid` (mirror half) | one R_p unit moved to the end of the resistor array | `tests/check_centroid.py` |

The kit's models have no gradients and the extraction holds capacitance alone, so no simulation sees a unit moved out of a common centroid. The layout script of the mirror half records the centre of every unit it draws, and `tests/check_centroid.py` checks that a resistor body or a gate lies at each recorded centre and that the centroids of R_p and R_n, of the R_ref and R_cm groups, and of the diode and DAC weights lie at the array's centre within a tenth of a unit pitch. `rp_unit_off_centroid` fails that check.

To run one bench at one corner while you design, use:

```
signoff sim signoff/puf.toml amplify --corner ss_cold
```

## CI time

CI must finish within 30 minutes on 8 cores, which is 240 core-minutes for the tests, the mutation run, the sign-off runs and the flow, and it must still run on a machine with 2 cores. A sign-off run starts one process a core and every ngspice run uses one thread, so the core time of a run is the span of its run folder, from its first file to its last. `doc/budget.py` adds these spans up from finished runs and prints the table in core-minutes:

```
python3 doc/budget.py build/signoff/puf_slice build/signoff/puf_rows build/signoff/puf_latch build/signoff/puf_bias_ota build/signoff/puf_bias_mirrors build/signoff/puf
```

The table has a row for each bench of the spec stage with its number of runs, a row for each planted fault (its patch, its build and the runs of its copy), and a row for each other check, timed by the seconds in `report.json`. Add `--rst` for an RST list table. A bench that starts a pool of its own would be counted one core for each sample folder, though no bench does so now. The flow runs OpenROAD on two threads, and its span understates its core time (97 s of span against 137 s of CPU at tt). The script stops with an error when a folder is missing, holds no runs, or has a run whose files all carry one time.

The last clean-clone run of `.ci/run` (commit 5fa443b, 8 cores, nothing else on the machine, empty HOME, read-only shared/ beside it) took 61 min 52 s and ended in SIGNOFF PASS for all six configurations. That is over the 30 minutes that CI aims at, and `signoff/pending` lists it (ci_time).

| Stage | Wall time |
|---|---|
| installs, pytest (439 tests), mutations (87 of 87 caught) and the RTL and layout builds | about 5.5 min |
| the five drawn blocks' configurations | about 0.5 min |
| `signoff/puf.toml`, spec stage (50 of 50 items) | 2704 s |
| `signoff/puf.toml`, faults stage (7 of 7 caught) | 613 s |
| Total | 61 min 52 s |

The spec stage took 357 core-minutes in this run. A run of commit c2fd8ef an hour earlier, with the same circuits, took 222 (37.6 min in all), so the machine ran about 1.7 times slower in this run, and both are well over the 134 core-minutes of commit 20fe6af, before the drawn blocks went into the benches. The extraction splits the bias generator's wide devices into the fingers that it draws (the 37 tail sink devices, the PMOS mirror's W 2 um fingers, the loop driver's eight), about 100 more device instances in every deck that reaches puf_bias, and every bench through the bias generator slowed by about the same share. The model bench, 40 mismatch samples at each of five corners, takes the most. `doc/budget.py` gave this table from the run's folders, without the mirror half's configuration, whose planted fault is judged by a command and has no run folder that the script can read (about 0.3 minutes in all).

From `signoff run` of puf_slice in build/signoff/puf_slice (signoff 1.6c, SIGNOFF PASS, report written 2026-12-23 17:54 UTC).
From `signoff run` of puf_rows in build/signoff/puf_rows (signoff 1.6c, SIGNOFF PASS, report written 2026-12-23 17:54 UTC).
From `signoff run` of puf_latch in build/signoff/puf_latch (signoff 1.6c, SIGNOFF PASS, report written 2026-12-23 17:54 UTC).
From `signoff run` of puf_bias_ota in build/signoff/puf_bias_ota (signoff 1.6c, SIGNOFF PASS, report written 2026-12-23 17:54 UTC).
From `signoff run` of puf in build/signoff/puf (signoff 1.6c, SIGNOFF PASS, report written 2026-12-23 18:50 UTC).

| Configuration | Stage | Bench or check | Runs | Core-minutes |
|---|---|---|---:|---:|
| puf_slice | check | lock |  | < 0.01 |
| puf_slice | check | drc |  | 0.11 |
| puf_slice | check | lvs |  | 0.03 |
| puf_slice | check | pex |  | 0.03 |
| puf_slice | spec | amplify | 3 | 0.44 |
| puf_slice | spec | wiring | 1 | < 0.01 |
| puf_slice | faults | sens_p_detour (wiring) | 1 | 0.07 |
| puf_rows | check | lock |  | < 0.01 |
| puf_rows | check | drc |  | 0.10 |
| puf_rows | check | lvs |  | 0.02 |
| puf_rows | check | pex |  | 0.02 |
| puf_rows | spec | wiring | 1 | < 0.01 |
| puf_latch | check | lock |  | < 0.01 |
| puf_latch | check | drc |  | 0.09 |
| puf_latch | check | lvs |  | 0.01 |
| puf_latch | check | pex |  | 0.01 |
| puf_latch | spec | latch | 3 | 0.27 |
| puf_bias_ota | check | lock |  | < 0.01 |
| puf_bias_ota | check | drc |  | 0.10 |
| puf_bias_ota | check | lvs |  | 0.02 |
| puf_bias_ota | check | pex |  | 0.02 |
| puf_bias_ota | spec | ota_gain | 3 | 0.04 |
| puf | check | lock |  | < 0.01 |
| puf | spec | amplify | 9 | 1.93 |
| puf | spec | bias_loop | 5 | 0.60 |
| puf | spec | bias_step | 2 | 1.93 |
| puf | spec | flow | 1 | 3.70 |
| puf | spec | headroom | 128 | 14.65 |
| puf | spec | load | 5 | 0.03 |
| puf | spec | memory | 5 | 1.56 |
| puf | spec | model | 5 | 145.30 |
| puf | spec | model_agreement | 5 | 1.25 |
| puf | spec | noise | 5 | 0.53 |
| puf | spec | offsets | 160 | 45.93 |
| puf | spec | pd_current | 2 | 0.46 |
| puf | spec | population | 10 | 33.31 |
| puf | spec | preselect | 85 | 27.08 |
| puf | spec | preselect_cells | 8 | 20.92 |
| puf | spec | read | 5 | 36.75 |
| puf | spec | resolve | 5 | 8.47 |
| puf | spec | sequencer | 1 | 1.13 |
| puf | spec | sequencer_reset | 1 | 0.02 |
| puf | spec | startup | 5 | 2.14 |
| puf | spec | supply_step | 2 | 5.72 |
| puf | spec | wake_up | 5 | 3.63 |
| puf | faults | bias_chain_without_switch (pd_current) | 1 | 0.33 |
| puf | faults | compensation_to_vdd (bias_step) | 2 | 2.06 |
| puf | faults | enroll_step_low (sequencer) | 1 | 1.08 |
| puf | faults | lock_cleared_by_read (sequencer) | 1 | 1.11 |
| puf | faults | minimum_latch_pair (offsets) | 40 | 10.16 |
| puf | faults | row_decode_alias (read) | 1 | 5.89 |
| puf | faults | short_cross_degeneration (model_agreement) | 5 | 2.84 |
| Total |  |  | 522 | 381.90 |

## Layout

Each analog block is drawn by its own short klayout.db script in `layout/`, with explicit coordinates. `layout/draw.py` holds the drawing functions that they share and the bit cell, which the slice and the rows block both place. `make layout` writes every GDS under `build/layout/`, and the GDS is built, never committed. `make layout-picture` redraws the pictures in `doc/`.

| Block | Script | Size | Matching |
|---|---|---|---|
| puf_slice | `layout/puf_slice.py` | 40.6 um x 122.8 um | mirror symmetry about the load, load devices as a cross-quad, degeneration segments interleaved on one centroid, dummies at both ends of each |
| puf_rows | `layout/puf_rows.py` | 37.3 um x 40.3 um | rows 4 to 11 on the slice's pitch, a dummy row at the far end, the slice's dummy columns continued |
| puf_bias_ota | `layout/puf_bias_ota.py` | 106.0 um x 33.8 um | input pair in the order fb, ref, ref, fb and load mirror interdigitated, dummies at each row's ends, bias chain with a dummy strip either side, four MiM units whose vss plate shields the chain |
| puf_bias_mirrors | `layout/puf_bias_mirrors.py` | 100.0 um x 107.4 um | R_ref, R_cm, R_p and R_n in one array of 72 units on one centroid with two dummies at each end of its two rows, diode and DAC units in one common-centroid grid with the tail sink above and below it, PMOS mirror as equal interdigitated fingers |
| puf_latch | `layout/puf_latch.py` | 11.9 um x 7.3 um | set and reset stacks and keepers mirrored about the centre, so sens_p and sens_n see the same wiring |

![puf_slice layout](doc/puf_slice_layout.png)

The slice is mirror-symmetric about its vertical axis, with the p side of every pair on the left. From the top, it holds rows 0 to 3 of the array with a dummy column at each end, the four column switches, the NMOS latch pair and footer, the PMOS switches mirrored about the equaliser, the load, and the degeneration resistors. The load is a cross-quad of eight well islands, each holding two W 8 um fingers of one device, in two rows (Dp Xn Xp Dn, then Dn Xp Xn Dp) with a dummy island at each end. All four load devices therefore share one centroid. The 16 degeneration segments are interleaved so that the four branches share one centroid too, with two dummy segments at each end. Every port and the inner nets that benches probe (the pair drains and the load's source nodes) are labelled on metal in the top cell.

The rows block abuts the slice on the line 1 um under row 4, where the slice's column lines (metal 1) and its ref_p, ref_n and tail trunks (metal 3) end and the rows block's begin. Its outer column lines have a metal 3 line on vss beside them, as the inner ones have a trunk, so that every column line carries the same wiring.

| puf_rows | puf_bias_ota | puf_bias_mirrors | puf_latch |
|---|---|---|---|
| ![puf_rows layout](doc/puf_rows_layout.png) | ![puf_bias_ota layout](doc/puf_bias_ota_layout.png) | ![puf_bias_mirrors layout](doc/puf_bias_mirrors_layout.png) | ![puf_latch layout](doc/puf_latch_layout.png) |

## Blocks

| Block | File | Contents |
|---|---|---|
| puf_cell | `ip/puf_cell.spice` | nfet_01v8 pair (W 0.42 um, L 0.5 um) and two nfet_01v8_lvt row switches (W 1 um). The pair's drains are ports, so that benches probe them by one name in the schematic and in the extraction |
| puf_colsw | `ip/puf_colsw.spice` | two nfet_01v8_lvt column switches (W 2 um) |
| puf_sa | `ip/puf_sa.spice` | pfet_01v8_lvt diode and cross-coupled pairs, each device four W 8 um fingers in wells tied to its source, each with four equal res_high_po degeneration segments; diode-branch switches with always-on replicas in the cross branches; standard-threshold cross bypass; nfet_01v8_lvt latch pair with a footer switched by trig; precharge of the sense nodes and of the four degeneration source nodes to the supply |
| puf_latch | `ip/puf_latch.spice` | static latch with gate-only inputs, transparent while capture is high |
| puf_bias_ota | `ip/puf_bias_ota.spice` | the reference loop's OTA, with its own resistor bias, a W 2 um L 4 um low-threshold input pair, compensation of four MiM units to vss, and the power-down inverter and switches |
| puf_bias_mirrors | `ip/puf_bias_mirrors.spice` | a W 32 um loop driver, R_ref of 50 res_high_po units, mirrors, common-mode replica (four pair devices, two in parallel twice in series, at the pair's current on 14 R_ref units, which holds the tail sink at 0.28 V), R_p and R_n of four R_ref units each, 7-unit pre-selection DAC of stacked units, 20 uA tail sink |
| puf_bias | `ip/puf_bias.spice` | puf_bias_ota and puf_bias_mirrors, split at the OTA output so that the loop can be broken there, and the estimated wire loads between them |
| puf_slice | `ip/puf_slice.spice` | puf_sa, 4 puf_colsw and rows 0 to 3 |
| puf_rows | `ip/puf_rows.spice` | rows 4 to 11 |
| puf_core | `ip/puf_core.spice` | puf_slice, puf_rows, puf_latch and the estimated wire loads of the routes between them and to the bias generator and the row drivers |
| puf_block | `ip/puf_block.spice` | puf_bias and puf_core |

The common mode of ref_p and ref_n is the Vgs of a replica of the pair's device at the pair's current plus a fixed 0.28 V, set by the reference current in 14 units of the reference resistor. The replica follows the pair over process and temperature, so the tail sink keeps 0.28 V at every point of the range and the rest of the headroom goes to the pair. The replica is four pair devices, two in parallel twice in series, so that its own mismatch is half that of one device and its lower half runs near the pair's Vds. A diode of another length, as in the first cut, left the tail 430 mV where 200 mV is enough and put the pair in triode when hot at the low supply (`make crossings` on commit 3d81ce9, see `doc/failures.rst`).

The row and column switches are nfet_01v8_lvt rather than nfet_01v8. A standard-threshold switch passes at most the supply minus its threshold, which put the pair in triode at ff_hot with a 1.62 V supply (see `doc/failures.rst`). The level puf_core exists so that the benches can place a source in series with ref_p between puf_bias and the array.

## Pins and read timing

The block's pins, the 10-cycle read timing, the ports of puf_ctrl and the enrollment sequence are given once, in the datasheet (`doc/datasheet.rst`).

## Read sequencer

`rtl/puf_read_ctrl.sv` counts the phases, registers the address and code, decodes the row and column, and returns the captured bit with a one-cycle valid strobe at the end of cycle 9. A new read is accepted when the sequencer is idle or in cycle 9, so reads can run back to back. The row and column stay selected between reads.

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | input | 1 | 100 MHz clock |
| rst_n | input | 1 | asynchronous reset, active low |
| start | input | 1 | starts a read when ready is high |
| address | input | 6 | cell 0 to 47, row = address / 4, column = address % 4 |
| code_sign, code_magnitude | input | 1, 3 | forced offset for the read |
| ready | output | 1 | a read can be started |
| row, col | output | 12, 4 | one-hot selects to the block |
| pre_n, trig, capture | output | 1 each | phase signals to the block |
| psel_sign, psel_mag | output | 1, 3 | registered code to the block |
| dout | input | 1 | bit from the output latch |
| valid, data | output | 1, 1 | returned bit and its strobe |
| address_error | output | 1 | the address was 48 or more, and nothing was selected |

In the read bench every sequencer output reaches the block through a sky130_fd_sc_hd__buf_2 at transistor level, powered from a logic supply of its own, so the block's supply current is measured alone.

## Enrollment sequencer

`rtl/puf_enroll.sv` chooses the cells that are stable enough for the key. For each step from 7 down to 1, it reads every cell 16 times at a forced code of +step and 16 times at -step, and masks a cell whose 32 reads are not all equal. It stops at the first step that keeps at least 32 of the 48 cells. When no step keeps 32 cells, enroll_fail is set, step reads 0 and every cell stays masked.

Enrollment starts each read once the bit of the previous one has returned, so a read takes 12 cycles and a step takes 48 x 32 x 12 = 18,432 cycles (184 us at 100 MHz).

`rtl/puf_ctrl.sv` joins the enrollment sequencer and the read sequencer, and is the top level of the logic in the OpenROAD flow. The SoC reads through the same read sequencer while enrollment is idle. While enrollment is busy, read_ready is low and read_start is ignored. A SoC read that was accepted before enrollment started is completed first, and its bit is returned on read_valid. The ports to the block (row, col, pre_n, trig, capture, psel_sign, psel_mag and dout) are those of the read sequencer. The ports of puf_ctrl are listed in the datasheet.

The enrollment fails closed. Reset leaves every cell masked, step at 0 and enrolled low. An enrollment works on a trial mask and step of its own, and publishes them, with enrolled high, only at an enroll_done that keeps 32 cells. A new enrollment masks every cell and lowers enrolled again when it starts, and a failed one leaves them so. enroll_start acts on its rising edge, so a start held high enrolls once, and an edge while enrollment is busy is ignored.

The lock input is sticky until reset. Once it is set, read_ready stays low, every read request and every rising edge of enroll_start is refused, and request_refused strobes for one cycle after each, without a read of the block. The SoC's key logic reads the kept cells at code 0 at boot and then sets the lock, so that no software can start a read afterwards. A reset during a read drops that read with no valid strobe, and the host issues it again.

The controller powers the analog block down with its pd output. pd is high from reset and whenever nothing is pending. A read request or a rising edge of enroll_start lowers it, and read_ready stays low and the enrollment waits for 300 cycles (3 us), against at most 1.7 us for the reference current to settle within 1% after pd falls. pd rises again after 16 idle cycles, so reads a few cycles apart share one wake-up. A SoC read must therefore hold read_start until read_ready takes it. Requests refused under the lock do not wake the block.

## Block model

`model/` holds a model of the block in Python. `model/block.py` holds its equations. A read decides the sign of V_cell + V_sa + V_forced + n, where V_cell is drawn for each cell, V_sa once for each block and n for each read. Enrollment runs the sequencer's procedure at 27 C and 1.8 V, and the error after masking is the share of single reads of kept bits at -40 C, 27 C and 110 C that differ from enrollment, over 2200 blocks of 48 cells with a fixed seed (`--seed` and `--blocks` change them). `model/simulate.py` writes and runs the decks that set the parameters, and `model/sequencer_cases.py` writes the tables that the enrollment bench answers reads from.

The model bench (`benches/block_model.py`) simulates the block at its corner through the sign-off header and netlist and prints every parameter with its source:

| Parameter | Source |
|---|---|
| gm of the pair, G and C of a side | operating point and AC run of the amplify state, cell r4c0, with every drawn block extracted. The pair is found by its terminals, because the extraction renumbers devices |
| noise n at enrollment and at each read temperature | `.noise` integrated from 1 Hz to 6.25 MHz, an estimate |
| pre-selection step | forced offsets of codes +7 and -7 at enrollment |
| V_cell and V_sa sigma, V_sa mean | triggered balance points of mismatch samples through a straight and a crossed column switch, at 27 C and 1.8 V. Every corner takes 40 samples. Each sigma is printed with its 95% interval from the chi-square distribution |
| moves of V_cell and V_sa at -40 C, 27 C and 110 C | the same samples searched again at each read temperature at the corner's supply. A read at 27 C and 1.8 V is the enrollment's own simulation, so its move is zero |
| temperature coefficient of each cell pair | not in the PDK's models. Its sigma is 1.853 thousandths of the offset sigma per kelvin (35.3 uV/K at tt in the clean-clone run of 5fa443b), set so that the model's error without masking at tt is 5% at the worse read temperature, the worst case that "A Reliable Low-area Low-power PUF-based Key Generator", Sections I and IV, measures without pre-selection. The tt run calibrates it again and the drift_calibration row holds the committed value within 2% of that. The Monte Carlo result of the same paper, Section II (3.4% of TSID cells change sign between -40 C and +120 C), gives 0.67 thousandths, the optimistic end |

The enrollment searches of a sample start from the DC balance point of the amplify state, as in the offsets bench, and each read search starts from the enrollment's point moved as far as the DC balance point moved since enrollment, with a first step of 0.125 mV. Every search ends at 0.125 mV, and one that finds no change of bit within 128 mV fails the bench. The samples run one after another on one core, since signoff already runs the corners side by side.

The bench prints the error with and without the last term, the share of masked cells, the blocks at each step, the blocks that kept fewer than 32 cells, the ones fraction, and the error without masking. It also prints the kept cells that erred at the worse temperature with the exact binomial 95% upper bound of their share, the error after masking over a sweep of the drift term from 0 to 80 uV/K on the same population with the largest term that still holds 1% (drift_margin_uv_per_k), the error at the Monte Carlo end, and the error with the cell sigma at the low end and the other spreads at the high end of their 95% intervals (error_pessimistic_pct). The datasheet gives the figures of every corner and the drift curve.

## Logic flow

`flow/run_flow.py` runs the kit's stock OpenROAD flow scripts (under `FLOW_HOME`) on puf_ctrl, from synthesis to the final report, on sky130hd at 100 MHz. The RTL is read by read_slang. The core is placed at 40% utilisation with a placement density of 0.65 and a margin of 4 um to the die edge. Timing is repaired at three corners, slow (ss_100C_1v60), fast (ff_n40C_1v95) and cold (ss_n40C_1v60), with a hold margin of 0.1 ns. At 1.60 V the slow cells are slower at -40 C than at 100 C on the critical path, so the cold corner sets the setup slack. After the final extraction, `flow/corner_slack.tcl` reports the worst path of each check at each corner.

To run the flow outside sign-off, use `make flow`. It takes about 2.5 minutes on two cores. The flow works in `build/flow/orfs` (in its own run folder under sign-off), its output goes to `build/flow/flow.log`, and a line is printed as each stage starts. At the end the script prints three figures:

| Figure | Meaning |
|---|---|
| setup_slack_ns | worst setup or recovery slack of the routed design over the three corners |
| hold_slack_ns | worst hold or removal slack over the three corners |
| route_violations | violations left after the last iteration of detailed routing, plus the nets that the flow's last antenna check reports |

The script exits with an error when the flow fails or when a report is missing or cannot be read. The design name and the source list are set in `flow/config.mk`. Arguments of the form NAME=VALUE are passed on to the flow, for example `python3 flow/run_flow.py CORE_UTILIZATION=30`.

The constraints are in `flow/puf_ctrl.sdc`. Every delay is derated by 5%, by 0.95 on early paths and 1.05 on late ones.

| Ports | Constraint |
|---|---|
| clk | 10 ns period, uncertainty 0.2 ns for setup and 0.05 ns for hold |
| rst_n, enroll_start, lock, read_start, read_address, read_code_sign, read_code_magnitude | input delay 0.5 to 3.0 ns, driven by sky130_fd_sc_hd__buf_2 |
| enroll_busy, enroll_done, enroll_fail, enrolled, mask, step, request_refused, read_ready, read_valid, read_data, read_address_error | output delay 0 to 3.0 ns, 10 fF load |
| row, col, pre_n, trig, psel_sign, psel_mag, pd | at the pin within 3 ns of the rising edge (output delay 7.0 ns), 5 fF load |
| capture, rise | at the pin within 3 ns of the rising edge that raises trig (output delay 7.0 ns), 5 fF load |
| capture, fall | at the pin within 3 ns of the falling edge that closes it (output delay 2.0 ns, checked against the next rising edge) |
| dout | input delay 0.5 to 8.0 ns from the edge that raises trig, which allows 3 ns to the block and the 5 ns regeneration limit |

Capture is trig and not trig_late, where trig_late is trig taken on the falling edge. Because trig_late falls half a cycle after trig has fallen, its fall never raises capture, and the path from trig_late to the rise of capture is declared false.

The flow bench of the clean-clone run named in the Results gave the figures below, on the controller with its enrolled, lock, request_refused and pd ports.

| Corner | Setup slack | Hold slack |
|---|---|---|
| slow | 0.589 ns | 0.242 ns |
| fast | 1.770 ns | 0.234 ns |
| cold | 0.200 ns | 0.132 ns |

Detailed routing ended with no violations, and the antenna check found no nets.

## Benches

| Bench | Rows | Method |
|---|---|---|
| read | read_typical, read_corners, read_current | whole block and sequencer read all 48 cells once, codes +7, -7, +6, -6 down to +1, -1, repeated. A read error is a wrong or missing bit, an extra strobe, or a wrong selection 5 ns before the trigger. The selection is judged from the drain nets of all 48 pairs: both drains of the addressed pair must sit at least 100 mV above the tail, and every drain of the other pairs at most 30 mV above it. Also prints the regeneration time, the tail sink's Vds and the sense common mode |
| amplify | amplified_output | codes +5 and -5 on cell r0c0, output at 90 ns referred to exactly 5 mV by the forced offset measured in the same run |
| resolve | resolve_2mv | +-2 mV as codes +-2 and from a series source at code 0, on the four corner cells |
| memory | precharge_memory | four reads of one mismatch-free cell, codes +5, 0, -5, 0. Half the difference of the two code-0 outputs, referred to the input by the mean gain of the two forced reads, is the memory of the previous bit (memory_signed_uv, positive when the previous bit is reinforced) |
| headroom | pair_headroom, pair_headroom_fast_low_supply, pair_headroom_hot_low_supply, pair_headroom_mismatch, tail_sink_headroom_mismatch, switch_drop | operating point of the amplify state on cell r4c0, with the series input in ref_p moved to the cell's balance point (balance_mv) by bisection and then secant steps, until the sense nodes differ by less than 0.1 mV, so that a mismatched cell's sense nodes do not part at DC. Also prints the least saturation margin of the bias generator's devices that must run saturated (bias_margin_mv) and names the device in its log. Also prints the net conductance and capacitance of a side (net_g_us, side_c_ff) from the impedance of the sense nodes. The extraction renumbers devices, so `benches/headroom.py` finds each probed device in the netlist by its model and the nets on its gate and channel (`benches/devices.py`), writes their names into the deck and runs it |
| load | load_conductance | the sense amplifier alone, with two equal DC sinks of 8, 10 and 12 uA in place of the pair, so the net conductance is the load's own. The least of the three is printed |
| noise | input_noise | `.noise` in the amplify state, source in series with ref_p, integrated from 1 Hz to 6.25 MHz |
| offsets | cell_offset_sigma, sa_offset_sigma, sa_offset_sigma_corners, latched_in_amplify | one cell read through a straight and a crossed column switch in the same sample. Each balance point is the input at which a complete triggered read flips, to 0.125 mV. Each search starts from the DC balance point of the amplify state, found from operating points (dc_straight_mv, dc_crossed_mv). The straight search first reads 0.25 mV below its DC point, then steps away from that read, 0.5 mV first and doubling, until the bit changes, and bisects. The crossed search starts from its DC point moved as far as the straight point moved from its own, with a first step of 0.125 mV. The reads lie on the grid of a bisection over 128 mV either side of zero, so a search finds the same point as that bisection. A search that passes 128 mV without a change of bit, or ends wider than 0.125 mV, fails the sample. Half the sum is the sense amplifier's offset and half the difference is the cell's. Also counts reads that latched during amplify, in both searches. The crossed switch exists only here, so this bench places the cell, the switches and the sense amplifier as schematic blocks |
| preselect | preselect rows, and the same over 40 mismatch samples | forced offset for the 15 codes, DC, with the array as load. Also prints the tail current, through a series source between the bias generator and the array, and the least Vds of the DAC sinks |
| preselect_cells | preselect_cells | on each mismatch sample at ss_cold, cells r0c0 and r5c2 are found at their balance point to 0.125 mV by complete triggered reads through a series source in ref_p. The first read is at the DC balance point of the amplify state, and the search then steps away from it, 0.5 mV first and doubling, until the bit changes, and bisects on the grid of a bisection over 128 mV either side of zero. Each cell is then left 3.4 mV and -4.6 mV from it and read at all 15 codes. A cell whose bit toggles more than once, or steps more than one code from the code its residual predicts with a 1 mV step, counts. This is the behaviour of Table II of "A Reliable Low-area Low-power PUF-based Key Generator" |
| supply_step | supply_step_reads, supply_step_offset | whole block, 36 reads of codes +1, -1, +7, -7 at addresses 7 k modulo 48, with the read sequencer's edges from pulse and PWL sources through buf_2 drivers, while vdd (logic buffers included) rises from 1.62 V to 1.98 V in 80 ns during read 14 and falls back during read 31. The forced offset v(ref_p) - v(ref_n) at each trigger is compared with its settled value at the same code and supply, the mean of the reads at least 700 ns after the start or the rise and before the next edge. The codes are read back from the psel pins. Also counts the reads whose buffered dout, as trig falls, is missing or does not follow the sign of the code (`benches/post/supply_step.py`) |
| bias_step | bias_step_offset | whole block with the core held in amplify on cell r4c0, codes +1, -1, +7 in turn every 100 ns through buf_2 drivers on the stepping supply, while vdd rises from 1.62 V to 1.98 V in 80 ns at 1238 ns and falls back at 2538 ns. The forced offset v(ref_p) - v(ref_n) is sampled 90 ns into each code and judged as in supply_step (`benches/post/bias_step.py`) |
| bias_loop | bias_loop_phase_margin, bias_loop_gain | reference loop broken at the OTA output; the loop gain at 10 Hz is dc_loop_gain_db |
| startup | bias_startup | supply ramp, settling of the reference current to 1% |
| wake_up | wake_up, wake_up_reads | whole block in power-down for 1 us, then pd falls and the first two reads follow 300 cycles later as the controller times them, codes +1 and -1 on cell r4c0. The post script times the reference node to within 1% of its final value (`benches/post/wake_up.py`), and the figure is the later of that and the end of the two reads |
| pd_current | pd_current, pd_current_fast_hot | whole block idle with pre_n low, powered for 1 us and then powered down. The supply current is averaged 2 us to 3 us after pd rises, and the tail, ref_p, gate_p and the loop driver's gate are printed at the end |
| population | ones_fraction (stretch) | whole block reads all 48 cells in address order at code 0, 10 mismatch samples. The phase, row and column inputs are pulse sources through the same buf_2 drivers, with the read sequencer's edges, and each bit is taken from the buffered dout as trig falls (`benches/post/population.py`) |
| sequencer | sequencer_bench | puf_ctrl in Icarus with a stand-in for the block, which answers each read from a table of bits written by the model for 22 typical blocks and for forced blocks that stop at each step from 7 to 1 and fail. Each case is enrolled twice without reset, the second time from the table of the next case (the last case from the table of the first), with the read counts cleared in between. In each case enroll_start is pulsed once while enrollment is busy, on read 6 of cell 20 in the first step below 7, or in step 7 of the second enrollment when the first stops at step 7. Counts each mask, step, fail flag or done strobe of either enrollment that differs from the model's own enrollment of the same bits, a change of step or mask or a read of another cell or code in the four reads after that pulse, a 17th read of a cell at one code, a read at a code that the returned step rules out, a SoC read accepted while enrollment is busy, a wrong SoC bit, and an enrollment without done within 150,000 cycles. Prints the number of cases and the steps that they reach (`benches/sequencer.py`) |
| sequencer_reset | sequencer_reset | puf_ctrl in Icarus, reset at time 0, in the middle of an enrollment and in the middle of a SoC read, with unknown inputs while reset is held. Counts the outputs that are unknown after either clock edge, port by port (`benches/sequencer_reset.py`) |
| model | error_after_masking, error_after_masking_stretch, drift_calibration, error_after_masking_pessimistic | the block model of a 105,600-cell population, with parameters from simulations of its own at the corner (`benches/block_model.py`, see Block model) |
| model_agreement | model_agreement | the model's output before the trigger, A (V_forced + V_offset) with gm, G and C from an operating point and an AC run, against the transistor transient of the block at codes +5 and -5. The figure is the larger difference over the transient (`benches/model_agreement.py`) |
| flow | flow_setup_slack, flow_hold_slack, flow_violations | the kit's stock OpenROAD flow over puf_ctrl, slow, fast and cold corners in one run (`flow/run_flow.py`, see Logic flow) |
| wiring (slice, rows) | sense_wiring_balance, column_wiring_balance | sums the extracted capacitors on sens_p, sens_n and each column's col_p and col_n, and prints the worst difference over the mean of each pair (`benches/wiring_balance.py`, `--cell puf_rows` for the rows) |
| ota_gain (puf_bias_ota) | ota_gain | the drawn OTA with its output held by a DC-only feedback path at the level where the closed loop holds it and 50 mV either side, loaded by the loop driver's gate. The least gain from vr to out at 10 Hz |
| mirror_step (puf_bias_mirrors) | mirror_step_min, mirror_step_max, mirror_step_reversals | the drawn mirror half in its loop with the OTA's schematic, one selected cell on the tail, codes through buf_2 drivers, one operating point a code |
| latch (puf_latch) | latch_capture_delay, latch_wrong_bits | the drawn latch fed as the regenerating sense amplifier feeds it, through 2 kOhm onto 136 fF a side, three reads of alternating bits, capture through a buf_2 for 5 ns, dout loaded by a buf_2. The delay from capture rising to dout at half supply, worst of both bits |

Figures beyond a single measure are computed by the scripts in `benches/post/`, which have their own tests in `tests/`. `make mutations` applies single-line mutations to those scripts, each in a copy of the tree, and reports for each one whether the tests caught it. A mutation that is missed is reported and does not fail the target. The run uses six cores and takes about a minute.

To run the enrollment bench on a folder of your own cases in place of the model's, use `python3 benches/sequencer.py --cases tests/cases/sequencer`. A case folder holds `cases.txt` with one name a line, and for each name `NAME.reads.hex` and `NAME.expect`. The reads table has one 4-digit hex word for each address and code, on line address * 15 + code + 7, and bit r of a word answers the r-th read of that address at that code. The expect file holds one line, the mask as 12 hex digits, the step and the fail flag. Because the second enrollment of each case is answered from the next case in `cases.txt`, list a failing case before one that passes, so that the bench checks that a new enrollment clears enroll_fail.

The tests of the logic benches (`tests/test_sequencer.py`) plant three more faults in copies of the RTL. With `enroll_fail_kept` (a new enrollment leaves enroll_fail set) or `enroll_restart_busy` (enroll_start is taken while enrollment is busy), the enrollment bench must count failures. With `psel_mag_no_reset` (psel_mag is left out of the reset), the reset bench must count unknown outputs.

## Requirements

The design machines provide ngspice 45 with XSPICE and the Icarus co-simulation library (`ivlng.so`), Icarus Verilog 13, Magic and netgen, the sky130A PDK under `PDK_ROOT`, a Python with the klayout module under `PYTHON_EXE`, the OpenROAD flow scripts under `FLOW_HOME` with their Yosys, OpenROAD and KLayout, and `signoff`. The Python scripts use Python 3 with numpy, and the tests use pytest and ngspice. `make` and `.ci/run` install numpy and pytest from PyPI when they are missing, and `.ci/run` installs klayout from PyPI when `PYTHON_EXE` has no klayout module.

## Documents

- `doc/datasheet.rst` is the datasheet of the block: pins, timing, read and enrollment, every row at every corner, the model's population and the main curves (`make plots` redraws them from the last sign-off run).
- `doc/design_review.rst` lists the findings of the design reviews with the bench or row that covers each.
- `doc/failures.rst` records the design failures met so far, with cause, fix and the run that showed each.
- `doc/crossings.rst` records the sweep of the whole range (every process of the kit at 1.62 V and 1.98 V, -40 C and 110 C, passives low and high) on the short benches, before and after the repairs and after the bias margins, written by `make crossings`.
- `doc/puf_slice_layout.png` is the drawn slice, written by `make layout-picture`.
