// ----------------------------------------------------------------------------
// bist_case.sv  One March C- pass against one memory fault
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module bist_case #(
  parameter        NAME           = "clean",
  parameter int    WORDS          = 64,
  parameter        KIND           = "none",
  parameter int    WORD           = 0,
  parameter int    BIT            = 0,
  parameter bit    EXPECT_FAIL    = 1'b0,
  parameter int    EXPECT_ADDRESS = 0,
  parameter int    EXPECT_DATA    = 0
) (
  input  logic clk,
  input  logic rst,
  input  logic start,
  input  logic check,
  output logic miss
);

  logic       sram_csb;
  logic       sram_web;
  logic [5:0] sram_addr;
  logic [3:0] sram_din;
  logic [3:0] sram_dout;
  logic       done;
  logic       fail;
  logic [5:0] fail_addr;
  logic [3:0] fail_data;

  march_bist #(.WORDS(WORDS)) engine (
    .clk(clk), .rst(rst), .start(start),
    .sram_csb(sram_csb), .sram_web(sram_web), .sram_addr(sram_addr),
    .sram_din(sram_din), .sram_dout(sram_dout),
    .done(done), .fail(fail), .fail_addr(fail_addr), .fail_data(fail_data)
  );

  // ==========================================================================
  // Macro
  // ==========================================================================

  // Inputs change 0.3 ns after each rising edge, as in the transistor
  // benches. CLK is the engine's own clock.
  logic       csb;
  logic       web;
  logic [5:0] address;
  logic [3:0] data;

  assign #0.3 csb     = sram_csb;
  assign #0.3 web     = sram_web;
  assign #0.3 address = sram_addr;
  assign #0.3 data    = sram_din;

  sram_fault #(.KIND(KIND), .WORD(WORD), .BIT(BIT)) memory (
    .CLK(clk), .CSB(csb), .WEB(web), .A(address), .D(data), .Q(sram_dout)
  );

  // ==========================================================================
  // Accesses taken by the macro
  // ==========================================================================

  int reads     = 0;
  int writes    = 0;
  int unknown   = 0;
  int late      = 0;

  always @(posedge clk) begin
    if (!rst) begin
      if (csb === 1'b0 && web === 1'b1 && !$isunknown(address))
        reads++;
      else if (csb === 1'b0 && web === 1'b0 && !$isunknown(address) && !$isunknown(data))
        writes++;
      else if (csb !== 1'b1)
        unknown++;
      if (csb !== 1'b1 && done === 1'b1)
        late++;
    end
  end

  // ==========================================================================
  // Verdict
  // ==========================================================================

  function automatic string outcome(input logic failed, input logic [5:0] at, input logic [3:0] read);
    if (failed === 1'b1)
      return $sformatf("fail at %0d data %b", at, read);
    else if (failed === 1'b0)
      return "pass";
    return $sformatf("fail flag %b", failed);
  endfunction

  always @(posedge check) begin
    string expected;
    string got;

    expected = outcome(EXPECT_FAIL, 6'(EXPECT_ADDRESS), 4'(EXPECT_DATA));
    got      = outcome(fail, fail_addr, fail_data);

    miss = (done !== 1'b1) || (got != expected)
        || (reads != 5 * WORDS) || (writes != 5 * WORDS) || (unknown != 0) || (late != 0);

    $display("case %-20s expected %-24s got done %b, %-24s %0d reads, %0d writes, %0d unknown, %0d after done: %s",
             NAME, expected, done, got, reads, writes, unknown, late, miss ? "MISS" : "ok");
  end

endmodule
