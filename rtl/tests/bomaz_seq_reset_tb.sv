// ----------------------------------------------------------------------------------------------
// bomaz_seq_reset_tb.sv  Sequencer reset test: no unknown output
// ----------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module bomaz_seq_reset_watch (
    input logic clk,
    input logic pd,
    input logic rst,
    input logic rstb,
    input logic dv
);
  int unsigned npass = 0;
  int unsigned nfail = 0;
  bit armed = 1'b0;  // set once pd has been asserted

  task automatic count(bit ok, string what);
    if (ok) npass++;
    else begin
      nfail++;
      $display("FAIL %m t=%0.3f ns %s: pd=%b rst rstb dv %b%b%b", $realtime, what, pd, rst, rstb,
               dv);
    end
  endtask

  // Icarus 13 returns 1 from $isunknown of a concatenation of known bits, so the test is the
  // reduction XOR, which is X when any bit is X or Z.
  function automatic bit known();
    return (^{rst, rstb, dv}) !== 1'bx;
  endfunction

  task automatic check_known(string where);
    count(known() && rst === !rstb, where);
  endtask

  // rst and rstb move in separate delta cycles, so a change is checked for unknowns only.
  task automatic check_defined(string where);
    count(known(), where);
  endtask

  // Every flop starts unknown: the outputs must be X until pd is first asserted.
  task automatic check_unknown();
    count(rst === 1'bx && rstb === 1'bx && dv === 1'bx, "unknown before pd");
  endtask

  task automatic check_valid();
    count(dv === 1'b1 && rstb === 1'b1, "dv at the end of a sequence");
  endtask

  // Armed one picosecond after pd's first assertion, once the zero-delay reset has settled.
  initial begin
    wait (pd === 1'b1);
    #0.001 armed = 1'b1;
    check_known("pd first asserted");
  end

  always @(rst, rstb, dv) if (armed) check_defined("output change");

  always @(posedge clk) begin
    if (armed) check_known("rising edge");
    #1 if (armed) check_known("1 ns after rising edge");
  end

  always @(negedge clk) if (armed) check_known("falling edge");

  always @(pd) #1 if (armed) check_known("1 ns after pd moved");
endmodule

module bomaz_seq_reset_tb;
  localparam realtime T = 195.3125;  // 5.12 MHz
  localparam realtime HALF = T / 2.0;

  logic clk = 1'b0;
  logic clk_unknown = 1'b1;  // clk_a is X while set
  logic pd;  // X until its first assertion
  bit done = 1'b0;

  // Instance a sees pd and its clock start unknown; instance b sees pd low with the clock
  // running, so its flops clock in unknowns before the first reset.
  wire clk_a = clk_unknown ? 1'bx : clk;
  wire pd_b = (pd === 1'bx) ? 1'b0 : pd;
  wire rst_a, rstb_a, dv_a;
  wire rst_b, rstb_b, dv_b;

  bomaz_seq dut_a (.clk(clk_a), .pd(pd), .rst(rst_a), .rstb(rstb_a), .dv(dv_a));
  bomaz_seq dut_b (.clk(clk), .pd(pd_b), .rst(rst_b), .rstb(rstb_b), .dv(dv_b));

  bomaz_seq_reset_watch watch_a (.clk(clk_a), .pd(pd), .rst(rst_a), .rstb(rstb_a), .dv(dv_a));
  bomaz_seq_reset_watch watch_b (.clk(clk), .pd(pd_b), .rst(rst_b), .rstb(rstb_b), .dv(dv_b));

  initial begin
    while (!done) begin
      #(HALF) clk = 1'b1;
      #(HALF) clk = 1'b0;
    end
  end

  task automatic clocks(int n);
    repeat (n) @(posedge clk);
  endtask

  // pd moves `phase` after the next rising edge of clk.
  task automatic pd_at(logic value, realtime phase);
    @(posedge clk);
    #(phase) pd = value;
  endtask

  task automatic check_unknown();
    watch_a.check_unknown();
    watch_b.check_unknown();
  endtask

  task automatic check_valid();
    watch_a.check_valid();
    watch_b.check_valid();
  endtask

  int unsigned npass, nfail;

  initial begin
    // Start: one rising edge for instance b, then pd asserted while clk_a is still X.
    #(T - 1.0) check_unknown();
    #1 pd = 1'b1;
    #(2.0 * T) clk_unknown = 1'b0;
    clocks(4);

    // Release, full sequence, power-down.
    pd_at(1'b0, T / 4.0);
    clocks(36);
    check_valid();
    pd_at(1'b1, T / 3.0);
    clocks(4);

    // Release 2 ns ahead of a rising edge, then pd pulses in each phase.
    pd_at(1'b0, T - 2.0);
    clocks(8);
    #(T / 3.0) pd = 1'b1;
    #5 pd = 1'b0;
    clocks(20);
    #(T / 3.0) pd = 1'b1;
    #5 pd = 1'b0;
    clocks(36);
    check_valid();

    // A pd pulse across a rising edge.
    @(posedge clk);
    #(T - 10.0) pd = 1'b1;
    #20 pd = 1'b0;
    clocks(36);
    check_valid();

    // clk_a unknown during a power-down, then a last sequence.
    pd_at(1'b1, T / 4.0);
    @(negedge clk) clk_unknown = 1'b1;
    #(3.0 * T) clk_unknown = 1'b0;
    clocks(2);
    pd_at(1'b0, T / 4.0);
    clocks(36);
    check_valid();

    // Stop the clock, let the last checks run, then sum up.
    #(T / 4.0) done = 1'b1;
    #(T);
    npass = watch_a.npass + watch_b.npass;
    nfail = watch_a.nfail + watch_b.nfail;
    $display("%0d passed, %0d failed", npass, nfail);
    if (nfail > 0) $fatal(1);
  end
endmodule
