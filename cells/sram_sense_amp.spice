* ----------------------------------------------------------------------------
* sram_sense_amp.spice  Clocked voltage-latch sense amplifier
* ----------------------------------------------------------------------------

.subckt sram_sense_amp DL DLB PCHB SAE SAEB OUT OUTB VDD VSS

* data line precharge and equalizer, minimum, as PCHB switches every
* cycle; they restore the data line from ground within the 3.0 ns low phase
XMPDL  DL    PCHB  VDD   VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPDLB DLB   PCHB  VDD   VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEDL  DL    PCHB  DLB   VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* The latch sits on the data lines. The column mux, closed at the replica
* trip, is its isolation, so there is no isolation pair and no latch-node
* precharge. Each data line swings fully in a read, and the opposite pair's
* gates are most of its device load, so the pairs are small: the low-Vt
* NMOS 4/0.25 and the PMOS 2/0.25 keep the offset sigma near 9.5 mV at ss
* and sf on the drawn slice, where 6/0.25 and 4/0.25 gave no lower sigma
* and cost 0.18 pJ more a read. The low-Vt pair resolves at ss, -40 C,
* 1.50 V, where the nodes settle near 0.8 V once the tail is on.
XMPL   DL    DLB   VDD   VDD sky130_fd_pr__pfet_01v8 W=2.00 L=0.25 ad=0.5800 as=0.5800 pd=4.58 ps=4.58
XMPR   DLB   DL    VDD   VDD sky130_fd_pr__pfet_01v8 W=2.00 L=0.25 ad=0.5800 as=0.5800 pd=4.58 ps=4.58
XMNL   DL    DLB   TAIL  VSS sky130_fd_pr__nfet_01v8_lvt W=4.00 L=0.25 ad=1.1600 as=1.1600 pd=8.58 ps=8.58
XMNR   DLB   DL    TAIL  VSS sky130_fd_pr__nfet_01v8_lvt W=4.00 L=0.25 ad=1.1600 as=1.1600 pd=8.58 ps=8.58

* Tail on SAE itself, so the latch is off as soon as SAE falls, before
* precharge, which waits for SAE, and long before the mux reopens in the
* next access.
XMNT   TAIL  SAE   VSS   VSS sky130_fd_pr__nfet_01v8 W=2.00 L=0.15 ad=0.5800 as=0.5800 pd=4.58 ps=4.58

* Outputs are NOR2 of the shared SAEB and the far data line, so both stay
* low while SAE is low, in writes too. The narrow NMOS sets a low
* threshold, which the winning line's common-mode dip does not reach.
* The 1 um pull-ups drive only the output latch's input and its wire, and
* keep the load on SAEB and the data lines small, as both swing in every
* read. The SAEB headers idle off over a low output but sit on the access path,
* so they are regular-Vt at L = 0.18 and not hvt. One header per output,
* as a shared one raised the offset sigma of the earlier latch, whose
* nodes were isolated from the data lines, at tt from 4.1 to 6.5 mV.
XMPO1  NO    SAEB  VDD   VDD sky130_fd_pr__pfet_01v8 W=1.00 L=0.18 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMPO2  OUT   DLB   NO    VDD sky130_fd_pr__pfet_01v8 W=1.00 L=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMNO1  OUT   SAEB  VSS   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNO2  OUT   DLB   VSS   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPOB1 NOB   SAEB  VDD   VDD sky130_fd_pr__pfet_01v8 W=1.00 L=0.18 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMPOB2 OUTB  DL    NOB   VDD sky130_fd_pr__pfet_01v8 W=1.00 L=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMNOB1 OUTB  SAEB  VSS   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNOB2 OUTB  DL    VSS   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends sram_sense_amp
