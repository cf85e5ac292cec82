Read current and hold leakage of one bit cell
* ----------------------------------------------------------------------------
* cell_current.sp  Bit cell read current and leakage
* ----------------------------------------------------------------------------

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ============================================================================
* Supplies
* ============================================================================

Vdrive vdrive 0  {vdd}

* ============================================================================
* Cell read from a precharged BL
* ============================================================================

Vwlin    wlin     0  pwl(0 0 0.5n 0 0.6n {vdd})
xwlbuf   wlin 0 0 vdrive vdrive wl sky130_fd_sc_hd__buf_2

Vreadvdd readvdd  0  {vdd}
Vreadbl  readbl   0  {vdd}
Vreadblb readblb  0  {vdd}
xread    readbl readblb wl readvdd 0 sram_cell

* ============================================================================
* Cell holding a 1 with its word line low
* ============================================================================

Vholdwl  holdwl   0  0
xholdbuf holdwl 0 0 vdrive vdrive wloff sky130_fd_sc_hd__buf_2

Vholdvdd holdvdd  0  {vdd}
Vholdbl  holdbl   0  {vdd}
Vholdblb holdblb  0  {vdd}
xhold    holdbl holdblb wloff holdvdd 0 sram_cell

.ic v(xread.q)=0 v(xread.qb)={vdd} v(xhold.q)={vdd} v(xhold.qb)=0

.control
save i(vreadbl) i(vholdvdd) i(vholdbl) i(vholdblb)
tran 20p 3n
let last = length(time) - 1
let read = -i(vreadbl)
let leak = -(i(vholdvdd) + i(vholdbl) + i(vholdblb))
let read_ua = read[last] * 1e6
let leak_na = leak[last] * 1e9
echo "read_current_ua = $&read_ua"
echo "hold_leakage_na = $&leak_na"
.endc

.end
