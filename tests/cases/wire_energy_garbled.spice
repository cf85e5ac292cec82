* sram_column, extracted by Magic
.subckt sram_column BL0 SAE D OUT VDD VSS
Cw0 xsense_sl VSS 1e-14
Cw1 SAE xsense_sl 2.0e-1.5
.ends sram_column
