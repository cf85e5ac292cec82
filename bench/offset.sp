offset: sense amplifier input offset of the column slice, bisected in one run
* ----------------------------------------------------------------------------
* offset.sp  Sense amplifier input offset by bisection
* ----------------------------------------------------------------------------

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/sram_column.spice

* ============================================================================
* Trial
* ============================================================================
* Each trial fires SAE twice. The first firing has both bitlines at the
* common level and gives the probe, the latch differential early in its
* resolution, which depends on the sample's mismatch and on nothing the
* search changes. The second firing has BL0 - BLB0 = dv and gives the
* decision, strobed 1.2 ns after SAE rises, within the time SAE stays high
* in a read at ss and 1.50 V. The precharge between the firings lasts
* 2.2 ns, about the 2.1 ns that a read at the 3.0 ns low phase gets at ss,
* -40 C, 1.50 V, and the bitlines split 0.8 ns before SAE. With 1.3 ns, at
* ss the first firing's decision was still held on the latch and data
* lines when SAE rose again and set the second: the flip points of two
* samples moved by 37 mV and by more than 38 mV when the gap was lengthened.
*
* As in a read of the macro, the selected mux PMOS (SELB0) closes just
* before SAE rises, which isolates the latch on the data lines from the
* bitlines, and the mux NMOS (SEL0) stays off. With SEL0 on, the latch
* pulled BL0 and its 16 cells through the firing, and at ss three samples
* of the drawn slice had not resolved 5 mV from their flip points.

.param dv     = 0
.param vcm    = {vdd - 0.15}
.param vbl    = {vcm + dv / 2}
.param vblb   = {vcm - dv / 2}

* supplies, the stimulus buffers on their own
vdd  vdd 0 {vdd}
vio  vio 0 {vdd}

* ============================================================================
* Controls through standard-cell buffers
* ============================================================================

vsrc_pchb src_pchb 0 PWL(0 0 0.3n 0 0.4n {vdd} 1.8n {vdd} 1.9n 0 4.1n 0 4.2n {vdd})
vsrc_sae  src_sae  0 PWL(0 0 1.2n 0 1.3n {vdd} 1.7n {vdd} 1.8n 0 5.0n 0 5.1n {vdd})
vsrc_selb src_selb 0 PWL(0 0 1.1n 0 1.2n {vdd} 1.9n {vdd} 2.0n 0 4.9n 0 5.0n {vdd})
vsrc_high src_high 0 {vdd}
vsrc_low  src_low  0 0
xbuf_pchb src_pchb 0 0 vio vio pchb  sky130_fd_sc_hd__buf_2
xbuf_sae  src_sae  0 0 vio vio sae   sky130_fd_sc_hd__buf_2
xbuf_sel0 src_low  0 0 vio vio sel0  sky130_fd_sc_hd__buf_2
xbuf_sel1 src_low  0 0 vio vio sel1  sky130_fd_sc_hd__buf_2
xbuf_sel2 src_low  0 0 vio vio sel2  sky130_fd_sc_hd__buf_2
xbuf_sel3 src_low  0 0 vio vio sel3  sky130_fd_sc_hd__buf_2
xbuf_slb0 src_selb 0 0 vio vio selb0 sky130_fd_sc_hd__buf_2
xbuf_slb1 src_high 0 0 vio vio selb1 sky130_fd_sc_hd__buf_2
xbuf_slb2 src_high 0 0 vio vio selb2 sky130_fd_sc_hd__buf_2
xbuf_slb3 src_high 0 0 vio vio selb3 sky130_fd_sc_hd__buf_2
xbuf_wren src_low  0 0 vio vio wren  sky130_fd_sc_hd__buf_2
xbuf_d    src_low  0 0 vio vio d     sky130_fd_sc_hd__buf_2

* ============================================================================
* Bitline levels through 2 kOhm
* ============================================================================
* Both lines sit at VDD during precharge, move to the common level for the
* probe firing, return to VDD, and then split by dv for the decision.

vsrc_bl  src_bl  0 PWL(0 {vdd} 0.4n {vdd} 0.5n {vcm} 1.8n {vcm} 1.9n {vdd} 4.2n {vdd} 4.3n {vbl})
vsrc_blb src_blb 0 PWL(0 {vdd} 0.4n {vdd} 0.5n {vcm} 1.8n {vcm} 1.9n {vdd} 4.2n {vdd} 4.3n {vblb})
rsrc_bl  src_bl  bl0  2k
rsrc_blb src_blb blb0 2k

* ============================================================================
* Column slice with its selected pair loaded by 16 cells
* ============================================================================

xcol bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 sel0 sel1 sel2 sel3
+    selb0 selb1 selb2 selb3 pchb wren sae d out outb vdd 0 sram_column
xdout out outb q vdd 0 sram_dout
cload_q q 0 20f

