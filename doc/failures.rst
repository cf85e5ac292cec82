.. ---------------------------------------------------------------------------
.. failures.rst  Design failures met, with cause and fix
.. ---------------------------------------------------------------------------

===============================
geomargin-sram design failures
===============================

Each entry is one failure met in a simulation of this project: what was
seen, in which run, its cause, and the fix or the reason there is none yet.
Runs are named by the command that made them. Figures are from the
schematic with estimated wire loads unless an entry names the extracted
slice.

F1. Read energy over the limit at the typical corner
=====================================================

Seen
   ``signoff sim signoff/sram.toml access --corner tt --at vdd=1.8
   --at temp=27``: read_energy_pj = 4.82 against the limit of 4.0 (row
   read_energy).

Cause
   The supply was split per block with 0 V sources in a copy of the macro
   (build only, not committed) and each integrated over the read cycle:
   columns 2.29 pJ (bitline precharge 0.90, sense amplifiers 1.40),
   control 0.94, replica 0.58, input latches 0.44, row decoder 0.23,
   column decoder 0.19, Q drivers 0.15. At 1.80 V the cell discharges a
   17 fF bitline at about 3.5 V/ns, and the word line is on for 0.65 to
   0.85 ns (replica trip, SAE, then five gates back to the word line), so
   all sixteen bitlines and the four data lines swing fully. The energy
   budget in the architecture assumed 0.6 to 1.0 V of swing. The sense
   amplifiers and the PCHB load were also sized wider than their loads
   need.

Attempt 1
   Precharge pull-ups 1.0 to 0.64 um and equalizer 0.84 to 0.42 um; sense
   amplifier precharges, isolation PMOS (3.0 to 2.0 um), its gate and the
   output NOR pull-ups shrunk to their loads; PCHB driver tapered to the
   smaller load; word-line turn-off path (SAEB, WLENB, WLEN, predecoder P
   line, final gate, word-line pull-down) widened. Same run: 4.39 pJ,
   t_access 1.43 ns, bl_diff 580 mV. Still missed.

Attempt 2
   Column mux PMOS 2.0 to 1.0 um (DL load and SELB load), and the word-line
   turn-off path widened again (SAEB inverter 1.68/1.26, WLENB pull-up
   2.5 um, WLEN pull-down 4.0 um, P-line pull-down 3.0 um, final-gate
   pull-ups 1.68 um, word-line pull-down 4.0 um). Same run, in a copy with
   the block ammeters: 4.41 pJ, no better. The word line was on for 0.57 ns
   instead of 0.65 ns, but at 3.5 V/ns the bitlines still reached 0 V, and
   the wider gates cost what the shorter pulse saved. The word-line widening
   was taken back and the mux kept: 4.31 pJ, t_access 1.40 ns, bl_diff
   534 mV in the same run on the committed netlist.

Attempt 3
   The supply was split again, in a copy of the macro with 0 V sources per
   block (build only, not committed), same run: bitline precharge 0.85,
   sense amplifiers 1.06, control 0.83, replica 0.55, input latches 0.46,
   row decoder 0.26, column decoder 0.17, Q drivers 0.14 pJ. Its waveforms
   show why the bitlines cost what they do: the word line is on for
   0.64 ns, SAE fires 0.22 ns after its rise, and a bitline of the row
   falls from 1.80 V to 0.09 V within 0.25 ns of it, so every bitline
   swings fully whatever the turn-off path does. The data lines followed
   their bitlines to 0 V through the mux NMOS. Two changes were made. The
   mux NMOS (SEL) now opens in writes alone: sram_col_decoder takes the
   latched WEB and drives SEL from a write rail (F3 gives the form). A read
   goes through the PMOS, which stops the data line about a threshold
   above ground, and SEL no longer switches in reads. The replica's mux
   copy follows, with its NMOS off. In the sense amplifier, whose every
   enable stage switches in every read, the SAEB inverter went from
   1.26/0.64 to 0.84/0.42 um, the isolation NAND2 from 1.5/0.64 to
   0.84/0.42 um, the isolation PMOS from 2.0 to 1.0 um, the tail driver
   from 2.0/1.0 to 1.0/0.5 um and the tail from 3.0 to 1.5 um; the latch
   pairs, which set the offset, were kept. Same run, in the copy with the
   block sources: the sense-amplifier sizes alone gave 4.11 pJ, and with
   the mux change (SEL then from a NOR2) 3.94 pJ, sense amplifiers 0.81
   and column decoder 0.10 pJ of it.

Result
   Met. On the committed netlist with the final column decoder,
   ``signoff sim signoff/sram.toml access --corner tt``: read_energy_pj =
   3.944, t_access_ns = 1.430, bl_diff_mv = 473.3, wl_lag_ps = -3.4 at
   1.80 V, 27 C.

F2. Writes lost at a 2.0 ns clock low phase at the slow corner
==============================================================

Seen
   ``signoff sim signoff/sram.toml pattern_short --corner ss --at vdd=1.5
   --at temp=-40`` with a 2.0 ns low phase: bit_errors = 14.

Cause
   After CLK fell, the write's word line, then RWL and WREN, had to fall
   before the precharge AOI switched, and PCHB's driver and the OPEN
   buffer came after it. OPEN rose 2.07 ns after CLK fell, after the next
   rising edge, so the input latches never opened and the next write went
   to the old word. The slow links were the NAND4 pull-ups on CK (0.39 ns
   for WLENB) and the two PCHB driver stages in front of OPEN.

Fix
   OPEN is taken from PD1, the first stage after the precharge AOI, rather
   than from PCHB: the latches open once the word lines and WREN are off,
   two stages (about 0.3 ns) earlier. The CK pull-ups of the WLEN and WREN
   NAND4 gates were doubled. The same run at a 2.5 ns low phase gave
   bit_errors = 0. The port table gives 3.0 ns as the minimum low phase,
   and pattern_short runs at that minimum at ss and fs, 1.50 V, -40 C and
   85 C (row pattern_short_low).

F3. Pattern errors and a failed start at sf, -40 C, 1.50 V
===========================================================

Seen
   ``signoff run signoff/sram.toml`` on the first form of the read-only
   SEL (F1, attempt 3): pattern at sf gave bit_errors = 171, and the
   access bench at sf, 1.50 V, -40 C stopped with "Transient op failed,
   timestep too small". Every other pattern and access run passed.

