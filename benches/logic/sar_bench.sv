`timescale 1ns / 1ps

module sar_bench;

  localparam real PERIOD = 10000.0;
  localparam real STEP = 0.5;
  localparam real BAND = 0.1;
  localparam real SHARE = 0.01;
  localparam real BAND_SEARCHED = BAND / (1.0 - SHARE);
  localparam real RESOLVE = 5.0;
  localparam int BITS = 6;
  localparam int SEARCHES = 4000;

  logic clk = 1'b0;
  logic rst_n;
  logic start = 1'b0;
  logic pair = 1'b0;
  logic cmp = 1'bx;
  logic [5:0] fuse_code_p = 6'd0;
  logic [5:0] fuse_code_n = 6'd0;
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
        $display("fail at %.3f us: %s (code_p %b code_n %b trim %b strobe %b done %b)", $realtime / 1000.0, what,
                 code_p, code_n, trim, strobe, done);
    end
  endtask

  function automatic logic [5:0] pins_of(input int units);
    logic [5:0] register = units;
    return register ^ 6'b100000;
  endfunction

  function automatic logic [5:0] code_of(input logic which);
    return which ? code_n : code_p;
  endfunction

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * ({$random(offset_seed)} % 1000000) / 1000000.0;
  endfunction

  // buffer and decision latch
  real offset_p = 0.0;
  real offset_n = 0.0;
  real share_p = 1.0 - SHARE;

  function automatic real level(input logic [5:0] pins, input logic trim_mode);
    int value = $signed(pins);
    return trim_mode ? value * STEP : (value + 0.5) * STEP;
  endfunction

  // The buffer's offset is the blend of the two pairs' offsets, less the blend of their DAC levels,
  // each weighted by the pair's share of gm. At each search threshold the other pair keeps SHARE.
  // The latch output holds the last decision between strobes and is unknown while it resolves, as
  // a slow edge would be at mid-level.
  always @(posedge strobe) begin : latch
    real net;
    logic decision;
    net = share_p * (offset_p - level(code_p, trim)) + (1.0 - share_p) * (offset_n - level(code_n, trim));
    if (net >= BAND) decision = 1'b1;
    else if (net <= -BAND) decision = 1'b0;
    else begin
      decision = $random(latch_seed);
      random_decisions++;
    end
    cmp = 1'bx;
    #(RESOLVE) cmp = decision;
  end

  // Pass window, on the offset referred to the searched pair. The final code is the last trial
  // kept, so the offset lies above its level less the band. The code one step up is the last trial
  // dropped, so the offset lies below that level plus the band. Each rail is open outward, so an
  // offset beyond the span must end at -32 or +31. The normal-mode correction (code + 0.5) x 0.5 mV
  // then lies within 0.25 mV plus the band of the offset.
  function automatic logic in_window(input int found, input real offset_mv);
    logic above = (found == -32) || (offset_mv - found * STEP > -BAND_SEARCHED);
    logic below = (found == 31) || (offset_mv - (found + 1) * STEP < BAND_SEARCHED);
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

  always @(code_p)
    if (watching)
      check((^code_p) !== 1'bx && ($realtime == rose_at || $realtime == fuse_changed_at),
             "code_p moves at a rising clock edge or with the fuse pins");

  always @(code_n)
    if (watching)
      check((^code_n) !== 1'bx && ($realtime == rose_at || $realtime == fuse_changed_at),
             "code_n moves at a rising clock edge or with the fuse pins");

  // fuse pins
  task automatic set_fuse(input logic valid, input logic [5:0] pins_p, input logic [5:0] pins_n);
    fuse_changed_at = $realtime;
    fuse_valid = valid;
    fuse_code_p = pins_p;
    fuse_code_n = pins_n;
  endtask

  int register_units[2] = '{32, 32};

  // the other pair's residual in trim mode, referred to the searched pair
  function automatic real carried(input logic searched);
    real residual = searched ? offset_p - (register_units[0] - 32) * STEP : offset_n - (register_units[1] - 32) * STEP;
    return SHARE / (1.0 - SHARE) * residual;
  endfunction

  task automatic check_registers(input string what);
    check(code_p === pins_of(register_units[0]), {"PMOS register on code_p ", what});
    check(code_n === pins_of(register_units[1]), {"NMOS register on code_n ", what});
  endtask

  task automatic fuse_sweep;
    logic [5:0] pins_p;
    logic [5:0] pins_n;
    repeat (8) begin
      pins_p = $random(fuse_seed);
      pins_n = $random(fuse_seed);
      set_fuse(1'b1, pins_p, pins_n);
      #1;
      check(code_p === pins_p && code_n === pins_n, "fused codes on the pins between searches");
      #100;
    end
    set_fuse(1'b0, $random(fuse_seed), $random(fuse_seed));
    #1;
    check_registers("once the fused codes are withdrawn");
  endtask

  // search of one pair's code, with the other pair's register held on its pins
  task automatic run_search(input logic searched, input int fuse_mode, input logic long_start);
    logic other = !searched;
    logic [5:0] fused[2];
    real offset_mv;
    int units;
    int trial;
    int bit_index;
    int found;
    logic compare;

    @(negedge clk);
    #(PERIOD / 4);
    share_p = searched ? SHARE : 1.0 - SHARE;
    offset_mv = (searched ? offset_n : offset_p) + carried(searched);
    fused[0] = $random(fuse_seed);
    fused[1] = $random(fuse_seed);
    set_fuse(fuse_mode == 1, fused[0], fused[1]);
    #1;
    if (fuse_mode == 1) check(code_p === fused[0] && code_n === fused[1], "fused codes when valid, before the search");
    else check_registers("before the search");
    check(trim === 1'b0 && strobe === 1'b0 && done === (searches > 0), "trim and strobe low and done held before the search");
    pair = searched;
    start = 1'b1;

    // pair moves away after the rising edge that takes it, while start may still be high
    @(posedge clk);
    units = 0;
    for (int cycle = 1; cycle <= 2 * BITS; cycle++) begin
      bit_index = BITS - 1 - (cycle - 1) / 2;
      compare = (cycle % 2 == 0);
      trial = units | (1 << bit_index);

      #(PERIOD / 4);
      if (cycle == 1) pair = other;
      if (cycle == (long_start ? 2 : 1)) start = 1'b0;
      if (fuse_mode == 2 && cycle == 5) set_fuse(1'b1, fused[0], fused[1]);
      check(code_of(searched) === pins_of(trial), "trial code in the first half clock");
      check(code_of(other) === pins_of(register_units[other]), "other register held in the first half clock");
      check(trim === compare && strobe === 1'b0 && done === 1'b0, "trim in compare clocks only, strobe low, in the first half clock");

      @(negedge clk);
      #(PERIOD / 4);
      check(code_of(searched) === pins_of(trial), "trial code in the second half clock");
      check(code_of(other) === pins_of(register_units[other]), "other register held in the second half clock");
      check(trim === compare && strobe === compare && done === 1'b0, "trim and strobe in compare clocks only, in the second half clock");

      @(posedge clk);
      if (compare) begin
        check(cmp === 1'b0 || cmp === 1'b1, "cmp known at the edge after the strobe");
        if (cmp === 1'b1) units = trial;
      end
    end

    // done after the last compare clock, codes from the registers or the fuses
    #(PERIOD / 4);
    check(done === 1'b1 && trim === 1'b0 && strobe === 1'b0, "done, trim and strobe after the search");
    check(code_of(searched) === (fuse_mode != 0 ? fused[searched] : pins_of(units)),
          "fused code when valid, else the found code, after the search");
    check(code_of(other) === (fuse_mode != 0 ? fused[other] : pins_of(register_units[other])),
          "fused code when valid, else the other register, after the search");
    register_units[searched] = units;
    if (fuse_mode != 0) begin
      set_fuse(1'b0, fused[0], fused[1]);
      #1;
      check_registers("once the fused codes are withdrawn");
    end

    found = $signed(code_of(searched));
    checks++;
    if (!in_window(found, offset_mv)) begin
      failures++;
      if (failures <= 20)
        $display("fail at %.3f us: %s offset %.4f mV ended at code %0d", $realtime / 1000.0, searched ? "NMOS" : "PMOS",
                 offset_mv, found);
    end

    @(posedge clk);
    #(PERIOD / 4);
    check(done === 1'b1 && trim === 1'b0 && strobe === 1'b0, "done held after the search");
    check_registers("after the search");
    searches++;
  endtask

  // Offsets: decision levels past both ends, inside and just outside the band, uniform over and
  // beyond the span, and far beyond it. Search index 2d is die d's PMOS search, 2d + 1 its NMOS
  // search, and signs alternate from die to die and between the pairs.
  function automatic real offset_for(input int index);
    int step_index = {$random(offset_seed)} % 64 - 32;
    int die = index / 2;
    real sign = (die + index) % 2 ? 1.0 : -1.0;
    if (index < 272) return (index % 2 ? 33 - die % 68 : die % 68 - 34) * STEP;
    if (index < 1272) return step_index * STEP + uniform(-BAND_SEARCHED, BAND_SEARCHED);
    if (index < 1472) return step_index * STEP + sign * (BAND_SEARCHED + uniform(0.0, 0.02));
    if (index < 3736) return uniform(-20.0, 20.0);
    return sign * uniform(16.0, 200.0);
  endfunction

  // One die: the PMOS search at thr = 0.2 V, then the NMOS search at 0.8 V with the PMOS code
  // applied. The PMOS offset is placed so that the offset seen at its search, with the NMOS pair's
  // share and the NMOS register's code, is the drawn one. The NMOS search then sees its drawn offset
  // moved by the PMOS pair's share of the PMOS residual.
  task automatic trim_die(input int die);
    real drawn_p = offset_for(2 * die);
    offset_n = offset_for(2 * die + 1);
    offset_p = drawn_p - carried(1'b0);
    for (int searched = 0; searched < 2; searched++) begin
      int index = 2 * die + searched;
      run_search(searched, index % 5 == 1 ? 1 : index % 5 == 3 ? 2 : 0, index % 3 == 0);
    end
  endtask

  initial begin
    rst_n = 1'b0;
    #(PERIOD * 0.3);
    check(code_p === 6'd0 && code_n === 6'd0 && trim === 1'b0 && strobe === 1'b0 && done === 1'b0,
          "codes 0 and controls low in reset");
    set_fuse(1'b1, 6'b101101, 6'b010110);
    #1;
    check(code_p === 6'b101101 && code_n === 6'b010110, "fused codes on the pins in reset");
    set_fuse(1'b0, 6'd0, 6'd0);
    #1;
    rst_n = 1'b1;
    watching = 1'b1;

    fuse_sweep;
    for (int die = 0; die < SEARCHES / 2; die++) begin
      trim_die(die);
      if (die % 25 == 0) fuse_sweep;
    end

    $display("searches = %0d", searches);
    $display("random_decisions = %0d", random_decisions);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
