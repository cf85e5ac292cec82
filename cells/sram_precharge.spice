* ----------------------------------------------------------------------------
* sram_precharge.spice  Bitline pair precharge and equalizer
* ----------------------------------------------------------------------------

.subckt sram_precharge BL BLB PCHB VDD

* pull-ups, restore a fully written bitline within the low phase
XMPBL  BL  PCHB VDD VDD sky130_fd_pr__pfet_01v8 W=1.00 L=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMPBLB BLB PCHB VDD VDD sky130_fd_pr__pfet_01v8 W=1.00 L=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58

* equalizer
XMEQ   BL  PCHB BLB VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends sram_precharge
