col_rw: write 0 and 1 into a loaded column and read them back
* ----------------------------------------------------------------------------
* col_rw.sp  Write and read back through the column slice
* ----------------------------------------------------------------------------

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../cells/sram_column.spice

* ============================================================================
* Cycles
* ============================================================================
* Four cycles of 5 ns on cell 5 of pair 0, which starts at 1: write 0,
* read, write 1, read. The bench stands in for the control block. The
* column select and WREN lead the word line by 0.1 ns, SAE fires tdev after the
* word line, and the word line falls 0.3 ns after SAE. As in the macro, the
* mux NMOS (SEL) opens in writes alone, and in reads the mux PMOS closes
* just before SAE, isolating the latch on the data lines.
* All times in ns.

.param tdev = 0.15
.param tsae1 = {5.2 + tdev}
.param tsae2 = {15.2 + tdev}

vdd  vdd 0 {vdd}
vio  vio 0 {vdd}

vsrc_pchb src_pchb 0 PWL(0 0 1.0n 0 1.1n {vdd} 3.3n {vdd} 3.4n 0
+                        5.0n 0 5.1n {vdd} 8.2n {vdd} 8.3n 0
+                        10.0n 0 10.1n {vdd} 13.3n {vdd} 13.4n 0
+                        15.0n 0 15.1n {vdd} 18.2n {vdd} 18.3n 0)
vsrc_wl   src_wl   0 PWL(0 0 1.2n 0 1.3n {vdd} 3.0n {vdd} 3.1n 0
+                        5.2n 0 5.3n {vdd} {tsae1 * 1n + 0.3n} {vdd} {tsae1 * 1n + 0.4n} 0
+                        11.2n 0 11.3n {vdd} 13.0n {vdd} 13.1n 0
+                        15.2n 0 15.3n {vdd} {tsae2 * 1n + 0.3n} {vdd} {tsae2 * 1n + 0.4n} 0)
vsrc_sel  src_sel  0 PWL(0 0 1.1n 0 1.2n {vdd} 3.0n {vdd} 3.1n 0
+                        11.1n 0 11.2n {vdd} 13.0n {vdd} 13.1n 0)
vsrc_selb src_selb 0 PWL(0 {vdd} 1.1n {vdd} 1.2n 0 3.0n 0 3.1n {vdd}
+                        5.1n {vdd} 5.2n 0 {tsae1 * 1n - 0.1n} 0 {tsae1 * 1n} {vdd}
+                        11.1n {vdd} 11.2n 0 13.0n 0 13.1n {vdd}
+                        15.1n {vdd} 15.2n 0 {tsae2 * 1n - 0.1n} 0 {tsae2 * 1n} {vdd})
vsrc_wren src_wren 0 PWL(0 0 1.1n 0 1.2n {vdd} 3.0n {vdd} 3.1n 0
+                        11.1n 0 11.2n {vdd} 13.0n {vdd} 13.1n 0)
vsrc_d    src_d    0 PWL(0 0 9.0n 0 9.1n {vdd})
vsrc_sae  src_sae  0 PWL(0 0 {tsae1 * 1n} 0 {tsae1 * 1n + 0.1n} {vdd} 8.0n {vdd} 8.1n 0
+                        {tsae2 * 1n} 0 {tsae2 * 1n + 0.1n} {vdd} 18.0n {vdd} 18.1n 0)
vsrc_low  src_low  0 0
vsrc_high src_high 0 {vdd}

xbuf_pchb src_pchb 0 0 vio vio pchb  sky130_fd_sc_hd__buf_2
xbuf_wl   src_wl   0 0 vio vio wl5   sky130_fd_sc_hd__buf_8
xbuf_sel0 src_sel  0 0 vio vio sel0  sky130_fd_sc_hd__buf_2
xbuf_slb0 src_selb 0 0 vio vio selb0 sky130_fd_sc_hd__buf_2
xbuf_sel1 src_low  0 0 vio vio sel1  sky130_fd_sc_hd__buf_2
xbuf_sel2 src_low  0 0 vio vio sel2  sky130_fd_sc_hd__buf_2
xbuf_sel3 src_low  0 0 vio vio sel3  sky130_fd_sc_hd__buf_2
xbuf_slb1 src_high 0 0 vio vio selb1 sky130_fd_sc_hd__buf_2
xbuf_slb2 src_high 0 0 vio vio selb2 sky130_fd_sc_hd__buf_2
xbuf_slb3 src_high 0 0 vio vio selb3 sky130_fd_sc_hd__buf_2
xbuf_wren src_wren 0 0 vio vio wren  sky130_fd_sc_hd__buf_2
xbuf_d    src_d    0 0 vio vio d     sky130_fd_sc_hd__buf_2
xbuf_sae  src_sae  0 0 vio vio sae   sky130_fd_sc_hd__buf_2

* ============================================================================
* Column slice, 16 cells on pair 0, output latch
* ============================================================================

xcol bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 sel0 sel1 sel2 sel3
+    selb0 selb1 selb2 selb3 pchb wren sae d out outb vdd 0 sram_column
xdout out outb q vdd 0 sram_dout
cload_q q 0 20f

* estimated wire loads, 48 um of bitline and 56 um of word line at 0.15 fF/um
cwire_bl0  bl0  0 7.2f
cwire_blb0 blb0 0 7.2f
cwire_bl1  bl1  0 7.2f
cwire_blb1 blb1 0 7.2f
cwire_bl2  bl2  0 7.2f
cwire_blb2 blb2 0 7.2f
cwire_bl3  bl3  0 7.2f
cwire_blb3 blb3 0 7.2f
cwire_wl5  wl5  0 8.4f

