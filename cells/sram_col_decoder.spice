* ----------------------------------------------------------------------------
* sram_col_decoder.spice  2-to-4 column select with complements
* ----------------------------------------------------------------------------
* SELB, the mux PMOS, opens the selected column in reads and writes. SEL,
* the mux NMOS, opens it in writes alone (WEB low). A read needs only the
* PMOS, through which the data line stops about a threshold above ground,
* and SEL stays still, which saves its 30 fF line and part of the
* data-line swing in every read. Each of the four SEL drivers is one hvt
* PMOS whose source is the write rail WE, the complement of WEB, with a WEB
* pull-down that holds SEL low in reads. No SEL pull-up has a series
* device, so no node of a SEL driver is left between two off devices.
* SELB is a NAND2 of the decode and SAEN, so in a read the mux turns off
* at the replica trip and isolates the sense latch, which sits on the data
* lines. The SAEN pull-up is 2 um, so SELB rises across its 56 um ahead of
* SAE; at 0.64 um the latch fired with the mux still half open. WLEN
* falls at the trip too, so the mux stays off until the next access, long
* after SAE has turned the latch tail off. In writes SAEN stays high.

.subckt sram_col_decoder A1 A0 EN WEB SAEN SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 VDD VSS

* write rail, static through the cycle, the pull-up supply of one SEL
* driver at a time; wide, as it sits in series with the SEL pull-up, and
* hvt, as it idles off over a low WE in reads
XMPWE    WE     WEB    VDD    VDD  sky130_fd_pr__pfet_01v8_hvt  W=6.00  L=0.15  ad=1.7400 as=1.7400 pd=12.58 ps=12.58
XMNWE    WE     WEB    VSS    VSS  sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* address complements, hvt as the address settles in the low phase
XMPI1    A1B    A1     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt  W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNI1    A1B    A1     VSS    VSS  sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPI0    A0B    A0     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt  W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNI0    A0B    A0     VSS    VSS  sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* select 0, EN nearest the output, 3x series pull-down; the address
* pull-ups hvt, as no access edge passes through them
XMPN0A   N0     A1B    VDD    VDD  sky130_fd_pr__pfet_01v8_hvt  W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPN0B   N0     A0B    VDD    VDD  sky130_fd_pr__pfet_01v8_hvt  W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPN0E   N0     EN     VDD    VDD  sky130_fd_pr__pfet_01v8      W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNN0E   N0     EN     S0E    VSS  sky130_fd_pr__nfet_01v8      W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNN0B   S0E    A0B    S0A    VSS  sky130_fd_pr__nfet_01v8      W=1.26  L=0.15  ad=0.3654 as=0.3654 pd=3.10 ps=3.10
XMNN0A   S0A    A1B    VSS    VSS  sky130_fd_pr__nfet_01v8      W=1.26  L=0.15  ad=0.3654 as=0.3654 pd=3.10 ps=3.10
* SEL driver for 8 mux NMOS gates and 56 um, on the WE rail; hvt pull-up
* off while idle, and a WEB pull-down that holds SEL low in reads
XMPS0    SEL0   N0     WE     VDD  sky130_fd_pr__pfet_01v8_hvt  W=2.50  L=0.15  ad=0.7250 as=0.7250 pd=5.58 ps=5.58
XMNS0    SEL0   N0     VSS    VSS  sky130_fd_pr__nfet_01v8      W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNW0    SEL0   WEB    VSS    VSS  sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* SELB through a minimum stage and a NAND2 with SAEN, for 8 mux PMOS gates
* and 56 um
XMPM0    M0     N0     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt  W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNM0    M0     N0     VSS    VSS  sky130_fd_pr__nfet_01v8      W=0.64  L=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMPT0    SELB0  M0     VDD    VDD  sky130_fd_pr__pfet_01v8      W=1.50  L=0.15  ad=0.4350 as=0.4350 pd=3.58 ps=3.58
XMPU0    SELB0  SAEN   VDD    VDD  sky130_fd_pr__pfet_01v8      W=2.00  L=0.15  ad=0.5800 as=0.5800 pd=4.58 ps=4.58
XMNT0    SELB0  M0     NF     VSS  sky130_fd_pr__nfet_01v8      W=1.00  L=0.15  ad=0.2900 as=0.2900 pd=2.58 ps=2.58

