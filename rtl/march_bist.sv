// ----------------------------------------------------------------------------
// march_bist.sv  March C- self-test engine for the SRAM macro
// ----------------------------------------------------------------------------

module march_bist #(parameter int WORDS = 64) (
  input  logic       clk,
  input  logic       rst,        // synchronous, active high
  input  logic       start,      // pulse or level; starts one pass after reset
  output logic       sram_csb,   // to the macro's CSB
  output logic       sram_web,   // WEB
  output logic [5:0] sram_addr,  // A[5:0]
  output logic [3:0] sram_din,   // D[3:0]
  input  logic [3:0] sram_dout,  // from Q[3:0]
  output logic       done,
  output logic       fail,
  output logic [5:0] fail_addr,  // first failing address
  output logic [3:0] fail_data   // data read at that address
);

  localparam logic [5:0] LAST_WORD    = WORDS - 1;
  localparam logic [2:0] LAST_ELEMENT = 3'd5;

  // ==========================================================================
  // Position in the march
  // ==========================================================================

  // element  order  operations
  //    0     up     w0
  //    1     up     r0 w1
  //    2     up     r1 w0
  //    3     down   r0 w1
  //    4     down   r1 w0
  //    5     up     r0

  logic       running;
  logic       started;
  logic [2:0] element;
  logic       step;
  logic [5:0] count;

  logic       descending;
  logic       paired;
  logic       reading;
  logic       data_one;
  logic       last_count;
  logic       last_operation;
  logic [5:0] address;

  always_comb begin
    descending     = (element == 3'd3) || (element == 3'd4);
    paired         = (element != 3'd0) && (element != LAST_ELEMENT);
    reading        = (element != 3'd0) && !step;
    data_one       = ((element == 3'd2) || (element == 3'd4)) ^ step;
    last_count     = count == LAST_WORD;
    last_operation = (element == LAST_ELEMENT) && last_count;
    address        = descending ? LAST_WORD - count : count;
  end

  always_ff @(posedge clk) begin
    if (rst) begin
      running <= 1'b0;
      started <= 1'b0;
      element <= 3'd0;
      step    <= 1'b0;
      count   <= 6'd0;
    end else if (!running) begin
      if (start && !started) begin
        running <= 1'b1;
        started <= 1'b1;
      end
    end else if (paired && !step) begin
      step <= 1'b1;
    end else begin
      step <= 1'b0;
      if (!last_count) begin
        count <= count + 6'd1;
      end else begin
        count <= 6'd0;
        if (element == LAST_ELEMENT)
          running <= 1'b0;
        else
          element <= element + 3'd1;
      end
    end
  end

  // ==========================================================================
  // Macro inputs
  // ==========================================================================

  // A read carries its expected data on sram_din, which the macro ignores
  // in a read, so the check stage takes it from there.
  logic issued_last;

  always_ff @(posedge clk) begin
    if (rst) begin
      sram_csb    <= 1'b1;
      sram_web    <= 1'b1;
      sram_addr   <= 6'd0;
      sram_din    <= 4'd0;
      issued_last <= 1'b0;
    end else begin
      sram_csb    <= !running;
      sram_web    <= !running || reading;
      sram_addr   <= address;
      sram_din    <= {4{data_one}};
      issued_last <= running && last_operation;
    end
  end

  // ==========================================================================
  // Read check
  // ==========================================================================

  // The macro takes a read on the edge after it was issued, and its Q is
  // compared on the edge after that.
  logic       check_valid;
  logic       check_last;
  logic [5:0] check_addr;
  logic [3:0] check_data;

  always_ff @(posedge clk) begin
    if (rst) begin
      check_valid <= 1'b0;
      check_last  <= 1'b0;
      check_addr  <= 6'd0;
      check_data  <= 4'd0;
    end else begin
      check_valid <= !sram_csb && sram_web;
      check_last  <= issued_last;
      check_addr  <= sram_addr;
      check_data  <= sram_din;
    end
  end

  // The case inequality makes an unknown Q from the model count as a miss in
  // simulation. Synthesis reads it as a plain inequality.
  always_ff @(posedge clk) begin
    if (rst) begin
      done      <= 1'b0;
      fail      <= 1'b0;
      fail_addr <= 6'd0;
      fail_data <= 4'd0;
    end else begin
      if (check_valid && !fail && (sram_dout !== check_data)) begin
        fail      <= 1'b1;
        fail_addr <= check_addr;
        fail_data <= sram_dout;
      end
      if (check_last)
        done <= 1'b1;
    end
  end

endmodule
