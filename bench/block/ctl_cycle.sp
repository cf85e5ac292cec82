ctl_cycle control, replica and decoders through a read and a write
* ----------------------------------------------------------------------------
* ctl_cycle.sp  Control timing through read, write and deselected cycles
* ----------------------------------------------------------------------------

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../cells/sram_row_decoder.spice
.include ../../cells/sram_column.spice
.include ctl_wl_load.inc

* ============================================================================
* Supplies and stimulus
* ============================================================================

vdd  vdd  0 {vdd}
vddi vddi 0 {vdd}

* 100 MHz clock with a 4.5 ns high phase, rising at 2, 12 and 22 ns
vclk s_clk 0 pwl(0 0 2n 0 2.1n {vdd} 6.6n {vdd} 6.7n 0 12n 0 12.1n {vdd} 16.6n {vdd} 16.7n 0
+ 22n 0 22.1n {vdd} 26.6n {vdd} 26.7n 0)

* inputs change 0.3 ns after each rising edge
* cycle 0 read of word 63, cycle 1 write of 1010 to word 0, cycle 2 deselected
vcsb  s_csb  0 pwl(0 0 2.35n 0 2.45n 0 12.35n 0 12.45n {vdd})
vweb  s_web  0 pwl(0 {vdd} 2.35n {vdd} 2.45n 0 12.35n 0 12.45n {vdd})
va0   s_a0   0 pwl(0 {vdd} 2.35n {vdd} 2.45n 0 12.35n 0 12.45n {vdd})
va1   s_a1   0 pwl(0 {vdd} 2.35n {vdd} 2.45n 0 12.35n 0 12.45n 0)
va2   s_a2   0 pwl(0 {vdd} 2.35n {vdd} 2.45n 0 12.35n 0 12.45n {vdd})
va3   s_a3   0 pwl(0 {vdd} 2.35n {vdd} 2.45n 0 12.35n 0 12.45n 0)
va4   s_a4   0 pwl(0 {vdd} 2.35n {vdd} 2.45n 0 12.35n 0 12.45n {vdd})
va5   s_a5   0 pwl(0 {vdd} 2.35n {vdd} 2.45n 0 12.35n 0 12.45n 0)
vd0   s_d0   0 pwl(0 0 2.35n 0 2.45n 0 12.35n 0 12.45n {vdd})
vd1   s_d1   0 pwl(0 0 2.35n 0 2.45n {vdd} 12.35n {vdd} 12.45n 0)
vd2   s_d2   0 pwl(0 0 2.35n 0 2.45n 0 12.35n 0 12.45n {vdd})
vd3   s_d3   0 pwl(0 0 2.35n 0 2.45n {vdd} 12.35n {vdd} 12.45n 0)

xbuf_clk  s_clk  0 0 vddi vddi clk  sky130_fd_sc_hd__buf_2
xbuf_csb  s_csb  0 0 vddi vddi csb  sky130_fd_sc_hd__buf_2
xbuf_web  s_web  0 0 vddi vddi web  sky130_fd_sc_hd__buf_2
xbuf_a0   s_a0   0 0 vddi vddi a0   sky130_fd_sc_hd__buf_2
xbuf_a1   s_a1   0 0 vddi vddi a1   sky130_fd_sc_hd__buf_2
xbuf_a2   s_a2   0 0 vddi vddi a2   sky130_fd_sc_hd__buf_2
xbuf_a3   s_a3   0 0 vddi vddi a3   sky130_fd_sc_hd__buf_2
xbuf_a4   s_a4   0 0 vddi vddi a4   sky130_fd_sc_hd__buf_2
xbuf_a5   s_a5   0 0 vddi vddi a5   sky130_fd_sc_hd__buf_2
xbuf_d0   s_d0   0 0 vddi vddi d0   sky130_fd_sc_hd__buf_2
xbuf_d1   s_d1   0 0 vddi vddi d1   sky130_fd_sc_hd__buf_2
xbuf_d2   s_d2   0 0 vddi vddi d2   sky130_fd_sc_hd__buf_2
xbuf_d3   s_d3   0 0 vddi vddi d3   sky130_fd_sc_hd__buf_2

* ============================================================================
* Devices under test
* ============================================================================

