// ----------------------------------------------------------------------------
// sram_fault.sv  Memory fault injected around the SRAM model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sram_fault #(
  parameter        KIND = "none",
  parameter int    WORD = 0,
  parameter int    BIT  = 0
) (
  input  logic       CLK,
  input  logic       CSB,
  input  logic       WEB,
  input  logic [5:0] A,
  input  logic [3:0] D,
  output logic [3:0] Q
);

  // Every access goes to the model unchanged, so reads keep its timing and
  // its verdict on margins. The faulty contents are kept here beside what a
  // fault-free memory would hold, and a read inverts the bits in which they
  // differ.
  logic [3:0] model_q;
  logic [3:0] written [64];
  logic [3:0] held    [64];
  logic [3:0] flip = 4'b0000;

  sram_model model (.CLK(CLK), .CSB(CSB), .WEB(WEB), .A(A), .D(D), .Q(model_q));

  assign Q = model_q ^ flip;

  // ==========================================================================
  // Faulty write
  // ==========================================================================

  // KIND                 fault in bit BIT of word WORD
  // none                 fault-free
  // stuck_at_0           always reads 0
  // stuck_at_1           always reads 1
  // transition_rise      cannot go from 0 to 1
  // transition_fall      cannot go from 1 to 0
  // coupling_rise_0      its rise forces the same bit of word WORD+1 to 0
  // coupling_rise_1      its rise forces the same bit of word WORD+1 to 1
  // coupling_fall_0      its fall forces the same bit of word WORD+1 to 0
  // coupling_fall_1      its fall forces the same bit of word WORD+1 to 1
  // coupling_rise_flip   its rise inverts the same bit of word WORD+1
  // coupling_fall_flip   its fall inverts the same bit of word WORD+1

  function automatic logic [3:0] faulty_word(input logic [3:0] old, input logic [3:0] data);
    logic [3:0] result;
    result = data;
    case (KIND)
      "stuck_at_0":      result[BIT] = 1'b0;
      "stuck_at_1":      result[BIT] = 1'b1;
      "transition_rise": if (old[BIT] === 1'b0) result[BIT] = 1'b0;
      "transition_fall": if (old[BIT] === 1'b1) result[BIT] = 1'b1;
      default: ;
    endcase
    return result;
  endfunction

  function automatic logic victim_bit(input logic victim, input logic old, input logic data);
    logic rise;
    logic fall;
    rise = (old === 1'b0) && (data === 1'b1);
    fall = (old === 1'b1) && (data === 1'b0);
    case (KIND)
      "coupling_rise_0":    return rise ? 1'b0 : victim;
      "coupling_rise_1":    return rise ? 1'b1 : victim;
      "coupling_fall_0":    return fall ? 1'b0 : victim;
      "coupling_fall_1":    return fall ? 1'b1 : victim;
      "coupling_rise_flip": return rise ? !victim : victim;
      "coupling_fall_flip": return fall ? !victim : victim;
      default:              return victim;
    endcase
  endfunction

  // ==========================================================================
  // Accesses
  // ==========================================================================

  always @(posedge CLK) begin
    if (CSB === 1'b0 && WEB === 1'b0) begin
      if (A == WORD && WORD + 1 < 64)
        held[WORD + 1][BIT] = victim_bit(held[WORD + 1][BIT], held[A][BIT], D[BIT]);
      held[A]    = (A == WORD) ? faulty_word(held[A], D) : D;
      written[A] = D;
    end else if (CSB === 1'b0 && WEB === 1'b1) begin
      flip <= written[A] ^ held[A];
    end
  end

endmodule
