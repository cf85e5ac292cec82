* ----------------------------------------------------------------------------
* sram_latch.spice  Input latch, closed by CLK, opened by OPEN
* ----------------------------------------------------------------------------

.subckt sram_latch D CLK OPEN Q VDD VSS

* data inverters, long channels on purpose
* They delay D by about as much as the clock input lags the bench edge at
* the slow corner, which buys hold time and costs only setup, of which the
* low phase has nanoseconds.
XMPD     DB     D      VDD    VDD  sky130_fd_pr__pfet_01v8      W=0.42   L=0.25   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMND     DB     D      VSS    VSS  sky130_fd_pr__nfet_01v8      W=0.42   L=0.25   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPDD    DD     DB     VDD    VDD  sky130_fd_pr__pfet_01v8      W=0.42   L=0.25   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNDD    DD     DB     VSS    VSS  sky130_fd_pr__nfet_01v8      W=0.42   L=0.25   ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OPEN complement
XMPO     OPENB  OPEN   VDD    VDD  sky130_fd_pr__pfet_01v8_hvt  W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNO     OPENB  OPEN   VSS    VSS  sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enable, EN = not CLK and OPEN
* The raw CLK drives the NMOS, which turns on near its threshold early in
* the clock edge, so the latch closes before CLK is halfway up even when the
* clock is slow, and never waits for OPEN to fall.
* minimum, as EN switches every cycle; the CLK pull-down 1.5x for a fast
* close
XMPE1    PE     OPENB  VDD    VDD  sky130_fd_pr__pfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPE2    EN     CLK    PE     VDD  sky130_fd_pr__pfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNE1    EN     CLK    VSS    VSS  sky130_fd_pr__nfet_01v8      W=0.64  L=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMNE2    EN     OPENB  VSS    VSS  sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* active-low set and reset, EN nearest the output
* Every pull-up from here on idles off over a low node in one of the two
* states and carries only the low-phase edge of a new address, so hvt.
XMPS1    SB     EN     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt  W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPS2    SB     DD     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt  W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNS1    SB     EN     NS     VSS  sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNS2    NS     DD     VSS    VSS  sky130_fd_pr__nfet_01v8      W=0.64  L=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMPR1    RB     EN     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt  W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR2    RB     DB     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt  W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNR1    RB     EN     NR     VSS  sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNR2    NR     DB     VSS    VSS  sky130_fd_pr__nfet_01v8      W=0.64  L=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* NAND2 set-reset pair, 2x series pull-downs
XMPA1    QI     SB     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt  W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPA2    QI     QB     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt  W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNA1    QI     SB     NA     VSS  sky130_fd_pr__nfet_01v8      W=0.64  L=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMNA2    NA     QB     VSS    VSS  sky130_fd_pr__nfet_01v8      W=0.64  L=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMPB1    QB     RB     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt  W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB2    QB     QI     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt  W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB1    QB     RB     NB     VSS  sky130_fd_pr__nfet_01v8      W=0.64  L=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMNB2    NB     QI     VSS    VSS  sky130_fd_pr__nfet_01v8      W=0.64  L=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* output, drives a predecoder or control input and its wire
XMPY     Q      QB     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt  W=1.26  L=0.15  ad=0.3654 as=0.3654 pd=3.10 ps=3.10
XMNY     Q      QB     VSS    VSS  sky130_fd_pr__nfet_01v8      W=0.64  L=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86

.ends sram_latch
