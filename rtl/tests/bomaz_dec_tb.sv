// ----------------------------------------------------------------------------------------------
// bomaz_dec_tb.sv     Self-checking testbench of the decimation filter
// ----------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module bomaz_dec_tb;
  localparam realtime T    = 195.3125;  // 5.12 MHz
  localparam realtime HALF = T / 2.0;

  logic               clk = 1'b0;
  logic               dv = 1'b0;
  logic               bs = 1'b0;
  logic signed [23:0] pcm;
  logic               strobe;

  bomaz_dec dut (.clk, .dv, .bs, .pcm, .strobe);

  int unsigned npass = 0;
  int unsigned nfail = 0;

  task automatic count(bit ok, string what);
    if (ok) npass++;
    else begin
      nfail++;
      if (nfail <= 20) $display("FAIL t=%0.3f ns %s", $realtime, what);
    end
  endtask

  // ---- files -----------------------------------------------------------------------------------
  // stimulus: "dv bs" a line, one line a clock; expected: one strobed word a line, in order;
  // words: every strobed word as the filter gave it
  int    stimulus_fd, expected_fd, words_fd;
  string stimulus_path, expected_path, words_path;

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_path) ||
        !$value$plusargs("expected=%s", expected_path) ||
        !$value$plusargs("words=%s", words_path)) begin
      $display("usage: +stimulus=FILE +expected=FILE +words=FILE");
      $fatal(1);
    end
    stimulus_fd = $fopen(stimulus_path, "r");
    expected_fd = $fopen(expected_path, "r");
    words_fd    = $fopen(words_path, "w");
    if (stimulus_fd == 0 || expected_fd == 0 || words_fd == 0) begin
      $display("cannot open %s, %s or %s", stimulus_path, expected_path, words_path);
      $fatal(1);
    end
  end

  // ---- checks at each rising edge --------------------------------------------------------------
  int unsigned strobes = 0;
  int unsigned expected_words = 0;
  logic        strobe_before = 1'b0;
  logic [23:0] pcm_before = '0;

  task automatic check_edge();
    int    got, want;
    string line;
    count((^{pcm, strobe}) !== 1'bx, "unknown output");
    if (!dv) count(pcm == '0 && !strobe, $sformatf("pcm %0d strobe %b while dv is low", pcm,
                                                     strobe));
    if (strobe) begin
      strobes++;
      got = int'(pcm);
      $fdisplay(words_fd, "%0d", got);
      count(!strobe_before, "strobe high for two clocks");
      if ($fgets(line, expected_fd) != 0 && $sscanf(line, "%d", want) == 1) begin
        expected_words++;
        count(got == want, $sformatf("word %0d: %0d, expected %0d", strobes, got, want));
      end else count(1'b0, $sformatf("word %0d: %0d strobed, none expected", strobes, got));
    end else if (dv) begin
      count(pcm == pcm_before, "pcm moved without a strobe");
    end
    strobe_before = strobe;
    pcm_before    = pcm;
  endtask

  // ---- clock and stimulus ----------------------------------------------------------------------
  // dv moves 1 ns after a rising edge (the sequencer's flop) and bs at the falling edge, as the
  // modulator's pins do; both are sampled at the next rising edge.
  int unsigned clocks = 0;

  initial begin
    logic  dv_next, bs_next;
    int    fields;
    string line;
    #1;
    while ($fgets(line, stimulus_fd) != 0) begin
      fields = $sscanf(line, "%b %b", dv_next, bs_next);
      if (fields != 2) begin
        count(1'b0, $sformatf("stimulus line %0d: '%s'", clocks + 1, line));
        break;
      end
      dv = dv_next;
      #(HALF - 1.0) clk = 1'b0;
      bs = bs_next;
      #(HALF) clk = 1'b1;
      clocks++;
      #1 check_edge();
    end

    // every expected word strobed
    while ($fgets(line, expected_fd) != 0) if (line.len() > 1) expected_words++;
    count(strobes == expected_words, $sformatf("%0d words strobed, %0d expected", strobes,
                                               expected_words));
    $display("%0d clocks, %0d words strobed", clocks, strobes);
    $fclose(words_fd);
    $display("%0d passed, %0d failed", npass, nfail);
    $finish;
  end
endmodule