Cause
   SEL was a NOR2 of the decode and WEB, with two hvt PMOS in series. In
   reads and idle cycles the node between them sits between two off
   devices, and the operating point left it at -0.96 V, which forward-
   biases the drain junctions of both. The slow hvt PMOS at -40 C also
   made the series pull-up, and so the SEL rise in a write, slower than
   the single pull-up before. Which of the two made the bit errors was not
   separated.

Fix
   A write rail WE, the complement of WEB from one 6 um PMOS, is the
   pull-up supply of the four SEL drivers, each a single hvt PMOS as
   before, and a WEB pull-down holds SEL low in reads. No node is left
   between two off devices. ``signoff sim signoff/sram.toml access
   --corner sf --at vdd=1.5 --at temp=-40``: t_access_ns = 2.231,
   bl_diff_mv = 310.3; ``signoff sim signoff/sram.toml pattern --corner
   sf``: bit_errors = 0 at -40 C, 1.50 V.

F4. Failed start of the access bench at ff and sf, -40 C, 1.95 V
================================================================

Seen
   ``signoff run signoff/sram.toml`` after F3: the access bench at ff and
   at sf, -40 C, 1.95 V stopped with "Transient op failed, timestep too
   small", so bitline_differential had no figure at those two corners.
   Every other run of every bench started and passed.

Cause
   The benches found their operating point by ngspice's transient from the
   initial conditions, with gmin and source stepping off (gmin stepping
   had taken over 30 minutes at -40 C, 1.95 V). On the fast NMOS corners
   that pseudo-transient diverged, with the sense amplifiers' latch nodes
   at hundreds of volts. The circuit was not at fault; the operating point
   was never found.

Fix
   The macro benches skip the operating point: ``.tran ... uic`` starts
   from the typed-out initial conditions of the array and the output
   latches, every other node at 0 V, and the first clock edge comes 3 ns
   later, after every node has settled. With uic the interpolated output
   grid of the pattern benches starts one step after 0, so their strobe
   indices moved by one; the benches' own grid check, which refuses a
   figure when a strobe is more than 1 ps off its time, found this on the
   first run. ``signoff sim signoff/sram.toml
   access --corner ff --at vdd=1.95 --at temp=-40``: t_access_ns = 1.118,
   bl_diff_mv = 523.3. At tt, 1.80 V, 27 C, the start from uic left
   t_access_ns at 1.430 and moved bl_diff_mv from 473.3 to 472.1 and
   read_energy_pj from 3.944 to 3.936 (``make check`` in a clean clone at
   c8cd509). In that run every access, pattern and pattern_short run gave
   a figure.

F5. False pattern errors with a long internal step
===================================================

Seen
   ``signoff sim signoff/sram.toml pattern_short --corner ss --at vdd=1.5
   --at temp=-40`` on a deck with ``.options interp`` and a largest
   internal step of 0.5 ns (and of 1 ns): bit_errors = 10, where the deck
   with a 0.1 ns step gave 0.

Cause
   With interp and a largest step above the output step, ngspice wrote 688
   points where 840 were due and labelled them with consecutive grid times,
   so every later waveform was shifted early (Q edges at 30.3, 39.1 and
   56.0 ns in place of 35.8, 45.9 and 65.8 ns). Strobes by grid index and
   by ``meas ... at=`` both read the wrong time. The circuit was not at
   fault.

Fix
   The pattern decks keep the 0.5 ns largest step without interp, and
   strobe Q and the end state of every storage node with ``meas tran ...
   find ... at=T``, each preset and checked. bit_errors = 0 at tt, at ss
   1.50 V -40 C and at ss 1.40 V 0 C, with pattern at 284 to 305 s of CPU
   in place of 406 to 443 s.

F6. A shared output header raised the sense offset
===================================================

Seen
   ``signoff sim signoff/sram.toml offset --corner tt --samples 30``, with
   one hvt SAEB header serving both output NOR gates of the sense
   amplifier: offset sigma 6.45 to 6.64 mV, against 4.10 mV with a header
   for each output.

Cause
   The shared header node ties the two output pull-up stacks together, so
   the first output to rise pulls charge through the other stack's PMOS,
   whose gate is a latch node. The outputs coupled back into the latch
   while it resolved.

Fix
   Each output keeps its own header (XMPO1 and XMPOB1), hvt then and
   regular-Vt at L = 0.18 um since F16.

F7. A wider mux NMOS slowed the write
======================================

Seen
   ``signoff sim signoff/sram.toml write_hold --corner sf``, with the
   column mux NMOS widened from 1.0 to 1.5 um to speed the write:
   t_high_ns went from 0.912 to 1.008, over the 1.0 ns of the row
   write_completion.

Cause
   SEL1 to SEL3 still pulled up through two series hvt PMOS (WEB and the
   decode), so the added gate load slowed the SEL rise by more than the
   wider pass device gained.

Fix
   The mux stays at 1.0 um. Every SEL driver now takes the WE rail through
   one hvt PMOS (finding R17 of the design review), which alone brought
   t_high_ns at sf to 0.756.

F8. First layouts of the slice
==============================

Seen
   The first LVS of the drawn slice found 125 nets against the
   schematic's 44, with every gate open. Once it matched, KLayout's rule
   via2.5 and Magic's via2.4a flagged the stacked vias on the rails and
   straps. The first ``signoff run signoff/sram_column.toml`` then left
   sense_offset unmeasured, as sram_cell and sram_dout had no layout.

Cause
   Each generated device's origin had been computed without its width, so
   the gate straps missed the gate pads. The 0.34 um metal2 pads left too
   little enclosure round the via2 cut. The offset deck's bitline cells and
   output latch were listed as cells, so signoff waited for their layouts.

Fix
   Device origins come from the width, the gate pad reach and half the
   poly extent. The via2 pads are 0.40 um. The offset deck's bench cells
   enter the slice's configuration as plain netlists under ``[spice]
   include``.

F9. hvt on the sense path slowed the access
============================================

Seen
   ``signoff sim signoff/sram.toml access --corner ss --at vdd=1.5 --at
   temp=-40`` with the sense amplifier's SAED, TAILEN and ISO pull-ups on
   pfet_01v8_hvt: t_access_ns went from 2.590 to 2.764.

