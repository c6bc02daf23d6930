`timescale 1ns / 1ps

module decimator_replay;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic bs = 1'b0;
  logic [18:0] word;
  logic valid, settle;
  logic was_settle = 1'b1;
  integer inputs_file, outputs_file, fields, edge_count;
  integer rst_bit, en_bit, bs_bit;
  string inputs_path, outputs_path;

  decimator dut (.clk, .rst_n, .en, .bs, .word, .valid, .settle);

  initial begin
    if (!$value$plusargs("inputs=%s", inputs_path) || !$value$plusargs("outputs=%s", outputs_path)) begin
      $display("decimator_replay: +inputs= and +outputs= are required");
      $fatal(1);
    end
    inputs_file = $fopen(inputs_path, "r");
    outputs_file = $fopen(outputs_path, "w");
    if (inputs_file == 0 || outputs_file == 0) begin
      $display("decimator_replay: cannot open %s or %s", inputs_path, outputs_path);
      $fatal(1);
    end
    edge_count = 0;
    while (!$feof(inputs_file)) begin
      fields = $fscanf(inputs_file, "%d %d %d\n", rst_bit, en_bit, bs_bit);
      if (fields != 3) begin
        $display("decimator_replay: unreadable line after %0d edges", edge_count);
        $fatal(1);
      end

      // inputs half a period before the edge that samples them
      rst_n = rst_bit[0];
      en = en_bit[0];
      bs = bs_bit[0];
      #156.25 clk = 1'b1;
      #1;
      if (valid === 1'b1) $fwrite(outputs_file, "word %0d %0d\n", edge_count, word);
      if (valid === 1'bx || settle === 1'bx || ^word === 1'bx)
        $fwrite(outputs_file, "unknown %0d\n", edge_count);
      if (was_settle && settle === 1'b0) $fwrite(outputs_file, "release %0d\n", edge_count);
      was_settle = settle;
      #155.25 clk = 1'b0;
      edge_count = edge_count + 1;
    end
    $fclose(outputs_file);
    $finish;
  end

endmodule
