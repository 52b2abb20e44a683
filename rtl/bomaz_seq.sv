// bomaz_seq: wake-up sequencer of the Bomaz modulator.
//
// pd high resets every flop asynchronously: rst = 1, rstb = 0, dv = 0 at once, no clock needed.
// pd low (enable): two flops synchronise pd's fall (en1, en2: the usual reset synchroniser,
// cleared by pd, D high), then rst is held R more clocks, released, and dv rises D clocks
// after rst's release. en1's D is written ~pd: that is 1 whenever en1 can load, and it is the
// flops' active-low reset net, so the netlist needs no tie cell for the constant.
//
// Clock count, with edge k = the k-th rising edge of clk after pd's fall:
//   edge 1          en1 goes high
//   edge 2          en2 goes high (synchronised enable)
//   edge 2 + R      rstb goes high, rst low            (R = 16: edge 18)
//   edge 2 + R + D  dv goes high                       (D = 8:  edge 26)
//   valid_clocks = R + D + 3 (= 27): the first edge at which dv is already high when sampled.
// If pd falls inside the first flop's recovery window before an edge (or leaves it metastable),
// that edge does not count and everything moves one edge later: valid_clocks = R + D + 4 (= 28).
// Both are within the specification's 32 clocks.
//
// State: en1, en2, a W-bit counter shared by the two phases, the phase flag rstb_q (rst's
// release) and dv_q: 8 flops for R = 16, D = 8. The counter counts R clocks in the reset phase,
// restarts at 0 when rst is released (for R = 2^W that is its own wrap, no extra logic), counts
// D clocks and freezes once dv is high, so no logic toggles while the modulator converts.
// Every output comes straight from a flop: rstb and dv are flop outputs, rst is rstb_q through
// one inverter (no decode, so no glitch). The netlist (flow/seq) puts a buffer on each output.
// RTL and netlist checked by rtl/tests/bomaz_seq_tb.sv.

module bomaz_seq #(
    parameter int unsigned R = 16,  // reset-hold clocks after the synchroniser
    parameter int unsigned D = 8    // clocks from rst's release to dv
) (
    input  logic clk,
    input  logic pd,    // power-down, active high, asynchronous
    output logic rst,   // integrator reset, active high
    output logic rstb,  // rst's complement
    output logic dv     // data valid
);
  localparam int unsigned N = (R > D) ? R : D;
  localparam int unsigned W = (N > 2) ? $clog2(N) : 1;
  localparam logic [W-1:0] RLAST = W'(R - 1);
  localparam logic [W-1:0] DLAST = W'(D - 1);

  logic en1, en2;  // pd's fall, synchronised
  logic [W-1:0] cnt;  // clocks counted in the current phase
  logic rstb_q;  // 0: reset phase, 1: rst released
  logic dv_q;

  // Reset synchroniser.
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      en1 <= 1'b0;
      en2 <= 1'b0;
    end else begin
      en1 <= ~pd;  // = 1 here (see the header)
      en2 <= en1;
    end
  end

  // Phase counter: R clocks with rst held, then D clocks to dv.
  logic last;
  assign last = (cnt == (rstb_q ? DLAST : RLAST));

  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      cnt    <= '0;
      rstb_q <= 1'b0;
      dv_q   <= 1'b0;
    end else if (en2 && !dv_q) begin
      cnt <= (last && !rstb_q) ? '0 : cnt + 1'b1;
      if (last) begin
        if (rstb_q) dv_q <= 1'b1;
        else rstb_q <= 1'b1;
      end
    end
  end

  assign rstb = rstb_q;
  assign rst  = ~rstb_q;
  assign dv   = dv_q;

endmodule