Cause
   Three hvt rising edges in series on the path from SAE to the latch
   tail, each about 1.4 times slower at ss, -40 C.

Fix
   The SAED and TAILEN pull-ups stay regular-Vt at L = 0.18 um, which
   leaks about 1.4 nA a um at ff, 1.95 V, 85 C against 53 nA at L = 0.15
   um. Only the output headers, which turn on two stages before the latch
   resolves, are hvt. Same run: 2.624 ns. Since F16 the output headers
   are regular-Vt at L = 0.18 um as well.

F10. Longer pull-ups pushed read energy over the limit
=======================================================

Seen
   ``signoff sim signoff/sram.toml access --corner tt`` with every
   periphery pull-up on the access path at L = 0.18 um and widened by 1.2
   times: read_energy_pj = 4.059 and, at ss, 1.50 V, -40 C, t_access_ns =
   2.984.

Cause
   1.44 times the gate area on nodes that switch in every read, with the
   new SAEN line and its loads.

Fix
   Widths kept or cut, hvt where speed does not matter, the word-line
   turn-off devices shrunk. Same runs: 3.635 pJ and 2.867 ns.

F11. Precharge fought the sense amplifiers' tail
=================================================

Seen
   ``signoff sim signoff/sram.toml split_read --corner tt``: PCHB fell,
   turning precharge on, 0.17 ns before TAILEN fell at the end of a read,
   and the sense amplifiers took 0.848 pJ. The first cut had the same
   overlap.

Cause
   PCHB followed CLK through the precharge gate while SAE, and the tail
   after it, fell later through the replica and the enable chain.

Fix
   SAE enters the precharge gate (PCHB = CK.CSBB + RWL + WREN + SAE).
   Sense amplifiers 0.714 pJ, total 3.646 to 3.503 pJ, and pattern_short
   still gave 0 bit errors.

F12. The input latches opened too late
=======================================

Seen
   ``signoff sim signoff/sram.toml pattern_short --corner ss`` with the
   OPEN buffer shrunk for energy: 6 bit errors at -40 C.

Cause
   OPEN rose too late in the 3.0 ns low phase, as in F2.

Fix
   The OPEN buffer keeps its size. Same run: 0 bit errors.

F13. The leakage transient had not settled
===========================================

Seen
   ``signoff sim signoff/sram.toml split_idle --corner ff --at vdd=1.95
   --at temp=85`` integrated over 30 to 40 ns: 0.20 uA in all, with the
   input latches at -137 nA.

Cause
   With uic, nodes between two off devices start at 0 V and charge
   through leakage alone, so the supply current still falls at 40 ns.

Fix
   The leakage bench runs to 200 ns and integrates over 190 to 200 ns.
   The total still falls slowly there (0.044 uA at 150 ns, 0.014 to 0.028
   uA at 190 ns), so the figure below 0.2 uA is an upper bound of the
   settled current's order, not a precise value, and single blocks read
   either sign.

Second fix
   The leakage bench and split_idle run 6 us from the initial conditions
   with a 50 ns largest step and Gear integration (trapezoidal steps of
   50 ns swung by about 13 uA from step to step), and read the current
   over two windows, 4 to 5 us and 5 to 6 us. idd_ua is printed only when
   the two agree within 10 %. At commit 9b42d23 on the schematic slice the
   windows gave 0.0575 and 0.0574 uA, and split_idle gave every block
   above zero (row decoder 17.8 nA, Q drivers 12.0, replica 7.9, control
   5.8, precharge 4.6, input latches 3.4, array 3.1, sense amplifiers 2.2,
   column decoder 0.7).

F14. Ending the word line at the trip did not shorten it at tt
===============================================================

Seen
   ``signoff sim signoff/sram.toml access --corner tt``: with the trip
   ending WLEN directly, the far word line was on from 0.944 to 1.588 ns
   after the clock edge, against 0.878 to 1.505 ns before.

Cause
   Trip to SAEN 0.13 ns, SAEN to WLEN 0.17 ns, WLEN to the far word line's
   fall 0.27 ns, while a cell takes every bitline of the row to 0 V within
   about 0.3 ns at tt.

Fix
   None in the word line. The savings of R11 came from the other blocks,
   and the bitlines stay a floor of 0.85 pJ.

F15. A narrower mux PMOS cut the differential
==============================================

Seen
   ``signoff sim signoff/sram.toml access`` at tt and at ss, 1.50 V, -40 C
   with the mux PMOS at 0.64 um in place of 1.0 um: read energy fell by
   only 4 fJ, while bl_diff_mv fell from 457 to 387 at tt and from 312 to
   258 at ss, and write_completion at sf rose from 0.912 to 0.943 ns.

Cause
   The data line's share of the read energy is small next to the
   bitlines', and the narrower PMOS lets the data line follow the bitline
   more slowly.

Fix
   The mux PMOS stays at 1.0 um.

F16. Sense offset on the extracted slice
=========================================

Seen
   ``signoff sim signoff/sram_column.toml offset --corner tt --samples
   30`` on the first drawn slice: the latch had not resolved at the
   strobe, 0.55 ns after SAE, in 157 of 210 trials, and the decisions were
   set by coupling. The offset measurement of the time took the decision
   without looking at the resolved flag that the deck writes, so it printed
   a sigma of 4.58 mV that was not the latch's offset.

Cause
   The enable chain (SAEB, SAED, SAEDB, TAILEN, ISO) was sized for about
   2 fF of gate load a node, and the drawn wiring adds 4 to 9 fF, so the
   tail turned on about 0.5 ns after SAE (0.17 ns on the schematic). The
   latch nodes see unequal coupling from ISO (1.44 fF to SL, 0.84 fF to
   SLB) and SAE. The bench's 0.55 ns window is also shorter than the time
   SAE stays high in a read.

Fix, first part
   measure/offset.py voids a sample in which a trial 4 mV or more from the
   flip point had not resolved, and accepts an unresolved trial closer in,
   where the latch may still be regenerating (on the schematic at ss, every
   unresolved trial lay within 1.5 mV of the flip point). The deck strobes
   1.2 ns after SAE after a 1.3 ns precharge. The chain, the ISO gate, the
   tail and the output NOR were sized for their drawn loads, and each output
   NOR sits beside the latch node it reads. ``signoff run
   signoff/sram_column.toml``: sigma 8.66 mV at tt over 30 samples, met.
   Not fixed at the other corners: in ``signoff run signoff/sram.toml``,
   on the extracted slice, sigma 8.70 mV at tt, 7.82 at ff, 7.66 at fs and
   13.51 at sf over 25 samples, with 5 void, and every sample void at ss,
   where inputs 4 to 10 mV from the flip point did not resolve within
   1.2 ns.

