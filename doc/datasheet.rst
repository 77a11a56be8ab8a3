dulcet-seed PUF block
=====================

dulcet-seed is a physically unclonable function (PUF) block of 48 two-stage identification (TSID) cells on SKY130. It is the key source of a secure-boot root key in an SoC without non-volatile memory. Each cell is an nfet_01v8 differential pair. A shared sense amplifier first amplifies the selected pair's mismatch for 80 ns at high impedance and only then latches it, so that noise at the moment of decision counts little. Weak cells are found at enrollment by pre-selection, which forces an offset of either sign onto the cell inputs, and are masked. Twenty-two blocks give the 1056 cells of a key generator.

The block is held to a key-bit error of 1% after masking from -40 C to 110 C at supplies of 1.62 V to 1.98 V, with enrollment at 27 C.

.. code-block:: text

     vref --> puf_bias ---- ref_p, ref_n, tail ------------------+
                ^  psel_sign, psel_mag[2:0]                      |
                |                                                v
     +----------------------------------------------------------------+
     | 12 rows x 4 columns of bit cells, column switches, sense       |
     | amplifier (load, trigger, NMOS latch pair), output latch       |
     +----------------------------------------------------------------+
           ^ row[11:0], col[3:0], pre_n, trig, capture      | dout
           |                                                v
     SoC <--> puf_ctrl (enrollment sequencer and read sequencer)

Key figures
-----------

Every figure names its source: the block with every analog block drawn and extracted (extracted), the schematic, the block model, or the logic flow. All figures are from the sign-off run named under Characteristics.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - Typical (tt)
     - Worst corner
     - Source
   * - Key-bit error after masking, -40 C to 110 C
     - 0.072% (100 reads of each kept bit at each temperature)
     - 0.091% (fs_hot_low_supply)
     - model, 105,600 cells, at the 40-sample cell sigma
   * - Cells masked at enrollment
     - 29.0%
     - 29.1% (ff_hot)
     - model, 105,600 cells, at the 40-sample cell sigma
   * - Output before the trigger for 5 mV
     - 116.2 mV
     - 57.6 mV (fs_hot_low_supply)
     - extracted
   * - Input-referred noise (estimate from .noise)
     - 491 uV
     - 511 uV (ff_hot)
     - extracted
   * - Cell offset sigma
     - 19.0 mV (95% interval 15.6 to 24.5 mV)
     -
     - schematic, 40 samples
   * - Sense amplifier offset sigma
     - 1.44 mV
     - 1.62 mV (sf_cold_passives_low)
     - schematic, 40 samples
   * - Supply current while reading
     - 59.9 uA
     -
     - extracted
   * - Energy per bit read, 100 ns at the reading current and 1.8 V
     - 10.8 pJ
     -
     - extracted
   * - Supply current in power-down, 2 us after pd rises, at code 0
     - 1.8 nA
     - 231 nA (ff_hot)
     - extracted
   * - Wake-up, pd falling to the end of the first two reads
     - 3.2 us
     - 3.2 us (every corner)
     - extracted
   * - Read time
     - 100 ns (10 cycles of 100 MHz)
     -
     - logic
   * - Area of the drawn blocks (see Area)
     - 20,894 um2, 435 um2 a bit
     -
     - layout

Pins
----

The analog block has these pins. The block is characterised with every logic input driven through a sky130_fd_sc_hd__buf_2, as the synthesised logic drives it.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V
   * - vref
     - input
     - 0.40 V reference, gates only. It sets the tail current and the pre-selection step (vref/400, 1.0 mV)
   * - row[11:0], col[3:0]
     - input
     - one-hot selects of the addressed cell
   * - pre_n
     - input
     - precharges the sense nodes to the supply while low
   * - trig
     - input
     - switches the sense amplifier from amplify to latch while high
   * - capture
     - input
     - output latch transparent while high
   * - psel_sign, psel_mag[2:0]
     - input
     - forced offset, sign (1 for a positive offset) and magnitude in steps
   * - pd
     - input
     - power-down while high. The reference loop, the mirrors, the tail sink and the DAC draw no current, and the references and the tail are held at vss. Hold pre_n low as well, so that the sense nodes sit at the supply. The psel pins keep their code in power-down, and each one held high adds leakage
   * - dout
     - output
     - 1 when the total input offset, forced plus the cell's own, is positive

The logic top level ``puf_ctrl`` (``rtl/puf_ctrl.sv``) drives the analog pins and talks to the SoC.

