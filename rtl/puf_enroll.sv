// PUF enrollment sequencer

`timescale 1ns / 100ps

module puf_enroll (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        start,
    output logic        busy,
    output logic        done,
    output logic        fail,
    output logic        enrolled,
    output logic [47:0] mask,
    output logic [2:0]  step,

    output logic        read_start,
    output logic [5:0]  read_address,
    output logic        read_code_sign,
    output logic [2:0]  read_code_magnitude,
    input  logic        read_ready,
    input  logic        read_valid,
    input  logic        read_data,
    output logic        reading
);

  localparam int unsigned CELLS = 48;
  localparam int unsigned KEPT_MIN = 32;
  localparam logic [2:0] FIRST_STEP = 3'd7;
  localparam logic [5:0] LAST_CELL = 6'(CELLS - 1);
  localparam logic [4:0] LAST_READ = 5'd31;
  localparam logic [5:0] MASKED_LIMIT = 6'(CELLS - KEPT_MIN);

  logic [5:0]  address;
  logic [4:0]  read_count;
  logic [47:0] trial;
  logic [2:0]  trial_step;
  logic        start_before;
  logic        start_rise;
  logic       first_bit;
  logic       unstable;
  logic [5:0] masked;
  logic       ready_before;
  logic       returned;
  logic       cell_unstable;
  logic [5:0] masked_total;

  // Read requests
  // A read is requested only when the read sequencer was ready in the cycle
  // before as well, so it is idle and a read started before enrollment has
  // already returned its bit to the SoC port.
  assign read_start = busy && !reading && ready_before;
  assign read_address = address;
  assign read_code_sign = !read_count[4];
  assign read_code_magnitude = trial_step;

  // Start on the rising edge
  // A start held high enrolls once, so a stuck request cannot rewrite the mask.
  assign start_rise = start && !start_before;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      start_before <= 1'b0;
    else
      start_before <= start;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ready_before <= 1'b0;
      reading <= 1'b0;
    end else begin
      ready_before <= read_ready;
      if (read_start && read_ready)
        reading <= 1'b1;
      else if (read_valid)
        reading <= 1'b0;
    end
  end

  // Returned bits
  assign returned = reading && read_valid;
  assign cell_unstable = read_count != 5'd0 && (unstable || read_data != first_bit);
  assign masked_total = masked + 6'(cell_unstable);

  // Reads of one cell
  // The first read of a cell is the reference for the other 31, so a cell is
  // kept only when all 16 reads at +step and all 16 at -step agree.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      read_count <= '0;
      first_bit <= 1'b0;
      unstable <= 1'b0;
    end else if (returned) begin
      read_count <= read_count + 5'd1;
      unstable <= cell_unstable;
      if (read_count == 5'd0)
        first_bit <= read_data;
    end
  end

  // Cell walk and trial mask
  // The trial mask shifts in from the top, so after cell 47 bit i holds cell i.
  // The counters wrap to zero after the last read of a step.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      address <= '0;
      masked <= '0;
      trial <= '1;
    end else if (returned && read_count == LAST_READ) begin
      trial <= {cell_unstable, trial[47:1]};
      if (address == LAST_CELL) begin
        address <= '0;
        masked <= '0;
      end else begin
        address <= address + 6'd1;
        masked <= masked_total;
      end
    end
  end

  // Step decision after the last cell
  // Mask and step are published only when a step keeps enough cells. Until
  // then, and after a failure, every cell is masked and enrolled stays low.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy <= 1'b0;
      done <= 1'b0;
      fail <= 1'b0;
      enrolled <= 1'b0;
      trial_step <= '0;
      step <= '0;
      mask <= '1;
    end else begin
      done <= 1'b0;
      if (start_rise && !busy) begin
        busy <= 1'b1;
        fail <= 1'b0;
        enrolled <= 1'b0;
        trial_step <= FIRST_STEP;
        step <= '0;
        mask <= '1;
      end else if (returned && read_count == LAST_READ && address == LAST_CELL) begin
        if (masked_total <= MASKED_LIMIT) begin
          busy <= 1'b0;
          done <= 1'b1;
          enrolled <= 1'b1;
          step <= trial_step;
          mask <= {cell_unstable, trial[47:1]};
        end else if (trial_step == 3'd1) begin
          busy <= 1'b0;
          done <= 1'b1;
          fail <= 1'b1;
          trial_step <= '0;
        end else begin
          trial_step <= trial_step - 3'd1;
        end
      end
    end
  end

endmodule
