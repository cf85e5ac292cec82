* ----------------------------------------------------------------------------
* sram_wl_driver.spice  Final NAND2 and word-line driver
* ----------------------------------------------------------------------------

.subckt sram_wl_driver PA PB WL VDD VSS

* final NAND2, PA is the late predecoded line and sits nearest the output
* 2x series pull-down; small pull-ups, as the bitlines swing fully within
* 0.3 ns of the word line at tt whatever its end does
XMPA     WLB    PA     VDD    VDD  sky130_fd_pr__pfet_01v8      W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPB     WLB    PB     VDD    VDD  sky130_fd_pr__pfet_01v8      W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNA     WLB    PA     SA     VSS  sky130_fd_pr__nfet_01v8      W=1.50  L=0.15  ad=0.4350 as=0.4350 pd=3.58 ps=3.58
XMNB     SA     PB     VSS    VSS  sky130_fd_pr__nfet_01v8      W=1.50  L=0.15  ad=0.4350 as=0.4350 pd=3.58 ps=3.58

* driver for 32 pass gates and 56 um of wire
* The pull-up idles off and its rise is in the access path. With the drawn
* slice, access at ss, -40 C, 1.50 V is above 3.0 ns, so it is regular-Vt
* at L = 0.18 (about 1/40 of the off current at L = 0.15) and not hvt;
* wide for the word line's rise.
XMPW     WL     WLB    VDD    VDD  sky130_fd_pr__pfet_01v8      W=4.00  L=0.18  ad=1.1600 as=1.1600 pd=8.58 ps=8.58
XMNW     WL     WLB    VSS    VSS  sky130_fd_pr__nfet_01v8      W=1.50  L=0.15  ad=0.4350 as=0.4350 pd=3.58 ps=3.58

.ends sram_wl_driver
