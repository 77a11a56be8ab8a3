// PUF block controller

`timescale 1ns / 100ps

module puf_ctrl (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        enroll_start,
    output logic        enroll_busy,
    output logic        enroll_done,
    output logic        enroll_fail,
    output logic        enrolled,
    output logic [47:0] mask,
    output logic [2:0]  step,

    input  logic        lock,
    output logic        request_refused,

    input  logic        read_start,
    input  logic [5:0]  read_address,
    input  logic        read_code_sign,
    input  logic [2:0]  read_code_magnitude,
    output logic        read_ready,
    output logic        read_valid,
    output logic        read_data,
    output logic        read_address_error,

    output logic [11:0] row,
    output logic [3:0]  col,
    output logic        pre_n,
    output logic        trig,
    output logic        capture,
    output logic        psel_sign,
    output logic [2:0]  psel_mag,
    input  logic        dout
);

  logic       start;
  logic [5:0] address;
  logic       code_sign;
  logic [2:0] code_magnitude;
  logic       ready;
  logic       valid;
  logic       data;
  logic       address_error;

  logic       enroll_read_start;
  logic [5:0] enroll_address;
  logic       enroll_code_sign;
  logic [2:0] enroll_code_magnitude;
  logic       enroll_reading;
  logic       locked;
  logic       enroll_before;

  // Lock
  // Once set, the lock holds until reset and refuses every read and enrollment
  // request of the SoC, with a strobe for each refused one. The key logic sets
  // it after its boot read of the kept cells.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      locked <= 1'b0;
      enroll_before <= 1'b0;
      request_refused <= 1'b0;
    end else begin
      locked <= locked || lock;
      enroll_before <= enroll_start;
      request_refused <= locked && (read_start || (enroll_start && !enroll_before));
    end
  end

  puf_enroll enrollment (
      .clk,
      .rst_n,
      .start(enroll_start && !locked),
      .busy(enroll_busy),
      .done(enroll_done),
      .fail(enroll_fail),
      .enrolled,
      .mask,
      .step,
      .read_start(enroll_read_start),
      .read_address(enroll_address),
      .read_code_sign(enroll_code_sign),
      .read_code_magnitude(enroll_code_magnitude),
      .read_ready(ready),
      .read_valid(valid),
      .read_data(data),
      .reading(enroll_reading)
  );

  // Read port selection
  // The SoC port is refused while enrollment is busy or the lock is set. A bit
  // that returns while enrollment has no read of its own in flight belongs to
  // the SoC.
  assign start = enroll_busy ? enroll_read_start : read_start && !locked;
  assign address = enroll_busy ? enroll_address : read_address;
  assign code_sign = enroll_busy ? enroll_code_sign : read_code_sign;
  assign code_magnitude = enroll_busy ? enroll_code_magnitude : read_code_magnitude;

  assign read_ready = ready && !enroll_busy && !locked;
  assign read_valid = valid && !enroll_reading;
  assign read_data = data;
  assign read_address_error = address_error;

  puf_read_ctrl reader (
      .clk,
      .rst_n,
      .start,
      .address,
      .code_sign,
      .code_magnitude,
      .ready,
      .row,
      .col,
      .pre_n,
      .trig,
      .capture,
      .psel_sign,
      .psel_mag,
      .dout,
      .valid,
      .data,
      .address_error
  );

endmodule
