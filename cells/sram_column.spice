* ----------------------------------------------------------------------------
* sram_column.spice  Read column slice of one output bit
* ----------------------------------------------------------------------------

.subckt sram_column BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 SEL0 SEL1 SEL2 SEL3
+ SELB0 SELB1 SELB2 SELB3 PCHB WREN SAE D OUT OUTB VDD VSS

* precharge, one per bitline pair
xpre0  BL0 BLB0 PCHB VDD sram_precharge
xpre1  BL1 BLB1 PCHB VDD sram_precharge
xpre2  BL2 BLB2 PCHB VDD sram_precharge
xpre3  BL3 BLB3 PCHB VDD sram_precharge

* mux, write driver and sense amplifier
xmux   BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 SEL0 SEL1 SEL2 SEL3
+      SELB0 SELB1 SELB2 SELB3 DL DLB VDD VSS sram_colmux
xwrite DL DLB D WREN VDD VSS sram_write_driver
xsense DL DLB PCHB SAE OUT OUTB VDD VSS sram_sense_amp

.ends sram_column
