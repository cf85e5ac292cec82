* ----------------------------------------------------------------------------
* sram_latch.spice  Input latch, transparent while LE is high
* ----------------------------------------------------------------------------

.subckt sram_latch D LE LEB Q VDD VSS

* data inverters, long channels on purpose
* They delay D by about as much as the clock input lags the bench edge at
* the slow corner, which buys hold time and costs only setup, of which the
* low phase has nanoseconds.
XMPD     DB     D      VDD    VDD  sky130_fd_pr__pfet_01v8      W=0.42   L=0.25   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMND     DB     D      VSS    VSS  sky130_fd_pr__nfet_01v8      W=0.42   L=0.25   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPDD    DD     DB     VDD    VDD  sky130_fd_pr__pfet_01v8      W=0.42   L=0.25   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNDD    DD     DB     VSS    VSS  sky130_fd_pr__nfet_01v8      W=0.42   L=0.25   ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input gate, open while LE is high
* LE and LEB are shared by the twelve latches and come from the control,
* so the clock moves no node of a latch whose data stays; minimum, as the
* two lines switch every cycle.
XMNI     S      LE     DD     VSS  sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPI     S      LEB    DD     VDD  sky130_fd_pr__pfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* storage inverter
* The pull-ups from here on idle off over a low node in one of the two
* states and carry only the low-phase edge of a new address, so hvt.
XMPS     SB     S      VDD    VDD  sky130_fd_pr__pfet_01v8_hvt  W=0.64  L=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMNS     SB     S      VSS    VSS  sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output, drives a predecoder or control input and its wire
XMPY     Q      SB     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt  W=1.26  L=0.15  ad=0.3654 as=0.3654 pd=3.10 ps=3.10
XMNY     Q      SB     VSS    VSS  sky130_fd_pr__nfet_01v8      W=0.64  L=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* feedback inverter and hold gate, which close the loop while LE is low
XMPF     FB     SB     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt  W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNF     FB     SB     VSS    VSS  sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNH     S      LEB    FB     VSS  sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPH     S      LE     FB     VDD  sky130_fd_pr__pfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends sram_latch
