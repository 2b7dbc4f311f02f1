`timescale 1ns / 1ps
// self-checking bench of vref_ctrl with the behavioural reference behind it
module vref_ctrl_tb;

  localparam real TARGET = 0.750;
  localparam real R3 = 315e3;      // vref's output resistance, as the search assumes
  localparam real TESTER = 100e6;  // tester's load on tpin
  localparam real MID_TOL = 0.005;   // vref at mid code
  localparam real TRIM_TOL = 0.002;  // vref after trim
  localparam real SAME = 1e-12;
  localparam int CASES = 5;        // nominal, R1 +-1%, R2 +-1%

  logic clk = 1'b0;
  logic rst_n, ld;
  logic [4:0] trim_in, trim;
  logic [1:0] tm_in, tm;
  logic [5:0] otrim_in, otrim;  // the output trim: the behavioural reference has none, so its bits are checked as bits

  localparam logic [5:0] OTRIM_MID = 6'd32;

  int failures = 0;
  int checks = 0;
  bit done = 1'b0;
  bit armed = 1'b0;

  always #10 clk = ~clk;  // 50 MHz

  vref_ctrl dut (
    .clk(clk), .rst_n(rst_n), .ld(ld), .trim_in(trim_in), .tm_in(tm_in), .trim(trim), .tm(tm),
    .otrim_in(otrim_in), .otrim(otrim)
  );

  // each case twice: behind the register, and on the bench's own pins for brute force
  logic [4:0] bf_trim;
  logic [1:0] bf_tm;

  for (genvar k = 0; k < CASES; k++) begin : cs
    real vref, tpin, bf_vref, bf_tpin;
    vref_model #(
      .r1_scale(k == 1 ? 1.01 : k == 2 ? 0.99 : 1.0),
      .r2_scale(k == 3 ? 1.01 : k == 4 ? 0.99 : 1.0)
    ) m (.trim(trim), .tm(tm), .vref(vref), .tpin(tpin));
    vref_model #(
      .r1_scale(k == 1 ? 1.01 : k == 2 ? 0.99 : 1.0),
      .r2_scale(k == 3 ? 1.01 : k == 4 ? 0.99 : 1.0)
    ) bf (.trim(bf_trim), .tm(bf_tm), .vref(bf_vref), .tpin(bf_tpin));
  end

  function automatic string case_name(int k);
    case (k)
      0: return "nominal";
      1: return "R1 +1%";
      2: return "R1 -1%";
      3: return "R2 +1%";
      default: return "R2 -1%";
    endcase
  endfunction

  function automatic real vref_of(int k, bit brute);
    case (k)
      0: return brute ? cs[0].bf_vref : cs[0].vref;
      1: return brute ? cs[1].bf_vref : cs[1].vref;
      2: return brute ? cs[2].bf_vref : cs[2].vref;
      3: return brute ? cs[3].bf_vref : cs[3].vref;
      default: return brute ? cs[4].bf_vref : cs[4].vref;
    endcase
  endfunction

  function automatic real tpin_of(int k, bit brute);
    case (k)
      0: return brute ? cs[0].bf_tpin : cs[0].tpin;
      1: return brute ? cs[1].bf_tpin : cs[1].tpin;
      2: return brute ? cs[2].bf_tpin : cs[2].tpin;
      3: return brute ? cs[3].bf_tpin : cs[3].tpin;
      default: return brute ? cs[4].bf_tpin : cs[4].tpin;
    endcase
  endfunction

  function automatic bit same(real a, real b);
    return (a - b <= SAME) && (b - a <= SAME);  // false for nan
  endfunction

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %0t: %s", $time, what);
    end
  endtask

  // every model output for every case, mode and code
  real tab_vref [CASES][4][32];
  real tab_tpin [CASES][4][32];

  task automatic brute_force();
    for (int m = 0; m < 4; m++)
      for (int c = 0; c < 32; c++) begin
        bf_trim = c[4:0];
        bf_tm = m[1:0];
        #1;
        for (int k = 0; k < CASES; k++) begin
          tab_vref[k][m][c] = vref_of(k, 1'b1);
          tab_tpin[k][m][c] = tpin_of(k, 1'b1);
        end
      end
  endtask

  // the code whose test-pin reading in mode 11 lies nearest the production aim, by brute force;
  // the aim is offset from VREF's own nearest code by the switch and the tester's divider, about 0.1 mV
  function automatic int nearest(int k);
    real aim = TARGET * (1 - R3 / TESTER);
    int best = 0;
    for (int c = 1; c < 32; c++) begin
      real d = tab_tpin[k][3][c] - aim;
      real e = tab_tpin[k][3][best] - aim;
      if ((d < 0 ? -d : d) < (e < 0 ? -e : e)) best = c;
    end
    return best;
  endfunction

  task automatic check_model();
    for (int k = 0; k < CASES; k++) begin
      for (int c = 0; c < 32; c++) begin
        check(tab_vref[k][0][c] == tab_vref[k][0][c] && tab_vref[k][0][c] > 0.0,
              $sformatf("%s: model vref at code %0d is not a positive voltage", case_name(k), c));
        check(tab_tpin[k][0][c] == 0.0, $sformatf("%s: tpin in mode 00 is not open", case_name(k)));
      end
      for (int m = 0; m < 4; m += 3)
        for (int c = 0; c < 31; c++)
          check(tab_vref[k][m][c + 1] > tab_vref[k][m][c],
                $sformatf("%s: model vref in mode %0d falls from code %0d to %0d", case_name(k), m, c, c + 1));
    end
  endtask

  // outputs move only on a clock edge with ld high, all in that one step
  realtime t_edge = -1.0;
  logic ld_edge;

  always @(posedge clk) begin
    t_edge = $realtime;
    ld_edge = ld;
  end

  always @(trim or tm or otrim)
    if (armed)
      check($realtime == t_edge && ld_edge === 1'b1,
            $sformatf("outputs moved to %b %b %b off a load edge", otrim, tm, trim));

  task automatic check_follow(input int c, input int m, input string what);
    for (int k = 0; k < CASES; k++) begin
      check(same(vref_of(k, 1'b0), tab_vref[k][m][c]),
            $sformatf("%s: %s vref %g, not the model's %g at code %0d mode %0d",
                      what, case_name(k), vref_of(k, 1'b0), tab_vref[k][m][c], c, m));
      check(same(tpin_of(k, 1'b0), tab_tpin[k][m][c]),
            $sformatf("%s: %s tpin %g, not the model's %g at code %0d mode %0d",
                      what, case_name(k), tpin_of(k, 1'b0), tab_tpin[k][m][c], c, m));
    end
  endtask

  task automatic load(input logic [4:0] c, input logic [1:0] m, input logic [5:0] o = OTRIM_MID);
    @(negedge clk);
    trim_in = c;
    tm_in = m;
    otrim_in = o;
    ld = 1'b1;
    @(posedge clk);
    #1;
    check(trim === c && tm === m && otrim === o,
          $sformatf("loaded %b %b %b, holds %b %b %b", o, m, c, otrim, tm, trim));
    @(negedge clk);
    ld = 1'b0;
  endtask

  task automatic hold(input logic [4:0] c, input logic [1:0] m, input logic [5:0] o);
    logic [12:0] was;
    real v [CASES];
    real t [CASES];
    @(negedge clk);
    was = {otrim, tm, trim};
    for (int k = 0; k < CASES; k++) begin
      v[k] = vref_of(k, 1'b0);
      t[k] = tpin_of(k, 1'b0);
    end
    trim_in = c;
    tm_in = m;
    otrim_in = o;
    ld = 1'b0;
    repeat (2) @(posedge clk);
    #1;
    check({otrim, tm, trim} === was, $sformatf("moved from %b to %b %b %b with ld low", was, otrim, tm, trim));
    for (int k = 0; k < CASES; k++)
      check(same(vref_of(k, 1'b0), v[k]) && same(tpin_of(k, 1'b0), t[k]),
            $sformatf("%s: model moved with ld low", case_name(k)));
  endtask

  // every code in every mode, and every output code twice; the output code is 37 times the step's
  // number, modulo 64, so that no output bit copies a trim or mode bit
  task automatic sweep();
    for (int m = 0; m < 4; m++)
      for (int c = 0; c < 32; c++) begin
        logic [5:0] o;
        o = 6'((37 * (32 * m + c)) % 64);
        // from the complement, so that all thirteen bits move on the load
        load(~c[4:0], ~m[1:0], ~o);
        hold(c[4:0], m[1:0], o);
        load(c[4:0], m[1:0], o);
        check_follow(c, m, "load");
        hold(~c[4:0], ~m[1:0], ~o);
      end
  endtask

  // production trim search, as vref/trimsearch.py
  real rd_val [32];
  bit rd_have [32];
  bit rd_bad;

  task automatic read_tpin(input int k, input int code, input real aim);
    real v;
    if (rd_have[code]) return;
    @(negedge clk);
    trim_in = code[4:0];
    tm_in = 2'b11;
    otrim_in = OTRIM_MID;
    ld = 1'b1;
    @(posedge clk);
    #1;
    check(trim === code[4:0] && tm === 2'b11 && otrim === OTRIM_MID,
          $sformatf("search loaded code %0d, holds %b %b %b", code, otrim, tm, trim));
    v = tpin_of(k, 1'b0);
    @(negedge clk);
    ld = 1'b0;
    if (!(v == v) || v < 0.8 * aim || v > 1.2 * aim) begin
      check(1'b0, $sformatf("%s: code %0d read %g V, outside the sane range", case_name(k), code, v));
      rd_bad = 1'b1;
      return;
    end
    rd_val[code] = v;
    rd_have[code] = 1'b1;
    begin
      int last = -1;
      for (int c = 0; c < 32; c++)
        if (rd_have[c]) begin
          if (last >= 0 && !(rd_val[c] > rd_val[last])) begin
            check(1'b0, $sformatf("%s: readings do not rise with the code (%0d, %0d)", case_name(k), last, c));
            rd_bad = 1'b1;
          end
          last = c;
        end
    end
  endtask

  task automatic trim_search(input int k, output int found);
    real aim;
    int code;
    aim = TARGET * (1 - R3 / TESTER);
    for (int c = 0; c < 32; c++) rd_have[c] = 1'b0;
    rd_bad = 1'b0;
    code = 0;
    for (int b = 4; b >= 0; b--) begin
      int trial = code | (1 << b);
      read_tpin(k, trial, aim);
      if (rd_bad) begin
        found = -1;
        return;
      end
      if (rd_val[trial] < aim) code = trial;
    end
    // the final code reads below the aim, so only its upper neighbour can be nearer
    read_tpin(k, code, aim);
    if (code + 1 < 32) read_tpin(k, code + 1, aim);
    if (rd_bad) begin
      found = -1;
      return;
    end
    if (code + 1 < 32) begin
      real lo = rd_val[code] - aim;
      real hi = rd_val[code + 1] - aim;
      if ((hi < 0 ? -hi : hi) < (lo < 0 ? -lo : lo)) code = code + 1;
    end
    found = code;
  endtask

  int found [CASES];

  task automatic searches();
    for (int k = 0; k < CASES; k++) begin
      int best, f;
      logic [4:0] fc;
      real err;
      trim_search(k, f);
      found[k] = f;
      fc = f;
      best = nearest(k);
      $display("%s: search code %0d, nearest code %0d", case_name(k), found[k], best);
      check(found[k] == best, $sformatf("%s: search found code %0d, the reading nearest the aim is at code %0d",
                                        case_name(k), found[k], best));
      if (found[k] >= 0) begin
        load(fc, 2'b00);
        check_follow(f, 0, "trimmed");
        err = vref_of(k, 1'b0) / TARGET - 1;
        check(err <= TRIM_TOL && -err <= TRIM_TOL,
              $sformatf("%s: vref %g after trim, beyond 0.2%%", case_name(k), vref_of(k, 1'b0)));
      end
    end
    // a lower vref needs a higher code
    check(found[1] > found[0], "R1 +1% did not move the code up");
    check(found[2] < found[0] && found[2] >= 0, "R1 -1% did not move the code down");
    check(found[3] > found[0], "R2 +1% did not move the code up");
    check(found[4] < found[0] && found[4] >= 0, "R2 -1% did not move the code down");
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);
    rst_n = 1'b0;
    ld = 1'b0;
    trim_in = '0;
    tm_in = '0;
    otrim_in = '0;
    brute_force();
    check_model();
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    check(trim === 5'd16 && tm === 2'b00 && otrim === OTRIM_MID,
          $sformatf("after reset %b %b %b, not code 16 mode 00 output code 32", otrim, tm, trim));
    check_follow(16, 0, "after reset");
    check(vref_of(0, 1'b0) / TARGET - 1 <= MID_TOL && 1 - vref_of(0, 1'b0) / TARGET <= MID_TOL,
          $sformatf("model vref %g at mid code, beyond 0.5%% of %.3f V", vref_of(0, 1'b0), TARGET));
    armed = 1'b1;
    sweep();
    searches();
    done = 1'b1;
    $finish;
  end

  initial begin
    #1ms;
    $display("FAIL timeout");
    $finish;
  end

  final begin
    if (!done) begin
      failures++;
      $display("FAIL the bench ended before its last check");
    end
    $display("checks: %0d", checks);
    $display("failures = %0d", failures);
  end

endmodule
