* ----------------------------------------------------------------------------
* sram_write_driver.spice  Data line pull-downs and holds gated by WREN
* ----------------------------------------------------------------------------

.subckt sram_write_driver DL DLB D WREN VDD VSS

* data complement, the D pull-up hvt as it idles off on a low DB
XMPD   DB    D     VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMND   DB    D     VSS VSS sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Hold gates, NAND2 of WREN and the data. HDL falls when a 1 is written
* and turns on the DL hold; its inverse drives the DLB pull-down, so the
* hold is on one stage before the other line starts to fall. WREN is the
* last arrival, so its NMOS sits nearest the output, and the stack is
* 1.26 um as HDL carries the 2 um hold gate and the inverter.
XMPHA1 HDL   WREN  VDD VDD sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPHA2 HDL   D     VDD VDD sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNHA1 HDL   WREN  NHA VSS sky130_fd_pr__nfet_01v8     W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
XMNHA2 NHA   D     VSS VSS sky130_fd_pr__nfet_01v8     W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
XMPHB1 HDLB  WREN  VDD VDD sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPHB2 HDLB  DB    VDD VDD sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNHB1 HDLB  WREN  NHB VSS sky130_fd_pr__nfet_01v8     W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
XMNHB2 NHB   DB    VSS VSS sky130_fd_pr__nfet_01v8     W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10

* Pull-down gates, GDLB = WREN.D and GDL = WREN.DB, as inverters of the
* hold gates: two stages from WREN where a NOR of WRENB and the data took
* three, with a series hvt pull-up. The pull-ups idle off over a low gate
* and act in writes alone, so they are hvt, 2 um for the pull-down's gate
* and about 3 fF of drawn wire.
XMPGB  GDLB  HDL   VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2.00 L=0.15 ad=0.5800 as=0.5800 pd=4.58 ps=4.58
XMNGB  GDLB  HDL   VSS VSS sky130_fd_pr__nfet_01v8     W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMPGA  GDL   HDLB  VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2.00 L=0.15 ad=0.5800 as=0.5800 pd=4.58 ps=4.58
XMNGA  GDL   HDLB  VSS VSS sky130_fd_pr__nfet_01v8     W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* pull-downs, idle on a precharged line, so L = 0.18 to cut leakage
XMNDL  DL    GDL   VSS VSS sky130_fd_pr__nfet_01v8     W=2.40 L=0.18 ad=0.6960 as=0.6960 pd=5.38 ps=5.38
XMNDLB DLB   GDLB  VSS VSS sky130_fd_pr__nfet_01v8     W=2.40 L=0.18 ad=0.6960 as=0.6960 pd=5.38 ps=5.38

* Holds keep the line that is not pulled low at VDD while WREN is high, so
* the new high node is pulled up through its pass gate from a full bitline.
* WREN falls four stages before PCHB, so a hold is off before precharge.
* Idle off with their drain on the precharged line, so regular-Vt.
XMPHDL  DL   HDL   VDD VDD sky130_fd_pr__pfet_01v8     W=2.00 L=0.15 ad=0.5800 as=0.5800 pd=4.58 ps=4.58
XMPHDLB DLB  HDLB  VDD VDD sky130_fd_pr__pfet_01v8     W=2.00 L=0.15 ad=0.5800 as=0.5800 pd=4.58 ps=4.58

.ends sram_write_driver
