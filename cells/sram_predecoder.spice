* ----------------------------------------------------------------------------
* sram_predecoder.spice  2-to-4 NAND predecoder, active-high outputs
* ----------------------------------------------------------------------------

.subckt sram_predecoder A1 A0 EN P0 P1 P2 P3 VDD VSS

* address complements, minimum size for 4 NAND inputs each; hvt, as the
* address settles in the low phase
XMPI1    A1B    A1     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt  W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNI1    A1B    A1     VSS    VSS  sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPI0    A0B    A0     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt  W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNI0    A0B    A0     VSS    VSS  sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NAND3 gates, EN nearest the output because it arrives last
* 3x series pull-down against one pull-up. The pull-ups are hvt, as no
* access edge passes through them; the EN pull-up ends the word line, and
* in the predecoder whose EN is tied high it is always off.
XMPN0A   N0     A1B    VDD    VDD  sky130_fd_pr__pfet_01v8_hvt  W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPN0B   N0     A0B    VDD    VDD  sky130_fd_pr__pfet_01v8_hvt  W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPN0E   N0     EN     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt  W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNN0E   N0     EN     S0E    VSS  sky130_fd_pr__nfet_01v8      W=1.00  L=0.15  ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMNN0B   S0E    A0B    S0A    VSS  sky130_fd_pr__nfet_01v8      W=1.00  L=0.15  ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMNN0A   S0A    A1B    VSS    VSS  sky130_fd_pr__nfet_01v8      W=1.00  L=0.15  ad=0.2900 as=0.2900 pd=2.58 ps=2.58

XMPN1A   N1     A1B    VDD    VDD  sky130_fd_pr__pfet_01v8_hvt  W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPN1B   N1     A0     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt  W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPN1E   N1     EN     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt  W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNN1E   N1     EN     S1E    VSS  sky130_fd_pr__nfet_01v8      W=1.00  L=0.15  ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMNN1B   S1E    A0     S1A    VSS  sky130_fd_pr__nfet_01v8      W=1.00  L=0.15  ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMNN1A   S1A    A1B    VSS    VSS  sky130_fd_pr__nfet_01v8      W=1.00  L=0.15  ad=0.2900 as=0.2900 pd=2.58 ps=2.58

XMPN2A   N2     A1     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt  W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPN2B   N2     A0B    VDD    VDD  sky130_fd_pr__pfet_01v8_hvt  W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPN2E   N2     EN     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt  W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNN2E   N2     EN     S2E    VSS  sky130_fd_pr__nfet_01v8      W=1.00  L=0.15  ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMNN2B   S2E    A0B    S2A    VSS  sky130_fd_pr__nfet_01v8      W=1.00  L=0.15  ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMNN2A   S2A    A1     VSS    VSS  sky130_fd_pr__nfet_01v8      W=1.00  L=0.15  ad=0.2900 as=0.2900 pd=2.58 ps=2.58

XMPN3A   N3     A1     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt  W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPN3B   N3     A0     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt  W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPN3E   N3     EN     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt  W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNN3E   N3     EN     S3E    VSS  sky130_fd_pr__nfet_01v8      W=1.00  L=0.15  ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMNN3B   S3E    A0     S3A    VSS  sky130_fd_pr__nfet_01v8      W=1.00  L=0.15  ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMNN3A   S3A    A1     VSS    VSS  sky130_fd_pr__nfet_01v8      W=1.00  L=0.15  ad=0.2900 as=0.2900 pd=2.58 ps=2.58

* P line drivers for 4 final-gate inputs and 48 um of wire
* pull-up 3x for the slower device, since the rise is in the access path,
* and L = 0.18, as three of the four idle off over a low line
XMPP0    P0     N0     VDD    VDD  sky130_fd_pr__pfet_01v8      W=3.00  L=0.18  ad=0.8700 as=0.8700 pd=6.58 ps=6.58
XMNP0    P0     N0     VSS    VSS  sky130_fd_pr__nfet_01v8      W=1.00  L=0.15  ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMPP1    P1     N1     VDD    VDD  sky130_fd_pr__pfet_01v8      W=3.00  L=0.18  ad=0.8700 as=0.8700 pd=6.58 ps=6.58
XMNP1    P1     N1     VSS    VSS  sky130_fd_pr__nfet_01v8      W=1.00  L=0.15  ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMPP2    P2     N2     VDD    VDD  sky130_fd_pr__pfet_01v8      W=3.00  L=0.18  ad=0.8700 as=0.8700 pd=6.58 ps=6.58
XMNP2    P2     N2     VSS    VSS  sky130_fd_pr__nfet_01v8      W=1.00  L=0.15  ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMPP3    P3     N3     VDD    VDD  sky130_fd_pr__pfet_01v8      W=3.00  L=0.18  ad=0.8700 as=0.8700 pd=6.58 ps=6.58
XMNP3    P3     N3     VSS    VSS  sky130_fd_pr__nfet_01v8      W=1.00  L=0.15  ad=0.2900 as=0.2900 pd=2.58 ps=2.58

.ends sram_predecoder