.. list-table::
   :header-rows: 1
   :widths: 30 12 10 48

   * - Port
     - Direction
     - Width
     - Description
   * - clk, rst_n
     - input
     - 1 each
     - 100 MHz clock, asynchronous reset, active low
   * - enroll_start
     - input
     - 1
     - a rising edge starts an enrollment unless one is running or the lock is set
   * - enroll_busy
     - output
     - 1
     - enrollment is running
   * - enroll_done
     - output
     - 1
     - one-cycle strobe at the end of an enrollment
   * - enroll_fail
     - output
     - 1
     - no step kept 32 cells
   * - enrolled
     - output
     - 1
     - mask and step are valid. Low after reset, during an enrollment and after a failed one
   * - mask
     - output
     - 48
     - bit i is 1 when cell i is masked. All ones unless enrolled is high
   * - step
     - output
     - 3
     - pre-selection step of the mask. 0 unless enrolled is high
   * - lock
     - input
     - 1
     - refuses every later read and enrollment request until reset
   * - request_refused
     - output
     - 1
     - one-cycle strobe after each request refused under the lock
   * - pd
     - output
     - 1
     - power-down of the analog block, high from reset and while nothing is pending
   * - read_start, read_address
     - input
     - 1, 6
     - starts a read of cell 0 to 47 when read_ready is high
   * - read_code_sign, read_code_magnitude
     - input
     - 1, 3
     - forced offset of the read. Key reads use code 0
   * - read_ready
     - output
     - 1
     - a read can start. Low while enrollment runs and under the lock
   * - read_valid, read_data
     - output
     - 1, 1
     - returned bit and its one-cycle strobe
   * - read_address_error
     - output
     - 1
     - the address was 48 or more, and no cell was selected
   * - row, col, pre_n, trig, capture, psel_sign, psel_mag
     - output
     - 12, 4, 1, 1, 1, 1, 3
     - to the analog block
   * - dout
     - input
     - 1
     - from the analog block

Reading a cell
--------------

A read takes 10 cycles of the 100 MHz clock. Every phase signal changes on the rising edge except capture, which closes on the falling edge so that the output latch holds the bit 5 ns before the next precharge.

.. list-table::
   :header-rows: 1
   :widths: 10 14 8 8 10 50

   * - Cycle
     - Time (ns)
     - pre_n
     - trig
     - capture
     - Action
   * - 0
     - 0 to 10
     - 0
     - 0
     - 0
     - new address and code, sense nodes precharged to the supply
   * - 1 to 8
     - 10 to 90
     - 1
     - 0
     - 0
     - amplify at high impedance
   * - 9
     - 90 to 95
     - 1
     - 1
     - 1
     - regenerate, output latch transparent
   * - 9
     - 95 to 100
     - 1
     - 1
     - 0
     - bit held

To read a cell, assert read_start for one cycle with read_address and the code while read_ready is high. The bit arrives on read_data with a one-cycle read_valid strobe at the end of cycle 9. A new read can start in cycle 9 of the previous one, so reads run back to back at 100 ns each. To build the key, read the 48 cells at code 0 and drop the cells whose mask bit is 1. A reset during a read drops that read, with no read_valid strobe and no flag, so issue it again after the reset.

The controller keeps the block powered down while nothing is pending. A read request or the start of an enrollment lowers pd, and the first read waits 300 cycles (3 us) for the bias generator to wake up, so hold read_start until read_ready takes it. pd rises again after 16 idle cycles.

At boot, the key logic reads the kept cells and then sets lock. From then until the next reset, read_ready stays low, every read request and every rising edge of enroll_start is refused without a read of the block, and request_refused strobes for one cycle after each. The lock does not clear read_data, which keeps the last returned bit until reset.

Enrollment
----------

Enrollment chooses the cells that are stable enough for the key. For each step from 7 down to 1, the sequencer reads every cell 16 times at a forced offset of +step and 16 times at -step, and masks every cell whose 32 reads are not all equal. It stops at the first step that keeps at least 32 of the 48 cells. If no step keeps 32 cells, enroll_fail is set, step reads 0, and every cell stays masked.

Run enrollment once, at production test, at 27 C and the nominal supply of 1.8 V. Raise enroll_start. Only its rising edge counts, so holding it high enrolls once. enroll_busy stays high until the enroll_done strobe. The enrollment fails closed: reset, the start of an enrollment and a failed enrollment leave every cell masked, step at 0 and enrolled low, and mask and step are published, with enrolled high, only at the end of an enrollment that keeps 32 cells. They then hold until the next enrollment or reset. The mask and the step are public helper data. Because the SoC has no non-volatile memory, store them with the signed boot image and hand the mask to the key reconstruction at each boot.

