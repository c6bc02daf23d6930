`timescale 1ns / 1ps

module decimator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        bs,
    output logic [18:0] word,
    output logic        valid,
    output logic        settle
);

  // every register is 19 bits wide and wraps, so the combs return the exact sum
  localparam int Width = 19;
  localparam int SettleClocks = 256;
  localparam int FillWords = 3;

  logic [Width-1:0] integrator1, integrator2, integrator3;
  logic [Width-1:0] delay1, delay2, delay3;
  logic [Width-1:0] comb1, comb2, comb3;
  logic [5:0] phase;
  logic [8:0] settle_count;
  logic [1:0] fill_count;
  logic strobe, settled;

  assign strobe = phase == 6'd63;
  assign settled = settle_count == 9'(SettleClocks);
  assign settle = !rst_n || !en || !settled;

  // settle sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      settle_count <= '0;
      phase <= '0;
      fill_count <= '0;
    end else if (!en) begin
      settle_count <= '0;
      phase <= '0;
      fill_count <= '0;
    end else begin
      if (!settled) settle_count <= settle_count + 9'd1;
      phase <= phase + 6'd1;
      if (strobe && settled && fill_count != 2'(FillWords)) fill_count <= fill_count + 2'd1;
    end
  end

  // integrators at the clock rate
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integrator1 <= '0;
      integrator2 <= '0;
      integrator3 <= '0;
    end else if (!en) begin
      integrator1 <= '0;
      integrator2 <= '0;
      integrator3 <= '0;
    end else begin
      integrator1 <= integrator1 + Width'(bs);
      integrator2 <= integrator2 + integrator1;
      integrator3 <= integrator3 + integrator2;
    end
  end

  // combs at the output rate
  assign comb1 = integrator3 - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
      word <= '0;
      valid <= 1'b0;
    end else if (!en) begin
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
      word <= '0;
      valid <= 1'b0;
    end else begin
      valid <= 1'b0;
      if (strobe) begin
        delay1 <= integrator3;
        delay2 <= comb1;
        delay3 <= comb2;
        word <= comb3;
        valid <= settled && fill_count >= 2'(FillWords - 1);
      end
    end
  end

endmodule
