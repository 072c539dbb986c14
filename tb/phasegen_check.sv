// Self-checking testbench of the phase generator (Verilator)
`timescale 1ns/1ps
module phasegen_check;

  `include "phase_names.svh"

  localparam real TCLK = 1000.0 / 7.68;   // ns
  localparam real WATCHDOG = 2.0e6;       // ns, about 15,000 clocks

  logic clk = 1'b0, rst_n = 1'b0, tm = 1'b0;
  logic [2:0] bsel = 3'd0;
  logic [NBITS-1:0] ph;
  logic osel;

  phasegen dut (.clk, .rst_n, .tm, .bsel, .ph, .osel);

  always #(TCLK / 2) clk = ~clk;

  // ---------------------------------------------------------------- reference

  // The phase table is written out again here, apart from phasegen_pkg, so
  // that the bench shares no slip with the RTL.
  bit [31:0] normal_slots[NBITS];
  int        branch[NBITS];               // 0-3 X0-X3, 4-7 Y0-Y3, -1 loop, dummy, output

  // slots a to b of a 16-slot period, then placed in the 32-slot cycle
  function automatic bit [15:0] span(int a, int b);
    bit [15:0] m = '0;
    for (int s = a; s <= b; s++) m[s] = 1'b1;
    return m;
  endfunction
  function automatic bit [31:0] every(bit [15:0] m); return {m, m}; endfunction
  function automatic bit [31:0] first(bit [15:0] m); return {16'b0, m}; endfunction
  function automatic bit [31:0] second(bit [15:0] m); return {m, 16'b0}; endfunction

  function automatic bit [31:0] table_slots(string name);
    string n = name;
    if (n.getc(0) == "y") n.putc(0, "x");    // the Y set keeps the X set's timing
    case (n)
      "x0_f":   return every(span(0, 7) | span(10, 15));
      "x0_gv":  return every(span(1, 8));
      "x0_gf":  return every(span(9, 9));
      "x0_gd":  return every(span(10, 15));
      "x1_te":  return every(span(9, 15));
      "x1_tl":  return every(span(9, 15) | span(0, 0));
      "x1_d":   return every(span(1, 7));
      "x2a_te": return first(span(1, 7));
      "x2a_tl": return first(span(1, 8));
      "x2a_d":  return second(span(1, 7));
      "x2b_te": return second(span(1, 7));
      "x2b_tl": return second(span(1, 8));
      "x2b_d":  return first(span(1, 7));
      "x3a_te": return first(span(9, 15));
      "x3a_tl": return first(span(9, 15)) | second(span(0, 0));
      "x3a_d":  return first(span(1, 7));
      "x3b_te": return second(span(9, 15));
      "x3b_tl": return second(span(9, 15)) | first(span(0, 0));
      "x3b_d":  return second(span(1, 7));
      "a_te", "c_t":          return every(span(9, 15));
      "a_tl", "c_b", "dm_v":  return every(span(9, 15) | span(0, 0));
      "a_d", "c_g", "dm_g":   return every(span(1, 7));
      "mux":                  return every(span(9, 15) | span(0, 0));
      default: $fatal(1, "no table entry for %s", name);
    endcase
    return '0;
  endfunction

  function automatic int branch_of(string name);
    if (name.getc(0) != "x" && name.getc(0) != "y") return -1;
    return (name.getc(0) == "y" ? 4 : 0) + int'(name.getc(1)) - int'("0");
  endfunction

  // Test mode opens every branch switch but those of branch bsel, and the
  // output tracks in slot 0 only.
  function automatic bit want(int i, int s, bit t, bit [2:0] b);
    bit [31:0] late_track = every(span(0, 0));
    if (!t) return normal_slots[i][s];
    if (names[i] == "mux") return late_track[s];
    if (branch[i] >= 0 && branch[i] != int'(b)) return 1'b0;
    return normal_slots[i][s];
  endfunction

  function automatic logic [NBITS-1:0] row(int s, bit t, bit [2:0] b);
    logic [NBITS-1:0] r;
    for (int i = 0; i < NBITS; i++) r[NBITS-1-i] = want(i, s, t, b);
    return r;
  endfunction

  // ------------------------------------------------- failures, one a case

  int        failures = 0;
  string     scenario = "reset";
  string     failed[string];               // case -> what went wrong
  bit [32:0] failed_slots[string];         // case -> slots read wrong, bit 32 before slot 0

  function automatic void fail(string what, string detail);
    if (!failed.exists(what) && !failed_slots.exists(what)) failures++;
    if (!failed.exists(what)) failed[what] = detail;
  endfunction

  function automatic void fail_slot(string what, int s);
    bit [32:0] slots = '0;
    if (!failed.exists(what) && !failed_slots.exists(what)) failures++;
    if (failed_slots.exists(what)) slots = failed_slots[what];
    slots[s] = 1'b1;
    failed_slots[what] = slots;
  endfunction

  function automatic void report();
    string line;
    foreach (failed[what]) $display("FAIL %s: %s", what, failed[what]);
    foreach (failed_slots[what]) begin
      line = failed_slots[what][32] ? " before slot 0" : "";
      for (int s = 0; s < 32; s++) if (failed_slots[what][s]) line = {line, $sformatf(" %0d", s)};
      $display("FAIL %s: wrong in slots%s", what, line);
    end
    $display("failures = %0d", failures);
  endfunction

  // ------------------------------------- the reference against the branch timing

  // A check of the table above against the rules of the branch timing,
  // over two cycles unrolled (slots 0-63).
  function automatic int find(string name);
    foreach (names[i]) if (names[i] == name) return i;
    $fatal(1, "no signal %s", name);
    return -1;
  endfunction
  function automatic bit at(string name, int s);
    return normal_slots[find(name)][s % 32];
  endfunction

  function automatic void check_reference();
    string k, p;
    // one net a plate
    foreach (names[i]) begin
      p = names[i];
      if (p.substr(p.len() - 3, p.len() - 1) == "_te") begin
        k = p.substr(0, p.len() - 4);
        for (int s = 0; s < 32; s++) begin
          if (at({k, "_te"}, s) && at({k, "_d"}, s)) fail({"reference ", k}, "top plate on agnd and vg");
          if (at({k, "_tl"}, s) && at({k, "_d"}, s)) fail({"reference ", k}, "bottom plate on the source and agnd");
        end
      end
    end
    foreach (names[i]) begin
      p = names[i];
      if (p.substr(p.len() - 3, p.len() - 1) == "_gv") begin
        k = p.substr(0, p.len() - 4);
        for (int s = 0; s < 32; s++)
          if (int'(at({k, "_gv"}, s)) + int'(at({k, "_gf"}, s)) + int'(at({k, "_gd"}, s)) > 1)
            fail({"reference ", k}, "bottom plate on two nets");
      end
    end
    for (int s = 0; s < 32; s++) begin
      if (at("a_te", s) && at("a_d", s)) fail("reference a", "top plate on agnd and vg2");
      if (at("c_t", s) && at("c_g", s)) fail("reference c", "top plate on vg1 and agnd");
      if (at("dm_v", s) && at("dm_g", s)) fail("reference dm", "on vin and agnd");
    end

    // no switch to vin closes in the slot before an instant
    foreach (names[i]) begin
      p = names[i];
      if (p.substr(p.len() - 3, p.len() - 1) == "_tl" || p.substr(p.len() - 3, p.len() - 1) == "_gv" || p == "dm_v")
        for (int s = 7; s < 32; s += 8)
          if (normal_slots[i][s] && !normal_slots[i][s - 1])
            fail({"reference ", p}, $sformatf("closes to vin in slot %0d", s));
    end

    // Bottom-plate sampling: the top opens at an instant (slot 0 or 8), the
    // bottom one slot later. The branch's delay d (Z^-d) then puts the read
    // of V1 at the end of E, 8 (d + 1) slots after the instant.
    for (int b = 0; b < 8; b++)
      for (int half = 0; half < 2; half++) begin
        string base, top, bottom, deliver;
        int delay = b % 4, sample = -1, start = -1, read;
        base = $sformatf("%s%0d", b < 4 ? "x" : "y", delay);
        if (delay >= 2) base = {base, half == 1 ? "b" : "a"};
        else if (half == 1) continue;
        top     = delay == 0 ? {base, "_f"}  : {base, "_te"};
        bottom  = delay == 0 ? {base, "_gv"} : {base, "_tl"};
        deliver = delay == 0 ? {base, "_gd"} : {base, "_d"};
        for (int s = 1; s < 64 && sample < 0; s++)
          if (at(top, s - 1) && !at(top, s)) sample = s;
        if (sample < 0 || sample % 8 != 0) begin
          fail({"reference ", base}, "top plate opens off an instant");
          continue;
        end
        if (!at(bottom, sample) || at(bottom, sample + 1))
          fail({"reference ", base}, "bottom plate does not open one slot after the top");
        for (int s = sample + 1; s < sample + 40 && start < 0; s++)
          if (at(deliver, s) && !at(deliver, s - 1)) start = s;
        read = (start / 16 + 1) * 16;
        if (start < 0 || read - sample != 8 * (delay + 1))
          fail({"reference ", base}, $sformatf("samples at %0d, read at %0d: not Z^-%0d", sample, read, delay));
      end

    // the output holds one slot after E ends (c_t opens)
    for (int s = 1; s < 33; s++)
      if (at("c_t", s - 1) && !at("c_t", s) && !(at("mux", s) && !at("mux", s + 1)))
        fail("reference mux", $sformatf("does not open one slot after c_t (slot %0d)", s % 32));

    // a pair delivers on alternate periods
    foreach (names[i]) if (names[i] == "x2a_d" || names[i] == "x3a_d" || names[i] == "y2a_d" || names[i] == "y3a_d") begin
      int j = find({names[i].substr(0, 1), "b_d"});
      if ((normal_slots[i] & normal_slots[j]) != 0 || (normal_slots[i][15:0] == 0) == (normal_slots[j][15:0] == 0))
        fail({"reference ", names[i].substr(0, 1)}, "pair does not alternate");
    end
  endfunction

  // ------------------------------------------------------------ the model

  // What the outputs must be: zero from reset until the first rising edge
  // after its release, which starts slot 0, and one slot an edge after that.
  // tm and bsel are taken at each rising edge, and slots 2k and 2k+1 follow
  // the values taken at the start of slot 2k. The slot count runs on through
  // a change, so a change mid-cycle can cut a phase short.
  bit        started;
  int        slot;
  bit        tm_taken;
  bit [2:0]  bsel_taken;
  bit [31:0] covered[string];

  always @(negedge rst_n) started = 1'b0;

  always @(clk) begin
    if (rst_n === 1'b1) begin
      if (clk) begin
        slot = started ? (slot + 1) % 32 : 0;
        started = 1'b1;
        tm_taken = tm;
        bsel_taken = bsel;
      end else if (started) begin
        slot = (slot + 1) % 32;
      end
    end
    #(3 * TCLK / 8);
    check();
  end

  task automatic check();
    logic [NBITS-1:0] expect_ph;
    logic expect_osel;
    expect_ph   = started ? row(slot, tm_taken, bsel_taken) : '0;
    expect_osel = started ? (tm_taken && !bsel_taken[2]) : 1'b0;
    if (started) begin
      if (!covered.exists(scenario)) covered[scenario] = '0;
      covered[scenario][slot] = 1'b1;
    end
    for (int i = 0; i < NBITS; i++)
      if (ph[NBITS-1-i] !== expect_ph[NBITS-1-i]) fail_slot({scenario, " ", names[i]}, started ? slot : 32);
    if (osel !== expect_osel) fail_slot({scenario, " osel"}, started ? slot : 32);
  endtask

  // ------------------------------------------------------------- stimulus

  // Inputs move an eighth of a period after a clock edge, the checks come
  // at three eighths, so that neither meets an edge.
  task automatic after_edges(int n);
    repeat (n) @(clk);
    #(TCLK / 8);
  endtask

  task automatic cycles(string name, int n);
    scenario = name;
    after_edges(64 * n);
  endtask

  task automatic want_covered(string name);
    if (!covered.exists(name) || covered[name] != '1)
      fail({name, " coverage"}, "not every slot of the cycle was checked");
  endtask

  initial begin
    #WATCHDOG;
    $display("watchdog: the testbench did not finish in %0.0f ns", WATCHDOG);
    $fatal(1, "watchdog");
  end

  initial begin
    foreach (names[i]) begin
      normal_slots[i] = table_slots(names[i]);
      branch[i] = branch_of(names[i]);
    end
    check_reference();

    // reset released while the clock is high
    // The falling edge that follows must not start the count.
    scenario = "reset";
    @(posedge clk);
    after_edges(6);
    @(posedge clk);
    #(TCLK / 8);
    rst_n = 1'b1;
    cycles("release, clock high", 2);
    want_covered("release, clock high");

    // reset asserted while running, released while the clock is low
    after_edges(27);
    scenario = "reset while running";
    rst_n = 1'b0;
    after_edges(5);
    @(negedge clk);
    #(TCLK / 8);
    rst_n = 1'b1;
    cycles("release, clock low", 2);
    want_covered("release, clock low");

    // normal operation ignores bsel
    for (int b = 0; b < 8; b++) begin
      bsel = b[2:0];
      cycles($sformatf("normal, bsel %0d", b), 2);
      want_covered($sformatf("normal, bsel %0d", b));
    end

    // test mode, each branch
    tm = 1'b1;
    for (int b = 0; b < 8; b++) begin
      bsel = b[2:0];
      cycles($sformatf("test, bsel %0d", b), 2);
      want_covered($sformatf("test, bsel %0d", b));
    end

    // A change between a falling and a rising edge waits for the rising one.
    scenario = "change after a falling edge";
    @(negedge clk);
    #(TCLK / 8);
    tm = 1'b0;
    bsel = 3'd2;
    after_edges(2);
    tm = 1'b1;
    after_edges(33);
    bsel = 3'd5;
    after_edges(40);

    // changes of tm and bsel at random edges, either kind, with a fixed seed
    scenario = "random changes";
    void'($urandom(20260));
    for (int k = 0; k < 300; k++) begin
      after_edges(1 + $urandom_range(0, 23));
      if ($urandom_range(0, 1) == 1) tm = ~tm;
      else bsel = 3'($urandom_range(0, 7));
    end
    after_edges(64);

    report();
    $finish;
  end

endmodule