Each enrollment read takes 12 cycles, because the sequencer starts a read once the previous bit has returned. A step takes 48 x 32 x 12 = 18,432 cycles (184 us), so an enrollment that stops at step 7 takes 184 us and one that reaches step 1 takes seven steps, 129,024 cycles (1.29 ms). SoC reads are refused while enrollment runs. A SoC read that was accepted before enroll_start completes first.

Characteristics
---------------

The table holds every row of the specification and of the project's own checks, with its limit and its figure at each corner. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high), ff_hot (ff, 1.98 V, 110 C, resistors and capacitors low), and two points of the range that the sweep in ``doc/crossings.rst`` found worst for the sensing path: sf_cold_passives_low (sf, 1.62 V, -40 C, resistors and capacitors low) and fs_hot_low_supply (fs, 1.62 V, 110 C, resistors and capacitors low). A row held at a supply or temperature other than its corner's (an ``at`` row) stands in its corner's column. All figures come from the sign-off run of 2026-12-23 on a clean clone of commit 5fa443b, made by ``.ci/run`` (``make test``), in which the configurations of the five drawn blocks and ``signoff run signoff/puf.toml`` ended in SIGNOFF PASS, with every drawn block extracted.

.. include:: rows.rst

Population
----------

The block model (``model/``) runs 2200 blocks of 48 cells at each corner with fixed seeds (105,600 cells). A read decides the sign of V_cell + V_sa + V_forced + n. V_cell is drawn for each cell, V_sa once for each block, and n for each read. Enrollment runs at 27 C and 1.8 V with the corner's process. Each kept bit is then read 100 times at code 0 at -40 C, 27 C and 110 C, at the corner's supply, and every read that differs from enrollment counts as an error.

The model bench takes every parameter from simulations of its own at the corner. gm, G and C come from the operating point and an AC run of the amplify state, the noise from ``.noise`` integrated from 1 Hz to 6.25 MHz, the step from the forced offsets of codes +7 and -7, and the offset spreads and their moves with temperature from mismatch samples of complete triggered reads through a straight and a crossed column switch, so the NMOS latch pair counts. Every corner takes 40 samples. Each sigma is given with its 95% interval, and the error is given again with the cell sigma at the low end and the other spreads at the high end of their intervals.

Neither the sign-off models (threshold mismatch only) nor the kit's per-device models (threshold, toxe, voff and nfactor) vary a temperature coefficient under mismatch, so the simulated moves leave out most of a cell's drift. The model adds a random temperature coefficient to each cell pair, calibrated to silicon. "A Reliable Low-area Low-power PUF-based Key Generator", Sections I and IV, measures an error without pre-selection below 5% in the worst case. The sigma of the term is set to 1.853 thousandths of the offset sigma per kelvin, which gives the model 5.0% without masking at tt at the worse read temperature (35.3 uV/K in the run named under Characteristics). The Monte Carlo result of the same paper, Section II (3.4% of TSID cells change sign between -40 C and +120 C), gives 0.67 thousandths (12.7 uV/K at tt), and the error at that optimistic end is also given.

.. include:: population.rst

Under the calibrated term the error after masking is 0.072% at tt and 0.091% at fs_hot_low_supply, the worst corner, in the run named under Characteristics, from 40 samples at every corner, and every corner holds the 1% limit and the 0.3% stretch. A cell's drift is fixed, so the 100 reads of a bit add no resolution to the share of cells that drift across, whose exact binomial 95% upper bound is in the table (at most 0.28%). At the pessimistic ends of the 95% intervals of the spreads the error is 0.23% to 0.29%, and the drift term may rise to 59.2 to 59.8 uV/K before a corner misses 1%.

Curves
------

.. figure:: amplified_output.png

   Output before the trigger against the forced offset. The lines are the model, A (V_forced + V_offset) with A = (gm/G)(1 - exp(-G T / C)) from the operating point and AC run at each corner. The points are transistor transients of the block with the extracted slice at codes +5 and -5 (model_agreement bench).

.. figure:: preselect_transfer.png

   Forced offset of the 15 pre-selection codes at each corner (preselect bench, extracted bias generator with the extracted array as load).

.. figure:: error_after_masking.png

   Model error of 105,600 cells against the read temperature, after masking and without masking, with the calibrated drift term (model bench).

.. figure:: error_over_drift.png

   Model error after masking at the worse read temperature against the sigma of the own temperature coefficient, at each corner on the same population. The thin lines mark each corner's calibrated value (model bench).

``make plots`` redraws these four from the last sign-off run (``doc/plots.py``).

