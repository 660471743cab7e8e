// Self-checking testbench of dotap_ctrl (Icarus Verilog, -g2012).
//
// A behavioural stand-in for the analog loop, updated once per clk_lg cycle:
//   - the line at band code L covers the wanted code X (a real number) with its
//     control window when L <= X <= L + W (W codes of window, W > 8 when adjacent
//     bands overlap); the normalised control voltage v (1 = fast end, 0 = slow end)
//     relaxes toward 1 - (X - L) / W each cycle; cp_rst parks it beyond the fast end;
//     vc_hi = v > 1, vc_lo = v < 0;
//   - the tree's return edge at tap s lies frac(PHI0 + s/8) periods after the input
//     edge; late = 1 when that phase is in (0, ARM), ARM being the re-arming phase
//     of the skew detector. late follows sel after LATE_LAT = 0.9 cycle (a transport
//     delay): the slowest detector that still meets the analog requirement of
//     rtl/README.md ("Timing": late reflects a new tap one clk_lg edge after the
//     select changes). With 0 < LATE_LAT < one cycle, tap j's value reaches the
//     synchroniser only on the edge after the step to j, so a scan that records tap j
//     one cycle early or late records tap j-1 or j+1 and the late_vec check fails.
// The controller is instantiated with its own parameter defaults; the localparams
// below repeat them for the formulas, and the register read-back (TBSET .. TLIMIT)
// and the cp_rst length (2 + RST_CYCLES) check that they agree.
// Checks: start-up, band search, tap search (the late recorded at every tap, and the
// tap chosen), lock time against the cycle formula in rtl/README.md ("Timing"), the
// band decode, single steps of sel and of one cell in tracking, limits and lol, the
// register block.
//
// Run: iverilog -g2012 -o build/rtl/tb_dotap_ctrl.vvp rtl/tb/tb_dotap_ctrl.sv rtl/dotap_ctrl.sv
//      vvp -n build/rtl/tb_dotap_ctrl.vvp         (prints failures = N, exits 1 if N > 0)
`timescale 1ps / 1ps

module tb_dotap_ctrl;

  // The defaults of dotap_ctrl (not overridden below).
  localparam int R = 2, SB = 4, H = 4, ST = 3, DW = 4, LIM = 8;
  localparam time TCLK = 2000;  // clk_lg at 500 MHz
  localparam time LATE_LAT = TCLK * 9 / 10;  // sel to late, below one cycle

  logic clk_lg = 1'b0, rst_n = 1'b0;
  logic lag = 1'b0, late = 1'b0, vc_hi = 1'b0, vc_lo = 1'b0;
  logic [23:0] band;
  logic [2:0] sel;
  logic cp_rst, locked, lol;
  logic reg_we = 1'b0;
  logic [3:0] reg_addr = 4'h0;
  logic [7:0] reg_wdata = 8'h00, reg_rdata;

  dotap_ctrl dut (.*);

  always #(TCLK / 2) clk_lg = ~clk_lg;

  // ---------------------------------------------------------------------------
  // Behavioural loop.
  real X = 3.0;  // wanted band code
  real W = 8.8;  // window width in codes
  real v = 1.3;  // normalised control voltage
  real PHI0 = 0.30;  // tree phase at tap 0, in periods
  real ARM = 0.5;  // skew detector re-arming phase
  bit  late_stuck = 1'b0, late_stuck_val = 1'b0;

  function automatic real frac(input real x);
    return x - $floor(x);
  endfunction

  function automatic logic [5:0] code_now();
    return dut.code;
  endfunction

  always @(negedge clk_lg) begin
    real vt, ph;
    if (cp_rst) v = 1.3;
    else begin
      vt = 1.0 - (X - real'(code_now())) / W;
      v  = v + 0.6 * (vt - v);
      if (v > 1.3) v = 1.3;
      if (v < -0.3) v = -0.3;
    end
    vc_hi <= (v > 1.0);
    vc_lo <= (v < 0.0);
  end

  // Skew detector: late for the tap on sel, LATE_LAT after sel (transport delay).
  function automatic logic late_at(input int s);
    real ph;
    ph = frac(PHI0 + real'(s) / 8.0);
    return (ph > 0.0 && ph < ARM);
  endfunction
  logic late_now;
  always @(sel or PHI0 or late_stuck or late_stuck_val)
    late_now = late_stuck ? late_stuck_val : late_at(int'(sel));
  always @(late_now) late <= #(LATE_LAT) late_now;
  initial if (!(LATE_LAT > 0 && LATE_LAT < TCLK)) $fatal(1, "LATE_LAT must lie in (0, TCLK)");

  // ---------------------------------------------------------------------------
  // Checks.
  int failures = 0;
  int tset[5];
  initial begin
    tset[0] = SB;
    tset[1] = H;
    tset[2] = ST;
    tset[3] = DW;
    tset[4] = LIM;
  end
  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0t ps: %s", $time, what);
  endtask

  function automatic logic [23:0] decode_ref(input int l);
    logic [23:0] b;
    for (int k = 0; k < 8; k++) b[3*k+:3] = 3'((l / 8) + ((k < (l % 8)) ? 1 : 0));
    return b;
  endfunction

  // Cells whose band code differs between two band words.
  function automatic int cells_changed(input logic [23:0] a, input logic [23:0] b);
    int n = 0;
    for (int k = 0; k < 8; k++) if (a[3*k+:3] != b[3*k+:3]) n++;
    return n;
  endfunction

  logic [5:0] code_q = 6'd0;
  always @(posedge clk_lg) code_q <= dut.code;
  logic [23:0] band_prev = 24'd0;
  logic [2:0] sel_prev = 3'd0;
  int band_steps_locked = 0;
  always @(posedge clk_lg) begin
    #1;
    if (rst_n) begin
      if (sel != sel_prev && sel != sel_prev + 3'd1 && sel != sel_prev - 3'd1)
        fail($sformatf("sel jumped %0d -> %0d", sel_prev, sel));
      if (band != band_prev && locked) begin
        band_steps_locked++;
        if (cells_changed(band, band_prev) != 1)
          fail($sformatf("band step in tracking changed %0d cells", cells_changed(band, band_prev)));
      end
      // band is registered: it decodes the code of the previous cycle.
      if (band != decode_ref(int'(code_q)))
        fail($sformatf("band %h does not decode L = %0d", band, code_q));
      if (cp_rst && locked) fail("cp_rst and locked together");
    end
    band_prev = band;
    sel_prev  = sel;
  end

  // Register access (on the falling edge, taken at the next rising edge).
  task automatic reg_write(input logic [3:0] a, input logic [7:0] d);
    @(negedge clk_lg);
    reg_we = 1'b1;
    reg_addr = a;
    reg_wdata = d;
    @(negedge clk_lg);
    reg_we = 1'b0;
  endtask

  task automatic reg_read(input logic [3:0] a, output logic [7:0] d);
    reg_addr = a;
    #1;
    d = reg_rdata;
  endtask

  // Expected tap: the first s with frac(PHI0 + s/8) in (0, 1/8].
  function automatic int tap_expected();
    real ph;
    int  found;
    found = -1;
    for (int s = 7; s >= 0; s--) begin
      ph = frac(PHI0 + real'(s) / 8.0);
      if (ph > 0.0 && ph <= 0.125 + 1e-9) found = s;
    end
    return found;
  endfunction

  // Cycles from the release of rst_n to locked (counted in rising edges).
  int cycles;
  task automatic start_and_lock(output int n, input int max_cycles);
    n = 0;
    @(negedge clk_lg);
    rst_n = 1'b1;
    while (!locked && n < max_cycles) begin
      @(posedge clk_lg);
      n++;
      #1;
    end
  endtask

  task automatic do_reset();
    @(negedge clk_lg);
    rst_n = 1'b0;
    repeat (3) @(negedge clk_lg);
  endtask

  // One start-up case: wanted code x, window w, tree phase phi; expected code and
  // number of band steps (up steps of 8 and down steps of 1).
  task automatic run_case(input string name, input real x, input real w, input real phi,
                          input int l_exp, input int n_up, input int n_dn);
    int k_exp, d, expect_cycles;
    logic [7:0] lv, lv_exp;
    do_reset();
    X = x;
    W = w;
    PHI0 = phi;
    start_and_lock(cycles, 400);
    k_exp = tap_expected();
    d = (k_exp - 7 + 8) % 8;
    if (d > 4) d = 8 - d;
    // Pipelined tap scan: 7 + ST cycles (sel = j on entry + j, tap j recorded ST later).
    expect_cycles = 2 + R + SB + H + (n_up + n_dn) * (SB + 1) + 7 + ST + 1 + d + 1;
    for (int s = 0; s < 8; s++) lv_exp[s] = late_at(s);
    repeat (2) @(posedge clk_lg);
    #1;
    reg_read(4'hC, lv);
    $display("%-22s L = %2d sel = %0d (tap %0d) lock after %0d cycles (formula %0d) late_vec = %b (model %b)",
             name, dut.code, sel, k_exp, cycles, expect_cycles, lv, lv_exp);
    if (!locked) fail({name, ": no lock"});
    if (lv != lv_exp) fail($sformatf("%s: late_vec = %b, the detector gives %b", name, lv, lv_exp));
    if (int'(dut.code) != l_exp) fail($sformatf("%s: L = %0d, expected %0d", name, dut.code, l_exp));
    if (int'(sel) != k_exp) fail($sformatf("%s: sel = %0d, expected %0d", name, sel, k_exp));
    // With down steps the behavioural vctrl may still be over the window's edge for a
    // cycle or two of the hold, which restarts it: the formula is then a lower bound.
    if (n_dn == 0 ? cycles != expect_cycles : (cycles < expect_cycles || cycles > expect_cycles + H))
      fail($sformatf("%s: lock after %0d cycles, formula %0d", name, cycles, expect_cycles));
    if (band != decode_ref(l_exp)) fail($sformatf("%s: band %h", name, band));
    if (lol) fail({name, ": lol set"});
  endtask

  // cp_rst timing after reset: high for 2 + R cycles after the release.
  task automatic check_cp_rst();
    int n;
    do_reset();
    X = 3.0;
    W = 8.8;
    if (!cp_rst) fail("cp_rst low in reset");
    if (band != 24'd0 || sel != 3'd0) fail("band or sel not 0 in reset");
    @(negedge clk_lg);
    rst_n = 1'b1;
    n = 0;
    while (cp_rst && n < 50) begin
      @(posedge clk_lg);
      n++;
      #1;
    end
    $display("cp_rst falls %0d cycles after the release (expected %0d)", n, 2 + R);
    if (n != 2 + R) fail("cp_rst length");
  endtask

  initial begin
    int k;
    logic [7:0] st;
    $display("dotap_ctrl testbench");
    repeat (3) @(negedge clk_lg);

    check_cp_rst();

    // Start-up over the band range (window of 8.8 codes: no down steps needed).
    run_case("X=3 (no band step)", 3.0, 8.8, 0.30, 0, 0, 0);
    run_case("X=20.5 (2 steps)", 20.5, 8.8, 0.05, 16, 2, 0);
    run_case("X=60 (7 steps)", 60.0, 8.8, 0.61, 56, 7, 0);
    run_case("X=60, tap 7 (d=0)", 60.0, 8.8, 0.185, 56, 7, 0);
    run_case("X=60, tap 3 (d=4)", 60.0, 8.8, 0.685, 56, 7, 0);
    // A window narrower than 8 codes: the search goes 0 -> 8 -> 7.
    run_case("X=7.5, W=7 (8, -1)", 7.5, 7.0, 0.30, 7, 1, 1);
    // Every tap position.
    for (int s = 0; s < 8; s++) begin
      run_case($sformatf("tap scan phi0=%0.3f", frac(0.06 - s / 8.0)), 12.0, 8.8,
               frac(0.06 - s / 8.0), 8, 1, 0);
    end

    // Half-tap rule register bit: k - 1.
    do_reset();
    X = 3.0;
    PHI0 = 0.30;
    @(negedge clk_lg);
    rst_n = 1'b1;
    repeat (2) @(negedge clk_lg);  // the register block leaves reset 2 cycles later
    reg_write(4'h0, 8'h04);
    repeat (60) @(posedge clk_lg);
    #1;
    k = tap_expected();
    reg_read(4'hB, st);
    $display("tap_rule = 1: sel = %0d (k = %0d), TAP reg = %h", sel, k, st);
    if (!locked || int'(sel) != (k + 7) % 8) fail("tap_rule = 1 did not give k - 1");
    if (st != {1'b0, 3'((k + 7) % 8), 1'b0, 3'(k)}) fail("TAP register");
    reg_write(4'h0, 8'h00);

    // No 0 -> 1 transition: sel = 0 and tap_none.
    do_reset();
    late_stuck = 1'b1;
    late_stuck_val = 1'b0;
    start_and_lock(cycles, 400);
    reg_read(4'h8, st);
    $display("late stuck at 0: sel = %0d, STATUS = %b", sel, st);
    if (sel != 3'd0 || !st[2]) fail("no-transition case");
    late_stuck = 1'b0;

    // Drift tracking: X ramps up from 3 to 14.5 after lock; L follows one cell a step.
    do_reset();
    X = 3.0;
    W = 8.8;
    PHI0 = 0.30;
    start_and_lock(cycles, 400);
    band_steps_locked = 0;
    k = sel;
    for (int i = 0; i < 400; i++) begin
      @(negedge clk_lg);
      if (X < 14.5) X = X + 0.05;
    end
    $display("drift 3 -> 14.5: L = %0d after %0d single-cell steps, sel = %0d, lol = %0d",
             dut.code, band_steps_locked, sel, lol);
    if (!(dut.code >= 6 && dut.code <= 14)) fail("drift: L out of the window");
    if (band_steps_locked < 5) fail("drift: too few steps");
    if (int'(sel) != k) fail("drift moved sel");
    // Drift down again.
    for (int i = 0; i < 400; i++) begin
      @(negedge clk_lg);
      if (X > 2.0) X = X - 0.05;
    end
    $display("drift 14.5 -> 2: L = %0d", dut.code);
    if (!(dut.code <= 2)) fail("drift down: L");
    if (lol) fail("drift: lol");

    // Drift beyond the slow limit: lol (sticky), then cleared by CTRL[6].
    for (int i = 0; i < 1200; i++) begin
      @(negedge clk_lg);
      if (X < 70.0) X = X + 0.2;
    end
    $display("drift to X = 70: L = %0d, lol = %0d", dut.code, lol);
    if (dut.code != 56 || !lol) fail("limit: L should be 56 and lol set");
    X = 60.0;
    repeat (20) @(negedge clk_lg);
    if (!lol) fail("lol is not sticky");
    reg_write(4'h0, 8'h40);
    #1;
    if (lol) fail("lol not cleared by CTRL[6]");

    // Band search at the slow limit: band_lim and lol.
    run_case_limit();

    // Forced tap: sel walks to it by +-1.
    do_reset();
    X = 3.0;
    PHI0 = 0.30;
    start_and_lock(cycles, 400);
    reg_write(4'h2, 8'd5);
    reg_write(4'h0, 8'h02);
    repeat (8) @(posedge clk_lg);
    #1;
    $display("forced tap 5: sel = %0d", sel);
    if (sel != 3'd5) fail("forced tap");
    // Forced band: L walks one cell a cycle.
    reg_write(4'h1, 8'd13);
    reg_write(4'h0, 8'h03);
    repeat (20) @(posedge clk_lg);
    #1;
    $display("forced band 13: L = %0d", dut.code);
    if (dut.code != 6'd13 || band != decode_ref(13)) fail("forced band");
    // Restart: cp_rst, L = 0, sel back to 0, then a new lock (still forced: 13 and 5).
    reg_write(4'h0, 8'h83);
    #1;
    if (!cp_rst || locked) fail("restart");
    cycles = 0;
    while (!locked && cycles < 400) begin
      @(posedge clk_lg);
      cycles++;
      #1;
    end
    $display("restart with forced band/tap: L = %0d sel = %0d after %0d cycles", dut.code, sel,
             cycles);
    if (dut.code != 6'd13 || sel != 3'd5) fail("restart with forced settings");
    reg_write(4'h0, 8'h00);
    repeat (8) @(posedge clk_lg);
    #1;
    if (sel != 3'(tap_expected())) fail("release of forced tap");

    // Register read-back.
    for (int i = 0; i < 5; i++) begin
      reg_read(4'(3 + i), st);
      if (st != 8'(tset[i])) fail($sformatf("timing read-back at %0d", 3 + i));
    end
    reg_read(4'hA, st);
    if (st != {2'b00, dut.code}) fail("BAND register");

    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "dotap_ctrl testbench failed");
    $finish;
  end

  task automatic run_case_limit();
    logic [7:0] st;
    do_reset();
    X = 70.0;
    W = 8.8;
    PHI0 = 0.30;
    start_and_lock(cycles, 400);
    reg_read(4'h8, st);
    $display("X=70 at start: L = %0d, locked = %0d, lol = %0d, STATUS = %b after %0d cycles",
             dut.code, locked, lol, st, cycles);
    if (dut.code != 56 || !lol || !st[4]) fail("band search at the limit");
  endtask

endmodule
