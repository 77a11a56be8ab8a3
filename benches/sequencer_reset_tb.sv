// Controller reset testbench

`timescale 1ns / 100ps

module sequencer_reset_tb;

  localparam real PERIOD = 10.0;
  localparam int CYCLE_LIMIT = 30_000;
  localparam int REPORTED_LIMIT = 10;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        enroll_start;
  logic        enroll_busy;
  logic        enroll_done;
  logic        enroll_fail;
  logic        enrolled;
  logic [47:0] mask;
  logic [2:0]  step;
  logic        lock;
  logic        request_refused;
  logic        pd;
  logic        read_start;
  logic [5:0]  read_address;
  logic        read_code_sign;
  logic [2:0]  read_code_magnitude;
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

  // Block stand-in
  // Cells of a fixed pattern read their own bit at every code, so an
  // enrollment keeps every cell at step 7.
  logic [47:0] pattern = 48'h9C3A_51E6_0DB7;
  logic        sensed;

  always @(posedge trig) begin
    sensed = 1'bx;
    if ($onehot(row) && $onehot(col))
      for (int r = 0; r < 12; r++)
        for (int c = 0; c < 4; c++)
          if (row[r] && col[c])
            sensed = pattern[4 * r + c];
  end

  always_latch begin
    if (capture)
      dout = sensed;
  end

  // Unknown outputs
  // Each output is reduced on its own, because Icarus reports any
  // concatenation as unknown to $isunknown.
  int samples = 0;
  int unknown_outputs = 0;

  function automatic void judge(input logic reduced, input string port);
    if (reduced === 1'bx) begin
      unknown_outputs++;
      if (unknown_outputs <= REPORTED_LIMIT)
        $display("sequencer_reset_tb: %s unknown at %0t ns with rst_n %b", port, $time, rst_n);
    end
  endfunction

  function automatic void sample_outputs();
    samples++;
    judge(^enroll_busy, "enroll_busy");
    judge(^enroll_done, "enroll_done");
    judge(^enroll_fail, "enroll_fail");
    judge(^enrolled, "enrolled");
    judge(^request_refused, "request_refused");
    judge(^pd, "pd");
    judge(^mask, "mask");
    judge(^step, "step");
    judge(^read_ready, "read_ready");
    judge(^read_valid, "read_valid");
    judge(^read_data, "read_data");
    judge(^read_address_error, "read_address_error");
    judge(^row, "row");
    judge(^col, "col");
    judge(^pre_n, "pre_n");
    judge(^trig, "trig");
    judge(^capture, "capture");
    judge(^psel_sign, "psel_sign");
    judge(^psel_mag, "psel_mag");
  endfunction

  // Sample after both clock edges, held in reset or not
  always @(posedge clk) begin
    #1;
    sample_outputs();
  end

  always @(negedge clk) begin
    #1;
    sample_outputs();
  end

  function automatic void error(input string what);
    $display("sequencer_reset_tb: error: %s", what);
    $finish;
  endfunction

  // Inputs are unknown while reset is held
  // The first call takes rst_n from unknown to low, which is the edge that an
  // asynchronous reset needs at time 0.
  task automatic hold_reset(input int cycles);
    #3;
    rst_n = 1'b0;
    enroll_start = 1'bx;
    lock = 1'bx;
    read_start = 1'bx;
    read_address = 6'bx;
    read_code_sign = 1'bx;
    read_code_magnitude = 3'bx;
    #1;
    sample_outputs();
    repeat (cycles) @(negedge clk);
    enroll_start = 1'b0;
    lock = 1'b0;
    read_start = 1'b0;
    read_address = '0;
    read_code_sign = 1'b0;
    read_code_magnitude = '0;
    @(negedge clk);
    rst_n = 1'b1;
  endtask

  task automatic wait_done();
    int cycles = 0;
    while (enroll_done !== 1'b1) begin
      @(posedge clk);
      #1;
      cycles++;
      if (cycles > CYCLE_LIMIT)
        error($sformatf("no enroll_done within %0d cycles", CYCLE_LIMIT));
    end
  endtask

  task automatic pulse_enroll();
    @(negedge clk);
    enroll_start = 1'b1;
    @(negedge clk);
    enroll_start = 1'b0;
  endtask

  // The request is held until read_ready takes it, after the wake-up from power-down
  task automatic soc_read(input int address);
    int waited = 0;
    @(negedge clk);
    read_start = 1'b1;
    read_address = 6'(address);
    read_code_sign = 1'b1;
    read_code_magnitude = 3'd2;
    while (read_ready !== 1'b1) begin
      @(negedge clk);
      waited++;
      if (waited > 1000)
        error("SoC read not taken within 1000 cycles");
    end
    @(negedge clk);
    read_start = 1'b0;
  endtask

  initial begin
    $display("sequencer_reset_tb: reset at start");
    hold_reset(3);
    repeat (10) @(negedge clk);

    $display("sequencer_reset_tb: reset in the middle of an enrollment");
    pulse_enroll();
    repeat (2000) @(negedge clk);
    if (enroll_busy !== 1'b1 || pre_n !== 1'b1)
      error("enrollment not in a read when reset was applied");
    hold_reset(3);
    repeat (20) @(negedge clk);
    if (enroll_busy !== 1'b0)
      error("enrollment still busy after reset");
    if (mask !== '1 || step !== 3'd0 || enrolled !== 1'b0)
      error("mask, step or enrolled published after a reset in enrollment");

    $display("sequencer_reset_tb: reset in the middle of a SoC read");
    soc_read(13);
    repeat (4) @(negedge clk);
    if (pre_n !== 1'b1)
      error("SoC read not in progress when reset was applied");
    hold_reset(2);
    repeat (20) @(negedge clk);

    $display("sequencer_reset_tb: SoC read and a whole enrollment after the resets");
    soc_read(30);
    repeat (12) @(negedge clk);
    if (read_data !== pattern[30])
      error("SoC read after reset returned a wrong bit");
    pulse_enroll();
    wait_done();
    if (mask !== '0 || step !== 3'd7 || enroll_fail !== 1'b0 || enrolled !== 1'b1)
      error("enrollment after reset did not keep every cell at step 7");
    repeat (20) @(negedge clk);

    $display("sequencer_reset_tb: %0d samples, %0d unknown outputs", samples, unknown_outputs);
    $finish;
  end

endmodule
