* sram_macro with one slice
.subckt sram_macro CLK D0 Q0 VDD VSS
xcolumn0 BL0
+ SAE d0_l Q0 VDD VSS sram_column
xcolumn1 BL1 SAE d1_l Q1 VDD VSS sram_column
.ends sram_macro
