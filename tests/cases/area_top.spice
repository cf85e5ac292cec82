* ----------------------------------------------------------------------------
* area_top.spice  Small hierarchy for the area tests
* ----------------------------------------------------------------------------

.subckt area_top A Y VDD VSS
xwide0 A N0 VDD VSS area_wide
xwide1 N0 Y VDD VSS area_wide
xpair0 A N1 VDD VSS area_pair
xpair1 N1 N2 VDD VSS area_pair
xpair2 N2 Y VDD VSS area_pair
CY Y VSS 2.0f
.ends area_top

* drawn in the test, so its devices never count
.subckt area_wide A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 W=50.0 L=0.15 ad=14.5 as=14.5 pd=100.58 ps=100.58
.ends area_wide

* 1.0 x (0.15 + 0.58) + 2.0 x (0.50 + 0.58) = 2.89 um2
.subckt area_pair A Y VDD VSS
xleaf A Y VDD VSS area_leaf
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=2.0 L=0.50 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends area_pair

.subckt area_leaf A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8
+ W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends area_leaf
