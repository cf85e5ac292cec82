// ----------------------------------------------------------------------------
// bist_tb.sv  Self-checking March C- testbench around the SRAM model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module bist_tb;

  localparam int  WORDS  = 64;
  localparam int  CASES  = 12;
  localparam real PERIOD = 10.0;

  logic clk         = 1'b0;
  logic rst         = 1'b1;
  logic start_pulse = 1'b0;
  logic start_level = 1'b0;
  logic check       = 1'b0;
  logic [CASES-1:0] miss;

  always #(PERIOD / 2) clk = !clk;

  // ==========================================================================
  // Cases
  // ==========================================================================

  // The aggressor of every coupling fault is word 41 and its victim word 42.
  // Only the descending elements expose a rise that forces 0 (r1 of element
  // 4 at word 42) and a fall that forces 1 (the final r0, after element 4).
  // The ascending elements catch the others whatever the order of elements
  // 3 and 4.
  bist_case #(.NAME("clean"), .WORDS(WORDS)) clean (
    .clk(clk), .rst(rst), .start(start_pulse), .check(check), .miss(miss[0]));

  bist_case #(.NAME("clean_start_level"), .WORDS(WORDS)) clean_start_level (
    .clk(clk), .rst(rst), .start(start_level), .check(check), .miss(miss[1]));

  bist_case #(.NAME("stuck_at_0"), .WORDS(WORDS), .KIND("stuck_at_0"), .WORD(37), .BIT(2),
              .EXPECT_FAIL(1), .EXPECT_ADDRESS(37), .EXPECT_DATA('b1011)) stuck_at_0 (
    .clk(clk), .rst(rst), .start(start_pulse), .check(check), .miss(miss[2]));

  bist_case #(.NAME("stuck_at_1"), .WORDS(WORDS), .KIND("stuck_at_1"), .WORD(12), .BIT(0),
              .EXPECT_FAIL(1), .EXPECT_ADDRESS(12), .EXPECT_DATA('b0001)) stuck_at_1 (
    .clk(clk), .rst(rst), .start(start_pulse), .check(check), .miss(miss[3]));

  bist_case #(.NAME("transition_rise"), .WORDS(WORDS), .KIND("transition_rise"), .WORD(20), .BIT(1),
              .EXPECT_FAIL(1), .EXPECT_ADDRESS(20), .EXPECT_DATA('b1101)) transition_rise (
    .clk(clk), .rst(rst), .start(start_pulse), .check(check), .miss(miss[4]));

  bist_case #(.NAME("transition_fall"), .WORDS(WORDS), .KIND("transition_fall"), .WORD(50), .BIT(3),
              .EXPECT_FAIL(1), .EXPECT_ADDRESS(50), .EXPECT_DATA('b1000)) transition_fall (
    .clk(clk), .rst(rst), .start(start_pulse), .check(check), .miss(miss[5]));

  bist_case #(.NAME("coupling_rise_0"), .WORDS(WORDS), .KIND("coupling_rise_0"), .WORD(41), .BIT(3),
              .EXPECT_FAIL(1), .EXPECT_ADDRESS(42), .EXPECT_DATA('b0111)) coupling_rise_0 (
    .clk(clk), .rst(rst), .start(start_pulse), .check(check), .miss(miss[6]));

  bist_case #(.NAME("coupling_rise_1"), .WORDS(WORDS), .KIND("coupling_rise_1"), .WORD(41), .BIT(1),
              .EXPECT_FAIL(1), .EXPECT_ADDRESS(42), .EXPECT_DATA('b0010)) coupling_rise_1 (
    .clk(clk), .rst(rst), .start(start_pulse), .check(check), .miss(miss[7]));

  bist_case #(.NAME("coupling_fall_0"), .WORDS(WORDS), .KIND("coupling_fall_0"), .WORD(41), .BIT(2),
              .EXPECT_FAIL(1), .EXPECT_ADDRESS(42), .EXPECT_DATA('b1011)) coupling_fall_0 (
    .clk(clk), .rst(rst), .start(start_pulse), .check(check), .miss(miss[8]));

  bist_case #(.NAME("coupling_fall_1"), .WORDS(WORDS), .KIND("coupling_fall_1"), .WORD(41), .BIT(0),
              .EXPECT_FAIL(1), .EXPECT_ADDRESS(42), .EXPECT_DATA('b0001)) coupling_fall_1 (
    .clk(clk), .rst(rst), .start(start_pulse), .check(check), .miss(miss[9]));

  bist_case #(.NAME("coupling_rise_flip"), .WORDS(WORDS), .KIND("coupling_rise_flip"), .WORD(41), .BIT(2),
              .EXPECT_FAIL(1), .EXPECT_ADDRESS(42), .EXPECT_DATA('b0100)) coupling_rise_flip (
    .clk(clk), .rst(rst), .start(start_pulse), .check(check), .miss(miss[10]));

  bist_case #(.NAME("coupling_fall_flip"), .WORDS(WORDS), .KIND("coupling_fall_flip"), .WORD(41), .BIT(3),
              .EXPECT_FAIL(1), .EXPECT_ADDRESS(42), .EXPECT_DATA('b0111)) coupling_fall_flip (
    .clk(clk), .rst(rst), .start(start_pulse), .check(check), .miss(miss[11]));

  // ==========================================================================
  // Sequence
  // ==========================================================================

  // A pass is ten operations a word and three cycles of pipeline; the run
  // goes on for 40 cycles more, so that a second pass or a late access shows.
  initial begin
    $display("bist_tb: %0d cases of %0d words", CASES, WORDS);

    repeat (3) @(posedge clk);
    #1 rst = 1'b0;

    @(posedge clk);
    #1 start_pulse = 1'b1;
    start_level    = 1'b1;
    @(posedge clk);
    #1 start_pulse = 1'b0;

    repeat (10 * WORDS + 40) @(posedge clk);
    #1 check = 1'b1;
    #1 $display("failures = %0d", $countones(miss));
    $finish;
  end

endmodule
