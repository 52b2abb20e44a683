// ----------------------------------------------------------------------------------------------
// bomaz_seq_tb.sv     Self-checking testbench of the wake-up sequencer
// ----------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module bomaz_seq_checker #(
    parameter int unsigned R = 16,
    parameter int unsigned D = 8,
    parameter bit PRODUCT = 1'b0  // check valid_clocks against the specification's 32 too
) (
    input logic clk,
    input logic pd,
    input logic rst,
    input logic rstb,
    input logic dv,
    input realtime t_clk_rise,  // time of the last rising edge of clk (set before the edge)
    input realtime t_pd_rise    // time of the last rising edge of pd (set before the edge)
);
  int unsigned npass = 0;
  int unsigned nfail = 0;
  int unsigned k = 0;  // rising edges of clk since pd's fall
  bit counted = 1'b1;  // valid_clocks already taken for this enable

  function automatic bit exp_rstb(int unsigned kk);
    return kk >= 2 + R;
  endfunction
  function automatic bit exp_dv(int unsigned kk);
    return kk >= 2 + R + D;
  endfunction

  task automatic check(string where);
    bit e_rstb, e_dv;
    e_rstb = pd ? 1'b0 : exp_rstb(k);
    e_dv   = pd ? 1'b0 : exp_dv(k);
    if (rstb === e_rstb && rst === !e_rstb && dv === e_dv) npass++;
    else begin
      nfail++;
      $display("FAIL R=%0d D=%0d t=%0.3f ns %s: k=%0d pd=%b rst rstb dv %b%b%b, expected %b%b%b", R,
               D, $realtime, where, k, pd, rst, rstb, dv, !e_rstb, e_rstb, e_dv);
    end
  endtask

  task automatic check_value(string what, int unsigned got, bit ok);
    if (ok) npass++;
    else begin
      nfail++;
      $display("FAIL R=%0d D=%0d t=%0.3f ns %s = %0d", R, D, $realtime, what, got);
    end
  endtask

  // Rising edge of clk: the outputs still hold their pre-edge values here (the flops update in
  // the NBA region), which is what the modulator samples.
  always @(posedge clk) begin
    check("before rising edge");
    if (!pd) begin
      k++;
      if (dv === 1'b1 && !counted) begin
        counted = 1'b1;
        if (PRODUCT) $display("  t=%0.3f ns: valid_clocks = %0d", $realtime, k);
        check_value("valid_clocks", k, k == R + D + 3 && (!PRODUCT || k <= 32));
      end
    end
    #1 check("1 ns after rising edge");
  end

  always @(negedge clk) check("falling edge");

  always @(posedge pd) begin
    k = 0;
    #1 check("1 ns after pd rose");
  end

  always @(negedge pd) begin
    k = 0;
    counted = 1'b0;
  end

  // Outputs may change only at a rising edge of clk or of pd.
  always @(rst, rstb, dv) begin
    if ($realtime > 0.0) begin
      if ($realtime != t_clk_rise && $realtime != t_pd_rise) begin
        nfail++;
        $display("FAIL R=%0d D=%0d t=%0.3f ns: output change away from an edge", R, D,
                 $realtime);
      end
    end
  end
endmodule

module bomaz_seq_tb;
  localparam realtime T = 195.3125;  // 5.12 MHz
  localparam realtime HALF = T / 2.0;

  logic clk = 1'b0;
  logic pd;  // rises at 1 ns (below): the flops reset on that edge
  bit clk_run = 1'b1;
  bit done = 1'b0;  // stops the clock: the run ends when no event is left, without a banner
  realtime t_clk_rise = -1.0;
  realtime t_pd_rise = 0.0;

  // Clock: a rising edge every T while clk_run is set; the edge's time is recorded first.
  initial begin
    while (!done) begin
      #(HALF);
      if (clk_run) begin
        t_clk_rise = $realtime;
        clk = 1'b1;
      end
      #(HALF);
      clk = 1'b0;
    end
  end

  logic [2:0] rst, rstb, dv;

`ifdef SEQ_GATE
  // The synthesised netlist (build/seq/bomaz_seq.v with the kit's cell models): product counts.
  bomaz_seq dut0 (.clk, .pd, .rst(rst[0]), .rstb(rstb[0]), .dv(dv[0]));
  assign {rst[2:1], rstb[2:1], dv[2:1]} = '0;
`else
  bomaz_seq #(.R(16), .D(8)) dut0 (.clk, .pd, .rst(rst[0]), .rstb(rstb[0]), .dv(dv[0]));
  bomaz_seq #(.R(5), .D(3)) dut1 (.clk, .pd, .rst(rst[1]), .rstb(rstb[1]), .dv(dv[1]));
  bomaz_seq #(.R(3), .D(6)) dut2 (.clk, .pd, .rst(rst[2]), .rstb(rstb[2]), .dv(dv[2]));
`endif

  bomaz_seq_checker #(.R(16), .D(8), .PRODUCT(1'b1)) chk0 (
      .clk, .pd, .rst(rst[0]), .rstb(rstb[0]), .dv(dv[0]), .t_clk_rise, .t_pd_rise);
`ifndef SEQ_GATE
  bomaz_seq_checker #(.R(5), .D(3)) chk1 (
      .clk, .pd, .rst(rst[1]), .rstb(rstb[1]), .dv(dv[1]), .t_clk_rise, .t_pd_rise);
  bomaz_seq_checker #(.R(3), .D(6)) chk2 (
      .clk, .pd, .rst(rst[2]), .rstb(rstb[2]), .dv(dv[2]), .t_clk_rise, .t_pd_rise);