xlatch_csb csb clk open csb_l vdd 0 sram_latch
xlatch_web web clk open web_l vdd 0 sram_latch
xlatch_a0  a0  clk open a0_l  vdd 0 sram_latch
xlatch_a1  a1  clk open a1_l  vdd 0 sram_latch
xlatch_a2  a2  clk open a2_l  vdd 0 sram_latch
xlatch_a3  a3  clk open a3_l  vdd 0 sram_latch
xlatch_a4  a4  clk open a4_l  vdd 0 sram_latch
xlatch_a5  a5  clk open a5_l  vdd 0 sram_latch
xlatch_d0  d0  clk open d0_l  vdd 0 sram_latch
xlatch_d1  d1  clk open d1_l  vdd 0 sram_latch
xlatch_d2  d2  clk open d2_l  vdd 0 sram_latch
xlatch_d3  d3  clk open d3_l  vdd 0 sram_latch

xcontrol clk csb_l web_l sae rwl pchb wlen wren read open vdd 0 sram_control
xreplica wlen pchb read sae rwl vdd 0 sram_replica
xrow_decoder a2_l a3_l a4_l a5_l wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 sram_row_decoder
xcol_decoder a1_l a0_l wlen web_l sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 vdd 0 sram_col_decoder

* ============================================================================
* Loads
* ============================================================================

* word lines of the array
xload0  wl0  vdd 0 ctl_wl_load
xload1  wl1  vdd 0 ctl_wl_load
xload2  wl2  vdd 0 ctl_wl_load
xload3  wl3  vdd 0 ctl_wl_load
xload4  wl4  vdd 0 ctl_wl_load
xload5  wl5  vdd 0 ctl_wl_load
xload6  wl6  vdd 0 ctl_wl_load
xload7  wl7  vdd 0 ctl_wl_load
xload8  wl8  vdd 0 ctl_wl_load
xload9  wl9  vdd 0 ctl_wl_load
xload10 wl10 vdd 0 ctl_wl_load
xload11 wl11 vdd 0 ctl_wl_load
xload12 wl12 vdd 0 ctl_wl_load
xload13 wl13 vdd 0 ctl_wl_load
xload14 wl14 vdd 0 ctl_wl_load
xload15 wl15 vdd 0 ctl_wl_load

* column slices with their bitlines, no cells
xcolumn0 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3
+ sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 pchb wren sae d0_l out0 outb0 vdd 0 sram_column
xcolumn1 bl4 bl5 bl6 bl7 blb4 blb5 blb6 blb7
+ sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 pchb wren sae d1_l out1 outb1 vdd 0 sram_column
xcolumn2 bl8 bl9 bl10 bl11 blb8 blb9 blb10 blb11
+ sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 pchb wren sae d2_l out2 outb2 vdd 0 sram_column
xcolumn3 bl12 bl13 bl14 bl15 blb12 blb13 blb14 blb15
+ sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 pchb wren sae d3_l out3 outb3 vdd 0 sram_column

* estimated wire loads, bitlines 48 um and the macro's PCHB and WREN runs 56 um
cwire_bl0   bl0   0 7.2f
cwire_blb0  blb0  0 7.2f
cwire_bl1   bl1   0 7.2f
cwire_blb1  blb1  0 7.2f
cwire_bl2   bl2   0 7.2f
cwire_blb2  blb2  0 7.2f
cwire_bl3   bl3   0 7.2f
cwire_blb3  blb3  0 7.2f
cwire_bl4   bl4   0 7.2f
cwire_blb4  blb4  0 7.2f
cwire_bl5   bl5   0 7.2f
cwire_blb5  blb5  0 7.2f
cwire_bl6   bl6   0 7.2f
cwire_blb6  blb6  0 7.2f
cwire_bl7   bl7   0 7.2f
cwire_blb7  blb7  0 7.2f
cwire_bl8   bl8   0 7.2f
cwire_blb8  blb8  0 7.2f
cwire_bl9   bl9   0 7.2f
cwire_blb9  blb9  0 7.2f
cwire_bl10  bl10  0 7.2f
cwire_blb10 blb10 0 7.2f
cwire_bl11  bl11  0 7.2f
cwire_blb11 blb11 0 7.2f
cwire_bl12  bl12  0 7.2f
cwire_blb12 blb12 0 7.2f
cwire_bl13  bl13  0 7.2f
cwire_blb13 blb13 0 7.2f
cwire_bl14  bl14  0 7.2f
cwire_blb14 blb14 0 7.2f
cwire_bl15  bl15  0 7.2f
cwire_blb15 blb15 0 7.2f
cwire_pchb pchb 0 8.4f
cwire_wren wren 0 8.4f

.tran 20p 32n

* ============================================================================
* Measurements
* ============================================================================

