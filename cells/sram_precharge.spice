* ----------------------------------------------------------------------------
* sram_precharge.spice  Bitline pair precharge and equalizer
* ----------------------------------------------------------------------------

.subckt sram_precharge BL BLB PCHB VDD

* pull-ups, minimum, as PCHB switches every cycle; at ss, -40 C, 1.50 V
* they restore a bitline written to 0 V within the 3.0 ns low phase
XMPBL  BL  PCHB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPBLB BLB PCHB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* equalizer, minimum
XMEQ   BL  PCHB BLB VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends sram_precharge