* the other 30 pass gates of the word line, 0.55 x 0.18 um at about 8.5 fF/um^2
cgate_wl5  wl5  0 25f

xcell0  bl0 blb0 0   vdd 0 sram_cell
xcell1  bl0 blb0 0   vdd 0 sram_cell
xcell2  bl0 blb0 0   vdd 0 sram_cell
xcell3  bl0 blb0 0   vdd 0 sram_cell
xcell4  bl0 blb0 0   vdd 0 sram_cell
xcell5  bl0 blb0 wl5 vdd 0 sram_cell
xcell6  bl0 blb0 0   vdd 0 sram_cell
xcell7  bl0 blb0 0   vdd 0 sram_cell
xcell8  bl0 blb0 0   vdd 0 sram_cell
xcell9  bl0 blb0 0   vdd 0 sram_cell
xcell10 bl0 blb0 0   vdd 0 sram_cell
xcell11 bl0 blb0 0   vdd 0 sram_cell
xcell12 bl0 blb0 0   vdd 0 sram_cell
xcell13 bl0 blb0 0   vdd 0 sram_cell
xcell14 bl0 blb0 0   vdd 0 sram_cell
xcell15 bl0 blb0 0   vdd 0 sram_cell

* cell 5 and its neighbours hold the opposite of what is written first
.ic v(xcell0.q)=0      v(xcell0.qb)={vdd}  v(xcell1.q)={vdd}  v(xcell1.qb)=0
.ic v(xcell2.q)=0      v(xcell2.qb)={vdd}  v(xcell3.q)={vdd}  v(xcell3.qb)=0
.ic v(xcell4.q)=0      v(xcell4.qb)={vdd}  v(xcell5.q)={vdd}  v(xcell5.qb)=0
.ic v(xcell6.q)=0      v(xcell6.qb)={vdd}  v(xcell7.q)={vdd}  v(xcell7.qb)=0
.ic v(xcell8.q)=0      v(xcell8.qb)={vdd}  v(xcell9.q)={vdd}  v(xcell9.qb)=0
.ic v(xcell10.q)=0     v(xcell10.qb)={vdd} v(xcell11.q)={vdd} v(xcell11.qb)=0
.ic v(xcell12.q)=0     v(xcell12.qb)={vdd} v(xcell13.q)={vdd} v(xcell13.qb)=0
.ic v(xcell14.q)=0     v(xcell14.qb)={vdd} v(xcell15.q)={vdd} v(xcell15.qb)=0
.ic v(xdout.state)={vdd} v(xdout.stateb)=0

.save v(vdd) v(sae) v(wl5) v(q) v(out) v(outb) v(bl0) v(blb0) v(xcol.dl) v(xcol.dlb)
+     v(xcell5.q) v(xcell5.qb) i(vdd)
.tran 20p 20n

* ============================================================================
* Checks
* ============================================================================

.control
run
let half = v(vdd)[0] / 2
let vsup = v(vdd)[0]
let failed = 0

* cell state after each write, bitline pair and Q after each read
meas tran cell_w0 find v(xcell5.q) at=4.5n
meas tran cell_w1 find v(xcell5.q) at=14.5n
meas tran q_r0    find v(q) at=9.5n
meas tran q_r1    find v(q) at=19.5n

* write times, word line to the fall of the node pulled low
meas tran t_wl_w0   when v(wl5)=$&half rise=1
meas tran t_flip_w0 when v(xcell5.q)=$&half fall=1
meas tran t_wl_w1   when v(wl5)=$&half rise=3
meas tran t_flip_w1 when v(xcell5.qb)=$&half fall=1

* sense enable, differentials at SAE, SAE to Q
meas tran t_sae_r0 when v(sae)=$&half rise=1
meas tran t_sae_r1 when v(sae)=$&half rise=2
meas tran t_q_r0   when v(q)=$&half fall=1
meas tran t_q_r1   when v(q)=$&half rise=1
let bl_diff = v(bl0) - v(blb0)
let dl_diff = v(xcol.dl) - v(xcol.dlb)
meas tran bl_r0    find bl_diff    when v(sae)=$&half rise=1
meas tran bl_r1    find bl_diff    when v(sae)=$&half rise=2
meas tran dl_r0    find dl_diff    when v(sae)=$&half rise=1
meas tran dl_r1    find dl_diff    when v(sae)=$&half rise=2

let bit_errors = (cell_w0 gt half) + (cell_w1 lt half) + (q_r0 gt half) + (q_r1 lt half)
let write0_ns = (t_flip_w0 - t_wl_w0) * 1e9
let write1_ns = (t_flip_w1 - t_wl_w1) * 1e9
let sae_to_q0_ns = (t_q_r0 - t_sae_r0) * 1e9
let sae_to_q1_ns = (t_q_r1 - t_sae_r1) * 1e9
let bl_diff_r0_mv = -bl_r0 * 1000
let bl_diff_r1_mv = bl_r1 * 1000
let dl_diff_r0_mv = -dl_r0 * 1000
let dl_diff_r1_mv = dl_r1 * 1000
echo "bit_errors = $&bit_errors"
echo "write0_ns = $&write0_ns"
echo "write1_ns = $&write1_ns"
echo "sae_to_q0_ns = $&sae_to_q0_ns"
echo "sae_to_q1_ns = $&sae_to_q1_ns"
echo "bl_diff_r0_mv = $&bl_diff_r0_mv"
echo "bl_diff_r1_mv = $&bl_diff_r1_mv"
echo "dl_diff_r0_mv = $&dl_diff_r0_mv"
echo "dl_diff_r1_mv = $&dl_diff_r1_mv"
.endc
.end