.control
save vdd clk pchb wlen wren read open sae rwl sel0 sel1 sel2 sel3 xreplica.rbl xreplica.trip
+ xlatch_a0.en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ csb_l web_l a0_l a1_l a2_l a3_l a4_l a5_l d0_l d1_l d2_l d3_l
run
let vsup = v(vdd)[1]
let half = vsup/2
let failures = 0

* edges, a failed measure leaves its preset -1
let t_clk_up0 = -1
meas tran t_clk_up0 when v(clk)=$&half rise=1 from=1.5n to=5n
let t_pchb_up0 = -1
meas tran t_pchb_up0 when v(pchb)=$&half rise=1 from=2n to=6.5n
let t_wlen_up0 = -1
meas tran t_wlen_up0 when v(wlen)=$&half rise=1 from=2n to=6.5n
let t_wl_up0 = -1
meas tran t_wl_up0 when v(wl15)=$&half rise=1 from=2n to=6.5n
let t_rwl_up0 = -1
meas tran t_rwl_up0 when v(rwl)=$&half rise=1 from=2n to=6.5n
let t_sel_up0 = -1
meas tran t_sel_up0 when v(sel3)=$&half rise=1 from=2n to=6.5n
let t_trip_up0 = -1
meas tran t_trip_up0 when v(xreplica.trip)=$&half rise=1 from=2n to=6.5n
let t_sae_up0 = -1
meas tran t_sae_up0 when v(sae)=$&half rise=1 from=2n to=6.5n
let t_wlen_down0 = -1
meas tran t_wlen_down0 when v(wlen)=$&half fall=1 from=2n to=6.5n
let t_close0 = -1
meas tran t_close0 when v(xlatch_a0.en)=$&half fall=1 from=1.5n to=5n
let t_clk_down0 = -1
meas tran t_clk_down0 when v(clk)=$&half fall=1 from=6n to=9n
let t_pchb_down0 = -1
meas tran t_pchb_down0 when v(pchb)=$&half fall=1 from=6n to=12n
let t_open_up0 = -1
meas tran t_open_up0 when v(open)=$&half rise=1 from=6n to=12n
let t_clk_up1 = -1
meas tran t_clk_up1 when v(clk)=$&half rise=1 from=11.5n to=15n
let t_pchb_up1 = -1
meas tran t_pchb_up1 when v(pchb)=$&half rise=1 from=12n to=16.5n
let t_wlen_up1 = -1
meas tran t_wlen_up1 when v(wlen)=$&half rise=1 from=12n to=16.5n
let t_wl_up1 = -1
meas tran t_wl_up1 when v(wl0)=$&half rise=1 from=12n to=16.5n
let t_rwl_up1 = -1
meas tran t_rwl_up1 when v(rwl)=$&half rise=1 from=12n to=16.5n
let t_sel_up1 = -1
meas tran t_sel_up1 when v(sel0)=$&half rise=1 from=12n to=16.5n
let t_wren_up1 = -1
meas tran t_wren_up1 when v(wren)=$&half rise=1 from=12n to=16.5n
let t_close1 = -1
meas tran t_close1 when v(xlatch_a0.en)=$&half fall=1 from=11.5n to=15n
let t_clk_down1 = -1
meas tran t_clk_down1 when v(clk)=$&half fall=1 from=16n to=19n
let t_wren_down1 = -1
meas tran t_wren_down1 when v(wren)=$&half fall=1 from=16n to=22n
let t_rwl_down1 = -1
meas tran t_rwl_down1 when v(rwl)=$&half fall=1 from=16n to=22n
let t_pchb_down1 = -1
meas tran t_pchb_down1 when v(pchb)=$&half fall=1 from=16n to=22n
let t_open_up1 = -1
meas tran t_open_up1 when v(open)=$&half rise=1 from=16n to=22n
foreach edge t_clk_up0 t_pchb_up0 t_wlen_up0 t_wl_up0 t_rwl_up0 t_sel_up0 t_trip_up0 t_sae_up0 t_wlen_down0 t_close0 t_clk_down0 t_pchb_down0 t_open_up0 t_clk_up1 t_pchb_up1 t_wlen_up1 t_wl_up1 t_rwl_up1 t_sel_up1 t_wren_up1 t_close1 t_clk_down1 t_wren_down1 t_rwl_down1 t_pchb_down1 t_open_up1
  if $edge < 0
    echo "missing edge $edge"
    let failures = failures + 1
  end
end

* SAE must stay low through the write and the deselected cycle
meas tran sae_write_max max v(sae) from=12n to=32n

