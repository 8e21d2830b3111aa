`timescale 1ns / 1ps

module sar_reset;

  localparam real PERIOD = 10000.0;
  localparam real STEP = 0.5;
  localparam real RESOLVE = 5.0;
  localparam real SAMPLE = 100.0;
  localparam real OFFSET_P = 3.3;
  localparam real OFFSET_N = -5.7;

  // Inputs as the tester drives them: the fuse codes are unknown until the fuses are read, with
  // fuse_valid low, pair is unknown except around the rising edge that starts a search, and the
  // latch output is unknown until its first decision.
  logic clk = 1'b0;
  logic rst_n;
  logic start = 1'b0;
  logic pair = 1'bx;
  logic cmp = 1'bx;
  logic [5:0] fuse_code_p = 6'bx;
  logic [5:0] fuse_code_n = 6'bx;
  logic fuse_valid = 1'b0;
  wire [5:0] code_p, code_n;
  wire trim, strobe, done;

  clasp_sar dut (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .pair(pair),
      .cmp(cmp),
      .fuse_code_p(fuse_code_p),
      .fuse_code_n(fuse_code_n),
      .fuse_valid(fuse_valid),
      .code_p(code_p),
      .code_n(code_n),
      .trim(trim),
      .strobe(strobe),
      .done(done)
  );

  always #(PERIOD / 2) clk = ~clk;

  // decision latch on the searched pair's code, exact, unknown while it resolves
  logic searched = 1'b0;

  always @(posedge strobe) begin : latch
    logic decision;
    int value;
    value = searched ? $signed(code_n) : $signed(code_p);
    decision = (searched ? OFFSET_N : OFFSET_P) > value * STEP;
    cmp = 1'bx;
    #(RESOLVE) cmp = decision;
  end

  // samples
  logic counting = 1'b0;
  int samples = 0;
  int unknown_outputs = 0;
  int resets = 0;
  int finished = 0;

  task automatic take_sample;
    samples++;
    if ((^{code_p, code_n, trim, strobe, done}) === 1'bx) begin
      unknown_outputs++;
      if (unknown_outputs <= 20)
        $display("unknown at %.3f us: code_p %b code_n %b trim %b strobe %b done %b", $realtime / 1000.0, code_p, code_n,
                 trim, strobe, done);
    end
  endtask

  // Sample every change one time step later. Zero-delay logic passes through unknown values in the
  // delta cycles of the time step in which reset is applied, which no gate would show.
  always #(SAMPLE) if (counting) take_sample;

  always @(code_p, code_n, trim, strobe, done)
    if (counting) begin
      #0.001;
      take_sample;
    end

  // stimulus
  task automatic apply_reset(input real hold);
    rst_n = 1'b0;
    counting = 1'b1;
    resets++;
    #(hold);
    rst_n = 1'b1;
  endtask

  // start in the last quarter of a clock, release after the next rising edge
  task automatic start_search(input logic which);
    @(negedge clk);
    #(PERIOD / 4);
    searched = which;
    pair = which;
    start = 1'b1;
    @(posedge clk);
    #(PERIOD / 4);
    start = 1'b0;
    pair = 1'bx;
  endtask

  task automatic finish_search(input logic which);
    start_search(which);
    fork
      begin
        @(posedge done);
        finished++;
      end
      begin
        #(20 * PERIOD);
        $fatal(1, "the search after reset %0d never finished", resets);
      end
    join_any
    disable fork;
    #(2 * PERIOD);
  endtask

  // reset during a search at a time after the rising edge that took start
  task automatic reset_at(input logic which, input real delay);
    start_search(which);
    #(delay - PERIOD / 4);
    apply_reset(1.3 * PERIOD);
    #(2.4 * PERIOD);
    finish_search(which);
  endtask

  initial begin
    // power-up, then both searches
    apply_reset(2.3 * PERIOD);
    #(2.4 * PERIOD);
    finish_search(1'b0);
    finish_search(1'b1);

    for (int which = 0; which < 2; which++) begin
      // settle clock, both halves of a compare clock, a strobe still resolving
      reset_at(which, 0.25 * PERIOD);
      reset_at(which, 1.25 * PERIOD);
      reset_at(which, 1.75 * PERIOD);
      reset_at(which, 5.5 * PERIOD + 2.0);
      reset_at(which, 11.75 * PERIOD);

      // exactly at a rising edge and at a falling edge
      reset_at(which, 4.0 * PERIOD);
      reset_at(which, 7.5 * PERIOD);

      // after the search, with done held
      reset_at(which, 14.25 * PERIOD);
    end

    // fused codes on the pins from the tester, then withdrawn
    fuse_code_p = 6'b110011;
    fuse_code_n = 6'b001010;
    fuse_valid = 1'b1;
    reset_at(1'b0, 3.75 * PERIOD);
    reset_at(1'b1, 3.75 * PERIOD);
    fuse_valid = 1'b0;
    fuse_code_p = 6'bx;
    fuse_code_n = 6'bx;
    #(2 * PERIOD);

    $display("resets = %0d", resets);
    $display("finished = %0d", finished);
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
