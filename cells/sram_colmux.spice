* ----------------------------------------------------------------------------
* sram_colmux.spice  4:1 transmission-gate column mux
* ----------------------------------------------------------------------------

.subckt sram_colmux BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 SEL0 SEL1 SEL2 SEL3
+ SELB0 SELB1 SELB2 SELB3 DL DLB VDD VSS

* The PMOS carries the read, which stays near VDD; 1 um lets the data line
* follow a 17 fF bitline within tens of ps, and wider only loads SELB and
* the data line. The NMOS carries the write pull-down and is on in writes
* alone (see sram_col_decoder).

* true side
XMN0  BL0  SEL0  DL  VSS sky130_fd_pr__nfet_01v8 W=1.00 L=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMP0  BL0  SELB0 DL  VDD sky130_fd_pr__pfet_01v8 W=1.00 L=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMN1  BL1  SEL1  DL  VSS sky130_fd_pr__nfet_01v8 W=1.00 L=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMP1  BL1  SELB1 DL  VDD sky130_fd_pr__pfet_01v8 W=1.00 L=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMN2  BL2  SEL2  DL  VSS sky130_fd_pr__nfet_01v8 W=1.00 L=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMP2  BL2  SELB2 DL  VDD sky130_fd_pr__pfet_01v8 W=1.00 L=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMN3  BL3  SEL3  DL  VSS sky130_fd_pr__nfet_01v8 W=1.00 L=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMP3  BL3  SELB3 DL  VDD sky130_fd_pr__pfet_01v8 W=1.00 L=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58

* complement side
XMNB0 BLB0 SEL0  DLB VSS sky130_fd_pr__nfet_01v8 W=1.00 L=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMPB0 BLB0 SELB0 DLB VDD sky130_fd_pr__pfet_01v8 W=1.00 L=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMNB1 BLB1 SEL1  DLB VSS sky130_fd_pr__nfet_01v8 W=1.00 L=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMPB1 BLB1 SELB1 DLB VDD sky130_fd_pr__pfet_01v8 W=1.00 L=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMNB2 BLB2 SEL2  DLB VSS sky130_fd_pr__nfet_01v8 W=1.00 L=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMPB2 BLB2 SELB2 DLB VDD sky130_fd_pr__pfet_01v8 W=1.00 L=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMNB3 BLB3 SEL3  DLB VSS sky130_fd_pr__nfet_01v8 W=1.00 L=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMPB3 BLB3 SELB3 DLB VDD sky130_fd_pr__pfet_01v8 W=1.00 L=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58

.ends sram_colmux
