ctl_rowdec row decoder, WLEN to word line
* ----------------------------------------------------------------------------
* ctl_rowdec.sp  Row decoder delay into word-line loads
* ----------------------------------------------------------------------------

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../cells/sram_row_decoder.spice
.include ctl_wl_load.inc

* ============================================================================
* Supplies and stimulus
* ============================================================================

vdd  vdd  0 {vdd}
vddi vddi 0 {vdd}

* addresses 15, 0, 10, 5, set 1 ns before each WLEN pulse
vwlen s_wlen 0 pwl(0 0 2n 0 2.1n {vdd} 5n {vdd} 5.1n 0 12n 0 12.1n {vdd} 15n {vdd} 15.1n 0
+ 22n 0 22.1n {vdd} 25n {vdd} 25.1n 0 32n 0 32.1n {vdd} 35n {vdd} 35.1n 0)
va2 s_a2 0 pwl(0 0 1n 0 1.1n {vdd} 11n {vdd} 11.1n 0 21n 0 31n 0 31.1n {vdd})
va3 s_a3 0 pwl(0 0 1n 0 1.1n {vdd} 11n {vdd} 11.1n 0 21n 0 21.1n {vdd} 31n {vdd} 31.1n 0)
va4 s_a4 0 pwl(0 0 1n 0 1.1n {vdd} 11n {vdd} 11.1n 0 21n 0 31n 0 31.1n {vdd})
va5 s_a5 0 pwl(0 0 1n 0 1.1n {vdd} 11n {vdd} 11.1n 0 21n 0 21.1n {vdd} 31n {vdd} 31.1n 0)

xbuf_wlen s_wlen 0 0 vddi vddi wlen sky130_fd_sc_hd__buf_2
xbuf_a2   s_a2   0 0 vddi vddi a2   sky130_fd_sc_hd__buf_2
xbuf_a3   s_a3   0 0 vddi vddi a3   sky130_fd_sc_hd__buf_2
xbuf_a4   s_a4   0 0 vddi vddi a4   sky130_fd_sc_hd__buf_2
xbuf_a5   s_a5   0 0 vddi vddi a5   sky130_fd_sc_hd__buf_2

* ============================================================================
* Device under test
* ============================================================================

xdut a2 a3 a4 a5 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 sram_row_decoder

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

.tran 20p 40n

* ============================================================================
* Measurements
* ============================================================================

.control
save vdd wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
run
let vsup = v(vdd)[1]
let half = vsup/2
let ninety = 0.9*vsup

* the selected row of each pulse, in order
let rows = vector(4)
let rows[0] = 15
let rows[1] = 0
let rows[2] = 10
let rows[3] = 5
let worst_rise = 0
let worst_rise90 = 0
let worst_fall = 0
let failures = 0
let pulse = 0
while pulse < 4
  let row = rows[pulse]
  let t_from = 1n + 10n*pulse
  let t_to = t_from + 9n
  let t_wlen_up = 0
  let t_wlen_down = 0
  let t_wl_up = 0
  let t_wl_up90 = 0
  let t_wl_down = 0
  set wlname = wl{$&row}
  meas tran t_wlen_up   when v(wlen)=$&half  rise=1 from=$&t_from to=$&t_to
  meas tran t_wlen_down when v(wlen)=$&half  fall=1 from=$&t_from to=$&t_to
  meas tran t_wl_up     when v($wlname)=$&half   rise=1 from=$&t_from to=$&t_to
  meas tran t_wl_up90   when v($wlname)=$&ninety rise=1 from=$&t_from to=$&t_to
  meas tran t_wl_down   when v($wlname)=$&half   fall=1 from=$&t_from to=$&t_to
  if t_wlen_up = 0 or t_wlen_down = 0 or t_wl_up = 0 or t_wl_up90 = 0 or t_wl_down = 0
    let failures = failures + 1
  else
    let rise = t_wl_up - t_wlen_up
    let rise90 = t_wl_up90 - t_wlen_up
    let fall = t_wl_down - t_wlen_down
    if rise > worst_rise
      let worst_rise = rise
    end
    if rise90 > worst_rise90
      let worst_rise90 = rise90
    end
    if fall > worst_fall
      let worst_fall = fall
    end
  end
  let pulse = pulse + 1
end

* rows never selected must stay low
let unselected_max = 0
foreach row 1 2 3 4 6 7 8 9 11 12 13 14
  let peak = vecmax(v(wl$row))
  if peak > unselected_max
    let unselected_max = peak
  end
end

if failures > 0
  echo "rowdec_meas_failures = $&failures"
else
  let t_wl_ns = worst_rise*1e9
  let t_wl90_ns = worst_rise90*1e9
  let t_wl_fall_ns = worst_fall*1e9
  echo "t_wl_ns = $&t_wl_ns"
  echo "t_wl90_ns = $&t_wl90_ns"
  echo "t_wl_fall_ns = $&t_wl_fall_ns"
end
echo "wl_unselected_max_v = $&unselected_max"
.endc

.end