Attempts at ss
   At ss, -40 C, 1.50 V the two latch nodes fall together to about 0.85 V
   once the tail turns on, where the regular-Vt NMOS pair is near its
   threshold and the PMOS pair is off, so the latch regenerates slowly
   (a time constant of about 0.15 ns) and the tail came on 0.45 to
   0.55 ns after SAE.

   1. On copies of the extracted netlist, each on 3 to 10 samples at ss:
      the PMOS pair at 4 um, half the SL and SLB wire, the firing edges of
      the enable chain about doubled, the tail gated from SAED, the tail at
      4 um, the NMOS pair at 3/0.18. None resolved inputs 4 mV from the
      flip point within 1.2 ns.
   2. Drawn, with DRC and LVS clean: a low-Vt NMOS pair (nfet_01v8_lvt
      4/0.25) and the doubled chain. Ten samples, none void, but sigma
      24.5 mV at ss and 15.6 mV at sf.
   3. Drawn: the same with the PMOS pair at 4/0.25 (1 um^2). Over 30
      samples at ss, 12 flip points lay outside the +-64 mV search and the
      rest from -62.5 to +44.5 mV, in two groups. The groups came from the
      bench: it fires SAE twice, and with 1.3 ns of precharge between the
      firings the first firing's decision was still on the latch nodes and
      data lines at the second (52 mV between DL and DLB in one sample at
      dv = 0), because at ss the tail turns off about 1 ns after SAE falls
      and the isolation PMOS reopen about 0.3 ns before it does, so the
      latch pulls one data line down. The second decision followed the
      first firing's outcome. With 2.2 ns of precharge the flip points of
      two samples moved by 37 mV and by more than 38 mV, and did not move
      again at 4.2 ns.

Fix, second part
   bench/offset.sp precharges for 2.2 ns between the firings, about what a
   read at the 3.0 ns low phase gets at ss (2.12 ns, F18). With that bench, at ss 4 of
   30 samples were still void, each with a trial 4.5 mV from its flip
   point unresolved at the strobe: OUT rose too slowly through the hvt
   SAEB headers of the output NOR. The headers became regular-Vt PMOS at
   L = 0.18 (access at ss is above the 3.0 ns under which the access path
   may take hvt), which left 3 void, and the NMOS pair widened to 6/0.25
   for gm over the node load, which left none. ``signoff sim
   signoff/sram.toml offset --samples 30`` at 1.50 V on the extracted
   slice at commit 2abb3fd: sigma 8.40 mV at ss, 9.07 at sf, 6.93 at tt,
   6.40 at ff and 5.98 at fs, none void. The cost is read energy, 4.966 to
   5.403 pJ at tt, 1.80 V (F17); access at ss, -40 C, 1.50 V went from
   3.485 to 3.424 ns. The sign-off run's figures are in the README's
   results.

   Left alone: the isolation PMOS still reopen before the tail is off in
   a read. ISO held high until SAEDB rises (a NAND3 of SAEB, WRENB and
   SAEDB), tried on a copy of the extracted netlist, raised read energy at
   tt from 5.403 to 5.494 pJ, and the logic row of the slice has no free
   slot for its two devices.

F17. Read energy with the extracted slice
==========================================

Seen
   ``signoff sim signoff/sram.toml access --corner tt --at vdd=1.8 --at
   temp=27``: 5.360 pJ with the first drawn slice, against 3.914 pJ on
   the schematic slice of the same commit.

Cause
   About 0.36 pJ a slice of drawn wiring on nets that switch in every read:
   the in-slice bitlines of all sixteen columns, PCHB (15.2 fF a slice),
   the latch nodes (15.1 and 13.3 fF), the data lines (13.6 fF against the
   2.1 fF estimated) and the enable chain.

Attempts
   1. The periphery cut of R11 (the trip ends the word lines, the column
      mux closes at the trip, precharge waits for SAE, the control,
      latches and replica resized): 3.936 to 3.369 pJ on the schematic
      slice, and 4.518 pJ with the first drawn slice.
   2. The data-line equalizer moved beside the write driver, which cut the
      data lines from 17.5 to 13.6 fF and PCHB from 17.6 to 15.2 fF a
      slice, and the parents' estimated wire on the lines that the slices
      carry dropped (about 0.08 pJ counted twice).
   3. The enable chain sized for its drawn loads (F16) cost about 0.26
      pJ; a wider latch precharge (1 um) cost 0.36 pJ more and was undone.
      ``signoff run signoff/sram.toml``: 4.905 pJ at tt, the best figure
      with the slice that resolves.

   The row stays open after these three attempts. Later fixes of other
   rows raised it: the control and replica stages sized for the precharge
   restore (F18) to 4.966 pJ at commit 3f6d4a8, and the sense latch that
   resolves at ss (F16) to 5.403 pJ at commit 2abb3fd, both from
   ``signoff sim signoff/sram.toml access --corner tt --at vdd=1.8 --at
   temp=27``. The remaining routes are a compact sense core with short
   enable and latch-node wires, and a shorter bitline swing, which needs
   the word line to end sooner than the six stages after the trip allow
   (F14).

F18. Bit errors at the minimum low phase with the extracted slice
==================================================================

Seen
   ``signoff run signoff/sram.toml``: pattern_short at ss, 1.50 V, -40 C
   gave 18 bit errors with the extracted slice; 0 at 85 C and at fs. On the
   schematic slice every point gives 0.

Cause
   Precharge came back on too late after CLK fell. In a read the path runs
   CLK, READ, SAEN, SAE, the PCHB predriver and PCHB, and with the drawn
   loads on SAE and PCHB it took 2.45 ns at ss, -40 C, so of the 3.0 ns low
   phase only about 1.1 ns was left for precharge. A bitline written to 0
   in the cycle before came back only to about 1.08 V, the next read's
   word line opened on it, the cell flipped towards it, and Q read 0.

