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
* devices start at 0 V and charge through leakage alone, so the current is
* the mean over 190 to 200 ns; at 30 to 40 ns they still moved it by 0.15 uA.
* A 1 ns step is no shortcut, as it left the integral with the wrong sign.
.save v(vdd) i(vdd)
.tran 100p 200n uic

.control
run
let charge = 1e30
meas tran charge integ i(vdd) from=190n to=200n
if charge gt 1e29
  echo "leakage: supply charge not measured, no figure"
else
  let idd_ua = -charge / 10e-9 * 1e6
  echo "idd_ua = $&idd_ua"
end
rusage totalcputime
.endc
.end
