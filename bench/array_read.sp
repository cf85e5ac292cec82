Bitline development of the drawn array, near and far column
* ----------------------------------------------------------------------------
* array_read.sp  Bitline development of one row of the array
* ----------------------------------------------------------------------------

.include ../cells/sram_array.spice
.include ic/array_read_ic.inc
.options klu

* ============================================================================
* Supplies
* ============================================================================

Vdd    vdd    0  {vdd}

* ============================================================================
* Array
* ============================================================================

xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd 0 sram_array

* ============================================================================
* Precharge
* ============================================================================
* Ideal switches hold every bitline at VDD and open at 0.8 ns, 0.2 ns
* before the word-line driver's input starts to rise.

Vpch   pch    0  pwl(0 {vdd} 0.80n {vdd} 0.85n 0)
.model precharge sw vt={vdd/2} vh=0 ron=10 roff=1e12
Sbl0   vdd bl0   pch 0 precharge
Sbl1   vdd bl1   pch 0 precharge
Sbl2   vdd bl2   pch 0 precharge
Sbl3   vdd bl3   pch 0 precharge
Sbl4   vdd bl4   pch 0 precharge
Sbl5   vdd bl5   pch 0 precharge
Sbl6   vdd bl6   pch 0 precharge
Sbl7   vdd bl7   pch 0 precharge
Sbl8   vdd bl8   pch 0 precharge
Sbl9   vdd bl9   pch 0 precharge
Sbl10  vdd bl10  pch 0 precharge
Sbl11  vdd bl11  pch 0 precharge
Sbl12  vdd bl12  pch 0 precharge
Sbl13  vdd bl13  pch 0 precharge
Sbl14  vdd bl14  pch 0 precharge
Sbl15  vdd bl15  pch 0 precharge
Sblb0  vdd blb0  pch 0 precharge
Sblb1  vdd blb1  pch 0 precharge
Sblb2  vdd blb2  pch 0 precharge
Sblb3  vdd blb3  pch 0 precharge
Sblb4  vdd blb4  pch 0 precharge
Sblb5  vdd blb5  pch 0 precharge
Sblb6  vdd blb6  pch 0 precharge
Sblb7  vdd blb7  pch 0 precharge
Sblb8  vdd blb8  pch 0 precharge
Sblb9  vdd blb9  pch 0 precharge
Sblb10 vdd blb10 pch 0 precharge
Sblb11 vdd blb11 pch 0 precharge
Sblb12 vdd blb12 pch 0 precharge
Sblb13 vdd blb13 pch 0 precharge
Sblb14 vdd blb14 pch 0 precharge
Sblb15 vdd blb15 pch 0 precharge

* ============================================================================
* Word lines
* ============================================================================
* WL0 is driven at its left-edge port by the macro's word-line driver.
* Extraction is capacitance only, so the word line has no resistance and
* the far cell sees the port's edge: the figures measure the bitline
* capacitance and the cell current, not the word line's RC delay.

Vpa    pa     0  pwl(0 0 1.0n 0 1.1n {vdd})
xdrv   pa vdd wl0 vdd 0 sram_wl_driver

Vwl1   wl1    0  0
Vwl2   wl2    0  0
Vwl3   wl3    0  0
Vwl4   wl4    0  0
Vwl5   wl5    0  0
Vwl6   wl6    0  0
Vwl7   wl7    0  0
Vwl8   wl8    0  0
Vwl9   wl9    0  0
Vwl10  wl10   0  0
Vwl11  wl11   0  0
Vwl12  wl12   0  0
Vwl13  wl13   0  0
Vwl14  wl14   0  0
Vwl15  wl15   0  0

* ============================================================================
* Initial state
* ============================================================================
* The storage nodes hold the checkerboard of the generated include. Row 0
* stores 0 in column 0, which pulls BL0 down, and 1 in column 15, which
* pulls BLB15 down. The run starts from these conditions (uic), so the
* driver's idle nodes are set here too; the precharge switches bring the
* bitlines up within picoseconds.

.ic v(wl0)=0 v(xdrv.wlb)={vdd} v(xdrv.sa)=0

.tran 2p 2.5n uic

.control
save v(wl0) v(bl0) v(blb0) v(bl15) v(blb15) v(vdd)
run
let t_wl = 1e30
let t_near = 1e30
let t_far = 1e30
let half = v(vdd)[0] / 2

let near_diff = v(blb0) - v(bl0)
let far_diff = v(bl15) - v(blb15)
meas tran t_wl when v(wl0)=$&half rise=1
meas tran t_near when near_diff=0.15 rise=1
meas tran t_far when far_diff=0.15 rise=1

* a failed meas keeps the sentinel: print figures only if none did
let failed = (t_wl gt 1e29) + (t_near gt 1e29) + (t_far gt 1e29)
if failed eq 0
  let near_ps = (t_near - t_wl) * 1e12
  let far_ps = (t_far - t_wl) * 1e12
  echo "t_bl150_near_ps = $&near_ps"
  echo "t_bl150_far_ps = $&far_ps"
else
  echo "array_read: $&failed measurements failed, no figures"
end
rusage totalcputime
.endc

.end
