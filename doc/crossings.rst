Crossings
=========

This file is written by ``make crossings`` (``benches/crossings.py``), which runs each block's
bench once, outside CI, at crossings of the specification's ranges beyond its three corners.
The crossing ss_cold_passives_low has since become a corner of the sign-off configuration.
Benches that reach the core through puf_slice simulate its extraction, and the offsets
bench uses schematic blocks. Every row is judged at every crossing, so switch_drop,
which holds at the slow, cold corners alone, shows as missed at the fast crossings, where
the switches run as cascodes and the pair keeps its margin (pair_headroom).
Edit the generator, not this file.

Slow and cold at the high supply (1.98 V)
-----------------------------------------

Corner ``ss_cold`` with ``--at vdd=1.98``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Row
     - Status
     - Figure
   * - offsets
     - cell_offset_sigma
     - met
     - 20.79871 mV (at least 16) at ss_cold vdd=1.98, sigma of 40 samples
   * - offsets
     - sa_offset_sigma
     - met
     - 1.363699 mV (at most 3.2) at ss_cold vdd=1.98, sigma of 40 samples
   * - offsets
     - latched_in_amplify
     - met
     - 0 reads (at most 0) at ss_cold vdd=1.98 sample 1; 40 values from 0 to 0
   * - offsets
     - sa_offset_sigma_corners
     - met
     - 1.363699 mV (at most 3.2) at ss_cold vdd=1.98, sigma of 40 samples
   * - read
     - read_typical
     - met
     - 0 bits (at most 0) at ss_cold vdd=1.98
   * - read
     - read_corners
     - met
     - 0 bits (at most 0) at ss_cold vdd=1.98
   * - read
     - read_current
     - met
     - 53.549 uA (at most 120) at ss_cold vdd=1.98
   * - read
     - regeneration_time
     - met
     - 2.117 ns (at most 5) at ss_cold vdd=1.98
   * - read
     - tail_sink_headroom
     - met
     - 267.9 mV (at least 200) at ss_cold vdd=1.98
   * - read
     - sense_common_mode
     - met
     - 1130.1 mV (at least 670) at ss_cold vdd=1.98
   * - amplify
     - amplified_output
     - met
     - 124.399 mV (at least 50) at ss_cold vdd=1.98
   * - amplify
     - amplified_output_fast_low_supply
     - met
     - 124.399 mV (at least 50) at ss_cold vdd=1.98
   * - amplify
     - amplified_output_low_threshold_pair
     - met
     - 123.709 mV (at least 50) at ss_cold ref_shift=0.03 vdd=1.98
   * - memory
     - precharge_memory
     - met
     - 2.16086 uV (at most 100) at ss_cold vdd=1.98
   * - headroom
     - pair_headroom
     - met
     - 533.0827 mV (at least 50) at ss_cold vdd=1.98
   * - headroom
     - pair_headroom_fast_low_supply
     - met
     - 533.0827 mV (at least 50) at ss_cold vdd=1.98
   * - headroom
     - switch_drop
     - met
     - 93.76753 mV (at most 100) at ss_cold vdd=1.98
   * - load
     - load_conductance
     - met
     - 1.167901 uS (at least 0.5) at ss_cold vdd=1.98
   * - resolve
     - resolve_2mv
     - met
     - 0 bits (at most 0) at ss_cold vdd=1.98
   * - noise
     - input_noise
     - met
     - 480.772 uV (at most 1000) at ss_cold vdd=1.98
   * - preselect
     - preselect_step_min
     - met
     - 0.9977 mV (at least 0.75) at ss_cold vdd=1.98
   * - preselect
     - preselect_step_max
     - met
     - 1.0064 mV (at most 1.25) at ss_cold vdd=1.98
   * - preselect
     - preselect_monotonic
     - met
     - 0 steps (at most 0) at ss_cold vdd=1.98
   * - bias_loop
     - bias_loop_phase_margin
     - met
     - 64.94 deg (at least 60) at ss_cold vdd=1.98
   * - startup
     - bias_startup
     - met
     - 1.8031 us (at most 5) at ss_cold vdd=1.98

Fast and hot at the low supply (1.62 V)
---------------------------------------

