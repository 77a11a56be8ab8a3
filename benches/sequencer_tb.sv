// Enrollment sequencer testbench

`timescale 1ns / 100ps

module sequencer_tb;

  localparam real PERIOD = 10.0;
  localparam int CELLS = 48;
  localparam int CODES = 15;
  localparam int WORDS = CELLS * CODES;
  localparam int READS_PER_CODE = 16;
  localparam int CYCLE_LIMIT = 150_000;
  localparam int REPORTED_LIMIT = 10;
  localparam int READ_CYCLES = 12;
  localparam int CELL_CYCLES = 2 * READS_PER_CODE * READ_CYCLES;
  localparam logic [2:0] FIRST_STEP = 3'd7;
  localparam int WAKE_CYCLES = 300;
  localparam int IDLE_CYCLES = 16;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        enroll_start = 1'b0;
  logic        enroll_busy;
  logic        enroll_done;
  logic        enroll_fail;
  logic        enrolled;
  logic [47:0] mask;
  logic [2:0]  step;
  logic        lock = 1'b0;
  logic        request_refused;
  logic        pd;
  logic        read_start = 1'b0;
  logic [5:0]  read_address = '0;
  logic        read_code_sign = 1'b0;
  logic [2:0]  read_code_magnitude = '0;
  logic        read_ready;
  logic        read_valid;
  logic        read_data;
  logic        read_address_error;
  logic [11:0] row;
  logic [3:0]  col;
  logic        pre_n;
  logic        trig;
  logic        capture;
  logic        psel_sign;
  logic [2:0]  psel_mag;
  logic        dout = 1'b0;

  puf_ctrl dut (.*);

  always #(PERIOD / 2) clk = !clk;

  int failures = 0;

  function automatic void failure(input string what);
    failures++;
    if (failures <= REPORTED_LIMIT)
      $display("sequencer_tb: FAIL at %0t ns: %s", $time, what);
    else if (failures == REPORTED_LIMIT + 1)
      $display("sequencer_tb: further failures are counted but not listed");
  endfunction

  function automatic int entry(input int address, input int code);
    return address * CODES + code + 7;
  endfunction

  // Block stand-in
  // Each trigger answers the next bit of the word for the selected cell and
  // code. A read with no single cell selected, or a 17th read of one cell at
  // one code, senses an unknown bit.
  logic [15:0] answers [WORDS];
  int          reads [WORDS];
  logic        sensed;
  int          last_entry = -1;
  int          triggers = 0;

  initial
    foreach (reads[index])
      reads[index] = 0;

  realtime pd_fell = 0;

  always @(negedge pd)
    pd_fell = $realtime;

  always @(posedge trig) begin
    int address;
    int code;
    if (pd !== 1'b0)
      failure("trigger while the block is powered down");
    else if ($realtime - pd_fell < (WAKE_CYCLES - 1) * PERIOD)
      failure($sformatf("trigger %0.0f ns after pd fell, within the wake-up", $realtime - pd_fell));
    address = -1;
    for (int r = 0; r < 12; r++)
      for (int c = 0; c < 4; c++)
        if (row[r] && col[c])
          address = 4 * r + c;
    code = psel_sign ? int'(psel_mag) : -int'(psel_mag);
    triggers++;
    last_entry = address < 0 ? -1 : entry(address, code);

    if (!$onehot(row) || !$onehot(col)) begin
      failure($sformatf("trigger with row %b and col %b", row, col));
      sensed = 1'bx;
    end else if (reads[entry(address, code)] >= READS_PER_CODE) begin
      failure($sformatf("read %0d of cell %0d at code %0d", reads[entry(address, code)] + 1,
                        address, code));
      reads[entry(address, code)]++;
      sensed = 1'bx;
    end else begin
      sensed = answers[entry(address, code)][reads[entry(address, code)]];
      reads[entry(address, code)]++;
    end
  end

  always_latch begin
    if (capture)
      dout = sensed;
  end

  // SoC reads
  // SoC reads run at code 0, which enrollment never uses, so their bits come
  // from their own words and their count shows any read that slipped through
  // while enrollment was busy.
  int   soc_accepted = 0;
  int   soc_returned = 0;
  int   soc_issued = 0;
  logic soc_expected [$];

  always @(posedge clk) begin
    if (rst_n && read_start && read_ready) begin
      soc_accepted++;
      soc_expected.push_back(answers[entry(read_address, 0)][reads[entry(read_address, 0)]]);
    end
    if (rst_n && read_valid) begin
      soc_returned++;
      if (soc_expected.size() == 0)
        failure("read_valid with no SoC read in flight");
      else if (read_data !== soc_expected.pop_front() || read_address_error !== 1'b0)
        failure($sformatf("SoC read returned %b with address error %b", read_data,
                          read_address_error));
    end
    if (rst_n && enroll_busy && read_ready)
      failure("read_ready high while enrollment is busy");
  end

  // The request is held until read_ready takes it, which waits for the wake-up
  task automatic soc_read(input int address);
    int waited = 0;
    @(negedge clk);
    read_start = 1'b1;
    read_address = 6'(address);
    read_code_sign = 1'b0;
    read_code_magnitude = 3'd0;
    soc_issued++;
    while (read_ready !== 1'b1 && waited < 2 * WAKE_CYCLES) begin
      @(negedge clk);
      waited++;
    end
    if (read_ready !== 1'b1)
      failure($sformatf("SoC read not taken within %0d cycles", waited));
    @(negedge clk);
    read_start = 1'b0;
  endtask

  // Enrollment monitor
  int   enrollment = 0;
  int   done_pulses = 0;
  int   cycles = 0;
  logic started = 1'b0;
  logic finished = 1'b0;

  always @(posedge clk) begin
    #1;
    if (started && !finished) begin
      cycles++;
      if (enroll_done === 1'b1) begin
        done_pulses++;
        finished = 1'b1;
        if (enroll_busy !== 1'b0)
          failure("enroll_busy still high with enroll_done");
      end else if (enroll_busy !== 1'b1) begin
        failure("enroll_busy low before enroll_done");
      end
    end else if (finished && enroll_done !== 1'b0) begin
      done_pulses++;
      failure("enroll_done longer than one cycle or repeated");
    end
    if (finished && enroll_busy !== 1'b0)
      failure("enrollment started again with no rising edge of enroll_start");
    if (enroll_busy === 1'b1 && (enrolled !== 1'b0 || mask !== '1 || step !== 3'd0))
      failure("mask, step or enrolled published while enrollment is busy");
  end

  // Cycles into the running step, which the enrollment keeps to itself until done,
  // counted from the first read after a wake-up
  int         step_cycles = 0;
  logic [2:0] step_seen = '0;

  always @(posedge clk) begin
    #1;
    if (enroll_busy !== 1'b1 || dut.enrollment.trial_step !== step_seen || dut.awake !== 1'b1)
      step_cycles = 0;
    else
      step_cycles++;
    step_seen = dut.enrollment.trial_step;
  end

  // Start pulse while busy
  // The pulse lands on read 6 of cell 20 in the first step below 7, where a
  // restart would change the step or move the reads to another code. When the
  // first enrollment stops at step 7, the pulse goes to the same point of the
  // second enrollment instead, so every case takes exactly one pulse.
  localparam int PULSE_CYCLES = 20 * CELL_CYCLES + 6 * READ_CYCLES + 5;
  localparam int PULSE_READS = 4;
  logic pulsed = 1'b0;

  task automatic pulse_while_busy();
    int          counts [WORDS];
    int          entry_before;
    int          triggers_before;
    int          expected;
    logic [47:0] mask_before;
    logic [2:0]  step_before;
    logic        level;

    // Take the state before the pulse
    pulsed = 1'b1;
    foreach (reads[index])
      counts[index] = reads[index];
    entry_before = last_entry;
    triggers_before = triggers;
    mask_before = dut.enrollment.trial;
    step_before = dut.enrollment.trial_step;

    // Give a new rising edge, from a held start as well, and let four reads pass
    level = enroll_start;
    enroll_start = 1'b0;
    @(negedge clk);
    enroll_start = 1'b1;
    @(negedge clk);
    enroll_start = level;
    repeat (PULSE_READS * READ_CYCLES - 2) @(negedge clk);

    // Compare with the state before
    if (dut.enrollment.trial_step !== step_before || dut.enrollment.trial !== mask_before)
      failure($sformatf("enroll_start while busy changed step %0d to %0d or the mask",
                        step_before, dut.enrollment.trial_step));
    if (triggers - triggers_before != PULSE_READS)
      failure($sformatf("%0d reads in the %0d cycles after enroll_start while busy, expected %0d",
                        triggers - triggers_before, PULSE_READS * READ_CYCLES, PULSE_READS));
    foreach (reads[index]) begin
      expected = counts[index] + (index == entry_before ? triggers - triggers_before : 0);
      if (reads[index] != expected)
        failure($sformatf("cell %0d read %0d times at code %0d after the pulse, expected %0d",
                          index / CODES, reads[index], index % CODES - 7, expected));
    end
  endtask

  always @(negedge clk)
    if (!pulsed && enroll_busy === 1'b1 && step_cycles == PULSE_CYCLES
        && (dut.enrollment.trial_step !== FIRST_STEP || enrollment == 2))
      pulse_while_busy();

  // Read counts after enrollment
  // Every step from 7 down to the one returned (step 1 on failure) must read
  // each cell exactly 16 times at each sign, and no other code may be read.
  task automatic check_read_counts(input int lowest_step, input int soc_reads []);
    for (int address = 0; address < CELLS; address++)
      for (int code = -7; code <= 7; code++) begin
        int expected;
        if (code == 0)
          expected = soc_reads[address];
        else
          expected = (code >= lowest_step || -code >= lowest_step) ? READS_PER_CODE : 0;
        if (reads[entry(address, code)] != expected)
          failure($sformatf("cell %0d read %0d times at code %0d, expected %0d", address,
                            reads[entry(address, code)], code, expected));
      end
  endtask

  int soc_reads [];

  task automatic clear_counts();
    foreach (reads[index])
      reads[index] = 0;
    foreach (soc_reads[index])
      soc_reads[index] = 0;
  endtask

  task automatic load_answers(input string path);
    int handle;
    handle = $fopen(path, "r");
    if (handle == 0) begin
      $display("sequencer_tb: error: cannot open %s", path);
      $finish;
    end
    $fclose(handle);
    foreach (answers[index])
      answers[index] = 'x;
    $readmemh(path, answers);
    foreach (answers[index])
      if ((^answers[index]) === 1'bx) begin
        $display("sequencer_tb: error: %s has no word on line %0d", path, index + 1);
        $finish;
      end
  endtask

  // A held start stays high until finish_enrollment has checked the result
  task automatic start_enrollment(input bit hold);
    enrollment++;
    finished = 1'b0;
    done_pulses = 0;
    cycles = 0;
    enroll_start = 1'b1;
    started = 1'b1;
    @(negedge clk);
    enroll_start = hold;
  endtask

  task automatic finish_enrollment(input int soc_address);
    logic [47:0] mask_done;
    logic [2:0]  step_done;
    logic        fail_done;

    // Wait for done, trying SoC reads that must be refused
    while (!finished && cycles < CYCLE_LIMIT) begin
      @(negedge clk);
      read_start = cycles % 997 == 500;
      read_address = 6'(cycles % CELLS);
    end
    read_start = 1'b0;
    if (!finished)
      failure($sformatf("no enroll_done within %0d cycles", CYCLE_LIMIT));

    // Hold the result, which a failure publishes with every cell masked
    mask_done = mask;
    step_done = step;
    fail_done = enroll_fail;
    if ((^{mask_done, step_done, fail_done}) === 1'bx)
      failure("unknown result");
    if (enrolled !== !fail_done)
      failure($sformatf("enrolled %b after an enrollment with fail %b", enrolled, fail_done));
    if (fail_done && (mask_done !== '1 || step_done !== 3'd0))
      failure("a failed enrollment published cells or a step");

    // SoC read after enrollment
    repeat (3) @(negedge clk);
    soc_read(soc_address);
    soc_reads[soc_address]++;
    repeat (14) @(negedge clk);
    if (mask !== mask_done || step !== step_done || enroll_fail !== fail_done || enrolled !== !fail_done)
      failure("result changed after enroll_done");
    enroll_start = 1'b0;
    repeat (IDLE_CYCLES + 4) @(negedge clk);
    if (pd !== 1'b1)
      failure("pd still low after the block went idle");
    if (soc_accepted != soc_issued || soc_returned != soc_issued)
      failure($sformatf("%0d SoC reads accepted and %0d returned, expected %0d", soc_accepted,
                        soc_returned, soc_issued));
    check_read_counts(step_done == 0 ? 1 : int'(step_done), soc_reads);

    $display("sequencer_tb: enrollment %0d mask %012h step %0d fail %0b done %0d cycles %0d",
             enrollment, mask_done, step_done, fail_done, done_pulses, cycles);
  endtask

  string path;
  string second_path;
  int    lead;
  int    first_address;
  int    last_address;

  initial begin
    // Read the plusargs and the first answer table
    if (!$value$plusargs("reads=%s", path)) begin
      $display("sequencer_tb: error: no +reads=FILE");
      $finish;
    end
    if (!$value$plusargs("second=%s", second_path)) begin
      $display("sequencer_tb: error: no +second=FILE");
      $finish;
    end
    if (!$value$plusargs("lead=%d", lead))
      lead = 3;
    if (!$value$plusargs("first=%d", first_address))
      first_address = 5;
    if (!$value$plusargs("last=%d", last_address))
      last_address = 42;
    load_answers(path);
    soc_reads = new[CELLS];
    clear_counts();

    // Reset, which leaves every cell masked
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    if (mask !== '1 || step !== 3'd0 || enrolled !== 1'b0)
      failure("mask, step or enrolled published after reset");
    if (pd !== 1'b1)
      failure("pd low after reset");

    // Wake the block with a SoC read, so that the read below is taken at once
    soc_read(first_address);
    soc_reads[first_address]++;
    repeat (12) @(negedge clk);

    // SoC read, with enrollment started lead cycles after it
    // Leads of 0 to 12 cycles put the enrollment start on every phase of the
    // SoC read, including its last phase and the cycle of its valid strobe.
    @(negedge clk);
    read_start = 1'b1;
    read_address = 6'(first_address);
    soc_reads[first_address]++;
    soc_issued++;
    if (lead == 0) begin
      start_enrollment(1'b1);
      read_start = 1'b0;
    end else begin
      @(negedge clk);
      read_start = 1'b0;
      repeat (lead - 1) @(negedge clk);
      start_enrollment(1'b1);
    end
    finish_enrollment(last_address);

    // Enroll again without reset, answered from the second table
    // The counts start again from zero, so every check above applies to the
    // second enrollment alone.
    clear_counts();
    load_answers(second_path);
    repeat (3) @(negedge clk);
    start_enrollment(1'b0);
    finish_enrollment((last_address + 1) % CELLS);

    if (!pulsed)
      failure("enroll_start was never pulsed while enrollment was busy");

    // Reset in the middle of an enrollment
    clear_counts();
    start_enrollment(1'b0);
    repeat (3000) @(negedge clk);
    started = 1'b0;
    if (enroll_busy !== 1'b1)
      failure("enrollment not busy when reset was applied");
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (20) @(negedge clk);
    if (mask !== '1 || step !== 3'd0 || enrolled !== 1'b0 || enroll_fail !== 1'b0 || enroll_busy !== 1'b0
        || pd !== 1'b1)
      failure($sformatf("after a reset in enrollment: mask %012h step %0d enrolled %b fail %b busy %b pd %b",
                        mask, step, enrolled, enroll_fail, enroll_busy, pd));

    // Lock, then a read, an enrollment and a read again, each refused with a strobe
    lock = 1'b1;
    @(negedge clk);
    lock = 1'b0;
    locked_checks();
    $display("sequencer_tb: failures %0d", failures);
    $finish;
  end

  task automatic refused_request(input string what);
    int strobes = 0;
    int triggers_before = triggers;
    repeat (3) begin
      @(posedge clk);
      #1;
      strobes += request_refused === 1'b1;
      if (read_ready !== 1'b0)
        failure($sformatf("read_ready high under the lock, %s", what));
    end
    @(negedge clk);
    read_start = 1'b0;
    enroll_start = 1'b0;
    repeat (20) begin
      @(posedge clk);
      #1;
      strobes += request_refused === 1'b1;
      if (enroll_busy !== 1'b0)
        failure($sformatf("enrollment started under the lock, %s", what));
    end
    if (strobes == 0)
      failure($sformatf("no request_refused strobe for %s", what));
    if (pd !== 1'b1)
      failure($sformatf("the block woke up under the lock, %s", what));
    if (triggers != triggers_before)
      failure($sformatf("%0d reads of the block under the lock, %s", triggers - triggers_before, what));
  endtask

  task automatic locked_checks();
    @(negedge clk);
    read_start = 1'b1;
    read_address = 6'd11;
    refused_request("the first read");
    @(negedge clk);
    enroll_start = 1'b1;
    refused_request("an enrollment");
    @(negedge clk);
    read_start = 1'b1;
    read_address = 6'd12;
    refused_request("the read after the enrollment");
  endtask

endmodule