Fix
   The stages of that path were sized for their drawn loads: in
   sram_control the READ pull-down and the pull-up after it (XMNDD 0.84,
   XMPD1 1.26 um) and the three PCHB predriver stages on the falling edge
   (XMNP1 1.0, XMPP2 2.0, XMNP3 3.0 um); in sram_replica the SAEN pull-up
   by READ (2.0 um) and the SAE pull-down (1.5 um). Precharge now comes
   back on 1.50 ns after CLK falls in a read and 2.09 ns in a write, read
   off ``signoff sim signoff/sram.toml pattern_short --corner ss --at
   vdd=1.5 --at temp=-40`` at commit 3f6d4a8, which gave 0 bit errors. At
   commit 9c69ada, with the sense amplifier of F16 on SAE, a copy of the
   same run with PCHB, SAE and CLK written out gave 1.58 ns in a read and
   2.23 ns in a write, and 2.12 ns of precharge before the next read's
   word line. The figures of the sign-off run are in the README's results.

F19. Slower writes with the extracted slice
============================================

Seen
   ``signoff run signoff/sram.toml``: write_completion 1.701 ns at sf and
   1.239 ns at fs with the extracted slice, against 0.795 and 0.654 ns on
   the schematic slice and the row's 1.0 ns.

Cause
   Two slow stages, found by reading the 0.75 V crossings of the write_hold
   run at sf. WREN rose over about 0.8 ns: its pull-up was a 3 um hvt PMOS
   driving about 18 fF a slice in four slices. In the write driver the
   pull-down gate of each data line came from a NOR2 of WRENB and the data,
   whose two series hvt PMOS took about 0.45 ns to raise it. The drawn data
   lines (13.6 fF against 2.1 fF estimated) add to both.

Attempts
   1. The WREN NAND4 NMOS to 1.26 um and its pull-up to a regular-Vt PMOS
      of 5/0.18 (off the leakage path by its length): 1.348 ns at sf and
      1.023 ns at fs, ``signoff sim signoff/sram.toml write_hold``.
   2. The write driver rebuilt around the hold gates it already had: each
      side's NAND2 of WREN and the data (HDL, HDLB) drives its own hold PMOS
      and, through an inverter, the other side's pull-down, so the NOR2 and
      the WRENB inverter are gone. 0.856 ns at sf and 0.669 ns at fs with
      the extracted slice (0.607 and 0.464 ns on the schematic), at commit
      3f6d4a8; the row is met. The figures of the sign-off run are in the
      README's results.

F20. The model's differential at sense enable, first cut
=========================================================

Seen
   ``signoff sim signoff/sram.toml model --corner tt``, first cut of
   model/sram_model.sv with bl_diff = I_cell * t_replica / C_BL: 905 mV at
   SAE, against 354 mV from the transistor access bench in the same run.

Cause
   A copy of the access bench's tt run with the bitlines written out gave
   BL15 at 1.75 V and BLB15 at 0.27 V when SAE crossed half supply, but the
   data lines at 1.75 V and 1.35 V. The bitline itself moves faster than the
   linear estimate, and the sense inputs follow it through the PMOS column
   mux about 0.2 ns late, so the differential that the latch sees is far
   below the bitline's.

Fix
   The bitline block run also measures the data line's lag behind the
   bitline at 150 mV of fall (t_mux_ns, 212 ps at tt), and the model
   develops the sense inputs for t_replica - t_mux: 340 mV at tt against
   354 mV. At -40 C the model still overstates it (doc/model.rst).

F21. Bitline capacitance read while the slice was still settling
=================================================================

Seen
   The first bitline block run, with 1 ns of precharge before the 20 uA
   ramp, gave c_bitline_ff = 66.8 at tt and 41.6 at ss; a capacitance that
   moves by a third between corners is not a capacitance.

Cause
   The deck starts from 0 V, and after 1 ns the slice's inner nodes were
   still charging: the supply took 3.9 uA during the ramp at ss.

Fix
   Precharge lasts 3 ns and the ramp starts at 3.5 ns: 67.5 fF at tt and
   56.9 fF at ss. The remaining spread comes from the read path's gate and
   junction capacitances, which depend on the supply and the corner.

F22. The model bench gave no figure for a slow output stage
=============================================================

Seen
   ``signoff sim signoff/sram.toml model --corner ss`` on a copy with the Q
   driver's pull-up at L = 1.80 um (the slip that
   tests/faults/dout_long_pullup.patch plants): the bench exited with an
   error and printed no figure, while the transistor access bench gave
   5.99 ns. A planted fault that crashes its bench is not caught.

Cause
   The sense block run looked for Q within 3 ns of SAE, and the model's
   access cycles read Q at the end of the 4.5 ns high phase, so a Q later
   than that counted as a failed read, not as a slow one.

Fix
   The sense run looks for each edge until 4.9 ns after its read starts,
   and the model's access cycles strobe Q 0.5 ns before the next rising
   edge, as the pattern benches do. The same copy then gave a model access
   of 5.866 ns against 5.993 ns on the transistors, and model_access_slow
   catches the fault in the sign-off run.

F23. Unresolved latch decisions in the offset bench at ss
=========================================================

Seen
   ``signoff sim signoff/sram_column.toml offset --corner ss --at vdd=1.5
   --samples 30`` on the first drawn slice with the latch on the data
   lines: samples 8, 14 and 22 had not resolved 1.2 ns after SAE with an
   input 4.5 to 5 mV from their flip points, so the bench failed.

Cause
   The bench held the mux NMOS (SEL0) on, as the first cut's column mux
   was used. With the latch on the data lines that tied DL to BL0, its 16
   cells and the 2 kOhm source through the whole firing. The macro opens
   the NMOS in writes alone.

Fix
   SEL0 stays off in the bench, and SELB0 closes the mux just before SAE,
   as in a read. The same command, with the latch pairs then at 6/0.25
   and 4/0.25, gave all 30 samples resolved, sigma 9.37 mV and mean
   -3.0 mV.

F24. The latch fired with the column mux still open
====================================================

Seen
   The model's block-run waveforms, then the access bench's new figure
   t_mux_closed_before_tail_ps: at ss, -40 C, 1.50 V the selected SELB3
   crossed half supply 441 ps after SAE, at tt about at the same time.

