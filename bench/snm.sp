Read static noise margin of one bit cell
* ----------------------------------------------------------------------------
* snm.sp  Read butterfly of one bit cell
* ----------------------------------------------------------------------------

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.csparam vmax = {vdd}

* ============================================================================
* Supplies
* ============================================================================

Vdd    vdd    0  {vdd}
Vdrive vdrive 0  {vdd}

* ============================================================================
* Cell under read
* ============================================================================

* Bitlines are clamped at the precharge level, the worst case for read
* disturb. The word line comes through a standard-cell buffer.
Vwlin  wlin   0  {vdd}
xwlbuf wlin 0 0 vdrive vdrive wl sky130_fd_sc_hd__buf_2

xcell  vdd vdd wl vdd 0 sram_cell

* Each storage node is forced from the top level through its own resistor.
* Only the swept one is made low, so the cell itself is never broken and
* both half-curves come from one mismatch draw.
Vq     forceq  0  0
Vqb    forceqb 0  0
Rq     forceq  xcell.q   1e12
Rqb    forceqb xcell.qb  1e12

.control
set wr_singlescale
set wr_vecnames
let step = vmax / 300
save v(xcell.q) v(xcell.qb)

* QB against forced Q
alter rq = 1e-3
alter rqb = 1e12
dc vq 0 $&vmax $&step
wrdata snm_forced_q.dat v(xcell.q) v(xcell.qb)

* Q against forced QB
alter rq = 1e12
alter rqb = 1e-3
dc vqb 0 $&vmax $&step
wrdata snm_forced_qb.dat v(xcell.q) v(xcell.qb)
rusage totalcputime
.endc

.end