* every control output and word line stays low in the deselected cycle
let deselect_max = 0
foreach node pchb wlen wren read sae rwl wl0 wl5 wl10 wl15 sel0 sel1 sel2 sel3
  meas tran peak max v($node) from=22n to=32n
  if peak > deselect_max
    let deselect_max = peak
  end
end

* idle state just before each rising edge and at the end
let idle_errors = 0
let low = 0.1*vsup
let high = 0.9*vsup
foreach at 1.9n 11.9n 21.9n 31.9n
  foreach node pchb wlen wren read sae rwl sel0 sel1 sel2 sel3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
    meas tran level find v($node) at=$at
    if level > low
      echo "not idle: $node at $at"
      let idle_errors = idle_errors + 1
    end
  end
  foreach node open xreplica.rbl
    meas tran level find v($node) at=$at
    if level < high
      echo "not idle: $node at $at"
      let idle_errors = idle_errors + 1
    end
  end
end

* latched inputs, held through each high phase and taken while CLK is low
let latch_errors = 0
meas tran level0 find v(csb_l) at=6.4n
meas tran level1 find v(csb_l) at=11.9n
meas tran level2 find v(csb_l) at=16.4n
meas tran level3 find v(csb_l) at=21.9n
let latch_errors = latch_errors + (level0 gt low) + (level1 gt low) + (level2 gt low) + (level3 lt high)
meas tran level0 find v(web_l) at=6.4n
meas tran level1 find v(web_l) at=11.9n
meas tran level2 find v(web_l) at=16.4n
meas tran level3 find v(web_l) at=21.9n
let latch_errors = latch_errors + (level0 lt high) + (level1 gt low) + (level2 gt low) + (level3 lt high)
meas tran level0 find v(a0_l) at=6.4n
meas tran level1 find v(a0_l) at=11.9n
meas tran level2 find v(a0_l) at=16.4n
meas tran level3 find v(a0_l) at=21.9n
let latch_errors = latch_errors + (level0 lt high) + (level1 gt low) + (level2 gt low) + (level3 lt high)
meas tran level0 find v(a1_l) at=6.4n
meas tran level1 find v(a1_l) at=11.9n
meas tran level2 find v(a1_l) at=16.4n
meas tran level3 find v(a1_l) at=21.9n
let latch_errors = latch_errors + (level0 lt high) + (level1 gt low) + (level2 gt low) + (level3 gt low)
meas tran level0 find v(a2_l) at=6.4n
meas tran level1 find v(a2_l) at=11.9n
meas tran level2 find v(a2_l) at=16.4n
meas tran level3 find v(a2_l) at=21.9n
let latch_errors = latch_errors + (level0 lt high) + (level1 gt low) + (level2 gt low) + (level3 lt high)
meas tran level0 find v(a3_l) at=6.4n
meas tran level1 find v(a3_l) at=11.9n
meas tran level2 find v(a3_l) at=16.4n
meas tran level3 find v(a3_l) at=21.9n
let latch_errors = latch_errors + (level0 lt high) + (level1 gt low) + (level2 gt low) + (level3 gt low)
meas tran level0 find v(a4_l) at=6.4n
meas tran level1 find v(a4_l) at=11.9n
meas tran level2 find v(a4_l) at=16.4n
meas tran level3 find v(a4_l) at=21.9n
let latch_errors = latch_errors + (level0 lt high) + (level1 gt low) + (level2 gt low) + (level3 lt high)
meas tran level0 find v(a5_l) at=6.4n
meas tran level1 find v(a5_l) at=11.9n
meas tran level2 find v(a5_l) at=16.4n
meas tran level3 find v(a5_l) at=21.9n
let latch_errors = latch_errors + (level0 lt high) + (level1 gt low) + (level2 gt low) + (level3 gt low)
meas tran level0 find v(d0_l) at=6.4n
meas tran level1 find v(d0_l) at=11.9n
meas tran level2 find v(d0_l) at=16.4n
meas tran level3 find v(d0_l) at=21.9n
let latch_errors = latch_errors + (level0 gt low) + (level1 gt low) + (level2 gt low) + (level3 lt high)
meas tran level0 find v(d1_l) at=6.4n
meas tran level1 find v(d1_l) at=11.9n
meas tran level2 find v(d1_l) at=16.4n
meas tran level3 find v(d1_l) at=21.9n
let latch_errors = latch_errors + (level0 gt low) + (level1 lt high) + (level2 lt high) + (level3 gt low)
meas tran level0 find v(d2_l) at=6.4n
meas tran level1 find v(d2_l) at=11.9n
meas tran level2 find v(d2_l) at=16.4n
meas tran level3 find v(d2_l) at=21.9n
let latch_errors = latch_errors + (level0 gt low) + (level1 gt low) + (level2 gt low) + (level3 lt high)
meas tran level0 find v(d3_l) at=6.4n
meas tran level1 find v(d3_l) at=11.9n
meas tran level2 find v(d3_l) at=16.4n
meas tran level3 find v(d3_l) at=21.9n
let latch_errors = latch_errors + (level0 gt low) + (level1 lt high) + (level2 lt high) + (level3 gt low)

