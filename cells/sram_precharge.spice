* ----------------------------------------------------------------------------
* sram_precharge.spice  Bitline pair precharge and equalizer
* ----------------------------------------------------------------------------

.subckt sram_precharge BL BLB PCHB VDD

* pull-ups, restore a fully discharged bitline of about 17 fF within the
* minimum low phase; wider ones only load PCHB, which switches every cycle
XMPBL  BL  PCHB VDD VDD sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMPBLB BLB PCHB VDD VDD sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* equalizer, minimum, the pull-ups do the restore
XMEQ   BL  PCHB BLB VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends sram_precharge
