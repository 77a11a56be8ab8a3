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

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        enroll_start = 1'b0;
  logic        enroll_busy;
  logic        enroll_done;
  logic        enroll_fail;
  logic [47:0] mask;
  logic [2:0]  step;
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

  initial
    foreach (reads[index])
      reads[index] = 0;

  always @(posedge trig) begin
    int address;
    int code;
    address = -1;
    for (int r = 0; r < 12; r++)
      for (int c = 0; c < 4; c++)
        if (row[r] && col[c])
          address = 4 * r + c;
    code = psel_sign ? int'(psel_mag) : -int'(psel_mag);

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

  task automatic soc_read(input int address);
    @(negedge clk);
    read_start = 1'b1;
    read_address = 6'(address);
    read_code_sign = 1'b0;
    read_code_magnitude = 3'd0;
    @(negedge clk);
    read_start = 1'b0;
  endtask

  // Enrollment monitor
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
  end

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

  string path;
  int    lead;
  int    first_address;
  int    last_address;
  int    handle;
  int    soc_reads [];
  logic [47:0] mask_done;
  logic [2:0]  step_done;
  logic        fail_done;

  initial begin
    // Read the plusargs and the answer table
    if (!$value$plusargs("reads=%s", path)) begin
      $display("sequencer_tb: error: no +reads=FILE");
      $finish;
    end
    if (!$value$plusargs("lead=%d", lead))
      lead = 3;
    if (!$value$plusargs("first=%d", first_address))
      first_address = 5;
    if (!$value$plusargs("last=%d", last_address))
      last_address = 42;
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
    soc_reads = new[CELLS];
    foreach (soc_reads[index])
      soc_reads[index] = 0;

    // Reset
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);

    // SoC read, with enrollment started lead cycles after it
    // Leads of 0 to 12 cycles put the enrollment start on every phase of the
    // SoC read, including its last phase and the cycle of its valid strobe.
    @(negedge clk);
    read_start = 1'b1;
    read_address = 6'(first_address);
    soc_reads[first_address]++;
    enroll_start = lead == 0;
    started = lead == 0;
    @(negedge clk);
    read_start = 1'b0;
    enroll_start = 1'b0;
    if (lead > 0) begin
      repeat (lead - 1) @(negedge clk);
      enroll_start = 1'b1;
      started = 1'b1;
      @(negedge clk);
      enroll_start = 1'b0;
    end

    // Wait for done, trying SoC reads that must be refused
    while (!finished && cycles < CYCLE_LIMIT) begin
      @(negedge clk);
      read_start = cycles % 997 == 500;
      read_address = 6'(cycles % CELLS);
    end
    read_start = 1'b0;
    if (!finished)
      failure($sformatf("no enroll_done within %0d cycles", CYCLE_LIMIT));

    // Hold the result
    mask_done = mask;
    step_done = step;
    fail_done = enroll_fail;
    if ((^{mask_done, step_done, fail_done}) === 1'bx)
      failure("unknown result");

    // SoC read after enrollment
    repeat (3) @(negedge clk);
    soc_read(last_address);
    soc_reads[last_address]++;
    repeat (14) @(negedge clk);
    if (mask !== mask_done || step !== step_done || enroll_fail !== fail_done)
      failure("result changed after enroll_done");
    if (soc_accepted != 2 || soc_returned != 2)
      failure($sformatf("%0d SoC reads accepted and %0d returned, expected 2", soc_accepted,
                        soc_returned));
    check_read_counts(step_done == 0 ? 1 : int'(step_done), soc_reads);

    $display("sequencer_tb: mask %012h step %0d fail %0b done %0d cycles %0d failures %0d",
             mask_done, step_done, fail_done, done_pulses, cycles, failures);
    $finish;
  end

endmodule
