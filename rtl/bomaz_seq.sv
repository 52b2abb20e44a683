// ----------------------------------------------------------------------------------------------
// bomaz_seq.sv        Wake-up sequencer: reset hold, then data-valid
// ----------------------------------------------------------------------------------------------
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

  // reset synchroniser
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      en1 <= 1'b0;
      en2 <= 1'b0;
    end else begin
      en1 <= ~pd;  // 1 here; the reset net, so no tie cell
      en2 <= en1;
    end
  end

  // phase counter, R then D clocks
  // It restarts at 0 on rst's release and freezes once dv is high, so nothing toggles while
  // the modulator converts.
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
