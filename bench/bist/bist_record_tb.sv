// ----------------------------------------------------------------------------
// bist_record_tb.sv  Macro inputs of one March C- pass, edge by edge
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module bist_record_tb;

  parameter int   WORDS  = 8;
  localparam real PERIOD = 10.0;

  logic clk   = 1'b0;
  logic rst   = 1'b1;
  logic start = 1'b0;

  logic       sram_csb;
  logic       sram_web;
  logic [5:0] sram_addr;
  logic [3:0] sram_din;
  logic [3:0] sram_dout;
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

  logic       csb;
  logic       web;
  logic [5:0] address;
  logic [3:0] data;

  assign #0.3 csb     = sram_csb;
  assign #0.3 web     = sram_web;
  assign #0.3 address = sram_addr;
  assign #0.3 data    = sram_din;

  sram_model model (.CLK(clk), .CSB(csb), .WEB(web), .A(address), .D(data), .Q(sram_dout));

  // ==========================================================================
  // Record
  // ==========================================================================

  // One line an edge from the first: the edge's number and the inputs that
  // the macro takes on it, with the model's Q just before it.
  int    record;
  int    edges = 0;
  string path;

  initial begin
    if (!$value$plusargs("record=%s", path))
      $fatal(1, "bist_record_tb: no +record=FILE");
    record = $fopen(path, "w");
    if (record == 0)
      $fatal(1, "bist_record_tb: cannot write %s", path);
    $fdisplay(record, "# edge csb web address data q, from bench/bist/bist_record_tb.sv, WORDS %0d", WORDS);
  end

  always @(posedge clk) begin
    $fdisplay(record, "%0d %b %b %0d %b %b", edges, csb, web, address, data, sram_dout);
    edges++;
  end

  // ==========================================================================
  // Sequence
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
    @(posedge clk);
    #1 $fclose(record);
    $display("bist_record_tb: %0d edges, done %b fail %b fail_addr %0d fail_data %b",
             edges, done, fail, fail_addr, fail_data);
    $finish;
  end

endmodule
