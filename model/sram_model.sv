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

  real t_wordline_ns;        // wordline run: CLK to the far word line
  real t_wordline_rise_ns;   // wordline run: far word line from half supply to 90%
  real t_replica_ns;         // wordline run: far word line to SAE, set by the replica bitline
  real t_isolation_ns;       // wordline run: far word line to the start of SELB's rise
  real selb_slope_v_per_ns;  // wordline run: SELB's rise, closing the selected mux
  real i_cell_ua;            // cell run: read current of one cell
  real c_bitline_ff;         // bitline run: bitline with cells, wire and slice, mux closed
  real c_dataline_ff;        // bitline run: data line and latch behind the open mux
  real v_mux_swing_mv;       // bitline run: data line's final fall behind a grounded bitline
  real t_mux_half_ns;        // bitline run: time to half that fall
  real dl_coupling_pct;      // bitline run: held data line's share of the falling one's fall
  real v_write_bitline_mv;   // bitline run: written bitline against a cell holding 1
  real v_write_trip_mv;      // write run: bitline voltage that flips a stored 1
  real t_sense_ns;           // wordline run: SAE to the sense amplifier's output
  real t_output_ns;          // wordline run: output latch and Q driver into 20 fF
  real sigma_offset_mv;      // offset run: sense offset sigma over mismatch samples

  // ==========================================================================
  // Derived figures
  // ==========================================================================

  localparam real STEP_NS = 0.001;

  real v_dataline_fall_mv;   // data line fall at SAE, held from the mux's closing on
  real bl_diff_mv;           // differential at the sense inputs at SAE
  real t_access_ns;          // CLK to valid Q
  logic read_ok;
  logic write_ok;

  // Falls of the selected bitline and its data line from the word line's
  // rise to t_end, by forward Euler. The mux PMOS is a square-law device
  // whose overdrive is what is left of the swing, less SELB's rise.
  function automatic real dataline_fall_mv(input real t_end_ns);
    real t_ns, i_now_ua, v_gate_mv, overdrive_mv, v_sd_mv, triode_mv, rate_mv_per_ns;
    real bitline_fall_mv, dataline_mv;
    bitline_fall_mv = 0.0;
    dataline_mv = 0.0;
    for (t_ns = 0.0; t_ns < t_end_ns; t_ns += STEP_NS) begin
      i_now_ua = (t_ns < t_wordline_rise_ns) ? i_cell_ua * t_ns / t_wordline_rise_ns : i_cell_ua;
      v_gate_mv = (t_ns > t_isolation_ns) ? 1.0e3 * selb_slope_v_per_ns * (t_ns - t_isolation_ns) : 0.0;

      // saturated once the bitline is an overdrive below the data line
      overdrive_mv = v_mux_swing_mv - dataline_mv - v_gate_mv;
      if (overdrive_mv < 0.0)
        overdrive_mv = 0.0;
      v_sd_mv = bitline_fall_mv - dataline_mv;
      triode_mv = (overdrive_mv > v_sd_mv) ? overdrive_mv - v_sd_mv : 0.0;
      rate_mv_per_ns = (overdrive_mv * overdrive_mv - triode_mv * triode_mv)
                       / (v_mux_swing_mv * t_mux_half_ns);

      dataline_mv += rate_mv_per_ns * STEP_NS;
      bitline_fall_mv += (1.0e3 * i_now_ua / c_bitline_ff
                          - rate_mv_per_ns * c_dataline_ff / c_bitline_ff) * STEP_NS;
    end
    return dataline_mv;
  endfunction

  task automatic fetch(input string name, output real value, input logic positive);
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "sram_model: parameter %s is missing", name);
    if (positive && !(value > 0.0))
      $fatal(1, "sram_model: parameter %s is %f, not positive", name, value);
  endtask

  initial begin
    fetch("t_wordline_ns",       t_wordline_ns,       1'b1);
    fetch("t_wordline_rise_ns",  t_wordline_rise_ns,  1'b1);
    fetch("t_replica_ns",        t_replica_ns,        1'b1);
    fetch("t_isolation_ns",      t_isolation_ns,      1'b1);
    fetch("selb_slope_v_per_ns", selb_slope_v_per_ns, 1'b1);
    fetch("i_cell_ua",           i_cell_ua,           1'b1);
    fetch("c_bitline_ff",        c_bitline_ff,        1'b1);
    fetch("c_dataline_ff",       c_dataline_ff,       1'b1);
    fetch("v_mux_swing_mv",      v_mux_swing_mv,      1'b1);
    fetch("t_mux_half_ns",       t_mux_half_ns,       1'b1);
    fetch("dl_coupling_pct",     dl_coupling_pct,     1'b0);
    fetch("v_write_bitline_mv",  v_write_bitline_mv,  1'b0);
    fetch("v_write_trip_mv",     v_write_trip_mv,     1'b1);
    fetch("t_sense_ns",          t_sense_ns,          1'b1);
    fetch("t_output_ns",         t_output_ns,         1'b1);
    fetch("sigma_offset_mv",     sigma_offset_mv,     1'b1);

    // The selected bitline is pulled by the cell, whose current builds up
    // over the word line's upper edge, and feeds the data line through the
    // mux. SELB's rise takes the mux's overdrive away, so the data line
    // stops falling before SAE, and the latch fires on what it held then.
    // The held data line follows the falling one by its coupling share.
    v_dataline_fall_mv = dataline_fall_mv(t_replica_ns);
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
