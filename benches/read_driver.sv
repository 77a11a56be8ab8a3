// Read bench driver for d_cosim

`timescale 1ns / 1ps

module read_bench #(
    parameter int READS = 48
) (
    input  logic        pins_in,
    output logic [22:0] pins_out
);

  logic        clk;
  logic        rst_n;
  logic        dout;
  logic        start;
  logic [5:0]  address;
  logic        code_sign;
  logic [2:0]  code_magnitude;
  logic        ready;
  logic [11:0] row;
  logic [3:0]  col;
  logic        pre_n;
  logic        trig;
  logic        capture;
  logic        psel_sign;
  logic [2:0]  psel_mag;
  logic        valid;
  logic        data;
  logic        address_error;

  assign dout = pins_in;
  assign pins_out = {psel_mag, psel_sign, capture, trig, pre_n, col, row};

  puf_read_ctrl sequencer (.*);

  // Clock and reset
  // Both run 1.09 ns ahead of the analog side, because the deck delays every
  // output by 1.09 ns. Edges at 9 ns plus whole half periods thus reach the
  // bridges at 10.09 ns plus whole half periods, where the bench's earlier
  // pulse clock put them. The precision is 1 ps, since at 100 ps an edge on
  // the tick where the shim had paused the Verilog went out up to 100 ps late.
  localparam real FIRST_EDGE_NS = 9.0;
  localparam real HALF_PERIOD_NS = 5.0;
  localparam real RELEASE_NS = 24.0;

  // Assert reset with a nonblocking assignment so that every flop sees it
  initial begin
    clk <= 1'b0;
    rst_n <= 1'b0;
    #RELEASE_NS rst_n = 1'b1;
  end

  // Toggle the clock
  initial begin
    #FIRST_EDGE_NS;
    forever begin
      clk = 1'b1;
      #HALF_PERIOD_NS clk = 1'b0;
      #HALF_PERIOD_NS;
    end
  end

  // Address and code walk
  // Forced codes run +7, -7, +6, -6 down to +1, -1 and repeat, so every read
  // follows one of the opposite sign and every magnitude is read both ways.
  int issued;
  int returned;
  int strobes;
  int quiet_cycles;
  bit written;
  logic [5:0] read_address [READS];
  logic       read_sign [READS];
  logic [2:0] read_magnitude [READS];
  logic       read_bit [READS];
  logic       read_flag [READS];

  assign start = issued < READS;
  assign address = 6'(issued);
  assign code_sign = issued % 2 == 0;
  assign code_magnitude = 3'(7 - issued / 2 % 7);

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      issued <= 0;
      returned <= 0;
      strobes <= 0;
      quiet_cycles <= 0;
    end else begin
      // Record each accepted read
      if (start && ready) begin
        read_address[issued] <= address;
        read_sign[issued] <= code_sign;
        read_magnitude[issued] <= code_magnitude;
        issued <= issued + 1;
      end

      // Collect returned bits in order
      if (valid) begin
        strobes <= strobes + 1;
        if (returned < issued) begin
          read_bit[returned] <= data;
          read_flag[returned] <= address_error;
          returned <= returned + 1;
        end
      end

      quiet_cycles <= start ? 0 : quiet_cycles + 1;
    end
  end

  // Write the read log
  // The log is written once, 12 cycles after the last read was accepted. A
  // read whose strobe never came is written as missing, and one returned with
  // the address error as flagged.
  initial written = 1'b0;

  always @(posedge clk) begin
    if (rst_n && !written && issued == READS && quiet_cycles == 12) begin
      int log_file;
      written = 1'b1;
      log_file = $fopen("read_log.txt", "w");
      $fdisplay(log_file, "# read address sign magnitude bit");
      for (int k = 0; k < READS; k++) begin
        if (k < returned && !read_flag[k])
          $fdisplay(log_file, "%0d %0d %0d %0d %0d", k, read_address[k], read_sign[k],
                    read_magnitude[k], read_bit[k]);
        else if (k < returned)
          $fdisplay(log_file, "%0d %0d %0d %0d flagged", k, read_address[k], read_sign[k],
                    read_magnitude[k]);
        else
          $fdisplay(log_file, "%0d %0d %0d %0d missing", k, read_address[k], read_sign[k],
                    read_magnitude[k]);
      end
      $fdisplay(log_file, "# strobes %0d", strobes);
      $fclose(log_file);
      $display("read_bench: %0d reads issued, %0d returned, %0d strobes", issued, returned,
               strobes);
    end
  end

endmodule