Cause
   SAEN closes the mux through a 0.64 um SELB pull-up into 56 um of line
   and eight mux gates, while SAE followed SAEN by one stage. The latch on
   the data lines then fired with its isolation half open.

Fix
   The SELB pull-up on SAEN is 2 um, and SAE rises two skewed stages and
   its driver after SAEN. At commit a2fecc0 with the drawn slice the mux
   closes 153 ps ahead of SAE at tt, 1.80 V, and 329 and 327 ps at ss and
   sf, -40 C, 1.50 V, and the access time at ss, -40 C, 1.50 V rose from
   3.15 to 3.54 ns. The row
   latch_reset_order holds the order at the ten 1.50 V access points.

F25. A reopening gate that had nothing to order
================================================

Seen
   The first reset-order measure looked for the selected SELB's fall
   after each read's SAE, and in the last read of the access bench found
   none.

Cause
   WLEN falls at the trip, so the column decoder holds the mux off until
   the next access. A NAND3 of the decode, SAEN and SAEB, added so that
   the mux would reopen only after the latch tail was off, gated an edge
   that does not occur within the read.

Fix
   The column select is a NAND2 of the decode and SAEN again, and the
   measure times the mux's reopening only for reads followed by another
   access.

F26. A read after a write at the minimum low phase returned the written word
============================================================================

Seen
   ``signoff sim signoff/sram.toml pattern_short --corner ss --at vdd=1.5
   --at temp=-40`` at commit a2fecc0: 4 bit errors. The read of the first
   word after writes to both words returned the second word's data.

Cause
   After a write, precharge starts about 2.2 ns after CLK falls, as it
   waits for the replica word line, which leaves about 0.8 ns of the 3.0 ns
   low phase. The latch now sits on the data lines, which carry its gates
   and about 20 fF of drawn wire, and the 0.42 um data line precharge left
   DLB at 0.94 V when the next read's latch fired.

Fix
   The data line precharge and equalizer are 1 um. The same run gave
   0 bit errors at ss and fs, 1.50 V, -40 C and 85 C, and the read energy
   at tt rose by 0.045 pJ.

F27. Read energy with the latch on the data lines
==================================================

Seen
   ``signoff sim signoff/sram.toml access --corner tt --at vdd=1.8 --at
   temp=27`` with the latch on the data lines and the first compact slice
   (14.0 by 34.2 um): 4.235 pJ, against 3.49 pJ on the schematic slice.

Cause
   The latch's gates and the drawn data lines, about 23 fF of wire each,
   swing fully on one line in every read. The weighing of the drawn slice
   gave 0.080 pJ a slice on DL alone.

Steps
   Each step below was one access run at tt, 1.80 V, 27 C with the drawn
   slice of its commit.

   1. Latch pairs from 6/0.25 and 4/0.25 to 4/0.25 and 2/0.25: 4.059 pJ.
      The offset sigma at ss and sf on the drawn slice stayed near 9.5 mV.
   2. Output pull-ups halved, then the SAEB-gated NOR replaced by
      inverters powered from SAE, which removes SAEB and its 56 um line:
      3.900 pJ (commit a2fecc0), with the mux isolation of F24 included.
   3. The data line recovery of F26 added 0.045 pJ, and the slice redrawn
      with the data lines on metal3 buses and metal4 risers (17.4 fF of
      wire each) took it to 3.841 pJ at commit 450e994, which the sign-off
      run at 3275606 repeated. The row is met.

F28. The replica's share of the read energy
============================================

Seen
   ``signoff sim signoff/sram.toml split_read --corner tt --schematic``:
   the replica block took 0.56 pJ at commit 2abb3fd, against 0.40 pJ in
   the energy budget.

Attempts
   1. Two active cells in place of four, and no sense latch on the
      replica's data line copy: 0.509 pJ.
   2. A replica bitline of 8 cells, 2 of them active, with no copy of the
      read path: 0.474 pJ, and the differential at sf, -40 C, 1.50 V still
      about 300 mV on the schematic slice.
   3. The sense outputs now take their pull-up charge from SAE, whose
      driver sits in the replica, and SAE rises through two more stages
      (F24): 0.585 pJ, while the macro's total fell by 0.075 pJ.

   The replica stays above its budget line. Most of its charge is the
   copies that set its timing (the predecoder gate, the P line with its
   idle final gates, the replica word line with 32 gates) and the SAEN
   and SAE lines, which every read needs. The sense core came in under
   its own line by more, so the total meets the row.

F29. The model's differential on the extracted slice
=====================================================

Seen
   ``signoff sim signoff/sram.toml model --corner ss --at vdd=1.5 --at
   temp=-40 -j 2`` at commit 12c968e, extracted slice: bl_diff_error_pct
   25.62 (model 299.6 mV, transistors 238.5 mV), so model_differential_slow
   missed. At tt the access time was 9.24% short.

Cause
   Copies of the access bench's deck with the data lines, bitlines and SELB3
   saved showed the data line behind the drawn 17 fF of wire falling by the
   PMOS square law, not by a first-order lag, and levelling off early in
   SELB's edge at ss. The held line fell by 27% of the falling one, as two
   unselected bitlines of the row fall on its side. SAE rose more slowly
   than in the sense run, because in the macro it supplies four slices'
   output inverters.

Fix
   The model integrates the bitline and data line through a square-law mux
   whose gate is SELB's measured ramp, and takes the sense and output stages
   from the wordline run (geomargin-sram model, sections 1 and 4). The same command
   at commit 2aaa0a4 gave 9.21% on the differential and 0.67% on access
   time at ss, and 1.60% on access time at tt.

F30. The drawn word line outran the replica's copy
==================================================

Seen
   ``signoff sim signoff/sram.toml access --corner ss --at vdd=1.5 --at
   temp=-40 -j 1`` at commit bfcfc2e, with the drawn array extracted:
   word_line_lag +34.81 ps, so the far word line rose after the replica
   word line, which the row does not allow (its figure at tt was -4.15 ps
   with the estimated array). Access time was 3.477 ns and the
   differential 169.2 mV.

Cause
   The drawn word line carries 19.9 fF of wire, most of it to the VSS rail
   that runs 0.14 um beside it on metal1 inside the cell, where the array's
   schematic had 8.4 fF. The replica word line kept its 8.4 fF copy, so it
   rose sooner than the word line it stands for, and SAE fired earlier
   than the array's cells had been read for.