Corner ``ff_hot`` with ``--at vdd=1.62``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Row
     - Status
     - Figure
   * - offsets
     - cell_offset_sigma
     - met
     - 20.70607 mV (at least 16) at ff_hot vdd=1.62, sigma of 40 samples
   * - offsets
     - sa_offset_sigma
     - met
     - 1.808687 mV (at most 3.2) at ff_hot vdd=1.62, sigma of 40 samples
   * - offsets
     - latched_in_amplify
     - met
     - 0 reads (at most 0) at ff_hot vdd=1.62 sample 1; 40 values from 0 to 0
   * - offsets
     - sa_offset_sigma_corners
     - met
     - 1.808687 mV (at most 3.2) at ff_hot vdd=1.62, sigma of 40 samples
   * - read
     - read_typical
     - met
     - 0 bits (at most 0) at ff_hot vdd=1.62
   * - read
     - read_corners
     - met
     - 0 bits (at most 0) at ff_hot vdd=1.62
   * - read
     - read_current
     - met
     - 64.448 uA (at most 120) at ff_hot vdd=1.62
   * - read
     - regeneration_time
     - met
     - 3.521 ns (at most 5) at ff_hot vdd=1.62
   * - read
     - tail_sink_headroom
     - met
     - 396.8 mV (at least 200) at ff_hot vdd=1.62
   * - read
     - sense_common_mode
     - met
     - 1180.4 mV (at least 670) at ff_hot vdd=1.62
   * - amplify
     - amplified_output
     - met
     - 79.8395 mV (at least 50) at ff_hot vdd=1.62
   * - amplify
     - amplified_output_fast_low_supply
     - met
     - 79.8395 mV (at least 50) at ff_hot vdd=1.62
   * - amplify
     - amplified_output_low_threshold_pair
     - met
     - 78.2911 mV (at least 50) at ff_hot ref_shift=0.03 vdd=1.62
   * - memory
     - precharge_memory
     - met
     - 2.27971 uV (at most 100) at ff_hot vdd=1.62
   * - headroom
     - pair_headroom
     - met
     - 124.1462 mV (at least 50) at ff_hot vdd=1.62
   * - headroom
     - pair_headroom_fast_low_supply
     - met
     - 124.1462 mV (at least 50) at ff_hot vdd=1.62
   * - headroom
     - switch_drop
     - missed
     - 295.1693 mV (at most 100) at ff_hot vdd=1.62
   * - load
     - load_conductance
     - met
     - 1.832179 uS (at least 0.5) at ff_hot vdd=1.62
   * - resolve
     - resolve_2mv
     - met
     - 0 bits (at most 0) at ff_hot vdd=1.62
   * - noise
     - input_noise
     - met
     - 471.04 uV (at most 1000) at ff_hot vdd=1.62
   * - preselect
     - preselect_step_min
     - met
     - 0.9865 mV (at least 0.75) at ff_hot vdd=1.62
   * - preselect
     - preselect_step_max
     - met
     - 0.995 mV (at most 1.25) at ff_hot vdd=1.62
   * - preselect
     - preselect_monotonic
     - met
     - 0 steps (at most 0) at ff_hot vdd=1.62
   * - bias_loop
     - bias_loop_phase_margin
     - met
     - 76.51 deg (at least 60) at ff_hot vdd=1.62
   * - startup
     - bias_startup
     - met
     - 1.7645 us (at most 5) at ff_hot vdd=1.62

Slow transistors, cold, 1.62 V, with low resistors and capacitors
-----------------------------------------------------------------

Corner ``ss_cold_passives_low``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Row
     - Status
     - Figure
   * - offsets
     - cell_offset_sigma
     - met
     - 20.79108 mV (at least 16) at ss_cold_passives_low, sigma of 40 samples
   * - offsets
     - sa_offset_sigma
     - met
     - 1.831917 mV (at most 3.2) at ss_cold_passives_low, sigma of 40 samples
   * - offsets
     - latched_in_amplify
     - met
     - 0 reads (at most 0) at ss_cold_passives_low sample 1; 40 values from 0 to 0
   * - offsets
     - sa_offset_sigma_corners
     - met
     - 1.831917 mV (at most 3.2) at ss_cold_passives_low, sigma of 40 samples
   * - read
     - read_typical
     - met
     - 0 bits (at most 0) at ss_cold_passives_low
   * - read
     - read_corners
     - met
     - 0 bits (at most 0) at ss_cold_passives_low
   * - read
     - read_current
     - met
     - 65.31 uA (at most 120) at ss_cold_passives_low
   * - read
     - regeneration_time
     - met
     - 3.368 ns (at most 5) at ss_cold_passives_low
   * - read
     - tail_sink_headroom
     - met
     - 305.5 mV (at least 200) at ss_cold_passives_low
   * - read
     - sense_common_mode
     - met
     - 754.3 mV (at least 670) at ss_cold_passives_low
   * - amplify
     - amplified_output
     - met
     - 65.8757 mV (at least 50) at ss_cold_passives_low
   * - amplify
     - amplified_output_fast_low_supply
     - met
     - 65.8757 mV (at least 50) at ss_cold_passives_low vdd=1.62
   * - amplify
     - amplified_output_low_threshold_pair
     - met
     - 57.3115 mV (at least 50) at ss_cold_passives_low ref_shift=0.03
   * - memory
     - precharge_memory
     - met
     - 1.26182 uV (at most 100) at ss_cold_passives_low
   * - headroom
     - pair_headroom
     - met
     - 92.71389 mV (at least 50) at ss_cold_passives_low
   * - headroom
     - pair_headroom_fast_low_supply
     - met
     - 92.71389 mV (at least 50) at ss_cold_passives_low vdd=1.62
   * - headroom
     - switch_drop
     - met
     - 83.5571 mV (at most 100) at ss_cold_passives_low
   * - load
     - load_conductance
     - met
     - 1.385729 uS (at least 0.5) at ss_cold_passives_low
   * - resolve
     - resolve_2mv
     - met
     - 0 bits (at most 0) at ss_cold_passives_low
   * - noise
     - input_noise
     - met
     - 439.909 uV (at most 1000) at ss_cold_passives_low
   * - preselect
     - preselect_step_min
     - met
     - 0.9762 mV (at least 0.75) at ss_cold_passives_low
   * - preselect
     - preselect_step_max
     - met
     - 0.9858 mV (at most 1.25) at ss_cold_passives_low
   * - preselect
     - preselect_monotonic
     - met
     - 0 steps (at most 0) at ss_cold_passives_low
   * - bias_loop
     - bias_loop_phase_margin
     - met
     - 68.96 deg (at least 60) at ss_cold_passives_low
   * - startup
     - bias_startup
     - met
     - 1.4293 us (at most 5) at ss_cold_passives_low

