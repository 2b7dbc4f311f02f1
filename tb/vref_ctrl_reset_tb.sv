`timescale 1ns / 1ps
// reset test of vref_ctrl: known outputs from reset on, whatever the clock and inputs do; all thirteen bits
module vref_ctrl_reset_tb;

  logic clk, rst_n, ld;
  logic [4:0] trim_in, trim;
  logic [1:0] tm_in, tm;
  logic [5:0] otrim_in, otrim;

  int unknowns = 0;
  int failures = 0;
  int samples = 0;
  int seed = 7;
  bit done = 1'b0;
  bit wild = 1'b0;
  bit ld_free = 1'b1;

  vref_ctrl dut (
    .clk(clk), .rst_n(rst_n), .ld(ld), .trim_in(trim_in), .tm_in(tm_in), .trim(trim), .tm(tm),
    .otrim_in(otrim_in), .otrim(otrim)
  );

  function automatic logic any4();
    case ($random(seed) & 3)
      0: return 1'b0;
      1: return 1'b1;
      2: return 1'bx;
      default: return 1'bz;
    endcase
  endfunction

  task automatic sample(input string phase);
    int n = 0;
    logic [12:0] v = {otrim, tm, trim};
    for (int i = 0; i < 13; i++)
      if (v[i] === 1'bx || v[i] === 1'bz) n++;
    samples++;
    unknowns += n;
    if (n > 0)
      $display("UNKNOWN %0t %s: %b %b %b", $time, phase, otrim, tm, trim);
    else if (v !== 13'b100000_00_10000) begin
      failures++;
      $display("FAIL %0t %s: %b %b %b, not code 16 mode 00 output code 32", $time, phase, otrim, tm, trim);
    end
  endtask

  // inputs unknown or toggling through all four states
  always #7 if (wild) begin
    for (int i = 0; i < 5; i++) trim_in[i] = any4();
    for (int i = 0; i < 2; i++) tm_in[i] = any4();
    for (int i = 0; i < 6; i++) otrim_in[i] = any4();
    if (ld_free) ld = any4();
  end

  initial begin
    $timeformat(-9, 0, " ns", 0);
    // reset low from time 0, clock, strobe and inputs unknown
    rst_n = 1'b0;
    #5 sample("reset, clock unknown");
    #45 sample("reset, clock unknown");
    #45 sample("reset, clock unknown");
    // clock from unknown to running, inputs toggling
    #5 wild = 1'b1;
    clk = 1'b0;
    repeat (10) begin
      #10 clk = 1'b1;
      #1 sample("reset, clock running");
      #9 clk = 1'b0;
      #1 sample("reset, clock running");
    end
    // clock stuck unknown again under reset
    clk = 1'bx;
    #30 sample("reset, clock unknown");
    clk = 1'b0;
    // release between edges with ld low
    #9 ld_free = 1'b0;
    ld = 1'b0;
    #1 rst_n = 1'b1;
    #1 sample("released");
    repeat (10) begin
      #9 clk = 1'b1;
      #1 sample("released, ld low");
      #9 clk = 1'b0;
      #1 sample("released, ld low");
    end
    done = 1'b1;
    $finish;
  end

  initial begin
    #10us;
    $display("FAIL timeout");
    $finish;
  end

  final begin
    if (!done || samples != 45) begin
      failures++;
      $display("FAIL the test ended before its last sample (%0d taken)", samples);
    end
    $display("unknowns = %0d", unknowns);
    $display("failures = %0d", failures);
  end

endmodule
