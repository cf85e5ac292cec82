* ----------------------------------------------------------------------------
* sram_sense_amp.spice  Clocked voltage-latch sense amplifier
* ----------------------------------------------------------------------------

.subckt sram_sense_amp DL DLB PCHB SAE OUT OUTB VDD VSS

* Data line precharge and equalizer. After a write at ss, -40 C, 1.50 V
* precharge starts about 2.2 ns after CLK falls, as it waits for the
* replica word line, and the data lines, which carry the latch and about
* 20 fF of drawn wire, must be back at VDD within the 0.8 ns left of the
* 3.0 ns low phase. At 0.42 um DLB was still at 0.94 V when the next read's
* latch fired, and the read returned the written word.
XMPDL  DL    PCHB  VDD   VDD sky130_fd_pr__pfet_01v8 W=1.00 L=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMPDLB DLB   PCHB  VDD   VDD sky130_fd_pr__pfet_01v8 W=1.00 L=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMEDL  DL    PCHB  DLB   VDD sky130_fd_pr__pfet_01v8 W=1.00 L=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58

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

* Output inverters of the far data lines, with SAE as their pull-up
* supply: while SAE is low neither output can rise, in writes too, and no
* SAEB is needed. A rising output draws its charge from the SAE driver.
* The narrow NMOS sets a low threshold, which the winning line's
* common-mode dip does not reach.
XMPO   OUT   DLB   SAE   VDD sky130_fd_pr__pfet_01v8 W=1.00 L=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMNO   OUT   DLB   VSS   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPOB  OUTB  DL    SAE   VDD sky130_fd_pr__pfet_01v8 W=1.00 L=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMNOB  OUTB  DL    VSS   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends sram_sense_amp
