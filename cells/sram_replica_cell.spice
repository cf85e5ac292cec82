* ----------------------------------------------------------------------------
* sram_replica_cell.spice  Replica bit cell, always reads 0
* ----------------------------------------------------------------------------

.subckt sram_replica_cell RBL WL VDD VSS

* storage pair, sized as in sram_cell so the read current tracks
* QB tied high holds Q at 0, and Q keeps its read bump
XMPL Q   VDD VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.40 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNL Q   VDD VSS VSS sky130_fd_pr__nfet_01v8 W=1.10 L=0.18 ad=0.3190 as=0.3190 pd=2.78 ps=2.78
XMPR VDD Q   VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.40 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNR VDD Q   VSS VSS sky130_fd_pr__nfet_01v8 W=1.10 L=0.18 ad=0.3190 as=0.3190 pd=2.78 ps=2.78

* pass gates as in sram_cell, the right one idle on VDD
XMAL RBL WL Q   VSS sky130_fd_pr__nfet_01v8 W=0.55 L=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMAR VDD WL VDD VSS sky130_fd_pr__nfet_01v8 W=0.55 L=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

.ends sram_replica_cell
