* ----------------------------------------------------------------------------
* ctl_wl_load.inc  Gate and wire load of one word line
* ----------------------------------------------------------------------------

* 16 cells of pass gates: the side holding 0 inverts, the side holding 1 stays off
.subckt ctl_wl_load WL VDD VSS
XMZ0  VSS WL VSS VSS sky130_fd_pr__nfet_01v8 W=0.55 L=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMZ1  VSS WL VSS VSS sky130_fd_pr__nfet_01v8 W=0.55 L=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMZ2  VSS WL VSS VSS sky130_fd_pr__nfet_01v8 W=0.55 L=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMZ3  VSS WL VSS VSS sky130_fd_pr__nfet_01v8 W=0.55 L=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMZ4  VSS WL VSS VSS sky130_fd_pr__nfet_01v8 W=0.55 L=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMZ5  VSS WL VSS VSS sky130_fd_pr__nfet_01v8 W=0.55 L=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMZ6  VSS WL VSS VSS sky130_fd_pr__nfet_01v8 W=0.55 L=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMZ7  VSS WL VSS VSS sky130_fd_pr__nfet_01v8 W=0.55 L=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMZ8  VSS WL VSS VSS sky130_fd_pr__nfet_01v8 W=0.55 L=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMZ9  VSS WL VSS VSS sky130_fd_pr__nfet_01v8 W=0.55 L=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMZ10 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 W=0.55 L=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMZ11 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 W=0.55 L=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMZ12 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 W=0.55 L=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMZ13 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 W=0.55 L=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMZ14 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 W=0.55 L=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMZ15 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 W=0.55 L=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMO0  VDD WL VDD VSS sky130_fd_pr__nfet_01v8 W=0.55 L=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMO1  VDD WL VDD VSS sky130_fd_pr__nfet_01v8 W=0.55 L=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMO2  VDD WL VDD VSS sky130_fd_pr__nfet_01v8 W=0.55 L=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMO3  VDD WL VDD VSS sky130_fd_pr__nfet_01v8 W=0.55 L=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMO4  VDD WL VDD VSS sky130_fd_pr__nfet_01v8 W=0.55 L=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMO5  VDD WL VDD VSS sky130_fd_pr__nfet_01v8 W=0.55 L=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMO6  VDD WL VDD VSS sky130_fd_pr__nfet_01v8 W=0.55 L=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMO7  VDD WL VDD VSS sky130_fd_pr__nfet_01v8 W=0.55 L=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMO8  VDD WL VDD VSS sky130_fd_pr__nfet_01v8 W=0.55 L=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMO9  VDD WL VDD VSS sky130_fd_pr__nfet_01v8 W=0.55 L=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMO10 VDD WL VDD VSS sky130_fd_pr__nfet_01v8 W=0.55 L=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMO11 VDD WL VDD VSS sky130_fd_pr__nfet_01v8 W=0.55 L=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMO12 VDD WL VDD VSS sky130_fd_pr__nfet_01v8 W=0.55 L=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMO13 VDD WL VDD VSS sky130_fd_pr__nfet_01v8 W=0.55 L=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMO14 VDD WL VDD VSS sky130_fd_pr__nfet_01v8 W=0.55 L=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMO15 VDD WL VDD VSS sky130_fd_pr__nfet_01v8 W=0.55 L=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
* estimated wire load, 56 um of word line at 0.15 fF/um
cwire WL VSS 8.4f
.ends ctl_wl_load
