// ----------------------------------------------------------------------------------------------
// bomaz_dec_reset_tb.sv  Decimation filter reset test: no unknown output
// ----------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module bomaz_dec_reset_watch (
    input logic        clk,
    input logic        dv,
    input logic [23:0] pcm,
    input logic        strobe
);
  int unsigned npass = 0;
  int unsigned nfail = 0;
  int unsigned strobes = 0;
  bit          armed = 1'b0;  // set once dv has been low

  task automatic count(bit ok, string what);
    if (ok) npass++;
    else begin
      nfail++;
      if (nfail <= 20)
        $display("FAIL %m t=%0.3f ns %s: dv=%b pcm=%h strobe=%b", $realtime, what, dv, pcm,
                 strobe);
    end
  endtask

  // Icarus 13 returns 1 from $isunknown of a concatenation of known bits, so the test is the
  // reduction XOR, which is X when any bit is X or Z.
  function automatic bit known();
    return (^{pcm, strobe}) !== 1'bx;
  endfunction

  task automatic check_known(string where);
    count(known() && (dv !== 1'b0 || (pcm === '0 && strobe === 1'b0)), where);
  endtask

  // Every register starts unknown: some output must be X until dv is first low, or the test
  // could not see one.
  task automatic check_unknown();
    count(!known(), "unknown before dv is low");
  endtask

  task automatic check_strobed(int unsigned least);
    count(strobes >= least, $sformatf("%0d strobes, at least %0d expected", strobes, least));
  endtask

  // Armed one picosecond after dv's first low, once the zero-delay clear has settled.
  initial begin
    wait (dv === 1'b0);
    #0.001 armed = 1'b1;
    check_known("dv first low");
  end

  always @(pcm, strobe) #0.001 if (armed) check_known("output change");

  always @(posedge clk) begin
    if (armed) check_known("rising edge");
    #1 if (armed) begin
      check_known("1 ns after rising edge");
      if (strobe === 1'b1) strobes++;
    end
  end

  always @(negedge clk) if (armed) check_known("falling edge");

  always @(dv) #0.001 if (armed) check_known("dv moved");
endmodule

module bomaz_dec_reset_tb;
  localparam realtime T    = 195.3125;  // 5.12 MHz
  localparam realtime HALF = T / 2.0;
  localparam int      SPAN = 64 * 11;   // clocks from dv's rise past the first strobe

  logic clk = 1'b0;
  logic clk_unknown = 1'b1;  // clk_a is X while set
  logic dv_a = 1'bx;
  logic dv_b = 1'b1;         // high from the start: b's registers take X at every edge
  logic bs_known = 1'b0;     // a pseudo-random bit
  logic bs_driven = 1'b0;    // bs is X while clear
  bit   done = 1'b0;

  // Instance a sees clk and dv unknown until dv's first fall; instance b runs from unknown
  // registers with dv high until its first fall. bs is X whenever dv is low.
  wire               clk_a = clk_unknown ? 1'bx : clk;
  wire               bs = bs_driven ? bs_known : 1'bx;
  wire signed [23:0] pcm_a, pcm_b;
  wire               strobe_a, strobe_b;

  bomaz_dec dut_a (.clk(clk_a), .dv(dv_a), .bs, .pcm(pcm_a), .strobe(strobe_a));
  bomaz_dec dut_b (.clk, .dv(dv_b), .bs, .pcm(pcm_b), .strobe(strobe_b));

  bomaz_dec_reset_watch watch_a (.clk(clk_a), .dv(dv_a), .pcm(pcm_a), .strobe(strobe_a));
  bomaz_dec_reset_watch watch_b (.clk, .dv(dv_b), .pcm(pcm_b), .strobe(strobe_b));

  initial begin
    while (!done) begin
      #(HALF) clk = 1'b1;
      #(HALF) clk = 1'b0;
    end
  end

  // bs: a fixed-seed pseudo-random sequence, moved at each falling edge
  logic [15:0] lfsr = 16'hace1;
  always @(negedge clk) begin
    lfsr     = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    bs_known = lfsr[0];
  end

  task automatic clocks(int n);
    repeat (n) @(posedge clk);
  endtask

  // dv moves 2 ns after the next rising edge, as the sequencer drives it, and so clear of the
  // watches' checks 1 ns after the edge; bs is driven only while dv is high.
  task automatic dv_to(logic value);
    @(posedge clk);
    #2;
    if (value) bs_driven = 1'b1;
    dv_a = value;
    dv_b = value;
    if (!value) bs_driven = 1'b0;
  endtask

  int unsigned npass, nfail;

  initial begin
    // Start: b clocks unknown registers with dv high; a has neither clock nor dv.
    bs_driven = 1'b1;
    #(T / 4.0) watch_a.check_unknown();
    clocks(3);
    watch_b.check_unknown();

    // dv falls with a's clock still unknown, then a's clock starts.
    dv_to(1'b0);
    clocks(4);
    clk_unknown = 1'b0;
    clocks(4);

    // A whole start-up and some words.
    dv_to(1'b1);
    clocks(SPAN);
    watch_a.check_strobed(1);
    watch_b.check_strobed(1);

    // dv falls mid-word and rises again; the clock stops being known while dv is low.
    clocks(29);
    dv_to(1'b0);
    @(negedge clk) clk_unknown = 1'b1;
    clocks(3);
    clk_unknown = 1'b0;
    clocks(2);
    dv_to(1'b1);
    clocks(SPAN);
    watch_a.check_strobed(2);
    watch_b.check_strobed(2);

    // A one-clock drop just after a strobe.
    wait (strobe_a === 1'b1);
    dv_to(1'b0);
    dv_to(1'b1);
    clocks(SPAN);
    watch_a.check_strobed(3);
    watch_b.check_strobed(3);

    done = 1'b1;
    #(T);
    npass = watch_a.npass + watch_b.npass;
    nfail = watch_a.nfail + watch_b.nfail;
    $display("%0d passed, %0d failed", npass, nfail);
    if (nfail > 0) $fatal(1);
    $finish;
  end
endmodule
