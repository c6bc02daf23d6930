`timescale 1ns / 1fs

// The decimator as ngspice's d_cosim runs it through ivlng.
//
// A run that continues an earlier one from its saved analog state first clocks
// the decimator through the inputs that the earlier run logged, one line a
// rising CLK edge in replay.txt ("rst_n en bs"), a femtosecond a half period,
// so that its counters and filter hold what they held at the restart. Every
// live rising edge is logged to bits.txt, every valid word to words.txt, and
// the fall of settle to words.txt as a comment line. d_cosim starts every output
// low, so settle comes out in both senses: a run continued before SETTLE falls
// takes the inverted one through an inverting bridge.

module decimator_cosim (
    input  logic [3:0]  inputs,
    output logic [21:0] outputs
);

  logic clk, rst_n, en, bs, valid, settle;
  logic [18:0] word;
  logic replaying = 1'b1;
  logic replay_clk = 1'b0, replay_rst_n = 1'b0, replay_en = 1'b0, replay_bs = 1'b0;
  logic core_clk, core_rst_n, core_en, core_bs;
  integer words_file, bits_file, replay_file, fields, edges;
  integer replay_rst_bit, replay_en_bit, replay_bs_bit;

  assign {clk, rst_n, en, bs} = inputs;
  // settle twice, in both senses, so that a continued run can take the one that starts right
  assign outputs = {!settle, settle, valid, word};

  assign core_clk = replaying ? replay_clk : clk;
  assign core_rst_n = replaying ? replay_rst_n : rst_n;
  assign core_en = replaying ? replay_en : en;
  assign core_bs = replaying ? replay_bs : bs;

  decimator core (.clk(core_clk), .rst_n(core_rst_n), .en(core_en), .bs(core_bs), .word, .valid, .settle);

  initial begin
    words_file = $fopen("words.txt", "w");
    bits_file = $fopen("bits.txt", "w");
    edges = 0;
    replay_file = $fopen("replay.txt", "r");
    if (replay_file != 0) begin
      // reset first, as at the start of the run that is replayed
      #0.000001 replay_rst_n = 1'b0;
      while (!$feof(replay_file)) begin
        fields = $fscanf(replay_file, "%d %d %d\n", replay_rst_bit, replay_en_bit, replay_bs_bit);
        if (fields == 3) begin
          replay_rst_n = replay_rst_bit[0];
          replay_en = replay_en_bit[0];
          replay_bs = replay_bs_bit[0];
          #0.000001 replay_clk = 1'b1;
          #0.000001 replay_clk = 1'b0;
          edges = edges + 1;
        end else if (fields != -1) begin
          $display("decimator_cosim: unreadable line after %0d edges of replay.txt", edges);
          $fatal(1);
        end
      end
      $fclose(replay_file);
      $fwrite(words_file, "# replayed %0d edges\n", edges);
      $fflush(words_file);
    end
    replaying = 1'b0;
  end

  // the inputs that the core takes at each live rising edge
  always @(posedge clk)
    if (!replaying) begin
      $fwrite(bits_file, "%0.3f %0d %0d %0d\n", $realtime, rst_n, en, bs);
      $fflush(bits_file);
    end

  // each valid word half a clock after it appears
  always @(negedge clk)
    if (!replaying && valid === 1'b1) begin
      $fwrite(words_file, "%0.3f %0d\n", $realtime, word);
      $fflush(words_file);
    end

  always @(negedge settle)
    if (!replaying) begin
      $fwrite(words_file, "# settle falls %0.3f\n", $realtime);
      $fflush(words_file);
    end

endmodule
