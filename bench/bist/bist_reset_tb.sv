// ----------------------------------------------------------------------------
// bist_reset_tb.sv  Unknown outputs of the March C- engine after reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module bist_reset_tb;

  localparam real PERIOD = 10.0;
  localparam int  BITS   = 24;

  logic       clk       = 1'b0;
  logic       rst       = 1'b1;
  logic       start     = 1'bx;
  logic [3:0] sram_dout = 4'bxxxx;

  logic       sram_csb;
  logic       sram_web;
  logic [5:0] sram_addr;
  logic [3:0] sram_din;
  logic       done;
  logic       fail;
  logic [5:0] fail_addr;
  logic [3:0] fail_data;

  always #(PERIOD / 2) clk = !clk;

  march_bist engine (
    .clk(clk), .rst(rst), .start(start),
    .sram_csb(sram_csb), .sram_web(sram_web), .sram_addr(sram_addr),
    .sram_din(sram_din), .sram_dout(sram_dout),
    .done(done), .fail(fail), .fail_addr(fail_addr), .fail_data(fail_data)
  );

  // ==========================================================================
  // Unknown bits
  // ==========================================================================

  // A bit that is X or Z at any look counts once.
  logic [BITS-1:0] seen = '0;

  task automatic look(input string when);
    logic [BITS-1:0] outputs;
    outputs = {sram_csb, sram_web, sram_addr, sram_din, done, fail, fail_addr, fail_data};
    for (int i = 0; i < BITS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        seen[i] = 1'b1;
    $display("%-28s csb %b web %b addr %b din %b done %b fail %b fail_addr %b fail_data %b",
             when, sram_csb, sram_web, sram_addr, sram_din, done, fail, fail_addr, fail_data);
  endtask

  // ==========================================================================
  // Sequence
  // ==========================================================================

  // Every input but clk and rst is X through reset. After the release
  // start is held low and Q stays X, which the engine must not look at
  // while no read is pending.
  initial begin
    @(posedge clk);
    #1 look("after the first reset edge");

    repeat (3) @(posedge clk);
    #1 look("at the end of reset");
    rst   = 1'b0;
    start = 1'b0;

    repeat (4) @(posedge clk);
    #1 look("four cycles after release");

    $display("reset_unknowns = %0d", $countones(seen));
    $finish;
  end

endmodule
