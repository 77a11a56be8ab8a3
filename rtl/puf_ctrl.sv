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
    output logic        pd,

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
  logic       request;
  logic       awake;
  logic [8:0] wake_count;
  logic [4:0] idle_count;

  // Wake-up of 300 cycles, 3 us, against 1.7 us for the reference current to settle
  // within 1% at ss_cold, and idle cycles before power-down again, so that reads a few
  // cycles apart do not each wait for a wake-up
  localparam logic [8:0] WAKE_CYCLES = 9'd300;
  localparam logic [4:0] IDLE_CYCLES = 5'd16;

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

  // Power-down
  // pd is high from reset and whenever nothing is pending. A read request or a rising
  // edge of enroll_start lowers it, and every read waits until the wake-up count has
  // run out. pd rises again after IDLE_CYCLES without a read, a request or an enrollment.
  assign request = !locked && (read_start || (enroll_start && !enroll_before));
  assign awake = !pd && wake_count == '0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pd <= 1'b1;
      wake_count <= '0;
      idle_count <= '0;
    end else if (pd) begin
      if (request) begin
        pd <= 1'b0;
        wake_count <= WAKE_CYCLES;
      end
      idle_count <= '0;
    end else if (wake_count != '0) begin
      wake_count <= wake_count - 9'd1;
    end else if (request || enroll_busy || !ready) begin
      idle_count <= '0;
    end else if (idle_count == IDLE_CYCLES - 5'd1) begin
      pd <= 1'b1;
    end else begin
      idle_count <= idle_count + 5'd1;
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
      .read_ready(ready && awake),
      .read_valid(valid),
      .read_data(data),
      .reading(enroll_reading)
  );

  // Read port selection
  // The SoC port is refused while enrollment is busy, the block wakes up or the
  // lock is set. A bit that returns while enrollment has no read of its own in
  // flight belongs to the SoC.
  assign start = awake && (enroll_busy ? enroll_read_start : read_start && !locked);
  assign address = enroll_busy ? enroll_address : read_address;
  assign code_sign = enroll_busy ? enroll_code_sign : read_code_sign;
  assign code_magnitude = enroll_busy ? enroll_code_magnitude : read_code_magnitude;

  assign read_ready = ready && awake && !enroll_busy && !locked;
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
