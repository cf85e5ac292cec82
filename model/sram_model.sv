// ----------------------------------------------------------------------------
// sram_model.sv  Real-number model of the 64x4 SRAM macro
// ----------------------------------------------------------------------------
// Every parameter comes from a block simulation at the model's corner, run
// by model/blocks.py and handed over as vvp plusargs (+name=value). The
// model stops when one is missing, so it never runs on typed-in values.

`timescale 1ns / 1ps

module sram_model (
  input  logic       CLK,
  input  logic       CSB,
  input  logic       WEB,
  input  logic [5:0] A,
  input  logic [3:0] D,
  output logic [3:0] Q
);

  // ==========================================================================
  // Block parameters
  // ==========================================================================

  real t_wordline_ns;       // wordline run: CLK to the far word line
  real t_replica_ns;        // wordline run: far word line to SAE, set by the replica bitline
  real t_isolation_ns;      // wordline run: far word line to the selected SELB closing the mux
  real i_cell_ua;           // cell run: read current of one cell
  real c_bitline_ff;        // bitline run: bitline with cells, wire and read path
  real tau_mux_ns;          // bitline run: data line's lag behind a grounded bitline
  real v_mux_swing_mv;      // bitline run: most that the PMOS mux lets the data line fall
  real dl_coupling_pct;     // bitline run: held data line's share of the falling one's fall
  real v_write_bitline_mv;  // bitline run: written bitline against a cell holding 1
  real v_write_trip_mv;     // write run: bitline voltage that flips a stored 1
  real t_sense_ns;          // sense run: SAE to the sense amplifier's output
  real t_output_ns;         // sense run: output latch and Q driver into 20 fF
  real sigma_offset_mv;     // offset run: sense offset sigma over mismatch samples

  // ==========================================================================
  // Derived figures
  // ==========================================================================

  real slope_bitline_v_per_ns;  // bitline fall rate, I_cell / C_BL
  real t_swing_ns;              // time for the bitline to fall by the mux's swing
  real t_develop_ns;            // word line to the end of the data lines' development
  real v_dataline_fall_mv;      // data line fall when the mux closes
  real bl_diff_mv;              // differential at the sense inputs at SAE
  real t_access_ns;             // CLK to valid Q
  logic read_ok;
  logic write_ok;

  // data line fall t after the word line's rise, dV_DL(t)
  function automatic real dataline_fall_mv(input real t_ns);
    real v_swing_reached_mv;
    if (t_ns <= t_swing_ns)
      return 1.0e3 * slope_bitline_v_per_ns * (t_ns - tau_mux_ns * (1.0 - $exp(-t_ns / tau_mux_ns)));
    v_swing_reached_mv = 1.0e3 * slope_bitline_v_per_ns
                         * (t_swing_ns - tau_mux_ns * (1.0 - $exp(-t_swing_ns / tau_mux_ns)));
    return v_mux_swing_mv - (v_mux_swing_mv - v_swing_reached_mv) * $exp(-(t_ns - t_swing_ns) / tau_mux_ns);
  endfunction

  task automatic fetch(input string name, output real value, input logic positive);
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "sram_model: parameter %s is missing", name);
    if (positive && !(value > 0.0))
      $fatal(1, "sram_model: parameter %s is %f, not positive", name, value);
  endtask

  initial begin
    fetch("t_wordline_ns",      t_wordline_ns,      1'b1);
    fetch("t_replica_ns",       t_replica_ns,       1'b1);
    fetch("t_isolation_ns",     t_isolation_ns,     1'b1);
    fetch("i_cell_ua",          i_cell_ua,          1'b1);
    fetch("c_bitline_ff",       c_bitline_ff,       1'b1);
    fetch("tau_mux_ns",         tau_mux_ns,         1'b1);
    fetch("v_mux_swing_mv",     v_mux_swing_mv,     1'b1);
    fetch("dl_coupling_pct",    dl_coupling_pct,    1'b0);
    fetch("v_write_bitline_mv", v_write_bitline_mv, 1'b0);
    fetch("v_write_trip_mv",    v_write_trip_mv,    1'b1);
    fetch("t_sense_ns",         t_sense_ns,         1'b1);
    fetch("t_output_ns",        t_output_ns,        1'b1);
    fetch("sigma_offset_mv",    sigma_offset_mv,    1'b1);

    // The replica fires SAE once its own bitline, loaded like a real one,
    // reaches its detector's threshold, t_replica after the word line. The
    // selected bitline falls at I_cell / C_BL from the word line's rise. The
    // data line follows it through the mux's first-order lag, towards the
    // bitline but never more than v_mux_swing below the supply, as the PMOS
    // mux passes a low only down to about its threshold. The held data line
    // follows the falling one by its coupling through the latch.
    slope_bitline_v_per_ns = i_cell_ua / c_bitline_ff;              // uA / fF = V/ns
    t_swing_ns = 1.0e-3 * v_mux_swing_mv / slope_bitline_v_per_ns;

    // The trip closes the selected mux at t_isolation, ahead of SAE, and the
    // data lines hold from then on. Should SAE ever lead, the latch would
    // fire on the data lines as they stood at SAE.
    t_develop_ns = (t_isolation_ns < t_replica_ns) ? t_isolation_ns : t_replica_ns;
    v_dataline_fall_mv = dataline_fall_mv(t_develop_ns);
    bl_diff_mv = v_dataline_fall_mv * (1.0 - 1.0e-2 * dl_coupling_pct);

    t_access_ns = t_wordline_ns + t_replica_ns + t_sense_ns + t_output_ns;

    // six sigma of raw offset, as there is no trim
    read_ok  = (bl_diff_mv >= 6.0 * sigma_offset_mv);
    write_ok = (v_write_bitline_mv < v_write_trip_mv);
  end

  // ==========================================================================
  // Array
  // ==========================================================================

  logic [3:0] memory [0:63];

  initial begin
    Q = 4'bxxxx;
    for (int word = 0; word < 64; word++)
      memory[word] = 4'bxxxx;
  end

  function automatic logic unknown_address(input logic [5:0] address);
    return ^address === 1'bx;
  endfunction

  task automatic spoil(input logic [5:0] address);
    if (unknown_address(address))
      for (int word = 0; word < 64; word++)
        memory[word] = 4'bxxxx;
    else
      memory[address] = 4'bxxxx;
  endtask

  // ==========================================================================
  // Access at the rising edge
  // ==========================================================================

  always @(posedge CLK) begin
    logic [5:0] address;
    logic [3:0] data;
    address = A;

    if (CSB === 1'b1) begin
      // deselected, Q holds
    end else if (CSB !== 1'b0 || (WEB !== 1'b0 && WEB !== 1'b1)) begin
      spoil(address);
      Q <= #(t_access_ns) 4'bxxxx;
    end else if (WEB === 1'b0) begin
      if (unknown_address(address) || !write_ok)
        spoil(address);
      else
        memory[address] = D;
    end else begin
      if (unknown_address(address) || !read_ok)
        data = 4'bxxxx;
      else
        data = memory[address];
      Q <= #(t_access_ns) data;
    end
  end

endmodule
