* ----------------------------------------------------------------------------
* sram_sense_amp.spice  Clocked voltage-latch sense amplifier
* ----------------------------------------------------------------------------

.subckt sram_sense_amp DL DLB PCHB SAE WREN OUT OUTB VDD VSS

* data line precharge and equalizer, minimum, as PCHB switches every
* cycle; they restore about 20 fF of data line within the 3.0 ns low phase
XMPDL  DL    PCHB  VDD   VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPDLB DLB   PCHB  VDD   VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEDL  DL    PCHB  DLB   VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Isolation is off while SAE or WREN is high. ISO is one gate later than
* SAE and ahead of the tail, so the latch draws no current through it.
* The isolation PMOS pass the read differential, which stays near VDD;
* 1 um lets SL, with less than half the data line's load, follow DL.
* ISO carries about 6 fF of drawn wire besides the 2 um of gate, so the
* SAEB pull-up is 2 um at L = 0.18, which idles off over a low ISO at
* about 1/40 of the minimum-length leakage and still rises two stages
* ahead of the tail. The WRENB pull-up acts in writes alone and stays hvt.
XMPWB  WRENB WREN  VDD   VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNWB  WRENB WREN  VSS   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPI1  ISO   SAEB  VDD   VDD sky130_fd_pr__pfet_01v8 W=2.00 L=0.18 ad=0.5800 as=0.5800 pd=4.58 ps=4.58
XMPI2  ISO   WRENB VDD   VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNI1  ISO   SAEB  NI    VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNI2  NI    WRENB VSS   VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIL   DL    ISO   SL    VDD sky130_fd_pr__pfet_01v8 W=1.00 L=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMIR   DLB   ISO   SLB   VDD sky130_fd_pr__pfet_01v8 W=1.00 L=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58

* Latch node precharge and equalizer, minimum. At 1 um the read energy
* at tt, 1.80 V rose by 0.36 pJ, probably as PCHB falls while the tail is
* still on.
XMPSL  SL    PCHB  VDD   VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPSLB SLB   PCHB  VDD   VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMESL  SL    PCHB  SLB   VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Latch pairs of 1 um^2 or more each hold the offset sigma under 10 mV.
* At ss, -40 C, 1.50 V the latch nodes settle near 0.8 V once the tail
* turns on, where regular-Vt NMOS regenerate too slowly to resolve 4 mV
* within 1.2 ns of SAE; the low-Vt pair, 6 um wide for gm over the drawn
* node load of about 14 fF, does. The PMOS pair is 4/0.25 for area, as
* the low-Vt PMOS would need L = 0.35.
XMPL   SL    SLB   VDD   VDD sky130_fd_pr__pfet_01v8 W=4.00 L=0.25 ad=1.1600 as=1.1600 pd=8.58 ps=8.58
XMPR   SLB   SL    VDD   VDD sky130_fd_pr__pfet_01v8 W=4.00 L=0.25 ad=1.1600 as=1.1600 pd=8.58 ps=8.58
XMNL   SL    SLB   TAIL  VSS sky130_fd_pr__nfet_01v8_lvt W=6.00 L=0.25 ad=1.7400 as=1.7400 pd=12.58 ps=12.58
XMNR   SLB   SL    TAIL  VSS sky130_fd_pr__nfet_01v8_lvt W=6.00 L=0.25 ad=1.7400 as=1.7400 pd=12.58 ps=12.58

* SAE inverter chain. ISO rises at the second stage and the tail turns on
* at the fourth, so the isolation is off before the latch draws current.
* Each stage is sized for its drawn load, wire included (SAEB about 21 fF,
* SAED and SAEDB about 8 fF, TAILEN about 10 fF), and skewed towards the
* firing edge; the firing-edge devices are about twice the size that the
* loads alone ask: the tail turns on 0.34 ns after SAE at ss, -40 C,
* 1.50 V (0.45 to 0.55 ns at the loads' sizes), which leaves the latch
* more of the 1.2 ns in which it must resolve. The SAED
* and TAILEN pull-ups idle off over a low node and sit on the access path,
* so they take L = 0.18 (about 1/40 of the off current) in place of hvt.
XMPSE  SAEB   SAE    VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMNSE  SAEB   SAE    VSS VSS sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMPD1  SAED   SAEB   VDD VDD sky130_fd_pr__pfet_01v8 W=3.50 L=0.18 ad=1.0150 as=1.0150 pd=7.58 ps=7.58
XMND1  SAED   SAEB   VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMPD2  SAEDB  SAED   VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
XMND2  SAEDB  SAED   VSS VSS sky130_fd_pr__nfet_01v8 W=2.00 L=0.15 ad=0.5800 as=0.5800 pd=4.58 ps=4.58
XMPD3  TAILEN SAEDB  VDD VDD sky130_fd_pr__pfet_01v8 W=4.00 L=0.18 ad=1.1600 as=1.1600 pd=8.58 ps=8.58
XMND3  TAILEN SAEDB  VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tail, off while idle; 1 um and 4 um both slowed the decision at ss
XMNT   TAIL   TAILEN VSS VSS sky130_fd_pr__nfet_01v8 W=2.00 L=0.15 ad=0.5800 as=0.5800 pd=4.58 ps=4.58

* Outputs are NOR2 of SAEB and the far latch node, so both stay low while
* SAE is low. The narrow NMOS sets a low threshold, which the winning
* node's common-mode dip does not reach. The 2 um pull-ups take the
* output latch's input and about 4 fF of drawn wire. The SAEB headers
* idle off over a low output but sit on the access path, where access at
* ss, -40 C, 1.50 V is above 3.0 ns, so they are regular-Vt at L = 0.18
* and not hvt: with hvt headers OUT rose too slowly at ss for a 4.5 mV
* input to read as resolved 1.2 ns after SAE. The pull-ups below them leak
* only what a header lets through.
* Keep one header per output: a shared one raised the offset sigma at tt
* from 4.1 to 6.5 mV.
XMPO1  NO    SAEB  VDD   VDD sky130_fd_pr__pfet_01v8     W=2.00 L=0.18 ad=0.5800 as=0.5800 pd=4.58 ps=4.58
XMPO2  OUT   SLB   NO    VDD sky130_fd_pr__pfet_01v8     W=2.00 L=0.15 ad=0.5800 as=0.5800 pd=4.58 ps=4.58
XMNO1  OUT   SAEB  VSS   VSS sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNO2  OUT   SLB   VSS   VSS sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPOB1 NOB   SAEB  VDD   VDD sky130_fd_pr__pfet_01v8     W=2.00 L=0.18 ad=0.5800 as=0.5800 pd=4.58 ps=4.58
XMPOB2 OUTB  SL    NOB   VDD sky130_fd_pr__pfet_01v8     W=2.00 L=0.15 ad=0.5800 as=0.5800 pd=4.58 ps=4.58
XMNOB1 OUTB  SAEB  VSS   VSS sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNOB2 OUTB  SL    VSS   VSS sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends sram_sense_amp
