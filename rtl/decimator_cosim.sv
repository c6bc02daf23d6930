`timescale 1ns / 1ps

module decimator_cosim (
    input  logic [3:0]  inputs,
    output logic [20:0] outputs
);

  logic clk, rst_n, en, bs, valid, settle;
  logic [18:0] word;
  integer words_file;

  assign {clk, rst_n, en, bs} = inputs;
  assign outputs = {settle, valid, word};

  decimator core (.clk, .rst_n, .en, .bs, .word, .valid, .settle);

  // log each valid word half a clock after it appears
  initial words_file = $fopen("words.txt", "w");

  always @(negedge clk)
    if (valid === 1'b1) begin
      $fwrite(words_file, "%0.3f %0d\n", $realtime, word);
      $fflush(words_file);
    end

endmodule
