// ----------------------------------------------------------------------------
// plain_sram.sv  Plain behavioural memory in place of the model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sram_model (
  input  logic       CLK,
  input  logic       CSB,
  input  logic       WEB,
  input  logic [5:0] A,
  input  logic [3:0] D,
  output logic [3:0] Q
);

  logic [3:0] words [64];

  always @(posedge CLK) begin
    if (CSB === 1'b0 && WEB === 1'b0)
      words[A] <= D;
    else if (CSB === 1'b0 && WEB === 1'b1)
      Q <= #2.0 words[A];
  end

endmodule
