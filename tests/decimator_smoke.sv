`timescale 1ns / 1ps

module decimator_smoke;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic bs = 1'b0;
  logic [18:0] word;
  logic valid, settle;
  integer errors = 0;
  integer cycle = 0;
  integer words = 0;
  integer last_valid = -1;
  integer settle_fall = -1;
  integer first_valid = -1;
  integer expected = -1;
  integer density_quarters = 1;

  decimator dut (.clk, .rst_n, .en, .bs, .word, .valid, .settle);

  always #156.25 clk = !clk;

  // bitstream with a density of density_quarters / 4
  always @(negedge clk) bs <= (cycle % 4) < density_quarters;

  always @(posedge clk) begin
    #1;
    cycle = cycle + 1;
    if (rst_n && en && !settle && settle_fall < 0) settle_fall = cycle;
    if (valid) begin
      if (first_valid < 0) first_valid = cycle;
      if (last_valid >= 0 && cycle - last_valid != 64) begin
        $display("error: valid after %0d clocks", cycle - last_valid);
        errors = errors + 1;
      end
      if (expected >= 0 && word !== expected) begin
        $display("error: word %0d, expected %0d", word, expected);
        errors = errors + 1;
      end
      last_valid = cycle;
      words = words + 1;
    end
  end

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      $display("error: %s", message);
      errors = errors + 1;
    end
  endtask

  initial begin
    repeat (10) @(posedge clk);
    check(settle === 1'b1, "settle low in reset");
    check(valid === 1'b0, "valid in reset");

    // release reset and enable on one falling edge
    @(negedge clk);
    rst_n = 1'b1;
    en = 1'b1;
    cycle = 0;
    expected = 65536;
    repeat (1000) @(posedge clk);
    #2;
    check(settle_fall == 256, $sformatf("settle fell after %0d clocks", settle_fall));
    check(first_valid == 448, $sformatf("first valid after %0d clocks", first_valid));
    check(words >= 8, "too few words at density 0.25");

    // all ones
    expected = -1;
    density_quarters = 4;
    repeat (200) @(posedge clk);
    expected = 262144;
    words = 0;
    repeat (640) @(posedge clk);
    #2;
    check(words == 10, $sformatf("%0d words at density 1", words));

    // enable low holds settle and stops words
    @(negedge clk);
    en = 1'b0;
    words = 0;
    repeat (200) @(posedge clk);
    #2;
    check(settle === 1'b1, "settle low with enable low");
    check(words == 0, "words with enable low");

    // reset in the middle of a run
    en = 1'b1;
    repeat (300) @(posedge clk);
    rst_n = 1'b0;
    #10;
    check(settle === 1'b1 && valid === 1'b0 && word === 19'd0, "asynchronous reset");

    if (errors == 0) $display("decimator smoke: pass");
    else $display("decimator smoke: %0d errors", errors);
    $finish;
  end

endmodule
