// PUF read sequencer

`timescale 1ns / 100ps

module puf_read_ctrl (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        start,
    input  logic [5:0]  address,
    input  logic        code_sign,
    input  logic [2:0]  code_magnitude,
    output logic        ready,

    output logic [11:0] row,
    output logic [3:0]  col,
    output logic        pre_n,
    output logic        trig,
    output logic        capture,
    output logic        psel_sign,
    output logic [2:0]  psel_mag,
    input  logic        dout,

    output logic        valid,
    output logic        data,
    output logic        address_error
);

  localparam int unsigned CELLS = 48;
  localparam logic [3:0] LAST_PHASE = 4'd9;

  logic       active;
  logic [3:0] phase;
  logic       in_range;
  logic       accept;
  logic       trig_late;
  logic       pending_error;

  assign ready = !active || phase == LAST_PHASE;
  assign accept = start && ready;
  assign in_range = address < CELLS;

  // Phase counter
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      active <= 1'b0;
      phase <= 4'd0;
    end else if (accept) begin
      active <= 1'b1;
      phase <= 4'd0;
    end else if (active) begin
      if (phase == LAST_PHASE)
        active <= 1'b0;
      else
        phase <= phase + 4'd1;
    end
  end

  // Address and code registers
  // Row and column hold their last value while idle, so back-to-back reads
  // switch straight from one cell to the next.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      row <= '0;
      col <= '0;
      psel_sign <= 1'b0;
      psel_mag <= '0;
      pending_error <= 1'b0;
    end else if (accept) begin
      row <= in_range ? 12'd1 << address[5:2] : '0;
      col <= in_range ? 4'd1 << address[1:0] : '0;
      psel_sign <= code_sign;
      psel_mag <= code_magnitude;
      pending_error <= !in_range;
    end
  end

  // Sense amplifier phases
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pre_n <= 1'b0;
      trig <= 1'b0;
    end else begin
      pre_n <= active && phase != LAST_PHASE;
      trig <= active && phase == LAST_PHASE - 4'd1;
    end
  end

  // Capture window
  // Capture opens with trig and closes on the falling clock edge within the
  // last phase, so the output latch is closed half a cycle before the next
  // precharge.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      trig_late <= 1'b0;
    else
      trig_late <= trig;
  end

  assign capture = trig && !trig_late;

  // Returned bit
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      valid <= 1'b0;
      data <= 1'b0;
      address_error <= 1'b0;
    end else if (active && phase == LAST_PHASE) begin
      valid <= 1'b1;
      data <= pending_error ? 1'b0 : dout;
      address_error <= pending_error;
    end else begin
      valid <= 1'b0;
    end
  end

endmodule