Fix
   The replica word line takes the heaviest drawn word line's wire
   (19.9 fF) and the replica bitline half the heaviest bitline's (4.7 fF
   for its eight cells), from ``make array-loads``, and a test fails when
   the typed copies drift more than 2 % from the extraction. The same
   command at commit 70fb748 gave word_line_lag -7.11 ps, access time
   3.540 ns and a differential of 189.2 mV, so the 11.5 fF added to the
   replica word line moved the lag by about 3.6 ps/fF at this corner, three
   times the 1 ps/fF that the dummy-gate fault had shown at tt. The two
   active replica cells were kept: ``make signoff`` at commit 95e3524 gave
   -4.39 ps at tt, and the differential held at least 159.0 mV at every
   point.

F31. The model's differential with the drawn array
==================================================

Seen
   ``make signoff`` at commit 14ef15c, with the drawn array extracted:
   model_differential_slow 39.34 % at ss, -40 C, 1.50 V (model 263.6 mV,
   transistors 189.2 mV), so the row missed, while the model's access time
   stayed within 0.33 %.

Cause
   The drawn bitline couples 2.66 fF to its pair and 1.01 fF to the next
   column's line beside it, out of 9.3 fF of wire. In a read the held line
   follows the falling one through that coupling, which the transistor run
   showed as a smaller differential. The model's block runs put the whole
   bitline wire to ground, so the held line's share that the model measures
   (dl_coupling_pct) left the bitlines' coupling out.

Fix
   ``make array-loads`` splits a bitline's wire into its coupling to its
   pair, to its neighbour and the rest, and the block runs lay the wire out
   that way. ``signoff sim signoff/sram.toml model --corner ss --at vdd=1.5
   --at temp=-40 -j 1`` at the same change (committed as 95e3524) gave
   2.77 % on the differential and 3.529 ns for the model's access time.

F32. The retention bench spent most of its time in one expression
=================================================================

Seen
   ``signoff sim signoff/sram.toml retention --corner ss --at vdd=1.5
   --at vret=0.7 --at temp=-40 -j 1`` on the first cut of the deck, with
   the drawn array extracted, took 125 s of CPU for a transient that ngspice
   itself timed at 27 to 31 s (``rusage all``, 391 accepted points). The
   deck's control section alone, on 530 sources in place of the macro,
   took 76 s.

Cause
   The highest word line was taken as seventeen measured names nested in
   one ``max`` expression, as the access deck nests its terms. ngspice's
   expression parser takes time that grows about exponentially with the
   nesting of bare names: 0.3 s for twelve and 72 s for seventeen. The
   access deck's nested terms are parenthesised differences, and its whole
   control section takes about 1 s.

Fix
   The deck folds the peaks a pair at a time (``let wl_peak = max(wl_peak,
   peakN)``). The same command on the deck of commit de34bce took 48 s of
   CPU with the same figures (bit_errors 0, wl_max_mv 0.605, wren_max_mv
   1.147).

F33. The hold bench's own leakage at low supply
================================================

Seen
   ``make drv`` with the hold bench forced as the read bench is (ngspice's
   default gmin, 1e12 ohm on the open forcing resistor): at tt and ss,
   -40 C, the hold SNM was not monotonic in the supply below 0.60 V, and
   at 0.40 V the held high node reached only 0.136 V at tt and 0.120 V at
   ss.

Cause
   Below 0.6 V at -40 C a held cell draws only 1e-17 to 3e-16 A. The
   default gmin, 1 pS on every junction, and the 1e12 ohm resistor draw
   picoamperes from each storage node and pulled it towards a quarter of
   the supply, so each transfer curve took a plateau that ate into both
   lobes.

Fix
   bench/hold_snm.sp sets gmin to 1e-18 S and the open forcing resistor to
   1e18 ohm. The figures stop moving from 1e-17 S down (ss, -40 C, 0.50 V:
   mean 182.7 mV of ten samples, against 39.9 mV at the default), and at
   commit 42fbbf9 every point of the sweep falls monotonically with the
   supply (data retention voltage, sections 2 and 5).

F34. Open tails read as lobes
=============================

Seen
   In the same sweep, a cell whose two curves crossed once, and so held no
   data, read 76 mV at tt and 92 mV at ss at 0.40 V, -40 C. The first
   mend, which paired each positive run of the gap with the negative run
   after it, then read a 6 mV sliver for a lobe in the read butterfly at
   sf, -40 C, 1.50 V, where the curves run together and cross three
   times, and the read_snm row fell to -182 mV in that trial.

Cause
   measure/snm.py took the widest gap of each sign anywhere along the
   diagonal. Beyond each stable point the two curves part again with the
   other sign out to the end of the sweep, and at low supply these open
   tails were tens of millivolts wide.

Fix
   The measurement drops the tail at each end of the diagonal and reads
   each lobe as the widest remaining run of its sign, with tests for a
   single crossing, the tails and the triple crossing (commit 42fbbf9).
   All 500 read runs at 1.50 V give the same figures as before, and
   ``make signoff`` at commit 687213c gave read_snm 223.4 mV as at commit
   95e3524.

F35. CI over its CPU budget
===========================

Seen
   ``.ci/run`` from a clean clone at commit 5f2276a, with an empty HOME,
   was green in 2,012 s of wall time but took 218.0 CPU-minutes, over the
   200 that a 2-core machine allows.

Cause
   Three things added up. Every post script (snm, write, hold_snm and
   offset, about 1,780 runs a sign-off) imports numpy, whose OpenBLAS
   started a thread per core and spent 1.7 s of CPU a run on eight cores,
   against 0.4 s with one thread, about 38 CPU-minutes in all. The planted
   predecoder fault reran retention_word_lines at all ten points (6.5
   minutes). Every bench that ran in both this run and the one at commit
   95e3524 read 25 to 50 % longer a run on this machine (the CPU document,
   section 3).

Fix
   measure/__init__.py sets OPENBLAS_NUM_THREADS to 1 unless it is set,
   and the fault reruns retention_word_lines_tt, the same bound at tt,
   -40 C alone, which shares its run with the ten-point rows.
   ``.ci/run`` at commit 7fb0e62, with both, was green but took 237.5
   CPU-minutes (2,188 s wall), as every macro run read longer again
   (access 121 to 183 s, pattern 588 to 807 s). With eight runs on eight
   cores the runs contend for memory: a retention run took 48 s alone and
   up to 72 s in that run, and an access run at ss 79 s alone at commit
   95e3524 and up to 183 s there. ``make signoff`` therefore runs four at a
   time (SIGNOFF_JOBS in the Makefile).

