* ----------------------------------------------------------------------------
* sram_wl_driver.spice  Final NAND2 and word-line driver
* ----------------------------------------------------------------------------

.subckt sram_wl_driver PA PB WL VDD VSS

* final NAND2, PA is the late predecoded line and sits nearest the output
* 2x series pull-down; pull-ups sized to turn the driver off fast, since
* bitline swing after SAE is read energy
XMPA     WLB    PA     VDD    VDD  sky130_fd_pr__pfet_01v8      W=1.26  L=0.15  ad=0.3654 as=0.3654 pd=3.10 ps=3.10
XMPB     WLB    PB     VDD    VDD  sky130_fd_pr__pfet_01v8      W=1.26  L=0.15  ad=0.3654 as=0.3654 pd=3.10 ps=3.10
XMNA     WLB    PA     SA     VSS  sky130_fd_pr__nfet_01v8      W=1.50  L=0.15  ad=0.4350 as=0.4350 pd=3.58 ps=3.58
XMNB     SA     PB     VSS    VSS  sky130_fd_pr__nfet_01v8      W=1.50  L=0.15  ad=0.4350 as=0.4350 pd=3.58 ps=3.58

* driver for 32 pass gates and 56 um of wire
* hvt pull-up, off while idle, wide because the rise is in the access path;
* the pull-down ends the word line
XMPW     WL     WLB    VDD    VDD  sky130_fd_pr__pfet_01v8_hvt  W=5.00  L=0.15  ad=1.4500 as=1.4500 pd=10.58 ps=10.58
XMNW     WL     WLB    VSS    VSS  sky130_fd_pr__nfet_01v8      W=2.50  L=0.15  ad=0.7250 as=0.7250 pd=5.58 ps=5.58

.ends sram_wl_driver
