* ----------------------------------------------------------------------------
* sram_cell.spice  Logic-rule 6T bit cell
* ----------------------------------------------------------------------------

.subckt sram_cell BL BLB WL VDD VSS

* storage pair, Q on the BL side
* long-channel minimum pull-ups, weak against the pass gate for writes
* pull-downs twice the pass-gate width for the read beta ratio
XMPL Q  QB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.40 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNL Q  QB VSS VSS sky130_fd_pr__nfet_01v8 W=1.10 L=0.18 ad=0.3190 as=0.3190 pd=2.78 ps=2.78
XMPR QB Q  VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.40 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNR QB Q  VSS VSS sky130_fd_pr__nfet_01v8 W=1.10 L=0.18 ad=0.3190 as=0.3190 pd=2.78 ps=2.78

* pass gates
* above minimum width and length to cut threshold mismatch
XMAL BL  WL Q  VSS sky130_fd_pr__nfet_01v8 W=0.55 L=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMAR BLB WL QB VSS sky130_fd_pr__nfet_01v8 W=0.55 L=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

.ends sram_cell