* WREN must stay low in the read
meas tran wren_read_max max v(wren) from=2n to=12n

if failures > 0
  echo "ctl_meas_failures = $&failures"
else
  let clk_pchb = max(t_pchb_up0 - t_clk_up0, t_pchb_up1 - t_clk_up1)
  let pchb_wlen = max(t_wlen_up0 - t_pchb_up0, t_wlen_up1 - t_pchb_up1)
  let clk_wl = max(t_wl_up0 - t_clk_up0, t_wl_up1 - t_clk_up1)
  let wlen_wl = max(t_wl_up0 - t_wlen_up0, t_wl_up1 - t_wlen_up1)
  let wl_lag = max(t_wl_up0 - t_rwl_up0, t_wl_up1 - t_rwl_up1)
  let clk_sel = max(t_sel_up0 - t_clk_up0, t_sel_up1 - t_clk_up1)
  let wlen_sae = t_sae_up0 - t_wlen_up0
  let trip_sae = t_sae_up0 - t_trip_up0
  let rwl_trip = t_trip_up0 - t_rwl_up0
  let clk_sae = t_sae_up0 - t_clk_up0
  let sae_wlen = t_wlen_down0 - t_sae_up0
  let latch_close = max(t_close0 - t_clk_up0, t_close1 - t_clk_up1)
  let fall_pchb = max(t_pchb_down0 - t_clk_down0, t_pchb_down1 - t_clk_down1)
  let fall_open = max(t_open_up0 - t_clk_down0, t_open_up1 - t_clk_down1)
  let fall_rwl_write = t_rwl_down1 - t_clk_down1
  let t_clk_pchb_ns = clk_pchb*1e9
  let t_pchb_wlen_ns = pchb_wlen*1e9
  let t_clk_wl_ns = clk_wl*1e9
  let t_wlen_wl_ns = wlen_wl*1e9
  let wl_lag_ps = wl_lag*1e12
  let t_clk_sel_ns = clk_sel*1e9
  let t_wlen_sae_ns = wlen_sae*1e9
  let t_rwl_trip_ns = rwl_trip*1e9
  let t_trip_sae_ns = trip_sae*1e9
  let t_clk_sae_ns = clk_sae*1e9
  let t_sae_wlen_ns = sae_wlen*1e9
  let t_latch_close_ps = latch_close*1e12
  let t_fall_pchb_ns = fall_pchb*1e9
  let t_fall_open_ns = fall_open*1e9
  let t_fall_rwl_write_ns = fall_rwl_write*1e9
  echo "t_clk_pchb_ns = $&t_clk_pchb_ns"
  echo "t_pchb_wlen_ns = $&t_pchb_wlen_ns"
  echo "t_wlen_wl_ns = $&t_wlen_wl_ns"
  echo "t_clk_wl_ns = $&t_clk_wl_ns"
  echo "wl_lag_ps = $&wl_lag_ps"
  echo "t_clk_sel_ns = $&t_clk_sel_ns"
  echo "t_wlen_sae_ns = $&t_wlen_sae_ns"
  echo "t_rwl_trip_ns = $&t_rwl_trip_ns"
  echo "t_trip_sae_ns = $&t_trip_sae_ns"
  echo "t_clk_sae_ns = $&t_clk_sae_ns"
  echo "t_sae_wlen_ns = $&t_sae_wlen_ns"
  echo "t_latch_close_ps = $&t_latch_close_ps"
  echo "t_fall_pchb_ns = $&t_fall_pchb_ns"
  echo "t_fall_open_ns = $&t_fall_open_ns"
  echo "t_fall_rwl_write_ns = $&t_fall_rwl_write_ns"
end
echo "sae_write_max_v = $&sae_write_max"
echo "wren_read_max_v = $&wren_read_max"
echo "deselect_max_v = $&deselect_max"
echo "idle_errors = $&idle_errors"
echo "latch_errors = $&latch_errors"
.endc

.end
