* ----------------------------------------------------------------------------
* sram_write_driver.spice  Data line pull-downs gated by WREN
* ----------------------------------------------------------------------------

.subckt sram_write_driver DL DLB D WREN VDD VSS

* input inverters
XMPD   DB    D     VDD VDD sky130_fd_pr__pfet_01v8     W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMND   DB    D     VSS VSS sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPW   WRENB WREN  VDD VDD sky130_fd_pr__pfet_01v8     W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNW   WRENB WREN  VSS VSS sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DLB gate, D and WREN
XMPA1  NA    WRENB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
XMPA2  GDLB  DB    NA  VDD sky130_fd_pr__pfet_01v8     W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
XMNA1  GDLB  WRENB VSS VSS sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNA2  GDLB  DB    VSS VSS sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DL gate, inverted D and WREN
XMPB1  NB    WRENB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
XMPB2  GDL   D     NB  VDD sky130_fd_pr__pfet_01v8     W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
XMNB1  GDL   WRENB VSS VSS sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB2  GDL   D     VSS VSS sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-downs, idle on a precharged line, so L = 0.18 to cut leakage
XMNDL  DL    GDL   VSS VSS sky130_fd_pr__nfet_01v8     W=2.40 L=0.18 ad=0.6960 as=0.6960 pd=5.38 ps=5.38
XMNDLB DLB   GDLB  VSS VSS sky130_fd_pr__nfet_01v8     W=2.40 L=0.18 ad=0.6960 as=0.6960 pd=5.38 ps=5.38

.ends sram_write_driver
