* sram_column, extracted by Magic
.subckt sram_column BL0 SAE D OUT VDD VSS
X0 xsense_sl SAE VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
Cw0 xsense_sl VSS 1e-14
Cw1 SAE xsense_sl 2e-15
.ends sram_column
