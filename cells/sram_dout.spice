* ----------------------------------------------------------------------------
* sram_dout.spice  Set-reset output latch and Q driver
* ----------------------------------------------------------------------------

.subckt sram_dout OUT OUTB Q VDD VSS

* NOR2 pair, STATEB = NOR(OUT, STATE) and STATE = NOR(OUTB, STATEB)
* The state-gated pull-ups and the Q pull-up idle off over a low node and
* carry the access edge, so they take L = 0.18 for leakage.
XMPS1  NS     OUT    VDD VDD sky130_fd_pr__pfet_01v8      W=1.68  L=0.15  ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPS2  STATEB STATE  NS  VDD sky130_fd_pr__pfet_01v8      W=1.68  L=0.18  ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMNS1  STATEB OUT    VSS VSS sky130_fd_pr__nfet_01v8      W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNS2  STATEB STATE  VSS VSS sky130_fd_pr__nfet_01v8      W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPR1  NR     OUTB   VDD VDD sky130_fd_pr__pfet_01v8      W=1.68  L=0.15  ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPR2  STATE  STATEB NR  VDD sky130_fd_pr__pfet_01v8      W=1.68  L=0.18  ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMNR1  STATE  OUTB   VSS VSS sky130_fd_pr__nfet_01v8      W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNR2  STATE  STATEB VSS VSS sky130_fd_pr__nfet_01v8      W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Q driver, 2:1 for 20 fF
XMPQ   Q      STATEB VDD VDD sky130_fd_pr__pfet_01v8      W=2.00  L=0.18  ad=0.5800 as=0.5800 pd=4.58 ps=4.58
XMNQ   Q      STATEB VSS VSS sky130_fd_pr__nfet_01v8      W=1.00  L=0.15  ad=0.2900 as=0.2900 pd=2.58 ps=2.58

.ends sram_dout
