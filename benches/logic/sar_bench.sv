`timescale 1ns / 1ps

module sar_bench;

  localparam real PERIOD = 10000.0;
  localparam real STEP = 0.5;
  localparam real BAND = 0.1;
  localparam real RESOLVE = 5.0;
  localparam int BITS = 6;
  localparam int SEARCHES = 4000;

  logic clk = 1'b0;
  logic rst_n;
  logic start = 1'b0;
  logic cmp = 1'bx;
  logic [5:0] fuse_code = 6'd0;
  logic fuse_valid = 1'b0;
  wire [5:0] code;
  wire trim, strobe, done;

  clasp_sar dut (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .cmp(cmp),
      .fuse_code(fuse_code),
      .fuse_valid(fuse_valid),
      .code(code),
      .trim(trim),
      .strobe(strobe),
      .done(done)
  );

  always #(PERIOD / 2) clk = ~clk;

  integer offset_seed = 1;
  integer latch_seed = 2;
  integer fuse_seed = 3;
  int checks = 0;
  int failures = 0;
  int searches = 0;
  int random_decisions = 0;

  task automatic check(input logic ok, input string what);
    checks++;
    if (ok !== 1'b1) begin
      failures++;
      if (failures <= 20)
        $display("fail at %.3f us: %s (code %b trim %b strobe %b done %b)", $realtime / 1000.0, what, code, trim, strobe, done);
    end
  endtask

  function automatic logic [5:0] pins_of(input int units);
    logic [5:0] register = units;
    return register ^ 6'b100000;
  endfunction

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * ({$random(offset_seed)} % 1000000) / 1000000.0;
  endfunction

  // buffer and decision latch
  real offset = 0.0;

  function automatic real level(input logic [5:0] pins, input logic trim_mode);
    int value = $signed(pins);
    return trim_mode ? value * STEP : (value + 0.5) * STEP;
  endfunction

  // The latch output holds the last decision between strobes and is unknown while it resolves, as
  // a slow edge would be at mid-level.
  always @(posedge strobe) begin : latch
    real net;
    logic decision;
    net = offset - level(code, trim);
    if (net >= BAND) decision = 1'b1;
    else if (net <= -BAND) decision = 1'b0;
    else begin
      decision = $random(latch_seed);
      random_decisions++;
    end
    cmp = 1'bx;
    #(RESOLVE) cmp = decision;
  end

  // Pass window. The final code is the last trial kept, so the offset lies above its level less
  // the band. The code one step up is the last trial dropped, so the offset lies below that level
  // plus the band. Each rail is open outward, so an offset beyond the span must end at -32 or +31.
  // The normal-mode correction (code + 0.5) x 0.5 mV then lies within 0.25 mV plus the band of the
  // offset.
  function automatic logic in_window(input int found, input real offset_mv);
    logic above = (found == -32) || (offset_mv - found * STEP > -BAND);
    logic below = (found == 31) || (offset_mv - (found + 1) * STEP < BAND);
    return above && below;
  endfunction

  // edge monitors
  realtime rose_at = -1.0;
  realtime fell_at = -1.0;
  realtime fuse_changed_at = -1.0;
  logic watching = 1'b0;

  always @(posedge clk) rose_at = $realtime;
  always @(negedge clk) fell_at = $realtime;

  always @(strobe)
    if (watching) begin
      if (strobe === 1'b1) check($realtime == fell_at && trim === 1'b1, "strobe rises in the middle of a compare clock");
      else check(strobe === 1'b0 && $realtime == rose_at, "strobe falls at the end of a compare clock");
    end

  always @(trim)
    if (watching) check((trim === 1'b0 || trim === 1'b1) && $realtime == rose_at, "trim moves at a rising clock edge");

  always @(done)
    if (watching) check((done === 1'b0 || done === 1'b1) && $realtime == rose_at, "done moves at a rising clock edge");

  always @(code)
    if (watching)
      check((^code) !== 1'bx && ($realtime == rose_at || $realtime == fuse_changed_at),
             "code moves at a rising clock edge or with the fuse pins");

  // fuse pins
  task automatic set_fuse(input logic valid, input logic [5:0] pins);
    fuse_changed_at = $realtime;
    fuse_valid = valid;
    fuse_code = pins;
  endtask

  task automatic fuse_sweep(input logic [5:0] register);
    logic [5:0] pins;
    repeat (8) begin
      pins = $random(fuse_seed);
      set_fuse(1'b1, pins);
      #1;
      check(code === pins, "fused code on the pins between searches");
      #100;
    end
    set_fuse(1'b0, $random(fuse_seed));
    #1;
    check(code === register, "register on the pins once the fused code is withdrawn");
  endtask

  // search
  int register_units = 32;

  task automatic run_search(input real offset_mv, input int fuse_mode, input logic long_start);
    logic [5:0] fused;
    int units;
    int trial;
    int bit_index;
    int found;
    logic compare;

    @(negedge clk);
    #(PERIOD / 4);
    offset = offset_mv;
    fused = $random(fuse_seed);
    set_fuse(fuse_mode == 1, fused);
    #1;
    check(code === (fuse_mode == 1 ? fused : pins_of(register_units)), "fused code when valid, else the register, before the search");
    check(trim === 1'b0 && strobe === 1'b0 && done === (searches > 0), "trim and strobe low and done held before the search");
    start = 1'b1;

    @(posedge clk);
    units = 0;
    for (int cycle = 1; cycle <= 2 * BITS; cycle++) begin
      bit_index = BITS - 1 - (cycle - 1) / 2;
      compare = (cycle % 2 == 0);
      trial = units | (1 << bit_index);

      #(PERIOD / 4);
      if (cycle == (long_start ? 2 : 1)) start = 1'b0;
      if (fuse_mode == 2 && cycle == 5) set_fuse(1'b1, fused);
      check(code === pins_of(trial), "trial code in the first half clock");
      check(trim === compare && strobe === 1'b0 && done === 1'b0, "trim in compare clocks only, strobe low, in the first half clock");

      @(negedge clk);
      #(PERIOD / 4);
      check(code === pins_of(trial), "trial code in the second half clock");
      check(trim === compare && strobe === compare && done === 1'b0, "trim and strobe in compare clocks only, in the second half clock");

      @(posedge clk);
      if (compare) begin
        check(cmp === 1'b0 || cmp === 1'b1, "cmp known at the edge after the strobe");
        if (cmp === 1'b1) units = trial;
      end
    end

    // done after the last compare clock, code from the register or the fuses
    #(PERIOD / 4);
    check(done === 1'b1 && trim === 1'b0 && strobe === 1'b0, "done, trim and strobe after the search");
    check(code === (fuse_mode != 0 ? fused : pins_of(units)), "fused code when valid, else the register, after the search");
    if (fuse_mode != 0) begin
      set_fuse(1'b0, fused);
      #1;
      check(code === pins_of(units), "register on the pins once the fused code is withdrawn");
    end

    found = $signed(code);
    checks++;
    if (!in_window(found, offset_mv)) begin
      failures++;
      if (failures <= 20) $display("fail at %.3f us: offset %.4f mV ended at code %0d", $realtime / 1000.0, offset_mv, found);
    end
    register_units = units;

    @(posedge clk);
    #(PERIOD / 4);
    check(done === 1'b1 && trim === 1'b0 && strobe === 1'b0 && code === pins_of(units), "done and code held after the search");
    searches++;
  endtask

  // offsets: exact decision levels past both ends, inside and just outside the band, uniform over
  // and beyond the span, and far beyond it
  function automatic real offset_for(input int index);
    int step_index = {$random(offset_seed)} % 64 - 32;
    if (index < 136) return ((index % 68) - 34) * STEP;
    if (index < 1136) return step_index * STEP + uniform(-BAND, BAND);
    if (index < 1336) return step_index * STEP + (index % 2 ? 1.0 : -1.0) * (BAND + uniform(0.0, 0.02));
    if (index < 3736) return uniform(-20.0, 20.0);
    return (index % 2 ? 1.0 : -1.0) * uniform(16.0, 200.0);
  endfunction

  initial begin
    rst_n = 1'b0;
    #(PERIOD * 0.3);
    check(code === 6'd0 && trim === 1'b0 && strobe === 1'b0 && done === 1'b0, "code 0 and controls low in reset");
    set_fuse(1'b1, 6'b101101);
    #1;
    check(code === 6'b101101, "fused code on the pins in reset");
    set_fuse(1'b0, 6'd0);
    #1;
    rst_n = 1'b1;
    watching = 1'b1;

    fuse_sweep(pins_of(register_units));
    for (int index = 0; index < SEARCHES; index++) begin
      run_search(offset_for(index), index % 5 == 1 ? 1 : index % 5 == 3 ? 2 : 0, index % 3 == 0);
      if (index % 50 == 0) fuse_sweep(pins_of(register_units));
    end

    $display("searches = %0d", searches);
    $display("random_decisions = %0d", random_decisions);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
