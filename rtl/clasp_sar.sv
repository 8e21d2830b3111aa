`timescale 1ns / 1ps

// d_cosim maps its vectors by declaration order, so the ports keep this order
module clasp_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       pair,
    input  logic       cmp,
    input  logic [5:0] fuse_code_p,
    input  logic [5:0] fuse_code_n,
    input  logic       fuse_valid,
    output logic [5:0] code_p,
    output logic [5:0] code_n,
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
  logic       selected;
  logic [5:0] units_p;
  logic [5:0] units_n;
  logic [5:0] units;
  logic [2:0] bit_index;
  logic [5:0] trial;

  // each register holds u = code + 32, so the sign bit is the inverted msb
  assign units = selected ? units_n : units_p;
  assign trial = units | (6'b000001 << bit_index);

  // pair is taken with start and held by selected for the whole search
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      selected  <= 1'b0;
      units_p   <= 6'd32;
      units_n   <= 6'd32;
      bit_index <= 3'd5;
    end else begin
      case (state)
        IDLE, FINISHED:
          if (start) begin
            state     <= SETTLE;
            selected  <= pair;
            bit_index <= 3'd5;
            if (pair) units_n <= 6'd0;
            else units_p <= 6'd0;
          end
        SETTLE:
          state <= COMPARE;
        COMPARE: begin
          // line above thr means the offset left is positive, so the trial bit stays
          // a select rather than an if, so that a cmp sampled unknown reaches the code pins in simulation
          if (selected) units_n <= cmp ? trial : units_n;
          else units_p <= cmp ? trial : units_p;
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

  // trial code on the searched pins only
  logic searching;
  logic [5:0] search_units_p;
  logic [5:0] search_units_n;
  assign searching = (state == SETTLE || state == COMPARE);
  assign search_units_p = (searching && !selected) ? trial : units_p;
  assign search_units_n = (searching && selected) ? trial : units_n;

  // fused codes only while no search runs
  assign code_p = (fuse_valid && !searching) ? fuse_code_p : search_units_p ^ 6'b100000;
  assign code_n = (fuse_valid && !searching) ? fuse_code_n : search_units_n ^ 6'b100000;

  assign trim = (state == COMPARE);
  assign done = (state == FINISHED);

endmodule
