// ----------------------------------------------------------------------------
// tb_access.sv  The access bench's cycles run on the model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_access;

  localparam real PERIOD_NS      = 10.0;
  localparam real FIRST_EDGE_NS  = 3.0;
  localparam real HIGH_NS        = 4.5;
  localparam real INPUT_DELAY_NS = 0.3;
  localparam real STROBE_NS      = 0.5;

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
  real last_change_ns = 0.0;
  real worst_ns = 0.0;
  int  errors = 0;

  always @(q) last_change_ns = $realtime;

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
      #(HIGH_NS - INPUT_DELAY_NS) clk = 1'b0;
      #(PERIOD_NS - HIGH_NS - STROBE_NS);

      // strobed before the next edge, as the pattern benches do; the second
      // and third reads change Q from the last read's value
      if (!write_cycle[cycle]) begin
        if (q !== write_data[cycle - 1])
          errors++;
        else if (cycle > 1) begin
          change_ns = last_change_ns - edge_ns;
          if (change_ns > worst_ns)
            worst_ns = change_ns;
        end
      end
    end

    $display("t_access_ns = %.4f", worst_ns);
    $display("bl_diff_mv = %.2f", dut.bl_diff_mv);
    $display("read_errors = %0d", errors);
    $finish;
  end

endmodule
