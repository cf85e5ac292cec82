Hold static noise margin of one bit cell
* ----------------------------------------------------------------------------
* hold_snm.sp  Hold butterfly of one bit cell
* ----------------------------------------------------------------------------

.csparam vmax = {vdd}

* ngspice puts gmin, 1e-12 S by default, across every junction, and a held
* cell draws only 1e-17 to 3e-16 A below 0.6 V at -40 C. At the default each
* storage node is pulled towards a quarter of the supply, and its transfer
* curve bends into two steps. The curves stop moving from 1e-17 S down.
.options gmin=1e-18

* ============================================================================
* Supply and idle lines
* ============================================================================

* Word line low and both bitlines precharged, as every unselected cell
* sits in retention
Vdd    vdd    0  {vdd}
Vwl    wl     0  0

* ============================================================================
* Cell on hold
* ============================================================================

xcell  vdd vdd wl vdd 0 sram_cell

* Each storage node is forced from the top level through its own resistor.
* Only the swept one is made low, so the cell itself is never broken and
* both half-curves come from one mismatch draw. The resistor left open is
* 1e18 ohm, as 1e12 ohm would draw far more than the cell's pull-up gives.
Vq     forceq  0  0
Vqb    forceqb 0  0
Rq     forceq  xcell.q   1e18
Rqb    forceqb xcell.qb  1e18

.control
set wr_singlescale
set wr_vecnames
let step = vmax / 300
save v(xcell.q) v(xcell.qb)

* QB against forced Q
alter rq = 1e-3
alter rqb = 1e18
dc vq 0 $&vmax $&step
wrdata snm_forced_q.dat v(xcell.q) v(xcell.qb)

* Q against forced QB
alter rq = 1e18
alter rqb = 1e-3
dc vqb 0 $&vmax $&step
wrdata snm_forced_qb.dat v(xcell.q) v(xcell.qb)
rusage totalcputime
.endc

.end
