`timescale 1ns / 1ps

module clasp_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    input  logic [5:0] fuse_code,
    input  logic       fuse_valid,
    output logic [5:0] code,
    output logic       trim,
    output logic       strobe,
    output logic       done
);

  typedef enum logic [1:0] {
    IDLE,
    SETTLE,
    COMPARE,
    FINISHED
  } state_t;

  state_t     state;
  logic [5:0] units;
  logic [2:0] bit_index;
  logic [5:0] trial;

  // the register holds u = code + 32, so the sign bit is the inverted msb
  assign trial = units | (6'b000001 << bit_index);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      units     <= 6'd32;
      bit_index <= 3'd5;
    end else begin
      case (state)
        IDLE, FINISHED:
          if (start) begin
            state     <= SETTLE;
            units     <= 6'd0;
            bit_index <= 3'd5;
          end
        SETTLE:
          state <= COMPARE;
        COMPARE: begin
          // line above thr means the offset left is positive, so the trial bit stays
          // a select rather than an if, so that a cmp sampled unknown reaches the code pins in simulation
          units <= cmp ? trial : units;
          if (bit_index == 3'd0) state <= FINISHED;
          else begin
            bit_index <= bit_index - 3'd1;
            state     <= SETTLE;
          end
        end
        default:
          state <= IDLE;
      endcase
    end
  end

  // the latch fires in the middle of the compare clock and rests from the next rising edge,
  // so that its reset kick never reaches the line after the search
  logic strobe_armed;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) strobe_armed <= 1'b0;
    else strobe_armed <= (state == COMPARE);
  end

  assign strobe = strobe_armed && (state == COMPARE);

  logic searching;
  logic [5:0] search_units;
  assign searching = (state == SETTLE || state == COMPARE);
  assign search_units = searching ? trial : units;

  // fused code only while no search runs
  assign code = (fuse_valid && !searching) ? fuse_code : search_units ^ 6'b100000;

  assign trim = (state == COMPARE);
  assign done = (state == FINISHED);

endmodule
