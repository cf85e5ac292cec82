leakage: idle supply current of the macro
* ----------------------------------------------------------------------------
* leakage.sp  Idle supply current of the whole macro
* ----------------------------------------------------------------------------

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/sram_array.spice
.include ../cells/sram_row_decoder.spice
.include ../cells/sram_column.spice
.include ../cells/sram_macro.spice
.include ic/array_ic.inc

* KLU in place of Sparse 1.3, as in the other macro benches
.options klu

* output latches start holding 0
.ic v(xmacro.xdout0.state)=0 v(xmacro.xdout0.stateb)={vdd}
.ic v(xmacro.xdout1.state)=0 v(xmacro.xdout1.stateb)={vdd}
.ic v(xmacro.xdout2.state)=0 v(xmacro.xdout2.stateb)={vdd}
.ic v(xmacro.xdout3.state)=0 v(xmacro.xdout3.stateb)={vdd}

* supplies, the input buffers on their own
vdd  vdd 0 {vdd}
vio  vio 0 {vdd}

* clock low and chip deselected, every other input low
vsrc_clk src_clk 0 0
vsrc_csb src_csb 0 {vdd}
vsrc_low src_low 0 0
xbuf_clk src_clk 0 0 vio vio CLK sky130_fd_sc_hd__buf_4
xbuf_csb src_csb 0 0 vio vio CSB sky130_fd_sc_hd__buf_2
xbuf_web src_low 0 0 vio vio WEB sky130_fd_sc_hd__buf_2
xbuf_a0  src_low 0 0 vio vio A0  sky130_fd_sc_hd__buf_2
xbuf_a1  src_low 0 0 vio vio A1  sky130_fd_sc_hd__buf_2
xbuf_a2  src_low 0 0 vio vio A2  sky130_fd_sc_hd__buf_2
xbuf_a3  src_low 0 0 vio vio A3  sky130_fd_sc_hd__buf_2
xbuf_a4  src_low 0 0 vio vio A4  sky130_fd_sc_hd__buf_2
xbuf_a5  src_low 0 0 vio vio A5  sky130_fd_sc_hd__buf_2
xbuf_d0  src_low 0 0 vio vio D0  sky130_fd_sc_hd__buf_2
xbuf_d1  src_low 0 0 vio vio D1  sky130_fd_sc_hd__buf_2
xbuf_d2  src_low 0 0 vio vio D2  sky130_fd_sc_hd__buf_2
xbuf_d3  src_low 0 0 vio vio D3  sky130_fd_sc_hd__buf_2

xmacro CLK CSB WEB A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 Q1 Q2 Q3 vdd 0 sram_macro
cload0 Q0 0 20f
cload1 Q1 0 20f
cload2 Q2 0 20f
cload3 Q3 0 20f

* The transient starts from the initial conditions (uic), with no operating
* point, which took over 1,100 s of gmin stepping. Nodes between two off
* devices start at 0 V and charge through leakage alone, nA into fF, which
* takes microseconds, so the run lasts 6 us. No input moves, so once the
* first nanoseconds have settled the step may grow to 50 ns. Steps that
* long leave the output grid uneven, so the windows are set by time.
* Gear integration, because the trapezoidal rule rang by +-13 uA from
* step to step about a settled current of 0.06 uA.
.options method=gear
.save v(vdd) i(vdd)
.tran 1n 6u 0 50n uic

* ============================================================================
* Supply current over two late windows of 1 us
* ============================================================================

.control
run
let charge_early = 1e30
let charge_late = 1e30
let supply_end = 1e30
meas tran charge_early integ i(vdd) from=4u to=5u
meas tran charge_late integ i(vdd) from=5u to=6u

* integ stops at the end of a short run without failing, so the end of the
* late window is strobed as well
meas tran supply_end find v(vdd) at=6u
if (charge_early gt 1e29) | (charge_late gt 1e29) | (supply_end gt 1e29)
  echo "leakage: supply charge not measured, no figure"
else
  let idd_early_ua = -charge_early / 1e-6 * 1e6
  let idd_late_ua = -charge_late / 1e-6 * 1e6
  echo "idd_early_ua = $&idd_early_ua"
  echo "idd_late_ua = $&idd_late_ua"

  * The figure stands only once the current has settled, with the two
  * windows within 10% of each other.
  if abs(idd_late_ua - idd_early_ua) le 0.1 * abs(idd_late_ua)
    echo "idd_ua = $&idd_late_ua"
  else
    echo "leakage: the windows differ by more than 10%, not settled, no figure"
  end
end
rusage totalcputime
.endc
.end
