* ----------------------------------------------------------------------------
* sram_write_driver.spice  Data line pull-downs and holds gated by WREN
* ----------------------------------------------------------------------------

.subckt sram_write_driver DL DLB D WREN VDD VSS

* input inverters, the D pull-up hvt as it idles off on a low DB
XMPD   DB    D     VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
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

* hold gates, NAND2 of WREN and the data, one stage ahead of the pull-downs
* so the hold is on before the other line starts to fall
XMPHA1 HDL   WREN  VDD VDD sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPHA2 HDL   D     VDD VDD sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNHA1 HDL   WREN  NHA VSS sky130_fd_pr__nfet_01v8     W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNHA2 NHA   D     VSS VSS sky130_fd_pr__nfet_01v8     W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPHB1 HDLB  WREN  VDD VDD sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPHB2 HDLB  DB    VDD VDD sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNHB1 HDLB  WREN  NHB VSS sky130_fd_pr__nfet_01v8     W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNHB2 NHB   DB    VSS VSS sky130_fd_pr__nfet_01v8     W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Holds keep the line that is not pulled low at VDD while WREN is high, so
* the new high node is pulled up through its pass gate from a full bitline.
* WREN falls four stages before PCHB, so a hold is off before precharge.
* Idle off with their drain on the precharged line, so regular-Vt.
XMPHDL  DL   HDL   VDD VDD sky130_fd_pr__pfet_01v8     W=2.00 L=0.15 ad=0.5800 as=0.5800 pd=4.58 ps=4.58
XMPHDLB DLB  HDLB  VDD VDD sky130_fd_pr__pfet_01v8     W=2.00 L=0.15 ad=0.5800 as=0.5800 pd=4.58 ps=4.58

.ends sram_write_driver
