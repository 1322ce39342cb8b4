// Self-checking testbench of renflo_trim around a model of the driver's common-mode response
`timescale 1ns / 1ps

module trim_logic_tb;

  localparam int TRIAL_CLOCKS = 256;
  localparam int SEARCH_CLOCKS = 7 * TRIAL_CLOCKS;
  localparam real CLOCK_NS = 1000.0;

  // driver model
  localparam real STEP_UA = 2.0;
  localparam real SEARCH_LOAD_KOHM = 9.4;
  localparam real LIGHT_LOAD_KOHM = 75.0;
  localparam real TAU_SEARCH_US = 40.0;
  localparam real TAU_LIGHT_US = 300.0;
  localparam real RAIL_V = 2.5;
  localparam real ALPHA = 0.75;

  // comparator, referred to the sense node
  localparam real COMPARATOR_OFFSET_SIGMA_V = 1.7e-3;
  localparam real COMPARATOR_NOISE_V = 0.5e-3;

  // A search may land a quarter step either side of the ideal null, which covers
  // settling (0.04 step) and comparator noise (0.03 step rms) with room to spare.
  localparam real NULL_MARGIN_CODES = 0.25;

  localparam int OFFSET_COUNT = 73;
  localparam int FIXED_CASES = 17;
  localparam int EXPECTED_CASES = OFFSET_COUNT + FIXED_CASES;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       start = 1'b0;
  logic       load = 1'b0;
  logic       cmp = 1'b0;
  logic [5:0] code_in = '0;
  wire  [9:0] pins_out;

  renflo_trim #(.TRIAL_CLOCKS(TRIAL_CLOCKS)) dut (
      .pins_in ({code_in, cmp, load, start, rst_n, clk}),
      .pins_out(pins_out)
  );

  wire signed [5:0] code = pins_out[5:0];
  wire busy   = pins_out[6];
  wire done   = pins_out[7];
  wire enable = pins_out[8];
  wire strobe = pins_out[9];

  int  failures = 0;
  int  unknown_outputs = 0;
  int  cases_run = 0;
  int  seed = 7211;

  real offset_ua = 0.0;
  real comparator_offset_v = 0.0;
  real vcm = 0.0;

  always #(CLOCK_NS / 2) clk = !clk;

  // Output common mode, first order towards the load times the net current
  always @(negedge clk) begin
    real target, tau;
    target = (offset_ua + STEP_UA * $itor($signed(code === 6'bx ? 6'd0 : code))) *
             (enable === 1'b1 ? SEARCH_LOAD_KOHM : LIGHT_LOAD_KOHM) * 1.0e-3;
    if (target > RAIL_V) target = RAIL_V;
    if (target < -RAIL_V) target = -RAIL_V;
    tau = enable === 1'b1 ? TAU_SEARCH_US : TAU_LIGHT_US;
    vcm = target + (vcm - target) * $exp(-(CLOCK_NS * 1.0e-3) / tau);
  end

  // Clocked comparator: decides shortly after strobe rises and holds until the next
  // strobe, low while disabled
  always @(posedge strobe) begin
    real noise;
    #100;
    noise = COMPARATOR_NOISE_V * $itor($dist_normal(seed, 0, 1000000)) * 1.0e-6;
    cmp <= (ALPHA * vcm + comparator_offset_v + noise) > 0.0;
  end

  always @(negedge enable) cmp <= 1'b0;

  function automatic int count_unknown(input logic [9:0] value);
    int count = 0;
    for (int i = 0; i < 10; i++)
      if (value[i] === 1'bx || value[i] === 1'bz) count++;
    return count;
  endfunction

  function automatic int clamp_code(input real value);
    int rounded = $rtoi($floor(value));
    if (rounded > 31) return 31;
    if (rounded < -32) return -32;
    return rounded;
  endfunction

  task automatic fail(input string text);
    failures++;
    $display("FAIL %s", text);
  endtask

  task automatic idle_clocks(input int count);
    repeat (count) @(negedge clk);
  endtask

  // Outputs in reset, counted for unknowns on every call
  task automatic check_reset_outputs(input string name);
    int unknown = count_unknown(pins_out);
    unknown_outputs += unknown;
    if (unknown != 0)
      $display("FAIL %s: %0d unknown outputs (%b)", name, unknown, pins_out);
    if (pins_out !== 10'b0)
      fail($sformatf("%s: outputs %b after reset, expected all low", name, pins_out));
  endtask

  // No search may follow a reset by itself
  task automatic check_stays_idle(input string name, input int clocks);
    for (int k = 0; k < clocks; k++) begin
      @(negedge clk);
      if (busy !== 1'b0 || enable !== 1'b0 || strobe !== 1'b0 || pins_out[5:0] !== 6'b0) begin
        fail($sformatf("%s: outputs %b at clock %0d after reset", name, pins_out, k));
        return;
      end
    end
  endtask

  task automatic apply_reset(input string name, input int clocks);
    #(CLOCK_NS / 4);
    rst_n = 1'b0;
    #1;
    check_reset_outputs($sformatf("%s, during reset", name));
    idle_clocks(clocks);
    rst_n = 1'b1;
    idle_clocks(3);
    check_reset_outputs($sformatf("%s, after release", name));
  endtask

  task automatic pulse_start();
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
  endtask

  task automatic write_code(input logic [5:0] value);
    @(negedge clk);
    code_in = value;
    load = 1'b1;
    @(negedge clk);
    load = 1'b0;
    code_in = ~value;
  endtask

  // After a write the register holds the code while the search load is on for 2T
  // clocks, then done rises. poke_clock > 0 pulses start at that clock of the phase.
  task automatic check_settle(input string name, input logic signed [5:0] value,
                              input int poke_clock = 0);
    string error = "";
    for (int k = 1; k <= 2 * TRIAL_CLOCKS + 8 && error == ""; k++) begin
      if (k == poke_clock) start = 1'b1;
      @(negedge clk);
      start = 1'b0;
      if (code !== value || strobe !== 1'b0)
        error = $sformatf("code %0d strobe %b at clock %0d after writing %0d", code, strobe, k, value);
      else if (k < 2 * TRIAL_CLOCKS && (busy !== 1'b1 || enable !== 1'b1 || done !== 1'b0))
        error = $sformatf("busy %b, enable %b, done %b at clock %0d of the settling phase", busy, enable, done, k);
      else if (k >= 2 * TRIAL_CLOCKS && (busy !== 1'b0 || enable !== 1'b0 || done !== 1'b1))
        error = $sformatf("busy %b, enable %b, done %b at clock %0d, after the settling phase", busy, enable, done, k);
    end
    cases_run++;
    if (error != "") fail($sformatf("%s: %s", name, error));
  endtask

  // A trial ends after clock 2T for the MSB, then every T clocks
  function automatic bit is_trial_end(input int k);
    return k == 2 * TRIAL_CLOCKS ||
           (k > 2 * TRIAL_CLOCKS && k <= SEARCH_CLOCKS && (k - 2 * TRIAL_CLOCKS) % TRIAL_CLOCKS == 0);
  endfunction

  function automatic bit strobe_expected(input int k);
    for (int end_clock = k + 1; end_clock <= k + 4; end_clock++)
      if (is_trial_end(end_clock)) return 1'b1;
    return 1'b0;
  endfunction

  // One search from start to done with the timing checked clock by clock. poke is
  // "start" or "load" to pulse that input at clock poke_clock of the search.
  task automatic run_search(input string name, input real offset, input string poke = "",
                            input int poke_clock = 0, output logic signed [5:0] result);
    real code_null;
    int  lowest, highest;
    logic [9:0] last;
    string error = "";

    offset_ua = offset;
    comparator_offset_v = COMPARATOR_OFFSET_SIGMA_V * $itor($dist_normal(seed, 0, 1000000)) * 1.0e-6;
    code_null = ((-comparator_offset_v / ALPHA) / (SEARCH_LOAD_KOHM * 1.0e-3) - offset_ua) / STEP_UA;
    lowest = clamp_code(code_null - NULL_MARGIN_CODES);
    highest = clamp_code(code_null + NULL_MARGIN_CODES);

    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    last = pins_out;
    if (busy !== 1'b1 || enable !== 1'b1 || done !== 1'b0 || code !== 6'sd0)
      error = $sformatf("outputs %b after start, expected busy and enable with code 0", pins_out);

    for (int k = 1; k <= SEARCH_CLOCKS + 64 && error == ""; k++) begin
      if (poke != "" && k == poke_clock) begin
        if (poke == "start") start = 1'b1;
        if (poke == "load") begin
          code_in = ~code;
          load = 1'b1;
        end
      end
      @(negedge clk);
      start = 1'b0;
      load = 1'b0;

      if (k < SEARCH_CLOCKS && (busy !== 1'b1 || enable !== 1'b1 || done !== 1'b0))
        error = $sformatf("busy %b, enable %b, done %b at clock %0d of the search", busy, enable, done, k);
      else if (k >= SEARCH_CLOCKS && (busy !== 1'b0 || enable !== 1'b0 || done !== 1'b1))
        error = $sformatf("busy %b, enable %b, done %b at clock %0d, after the search", busy, enable, done, k);
      else if (strobe !== strobe_expected(k))
        error = $sformatf("strobe %b at clock %0d of the search", strobe, k);
      else if (pins_out[5:0] !== last[5:0] && !is_trial_end(k))
        error = $sformatf("code moved from %0d to %0d at clock %0d, inside a trial", $signed(last[5:0]), code, k);
      last = pins_out;
    end

    result = code;
    cases_run++;
    if (error != "")
      fail($sformatf("%s: %s", name, error));
    else if (code < lowest || code > highest)
      fail($sformatf("%s: code %0d, expected %0d to %0d (null at %.2f)", name, code, lowest, highest, code_null));
  endtask

  initial begin
    logic signed [5:0] result, first;
    logic signed [5:0] values[5];
    real offset;
    string error;

    // power-up reset, with start held high through it
    start = 1'b1;
    idle_clocks(3);
    apply_reset("power-up reset", 4);
    check_stays_idle("power-up reset with start held", 2 * TRIAL_CLOCKS);
    start = 1'b0;
    check_stays_idle("power-up reset", TRIAL_CLOCKS);
    cases_run++;

    // searches across and beyond the trim range (+-64 uA)
    for (int i = 0; i < OFFSET_COUNT; i++) begin
      offset = -180.0 + 5.0 * i;
      run_search($sformatf("search at %.1f uA", offset), offset, "", 0, result);
      if (offset <= -70.0 && result !== 6'sd31)
        fail($sformatf("search at %.1f uA: code %0d, expected the end code 31", offset, result));
      if (offset >= 70.0 && result !== -6'sd32)
        fail($sformatf("search at %.1f uA: code %0d, expected the end code -32", offset, result));
      idle_clocks(20);
      if (code !== result || done !== 1'b1 || busy !== 1'b0)
        fail($sformatf("search at %.1f uA: code or done not held after the search", offset));
    end

    // load when idle, then over a searched code
    values = '{-6'sd17, 6'sd31, -6'sd32, 6'sd0, 6'sd5};
    foreach (values[i]) begin
      write_code(values[i]);
      check_settle($sformatf("load of %0d when idle", values[i]), values[i]);
    end

    run_search("search before override", 23.0, "", 0, result);
    write_code(6'sd9);
    check_settle("load over a searched code", 6'sd9);

    // start while the written code settles is ignored
    write_code(-6'sd3);
    check_settle("start while settling", -6'sd3, 100);
    idle_clocks(3 * TRIAL_CLOCKS);
    cases_run++;
    if (code !== -6'sd3 || busy !== 1'b0 || done !== 1'b1)
      fail($sformatf("start while settling: code %0d busy %b done %b later, expected -3, low, high", code, busy, done));

    // start and load while busy are ignored
    run_search("reference search", -37.0, "", 0, first);
    run_search("start while busy", -37.0, "start", 700, result);
    run_search("load while busy", -37.0, "load", 1000, result);
    run_search("load in the last trial", 37.0, "load", SEARCH_CLOCKS - 2, result);

    // reset in the middle of a search, at a time between clock edges
    begin
      pulse_start();
      idle_clocks(900);
      #(CLOCK_NS / 4);
      rst_n = 1'b0;
      #1;
      check_reset_outputs("reset mid-search, during reset");
      idle_clocks(2);
      rst_n = 1'b1;
      idle_clocks(3);
      check_reset_outputs("reset mid-search, after release");
      check_stays_idle("reset mid-search", SEARCH_CLOCKS);
      cases_run++;
      run_search("search after reset", 11.0, "", 0, result);
    end

    // reset of a held code and of a loaded one
    write_code(-6'sd20);
    apply_reset("reset of a loaded code", 2);
    check_stays_idle("reset of a loaded code", 100);
    cases_run++;

    if (cases_run != EXPECTED_CASES)
      fail($sformatf("cases run: %0d of %0d", cases_run, EXPECTED_CASES));

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  // the whole run is under 200 searches
  initial begin
    #(CLOCK_NS * SEARCH_CLOCKS * 200);
    fail("time-out: the bench did not finish");
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