Fast transistors, hot, 1.98 V, with high resistors and capacitors
-----------------------------------------------------------------

Corner ``ff_hot_passives_high``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Row
     - Status
     - Figure
   * - offsets
     - cell_offset_sigma
     - met
     - 20.669 mV (at least 16) at ff_hot_passives_high, sigma of 40 samples
   * - offsets
     - sa_offset_sigma
     - met
     - 1.439189 mV (at most 3.2) at ff_hot_passives_high, sigma of 40 samples
   * - offsets
     - latched_in_amplify
     - met
     - 0 reads (at most 0) at ff_hot_passives_high sample 1; 40 values from 0 to 0
   * - offsets
     - sa_offset_sigma_corners
     - met
     - 1.439189 mV (at most 3.2) at ff_hot_passives_high, sigma of 40 samples
   * - read
     - read_typical
     - met
     - 0 bits (at most 0) at ff_hot_passives_high
   * - read
     - read_corners
     - met
     - 0 bits (at most 0) at ff_hot_passives_high
   * - read
     - read_current
     - met
     - 54.958 uA (at most 120) at ff_hot_passives_high
   * - read
     - regeneration_time
     - met
     - 2.895 ns (at most 5) at ff_hot_passives_high
   * - read
     - tail_sink_headroom
     - met
     - 341.2 mV (at least 200) at ff_hot_passives_high
   * - read
     - sense_common_mode
     - met
     - 1536.2 mV (at least 670) at ff_hot_passives_high
   * - amplify
     - amplified_output
     - met
     - 87.7627 mV (at least 50) at ff_hot_passives_high
   * - amplify
     - amplified_output_fast_low_supply
     - met
     - 84.3154 mV (at least 50) at ff_hot_passives_high vdd=1.62
   * - amplify
     - amplified_output_low_threshold_pair
     - met
     - 87.6793 mV (at least 50) at ff_hot_passives_high ref_shift=0.03
   * - memory
     - precharge_memory
     - met
     - 1.48718 uV (at most 100) at ff_hot_passives_high
   * - headroom
     - pair_headroom
     - met
     - 588.7636 mV (at least 50) at ff_hot_passives_high
   * - headroom
     - pair_headroom_fast_low_supply
     - met
     - 251.0207 mV (at least 50) at ff_hot_passives_high vdd=1.62
   * - headroom
     - switch_drop
     - missed
     - 310.6036 mV (at most 100) at ff_hot_passives_high
   * - load
     - load_conductance
     - met
     - 1.55171 uS (at least 0.5) at ff_hot_passives_high
   * - resolve
     - resolve_2mv
     - met
     - 0 bits (at most 0) at ff_hot_passives_high
   * - noise
     - input_noise
     - met
     - 497.294 uV (at most 1000) at ff_hot_passives_high
   * - preselect
     - preselect_step_min
     - met
     - 1.0096 mV (at least 0.75) at ff_hot_passives_high
   * - preselect
     - preselect_step_max
     - met
     - 1.017 mV (at most 1.25) at ff_hot_passives_high
   * - preselect
     - preselect_monotonic
     - met
     - 0 steps (at most 0) at ff_hot_passives_high
   * - bias_loop
     - bias_loop_phase_margin
     - met
     - 72.15 deg (at least 60) at ff_hot_passives_high
   * - startup
     - bias_startup
     - met
     - 2.1177 us (at most 5) at ff_hot_passives_high