* select 1
XMPN1A   N1     A1B    VDD    VDD  sky130_fd_pr__pfet_01v8_hvt  W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPN1B   N1     A0     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt  W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPN1E   N1     EN     VDD    VDD  sky130_fd_pr__pfet_01v8      W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNN1E   N1     EN     S1E    VSS  sky130_fd_pr__nfet_01v8      W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNN1B   S1E    A0     S1A    VSS  sky130_fd_pr__nfet_01v8      W=1.26  L=0.15  ad=0.3654 as=0.3654 pd=3.10 ps=3.10
XMNN1A   S1A    A1B    VSS    VSS  sky130_fd_pr__nfet_01v8      W=1.26  L=0.15  ad=0.3654 as=0.3654 pd=3.10 ps=3.10
XMPS1    SEL1   N1     WE     VDD  sky130_fd_pr__pfet_01v8_hvt  W=2.50  L=0.15  ad=0.7250 as=0.7250 pd=5.58 ps=5.58
XMNS1    SEL1   N1     VSS    VSS  sky130_fd_pr__nfet_01v8      W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNW1    SEL1   WEB    VSS    VSS  sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPM1    M1     N1     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt  W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNM1    M1     N1     VSS    VSS  sky130_fd_pr__nfet_01v8      W=0.64  L=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMPT1    SELB1  M1     VDD    VDD  sky130_fd_pr__pfet_01v8      W=1.50  L=0.15  ad=0.4350 as=0.4350 pd=3.58 ps=3.58
XMPU1    SELB1  SAEN   VDD    VDD  sky130_fd_pr__pfet_01v8      W=2.00  L=0.15  ad=0.5800 as=0.5800 pd=4.58 ps=4.58
XMNT1    SELB1  M1     NF     VSS  sky130_fd_pr__nfet_01v8      W=1.00  L=0.15  ad=0.2900 as=0.2900 pd=2.58 ps=2.58

* select 2
XMPN2A   N2     A1     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt  W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPN2B   N2     A0B    VDD    VDD  sky130_fd_pr__pfet_01v8_hvt  W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPN2E   N2     EN     VDD    VDD  sky130_fd_pr__pfet_01v8      W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNN2E   N2     EN     S2E    VSS  sky130_fd_pr__nfet_01v8      W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNN2B   S2E    A0B    S2A    VSS  sky130_fd_pr__nfet_01v8      W=1.26  L=0.15  ad=0.3654 as=0.3654 pd=3.10 ps=3.10
XMNN2A   S2A    A1     VSS    VSS  sky130_fd_pr__nfet_01v8      W=1.26  L=0.15  ad=0.3654 as=0.3654 pd=3.10 ps=3.10
XMPS2    SEL2   N2     WE     VDD  sky130_fd_pr__pfet_01v8_hvt  W=2.50  L=0.15  ad=0.7250 as=0.7250 pd=5.58 ps=5.58
XMNS2    SEL2   N2     VSS    VSS  sky130_fd_pr__nfet_01v8      W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNW2    SEL2   WEB    VSS    VSS  sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPM2    M2     N2     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt  W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNM2    M2     N2     VSS    VSS  sky130_fd_pr__nfet_01v8      W=0.64  L=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMPT2    SELB2  M2     VDD    VDD  sky130_fd_pr__pfet_01v8      W=1.50  L=0.15  ad=0.4350 as=0.4350 pd=3.58 ps=3.58
XMPU2    SELB2  SAEN   VDD    VDD  sky130_fd_pr__pfet_01v8      W=2.00  L=0.15  ad=0.5800 as=0.5800 pd=4.58 ps=4.58
XMNT2    SELB2  M2     NF     VSS  sky130_fd_pr__nfet_01v8      W=1.00  L=0.15  ad=0.2900 as=0.2900 pd=2.58 ps=2.58

* select 3
XMPN3A   N3     A1     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt  W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPN3B   N3     A0     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt  W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPN3E   N3     EN     VDD    VDD  sky130_fd_pr__pfet_01v8      W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNN3E   N3     EN     S3E    VSS  sky130_fd_pr__nfet_01v8      W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNN3B   S3E    A0     S3A    VSS  sky130_fd_pr__nfet_01v8      W=1.26  L=0.15  ad=0.3654 as=0.3654 pd=3.10 ps=3.10
XMNN3A   S3A    A1     VSS    VSS  sky130_fd_pr__nfet_01v8      W=1.26  L=0.15  ad=0.3654 as=0.3654 pd=3.10 ps=3.10
XMPS3    SEL3   N3     WE     VDD  sky130_fd_pr__pfet_01v8_hvt  W=2.50  L=0.15  ad=0.7250 as=0.7250 pd=5.58 ps=5.58
XMNS3    SEL3   N3     VSS    VSS  sky130_fd_pr__nfet_01v8      W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNW3    SEL3   WEB    VSS    VSS  sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPM3    M3     N3     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt  W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNM3    M3     N3     VSS    VSS  sky130_fd_pr__nfet_01v8      W=0.64  L=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMPT3    SELB3  M3     VDD    VDD  sky130_fd_pr__pfet_01v8      W=1.50  L=0.15  ad=0.4350 as=0.4350 pd=3.58 ps=3.58
XMPU3    SELB3  SAEN   VDD    VDD  sky130_fd_pr__pfet_01v8      W=2.00  L=0.15  ad=0.5800 as=0.5800 pd=4.58 ps=4.58
XMNT3    SELB3  M3     NF     VSS  sky130_fd_pr__nfet_01v8      W=1.00  L=0.15  ad=0.2900 as=0.2900 pd=2.58 ps=2.58

* SELB footer, shared as one SELB is low at a time
XMNF     NF     SAEN   VSS    VSS  sky130_fd_pr__nfet_01v8      W=1.50  L=0.15  ad=0.4350 as=0.4350 pd=3.58 ps=3.58

* The select lines carry no estimated wire load: their whole 56 um runs
* through the four drawn column slices, whose extracted netlists hold it.

.ends sram_col_decoder