`endif

  // Once dv is high the sequencer's state must not move (no logic toggling while the modulator
  // converts): a white-box check on each instance's counter.
  int unsigned nfrozen_pass = 0, nfrozen_fail = 0;
  task automatic check_frozen(int unsigned i, bit dv_before, int unsigned cnt_before,
                              int unsigned cnt_after);
    if (!dv_before) return;
    if (cnt_after == cnt_before) nfrozen_pass++;
    else begin
      nfrozen_fail++;
      $display("FAIL t=%0.3f ns: instance %0d: counter moved after dv (%0d to %0d)", $realtime, i,
               cnt_before, cnt_after);
    end
  endtask

  logic [2:0] dv_before;
  int unsigned cnt_before[3];
  always @(posedge clk) begin
    dv_before = dv & {3{!pd}};
    cnt_before[0] = 32'(dut0.cnt);
`ifndef SEQ_GATE
    cnt_before[1] = 32'(dut1.cnt);
    cnt_before[2] = 32'(dut2.cnt);
`endif
    #1;
    check_frozen(0, dv_before[0], cnt_before[0], 32'(dut0.cnt));
`ifndef SEQ_GATE
    check_frozen(1, dv_before[1], cnt_before[1], 32'(dut1.cnt));
    check_frozen(2, dv_before[2], cnt_before[2], 32'(dut2.cnt));
`endif
  end

  task automatic pd_rise();
    t_pd_rise = $realtime;
    pd = 1'b1;
  endtask

  // pd falls `phase` after the next rising edge of clk.
  task automatic enable_at(realtime phase);
    @(posedge clk);
    #(phase) pd = 1'b0;
  endtask

  // pd rises `phase` after the next rising edge of clk.
  task automatic disable_at(realtime phase);
    @(posedge clk);
    #(phase) pd_rise();
  endtask

  task automatic clocks(int n);
    repeat (n) @(posedge clk);
  endtask

  realtime phases[6] = '{2.0, T / 4.0, HALF - 2.0, HALF + 2.0, 3.0 * T / 4.0, T - 2.0};
  int unsigned npass, nfail;

  initial begin
    // pd held high with the clock running (its step from X to 1 at 1 ns resets the flops).
    #1 pd_rise();
    clocks(12);

    // Enable at six phases of the period, each followed by a full sequence and a power-down.
    foreach (phases[i]) begin
      enable_at(phases[i]);
      clocks(36);
      disable_at(T / 3.0);
      clocks(4);
    end

    // pd pulses: in the reset phase, in the dv phase (rst released, dv not yet high), after dv.
    enable_at(T / 4.0);
    clocks(10);
    #(T / 3.0) pd_rise();
    #5 pd = 1'b0;
    clocks(20);
    #(T / 3.0) pd_rise();
    #5 pd = 1'b0;
    clocks(30);
    #(T / 3.0) pd_rise();
    #5 pd = 1'b0;
    clocks(36);

    // A pd pulse across a rising edge: that edge must not count.
    @(posedge clk);
    #(T - 10.0) pd_rise();
    #20 pd = 1'b0;
    clocks(36);

    // Clock stopped: pd rises (reset without a clock), falls, then the clock restarts.
    @(negedge clk) clk_run = 1'b0;
    #(3.0 * T) pd_rise();
    #(3.0 * T) pd = 1'b0;
    #(2.0 * T) clk_run = 1'b1;
    clocks(36);

    // Long power-down with the clock running, then re-enable.
    disable_at(T / 4.0);
    clocks(50);
    enable_at(T / 4.0);
    clocks(36);
    disable_at(T / 4.0);
    clocks(3);

    // Stop the clock, let the last checks run, then sum up.
    #(T / 4.0) done = 1'b1;
    #(T);
    npass = chk0.npass + nfrozen_pass;
    nfail = chk0.nfail + nfrozen_fail;
`ifndef SEQ_GATE
    npass += chk1.npass + chk2.npass;
    nfail += chk1.nfail + chk2.nfail;
`endif
    $display("%0d passed, %0d failed", npass, nfail);
    if (nfail > 0) $fatal(1);
  end
endmodule