* estimated wire load, 48 um of bitline at 0.15 fF/um
cwire_bl0  bl0  0 7.2f
cwire_blb0 blb0 0 7.2f
cwire_bl1  bl1  0 7.2f
cwire_blb1 blb1 0 7.2f
cwire_bl2  bl2  0 7.2f
cwire_blb2 blb2 0 7.2f
cwire_bl3  bl3  0 7.2f
cwire_blb3 blb3 0 7.2f

xcell0  bl0 blb0 0 vdd 0 sram_cell
xcell1  bl0 blb0 0 vdd 0 sram_cell
xcell2  bl0 blb0 0 vdd 0 sram_cell
xcell3  bl0 blb0 0 vdd 0 sram_cell
xcell4  bl0 blb0 0 vdd 0 sram_cell
xcell5  bl0 blb0 0 vdd 0 sram_cell
xcell6  bl0 blb0 0 vdd 0 sram_cell
xcell7  bl0 blb0 0 vdd 0 sram_cell
xcell8  bl0 blb0 0 vdd 0 sram_cell
xcell9  bl0 blb0 0 vdd 0 sram_cell
xcell10 bl0 blb0 0 vdd 0 sram_cell
xcell11 bl0 blb0 0 vdd 0 sram_cell
xcell12 bl0 blb0 0 vdd 0 sram_cell
xcell13 bl0 blb0 0 vdd 0 sram_cell
xcell14 bl0 blb0 0 vdd 0 sram_cell
xcell15 bl0 blb0 0 vdd 0 sram_cell

* alternating data, so that no cell starts at its metastable point
.ic v(xcell0.q)=0      v(xcell0.qb)={vdd}  v(xcell1.q)={vdd}  v(xcell1.qb)=0
.ic v(xcell2.q)=0      v(xcell2.qb)={vdd}  v(xcell3.q)={vdd}  v(xcell3.qb)=0
.ic v(xcell4.q)=0      v(xcell4.qb)={vdd}  v(xcell5.q)={vdd}  v(xcell5.qb)=0
.ic v(xcell6.q)=0      v(xcell6.qb)={vdd}  v(xcell7.q)={vdd}  v(xcell7.qb)=0
.ic v(xcell8.q)=0      v(xcell8.qb)={vdd}  v(xcell9.q)={vdd}  v(xcell9.qb)=0
.ic v(xcell10.q)=0     v(xcell10.qb)={vdd} v(xcell11.q)={vdd} v(xcell11.qb)=0
.ic v(xcell12.q)=0     v(xcell12.qb)={vdd} v(xcell13.q)={vdd} v(xcell13.qb)=0
.ic v(xcell14.q)=0     v(xcell14.qb)={vdd} v(xcell15.q)={vdd} v(xcell15.qb)=0

.save v(vdd) v(xcol.dl) v(xcol.dlb) v(out) v(outb)

* ============================================================================
* Bisection over +-64 mV
* ============================================================================
* Seven trials leave a bracket of 1 mV, under a tenth of the specification's
* 12 mV limit on offset sigma. Every trial is written to offset_trials.txt,
* which measure/offset.py checks and reduces.

.control
set low = -0.064
set high = 0.064
let trials = 7
let trial = 0
echo "trials $&trials" > offset_trials.txt
echo "# trial dv_mv decision probe_mv resolved" >> offset_trials.txt

while trial < trials
  let mid = ($low + $high) / 2
  alterparam dv = $&mid
  reset
  tran 20p 6.4n

  let probe = 1e30
  let dl = 1e30
  let dlb = 1e30
  let vout = 1e30
  let voutb = 1e30
  let latch_diff = v(xcol.dl) - v(xcol.dlb)
  meas tran probe find latch_diff at=1.45n
  meas tran dl    find v(xcol.dl)  at=6.3n
  meas tran dlb   find v(xcol.dlb) at=6.3n
  meas tran vout  find v(out)  at=6.3n
  meas tran voutb find v(outb) at=6.3n
  if probe > 1e29 | dl > 1e29 | dlb > 1e29 | vout > 1e29 | voutb > 1e29
    echo "offset bench: a measurement failed in trial $&trial"
    break
  end

  * decision 1 reads a 1, with DLB pulled down and OUT high
  let decision = dl gt dlb
  let resolved = abs(vout - voutb) gt 0.5 * v(vdd)[0]
  let dv_mv = mid * 1000
  let probe_mv = probe * 1000
  echo "$&trial $&dv_mv $&decision $&probe_mv $&resolved" >> offset_trials.txt
  if decision
    set high = "$&mid"
  else
    set low = "$&mid"
  end
  let trial = trial + 1
end
rusage totalcputime
.endc
.end