Area
----

Every analog block is drawn by a klayout.db script in ``layout/`` and passes DRC in the PDK's KLayout deck and in Magic's rules and LVS in its own sign-off configuration. The areas are the bounding boxes that those configurations reported (``CELL.area_um2``) in the run named under Characteristics. Rows 0 to 3 of the array lie in the slice, between 1 um under row 0 and the abutment with the rows block, a band 17.8 um high and as wide as the rows block, which is counted with the array here.

.. list-table::
   :header-rows: 1
   :widths: 44 28 28

   * - Part
     - Size
     - Area
   * - Bit cell, at the array's pitch
     - 6.0 um x 4.45 um
     - 26.7 um2
   * - Array, 48 cells with dummy columns, a dummy row and their taps (rows 0 to 3 in puf_slice, puf_rows)
     - 37.26 um x 58.1 um
     - 2,165 um2
   * - Sense amplifier with the column switches (the rest of puf_slice)
     - 40.6 um x 122.8 um less the array's band
     - 4,320 um2
   * - Bias generator (puf_bias_ota and puf_bias_mirrors)
     - 106.0 um x 33.8 um and 100.0 um x 107.4 um
     - 14,323 um2
   * - Output latch (puf_latch)
     - 11.9 um x 7.3 um
     - 86 um2
   * - Sum
     -
     - 20,894 um2, 435 um2 a bit

"A Reliable Low-area Low-power PUF-based Key Generator", Table I, gives 2.4 um2 for its bit cell and 3250 um2 for its array of 1056 cells (3.1 um2 a bit with the sense amplifiers and the bias), in a finer node than SKY130. The bit cell here is 11 times larger. Its pair is W 0.42 um L 0.5 um for the offset spread, and each cell carries its own three gate tracks and a tail track on metal 2. The bias generator takes two thirds of the block, because its resistors, DAC units and mirrors are drawn as matched arrays with dummies.

.. figure:: puf_slice_layout.png

   The drawn core slice, 40.6 um x 122.8 um (``layout/puf_slice.py``).

.. figure:: puf_rows_layout.png

   Rows 4 to 11 with the dummy row, 37.3 um x 40.3 um (``layout/puf_rows.py``).

.. figure:: puf_bias_ota_layout.png

   The OTA half of the bias generator, 106.0 um x 33.8 um (``layout/puf_bias_ota.py``).

.. figure:: puf_bias_mirrors_layout.png

   The mirror half of the bias generator, 100.0 um x 107.4 um (``layout/puf_bias_mirrors.py``).

.. figure:: puf_latch_layout.png

   The output latch, 11.9 um x 7.3 um (``layout/puf_latch.py``).

``make layout-picture`` redraws the layout pictures.

Logic implementation
--------------------

``flow/run_flow.py`` runs the PDK's stock OpenROAD flow over puf_ctrl on sky130hd at 100 MHz, with the slow (ss, 100 C, 1.60 V), fast (ff, -40 C, 1.95 V) and cold (ss, -40 C, 1.60 V) Liberty corners and a derate of 5% on every path. The capture strobe is timed as a half-cycle path from its falling-edge register. In the run named under Characteristics the routed design had a worst setup slack of 0.200 ns at the cold corner (0.589 ns at the slow one), a worst hold slack of 0.132 ns, also at the cold corner, and no routing or antenna violations.

Limitations
-----------

- The noise figures are estimates from ``.noise`` in the amplify state, because ngspice has no periodic noise analysis.
- The cell pair's temperature coefficient mismatch is not in the PDK's models. The model's own term is calibrated to the error without pre-selection of published silicon in a finer node, and is an assumption, not a simulation. The drift margin in the population table says how far it may be off.
- The offsets and model benches place one cell, its column switches and the sense amplifier as schematic blocks for the offset spreads, because the crossed column switch that separates the cell's offset from the sense amplifier's exists only in these benches. The load bench measures the sense amplifier's schematic alone. Every other bench simulates every analog block from its extraction.
- The routes between the drawn blocks (the sense nodes to the latch, the reference and tail trunks from the bias generator, the row feeds, and the four nets between the two halves of the bias generator) are estimated wire loads, because the blocks are not yet placed together.
- The extraction holds capacitance alone, and the PDK's models have no gradients, so the common centroids of the drawn blocks are judged by their own check (``tests/check_centroid.py``), not by simulation.
- Over the whole range the output for 5 mV stays above the 50 mV limit but falls to 58.7 mV at fs, 1.62 V, 110 C with low-value passives, below the design's own target of 65 mV, because the load's net conductance doubles there.
