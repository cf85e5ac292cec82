// ----------------------------------------------------------------------------
// bist_replay_tb.sv  March C- engine on Q strobed from a transistor run
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module bist_replay_tb;

  parameter int   WORDS  = 8;
  parameter int   EDGES  = 256;
  localparam real PERIOD = 10.0;

  logic clk   = 1'b0;
  logic rst   = 1'b1;
  logic start = 1'b0;

  logic       sram_csb;
  logic       sram_web;
  logic [5:0] sram_addr;
  logic [3:0] sram_din;
  logic [3:0] sram_dout = 4'bxxxx;
  logic       done;
  logic       fail;
  logic [5:0] fail_addr;
  logic [3:0] fail_data;

  always #(PERIOD / 2) clk = !clk;

  march_bist #(.WORDS(WORDS)) engine (
    .clk(clk), .rst(rst), .start(start),
    .sram_csb(sram_csb), .sram_web(sram_web), .sram_addr(sram_addr),
    .sram_din(sram_din), .sram_dout(sram_dout),
    .done(done), .fail(fail), .fail_addr(fail_addr), .fail_data(fail_data)
  );

  // ==========================================================================
  // Strobed Q
  // ==========================================================================

  // strobed[k] is Q strobed before edge k + 1 of the recorded pass, X where
  // the transistor run has no strobe. It reaches the engine 0.5 ns after
  // edge k, as the macro's Q would once the access is over.
  logic [3:0] strobed [EDGES];
  string      path;
  int         edges = 0;

  initial begin
    for (int k = 0; k < EDGES; k++)
      strobed[k] = 4'bxxxx;
    if (!$value$plusargs("strobes=%s", path))
      $fatal(1, "bist_replay_tb: no +strobes=FILE");
    $readmemb(path, strobed);
  end

  always @(posedge clk) begin
    sram_dout <= #0.5 (edges < EDGES) ? strobed[edges] : 4'bxxxx;
    edges++;
  end

  // ==========================================================================
  // Sequence, as in the recording
  // ==========================================================================

  initial begin
    repeat (3) @(posedge clk);
    #1 rst = 1'b0;
    @(posedge clk);
    #1 start = 1'b1;
    @(posedge clk);
    #1 start = 1'b0;

    repeat (10 * WORDS + 20) begin
      @(posedge clk);
      if (done === 1'b1) break;
    end
    #1 $display("bist_replay_tb: done %b fail %b fail_addr %0d fail_data %b", done, fail, fail_addr, fail_data);
    $finish;
  end

endmodule