F36. Read energy over the limit under random traffic
====================================================

Seen
   ``signoff sim signoff/sram.toml access --corner tt --at vdd=1.8 --at
   temp=27 -j 1`` at commit 91c11b8, whose access deck goes on at 1.80 V
   with 24 reads of random words from random contents: read_energy_pj =
   4.202, the mean of the 24 reads, against the limit of 4.0 pJ, with the
   least read at 3.918 pJ and the costliest at 4.429 pJ. The same command
   at commit 4a0bba4 had given 3.957 pJ for the one read that the deck
   metered then.

Cause
   That read was of the word just written, at the same address, with Q
   falling, so no input latch or decoder switched for a new address and no
   Q bit drew charge from the supply. It was the cheapest read the macro
   can make. The stream's reads change 2.96 address bits and raise 1.04 Q
   bits on average, as random traffic does. The supply split of the stream
   (``signoff sim signoff/sram.toml split_read --corner tt`` at commit
   91c11b8, drawn array, schematic slice) showed where the rest went: the
   input latches took 0.404 pJ a read, most of it in nodes that the clock
   moved in every latch whether its data changed or not (its own OPEN
   inverter, its enable and one of its set and reset nodes), and the
   replica took 0.627 pJ, most of it in the full-scale copies of the word
   line's path that set its timing.

Fix
   The twelve latches take one LE and LEB pair from the control, so the
   clock moves only the two lines and the latches' pass gates (F37, F38),
   and the replica's copy of the word line's path runs at half scale
   (F39). ``signoff run -j 7 signoff/sram.toml`` at commit 13611fa gave
   read_energy 3.878 pJ (least read 3.600 pJ, costliest 4.105 pJ), with
   every other row met at every point. The split at commit b0b9090 gave the
   latches 0.095 pJ, the control 0.740 pJ (it now drives LE and LEB) and
   the replica 0.490 pJ. The bitlines are still a floor (F14).

F37. The shared latch enable opened the latches too late
========================================================

Seen
   ``signoff sim signoff/sram.toml pattern_short --corner ss --at vdd=1.5
   --at temp=-40 -j 1`` on the first cut of the shared latch enable, before
   commit 92f54de: bit_errors = 14. The latches kept the first cycle's
   address and write enable, so every later access repeated the first
   write.

Cause
   LE is a NOR2 of the raw CLK and OPB with two series pull-ups, and it
   carries 24 pass-gate gates and 8.4 fF of estimated wire. At 1.26 um
   each, the pull-ups took LE to only 1.0 V by the next rising edge after
   a 3.0 ns low phase, and LEB fell just as CLK rose, so the input gates
   never opened fully, the failure of F2 and F12 in another form.

Fix
   The series pull-ups are 3 um and OPB's pull-down 1.26 um. The same
   command gave 0 bit errors, on that first cut and again on the latch of
   F38. A copy of the first cut's run with LE and the latched address
   saved had LE up 0.52 ns before the edge and the address latched 0.1 ns
   after it, where a copy of the old latches' run took it 0.2 ns after it.
   The wider gate cost 0.024 pJ a read (4.013 against 3.989 pJ at tt on the
   same working copy). The block bench
   bench/block/ctl_latch.sp, which moves D at offsets from the bench's
   clock edge, found the latches keeping their data for every change from
   250 ps before the edge on at ss, -40 C, 1.50 V (100 ps before it with
   the old latches), and from 50 ps before it at tt and at ff, -40 C,
   1.95 V, as with the old latches (``signoff sim bench/block/ctl.toml
   ctl_latch`` at commit 13611fa).

F38. Time steps lost under KLU with the new latch loop
======================================================

Seen
   ``signoff sim signoff/sram.toml split_read --corner tt -j 1`` on the
   first cut of the shared-enable latch, whose hold gate closed the loop
   from Q back to its storage node: "Timestep too small" 1.84 ns into the
   run, at node clk, with every node settled. The same deck with Sparse 1.3
   in place of KLU ran through. The access and pattern decks, which
   simulate the extracted slice, ran through at every point tried.

Cause
   Not found. Taking the hold gate off Q and onto its own feedback
   inverter let that run through, but the split run stopped again at
   3.14 ns (node xmacro.out1) once the enable's pull-ups were widened, and
   at 5.46 ns (node xmacro.xcolumn2.dl) with the half-scale replica, each
   time with the circuit at rest. The old circuits' split deck, cut to its
   first 4 ns, ran through as it was and with either of two wire loads
   added to its OPEN line. Only the split decks simulate
   the macro with the schematic slice.

Fix
   The latch keeps its own feedback inverter, which is the usual form, and
   the split decks, which run outside CI, solve with Sparse 1.3
   (tools/supply_split.py). Every macro deck of ``signoff run -j 7
   signoff/sram.toml`` at commit 13611fa, at every point, ran through
   under KLU.

F39. The half-scale replica word line was late at exact half width
==================================================================

Seen
   ``signoff sim signoff/sram.toml access`` at tt, 1.80 V, 27 C and at ss,
   1.50 V, -40 C, with every device of the replica's word-line copy at half
   width and 14 dummy pass gates in place of 28: access time at ss
   3.609 ns against 3.559 ns, and word_line_lag at tt far below zero, the
   replica word line rising about 16 ps after the far word line.

Cause
   Two things. The active replica cells' four gates stay whole, so 14
   dummies made RWL 18 gate loads against half a word line's 16. And the
   copy of the predecoder gate's three stacked pull-downs at 0.50 um pulled
   RN down over 10 % slower than the full stack, as narrow devices drive
   less a micrometre and their diffusion does not halve.

Fix
   12 dummies, and the stacked pull-downs at 0.65 um. At 0.60 um the lag at
   tt was -12.79 ps, and with the planted light-load fault applied it was
   still -0.57 ps, so the word_line_lag row would not have caught the
   fault. At 0.65 um ``signoff run`` at commit 13611fa gave -7.07 ps at tt,
   and the fault was caught at +3.75 ps. The read stream's mean fell by
   0.14 pJ.
