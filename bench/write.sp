Write trip point of one bit cell
* ----------------------------------------------------------------------------
* write.sp  Write trip of one bit cell
* ----------------------------------------------------------------------------

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ============================================================================
* Supplies
* ============================================================================

Vdd    vdd    0  {vdd}
Vdrive vdrive 0  {vdd}

* ============================================================================
* Cell under write
* ============================================================================

* Word line and BLB come through standard-cell buffers
Vwlin  wlin   0  {vdd}
xwlbuf wlin 0 0 vdrive vdrive wl sky130_fd_sc_hd__buf_2
Vblbin blbin  0  {vdd}
xblbuf blbin 0 0 vdrive vdrive blb sky130_fd_sc_hd__buf_2

* BL falls at 15 mV/ns, slow against the cell, so the trip is quasi-static
* and the figure is read from the cell's own BL pin.
Vbl    bl     0  pwl(0 {vdd} 1n {vdd} 101n 0)

xcell  bl blb wl vdd 0 sram_cell

.ic v(xcell.q)={vdd} v(xcell.qb)=0

.control
set wr_singlescale
set wr_vecnames
save v(bl) v(xcell.q) v(xcell.qb)
tran 50p 101n
wrdata write_trip.dat v(bl) v(xcell.q) v(xcell.qb)
rusage totalcputime
.endc

.end
