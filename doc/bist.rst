.. ---------------------------------------------------------------------------
.. bist.rst  March C- engine, its testbench, flow and transistor pass
.. ---------------------------------------------------------------------------

==========================
geomargin-sram self-test
==========================

1. Engine
=========

rtl/march_bist.sv runs March C- over the macro at 100 MHz for production
screening: up-or-down(w0), up(r0,w1), up(r1,w0), down(r0,w1), down(r1,w0)
and up-or-down(r0), with solid backgrounds of 0000 and 1111. A read issued
at one edge is taken by the macro at the next and compared at the edge
after that, when Q has been valid for at least 6 ns. The first failing
address and the data read there are kept, and done rises after the last
read's compare. Every output comes from a register, and rst is synchronous.
A pass of 64 words is 640 accesses. The parameter WORDS shortens it for
the transistor pass below.

2. Testbench
============

bench/bist/bist_tb.sv runs the engine against the real-number model in
Icarus, with the macro's inputs delayed by 0.3 ns as the transistor benches
drive them. Each fault is injected by bench/bist/sram_fault.sv, a wrapper
around the model that keeps its timing and margins and inverts the bits in
which a faulty memory differs from a fault-free one. The cases are listed in
the table below. A case passes when the engine's verdict, first failing
address and data are those the fault implies, and the bench prints the
number that do not as failures.

+--------------------+----------------------------------------------------------+
| Case               | Memory                                                   |
+====================+==========================================================+
| clean              | fault-free, start pulsed                                 |
+--------------------+----------------------------------------------------------+
| clean_start_level  | fault-free, start held high                              |
+--------------------+----------------------------------------------------------+
| stuck_at_0, _1     | one bit always reads 0 (word 37) or 1 (word 12)          |
+--------------------+----------------------------------------------------------+
| transition_rise,   | one bit cannot go from 0 to 1 (word 20) or from 1 to 0   |
| transition_fall    | (word 50)                                                |
+--------------------+----------------------------------------------------------+
| coupling_rise_0,   | a rise or a fall of a bit of word 41 forces the same bit |
| _rise_1, _fall_0,  | of word 42 to 0 or 1, or inverts it                      |
| _fall_1,           |                                                          |
| _rise_flip,        |                                                          |
| _fall_flip         |                                                          |
+--------------------+----------------------------------------------------------+

bench/bist/bist_reset_tb.sv holds rst for three cycles with start and Q
unknown and prints reset_unknowns, the engine's output bits that are X or Z
after reset. model/bist_bench.py first makes the model's block runs at tt,
so the model runs on simulated parameters, then both benches. In the
sign-off run at commit e70a998 it printed failures = 0 and
reset_unknowns = 0. The planted fault tests/faults/bist_no_down_count.patch,
whose descending elements run upward, gave 2 failures there: the coupling
faults coupling_rise_0 and coupling_fall_1, which only the descending order
exposes.

3. Flow
=======

flow/run.sh takes the engine through the kit's stock OpenROAD flow on
sky130hd with flow/config.mk. Placement, the clock tree and routing repair
at the slow (ss, 100 C, 1.40 V) and fast (ff, -40 C, 1.95 V) Liberty, and
model/flow_bench.py times the routed design again at each with its
parasitics and a 5% derate. flow/constraint.sdc bounds the macro's ports
only by the rows of section 2 of the README. An input of the macro may
change only between 0.3 ns after the edge at the fast corner and 2.1 ns
after it at the slow one. The delay cells are kept out of hold repair,
because each adds more at the slow corner than the setup slack there
allows, and the clock tree is built from clkbuf_8 for its slew at the slow
corner. In the sign-off run at commit e70a998 the flow gave the figures
in the table below, in about 1.5 CPU-minutes.

+-----------------------+--------------------------------------------------+
| Figure                | Value                                            |
+=======================+==================================================+
| Worst setup slack     | 0.228 ns, slow Liberty, at the sram_din outputs  |
+-----------------------+--------------------------------------------------+
| Worst hold slack      | 0.032 ns, fast Liberty, at the sram_addr outputs |
+-----------------------+--------------------------------------------------+
| Route violations      | 0                                                |
+-----------------------+--------------------------------------------------+
| Cells after routing   | 215, of which 43 registers (fill, decap and taps |
|                       | not counted)                                     |
+-----------------------+--------------------------------------------------+

Synthesis merges the four sram_din registers into one, which then drives
the four ports through buffers. The result is the same logic and is timed
as such.

4. Transistor pass
==================

``make bist-transistor`` shows one pass of the engine on the transistor
macro. The engine runs first against the model with WORDS = 8
(bench/bist/bist_record_tb.sv), and its inputs to the macro are recorded
edge by edge. tools/gen_bist_deck.py types them out as the deck
bench/bist/bist_transistor.sp, whose inputs change 0.3 ns after each edge
through sky130_fd_sc_hd buffers and whose Q is strobed 0.5 ns before each
next edge, as in the pattern benches. After the transistor run the strobed
Q is replayed into the engine (bench/bist/bist_replay_tb.sv), which gives
its own verdict on the transistor macro's data.

At commit 4a07171 the target ran the 81 cycles (40 reads and 40 writes,
814 ns) at tt with the extracted slice. Every one of the 81 strobes read a
logic level, and the engine ended with done = 1 and fail = 0. The ngspice
run took 457 s of user CPU (``/usr/bin/time`` around ``signoff sim``).
