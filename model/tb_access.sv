// ----------------------------------------------------------------------------
// tb_access.sv  The access bench's cycles run on the model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_access;

  localparam real PERIOD_NS      = 10.0;
  localparam real FIRST_EDGE_NS  = 3.0;
  localparam real HIGH_NS        = 4.5;
  localparam real INPUT_DELAY_NS = 0.3;

  logic       clk = 1'b0;
  logic       csb = 1'b0;
  logic       web = 1'b0;
  logic [5:0] address = 6'd63;
  logic [3:0] data = 4'b0000;
  logic [3:0] q;

  sram_model dut (.CLK(clk), .CSB(csb), .WEB(web), .A(address), .D(data), .Q(q));

  // write 0, read, write 1, read, write 0, read, all on word 63 (row 15,
  // column group 3), the cell farthest from decoder and sense amplifier
  localparam int CYCLES = 6;
  logic       write_cycle [CYCLES] = '{1'b1, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0};
  logic [3:0] write_data  [CYCLES] = '{4'b0000, 4'b0000, 4'b1111, 4'b1111, 4'b0000, 4'b0000};

  real edge_ns;
  real change_ns;
  real worst_ns = 0.0;
  int  errors = 0;

  initial begin
    web  = ~write_cycle[0];
    data = write_data[0];
    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      edge_ns = FIRST_EDGE_NS + cycle * PERIOD_NS;
      #(edge_ns - $realtime) clk = 1'b1;

      #(INPUT_DELAY_NS);
      if (cycle + 1 < CYCLES) begin
        web  = ~write_cycle[cycle + 1];
        data = write_data[cycle + 1];
      end

      if (!write_cycle[cycle]) begin
        // Q changes from the last read's value in the second and third reads
        if (cycle > 1) begin
          @(q);
          change_ns = $realtime - edge_ns;
          if (change_ns > worst_ns)
            worst_ns = change_ns;
        end
        #(HIGH_NS - ($realtime - edge_ns)) ;
        if (q !== write_data[cycle - 1])
          errors++;
      end else begin
        #(HIGH_NS - INPUT_DELAY_NS);
      end
      clk = 1'b0;
    end

    $display("t_access_ns = %.4f", worst_ns);
    $display("bl_diff_mv = %.2f", dut.bl_diff_mv);
    $display("read_errors = %0d", errors);
    $finish;
  end

  // a read that never changes Q leaves the bench waiting
  initial begin
    #(FIRST_EDGE_NS + CYCLES * PERIOD_NS + 20.0);
    $fatal(1, "tb_access: Q did not change in a read");
  end

endmodule
