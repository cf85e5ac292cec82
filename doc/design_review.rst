.. ---------------------------------------------------------------------------
.. design_review.rst  Design review findings and their coverage
.. ---------------------------------------------------------------------------

=============================
geomargin-sram design review
=============================

1. Findings
===========

The plan was read by reviewers who had only the specification and the plan.
Each finding below was worked as a concrete case, and the plan carries its
fix. The last column names the run in this project that covers it. Where that
run does not exist yet, the entry says so, and signoff/pending lists it.

The findings of the first review are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The replica word line came from WLEN through one driver with 4 gate
       loads, while a real word line also passes the predecoder and carries
       32 gates and 56 um of wire. At ss, 1.50 V, RBL tripped before the far
       word line rose and the differential at SAE was tens of mV.
     - high
     - The replica word line passes copies of the predecoder gate and the
       final gate, each with the real load.
     - access bench, wl_lag_ps and bl_diff_mv (row bitline_differential,
       20 points)
   * - R2
     - RBL was loaded like one bitline (about 14 fF) while the sensed node
       also carries the mux, data line, write-driver drain and latch input
       (about 30 fF). The tracked differential fell to 80 to 120 mV.
     - high
     - RBL is loaded by instances of the column mux, write driver and sense
       amplifier, and replica cells tie QB to VDD.
     - access bench, bl_diff_mv on the schematic. The extracted slice is not
       drawn yet (pending).
   * - R3
     - A sense-amplifier precharge keyed to SAE clamped the selected
       bitlines during development and fought the write driver.
     - high
     - The sense amplifier precharges only while PCHB is low, and its
       isolation is off while SAE or WREN is high.
     - access bench, bl_diff_mv; pattern bench strobes Q in the cycle after
       every write
   * - R4
     - The input latches opened at the falling edge of a write while the word
       line, WREN and the column select were still on, so a write could land
       in the next word.
     - high
     - The latches close on the raw clock and open only when CLK is low and
       the precharge gate has switched, that is once the word lines (seen
       on RWL) and WREN are off. The gate's first driver stage (PD1) is
       taken rather than PCHB itself, to keep the low phase short (S2).
     - pattern bench, inputs change 0.3 ns after each edge, every storage
       node compared at the end; pattern_short at the minimum low phase
   * - R5
     - A 3 ns high phase cut off a read that meets 4.0 ns at ss.
     - medium
     - The high phase must be 4.5 ns or more, and the access bench runs at
       that minimum.
     - access bench, row access_time
   * - R6
     - Cells without an initial condition start at their metastable point
       and each draws tens of uA.
     - medium
     - Every storage node gets an initial condition from tools/gen_array.py,
       and energy is taken from a read one full cycle after a write.
     - pattern end-state compare, read_energy, leakage
   * - R7
     - With equal pull-up and pass gate and a minimum pass gate, the write
       margin's mean - 3 sigma was about 0 to 0.1 V at fs and 85 C.
     - high
     - Cell sized for a mean write trip of 0.45 V or more at fs and 85 C.
       The margin rows run at -40 C and 85 C at each corner.
     - rows write_margin and read_snm, 10 points, 50 samples each
   * - R8
     - The access budget left out the PCHB driver and its interlock to WLEN
       and was set at ss alone.
     - medium
     - Budget lines for both, set at ss and fs at both temperatures.
     - row access_time, 10 points
   * - R9
     - The CPU budget counted no planted fault and costed the offset search
       as one process a trial.
     - medium
     - The offset bisection runs inside one ngspice run.
     - offset bench; CI wall time printed by .ci/run
   * - R10
     - Kind models runs no DRC or LVS, and the stock flow reads only the
       typical Liberty.
     - high
     - The slice gets its own configuration of kind analog, and the flow is
       timed at slow and fast Liberty corners with a 5% derate.
     - not built yet: signoff/sram_column.toml and the flow bench (pending)

2. Cases of the second review
=============================

A second reading of the plan raised the cases below. Each was run as the
shortest simulation that would show it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - In ngspice, reset parses the netlist again and redraws the kit's
       mismatch. If each bisection trial tested a new sense amplifier, the
       trials near zero would pull the reported sigma down, by about a
       third for a true sigma of 16 mV.
     - high
     - The bench sets the sample's seed again before every reset and writes
       a mismatch probe (a latch node voltage taken before the input
       reaches the latch) for each trial; measure/offset.py fails when the
       probe moves within one sample.
     - offset bench at tt, 1.50 V: the probe is identical across the
       trials of a sample and differs between samples;
       tests/test_offset.py holds a redrawn case that must fail
   * - S2
     - The port table bounded only the high phase. With 8 ns high and a
       short low phase at the slow corner, the input latches open late and
       the next write lands in the old word, or a bitline is not restored.
     - high
     - The port table gives a minimum low phase, and the pattern_short
       bench runs writes and reads to words in different rows and column
       groups at that low phase.
     - row pattern_short_low (project's own), ss and fs at 1.50 V,
       -40 C and 85 C, 3.0 ns low phase. Before the fix a 2.0 ns low phase
       at ss, 1.50 V, -40 C gave 14 bit errors; after it, 2.5 ns gave none
       (Design failures, F2). The minimum high phase, 4.5 ns, is the one
       the access bench runs at.

3. Findings of the review of the first cut
==========================================

The first cut's netlists and waveforms were read as at a design review, and
the revised plan was read again with the first-cut cells. Each finding was
checked against a run or the cells before the fix was taken. The findings
and the runs that cover them are given in the table below. All figures are
from the schematic with estimated wire loads unless the entry names the
extracted slice.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R11
     - Read energy 3.94 pJ at tt, 1.80 V, against a 4.0 pJ limit that also
       counts the slice's wiring. The word line stays on about 0.64 ns at
       tt and every bitline of the row reaches 0 V.
     - high
     - The replica trip, gated by the read flag (SAEN), enters the WLEN
       gate in place of SAEB and ends the replica word line. Precharge
       waits for SAE to fall (PCHB = CK.CSBB + RWL + WREN + SAE), which
       removed a fight between precharge and the sense amplifiers' tail.
       The column mux closes at the trip, so the data lines stop with it.
       The control, input latches, replica and sense amplifiers were
       resized for energy.
     - ``signoff sim signoff/sram.toml split_read --corner tt``: 3.936 to
       3.456 pJ on the schematic (target 3.4 pJ, missed by 0.056 pJ; the
       bitlines are a floor of 0.85 pJ). The word line did not get
       shorter at tt (Design failures, F14). Read energy with the
       extracted slice is in section 5 of the README.
   * - R12
     - Leakage 6.14 uA at ff, 1.95 V, 85 C, put down to the cells. One
       sram_cell leaks 57 pA there. The current came from regular-Vt
       minimum-length periphery PMOS that idle off with their drain low.
     - medium
     - Idle-off pull-ups off the access path take pfet_01v8_hvt. Those on
       the access path take regular-Vt at L = 0.18 um, because hvt there
       cost 0.17 ns at ss in the sense amplifier alone. The leakage bench
       starts from its initial conditions.
     - ``signoff sim signoff/sram.toml split_idle --corner ff --at
       vdd=1.95 --at temp=85``: 6.18 uA before, with latches 2.05,
       replica 1.03, row decoder 1.02, control 0.84, Q drivers 0.67 and
       sense amplifiers 0.62 uA; 0.026 uA after. Access at ss, 1.50 V,
       -40 C 2.933 ns (at most 3.0 ns); pattern_short_low 0 bit errors at
       ss and fs, -40 C and 85 C. With the drawn slice access there rose
       above 3.0 ns (3.424 ns at commit 2abb3fd), so the access path gave
       up hvt: the sense amplifier's output headers and the word-line
       driver's pull-up are regular-Vt at L = 0.18 um. ``signoff run
       signoff/sram.toml`` at 9c69ada: access at ss 3.373 ns, the leakage
       stretch row 0.078 uA.
   * - R13
     - In a write the data line that is not pulled low floated. At sf,
       -40 C, 1.50 V the new high node took 2.035 ns after the word line
       rose to reach 0.9 VDD.
     - medium
     - A 2.0 um PMOS holds that line at VDD, gated by NAND2(WREN, data).
       It turns on with the pull-down and is off before precharge.
     - Row write_completion (project's own, at most 1.0 ns at sf and fs):
       0.795 ns at sf and 0.654 ns at fs on the schematic slice; with the
       extracted slice, after the write driver was rebuilt (Design
       failures, F19), 0.874 ns at sf and 0.677 ns at fs in ``signoff run
       signoff/sram.toml`` at 9c69ada.
   * - R14
     - The first cut's sign-off run took 469 CPU-minutes, about 4 hours
       on a 2-core machine, against CI's 120 minutes.
     - high
     - KLU in every macro deck, a 0.5 ns largest step in the pattern decks
       with strobes by measured time, seven offset trials, the leakage
       bench from its initial conditions, and circuit faults on rows of
       one run. .ci/run prints wall and CPU time.
     - CPU per bench in doc/cpu.rst; the whole CI run's CPU time, printed
       by .ci/run, in the README.
   * - R15
     - With a drawn slice a clean clone had no GDS, and the parents'
       estimated lines across the slices (PCHB, SAE, WREN, SEL, SELB)
       would be counted twice.
     - high
     - The sign-off target draws the slice first. The parents' estimates
       of those lines are gone, as the four drawn slices carry their whole
       56 um. The slice has its own configuration of kind analog with the
       locked sense offset row.
     - ``signoff run signoff/sram_column.toml`` at cf8a307: DRC, LVS,
       extraction and the layout fault pass, sense_offset 8.66 mV at tt
       (6.74 mV at 2abb3fd, with the low-Vt latch pair of F16);
       in ``signoff run signoff/sram.toml`` every macro bench simulates
       the extracted slice
   * - R16
     - The flow's constraints and the model's parameters had no source
       that rows hold.
     - high
     - One block-run script for the model and BIST benches, and SDC bounds
       from rows.
     - model_agreement at tt and the project's model_access_slow at ss;
       bist_bench and bist_reset; bist_setup_slack, bist_hold_slack and
       bist_route, with each SDC bound named beside its row and the
       project's clock_to_q_min row for the earliest Q
   * - R17
     - SEL1 to SEL3 pulled up through two series hvt PMOS, so a node sat
       between two off devices in every read.
     - low
     - Every SEL driver takes its pull-up source from the WE rail through
       one hvt PMOS.
     - pattern at tt, 0 bit errors; pattern_short_low; write_completion
       (0.912 to 0.756 ns at sf from this change alone)


4. Findings of the review of the whole build
============================================

With every part of the specification built and every row met but read
energy, the access bench was rerun at tt, 1.80 V, 27 C and at ss, -40 C,
1.50 V with the sense path's nodes written out, and the extracted slice's
capacitances were weighed against a tt read, net by net. Findings R18 to
R23 come from those runs, and R25 from a reading of the revised plan. The
findings, their fixes and the runs that cover them are given in the table
below. R24 and R26 concern the drawn array and were closed with it, and
R27 and R28 the retention mode.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R18
     - The latch reset out of order. At ss, -40 C, 1.50 V its isolation
       reopened about 0.40 ns and precharge turned on about 0.15 ns before
       the tail was off, so the powered latch pulled a data line down
       while precharge fought it.
     - high
     - The latch sits on the data lines with the column mux as its
       isolation, and its tail is gated by SAE itself, so it turns off on
       SAE's fall. Precharge waits for SAE, and the mux stays off until
       the next access. The mux closes before SAE rises (Design failures,
       F24).
     - access bench figures t_mux_closed_before_tail_ps,
       t_precharge_after_tail_ps and t_mux_after_tail_ps, and the
       project's row latch_reset_order at the ten 1.50 V access points.
       In ``signoff run signoff/sram.toml`` at commit 3275606, over the 21
       access runs, the mux closed 100 to 312 ps before SAE rose, precharge
       turned on 282 to 711 ps after SAE fell, and the mux reopened 5.55 ns
       or more after it, in the next access. At ss, -40 C, 1.50 V the
       figures were 312, 711 and 5,831 ps, at tt, 1.80 V 151, 359 and
       5,637 ps.
   * - R19
     - Four enable chains of four stages, one an amplifier, took about
       0.57 pJ of drawn wire for four slices before their devices.
     - high
     - No slice holds an enable chain. One SAE line crosses the slices and
       drives the four tails and supplies the output inverters, so SAEB,
       ISO, SAED, SAEDB and TAILEN are gone from the slice.
     - read_energy at tt with the drawn slice, 3.841 pJ at commit 3275606
       (5.415 pJ before); the split per block and the wire weighing in the
       read energy document
   * - R20
     - ISO coupled 1.44 fF to SL and 0.84 fF to SLB, and the offset means
       ran from -1.8 to -8.3 mV over the corners.
     - medium
     - The data lines run on mirrored tracks and risers with VSS on the
       axis between them, and no line passes one data line alone.
     - offset at 1.50 V, mean and sigma printed at every corner in the
       datasheet. At commit 3275606 the means were +1.6 to +2.4 mV and the
       sigmas 8.3 to 9.7 mV over the five corners on the extracted slice.
   * - R21
     - The bitlines swing fully before SAE, and the model, which developed
       the bitline as I t / C, overstated the differential 2.4 times at
       ss, -40 C.
     - medium
     - The bitlines are taken as a floor. The model integrates the
       bitline and the data line through the mux as a square-law PMOS that
       SELB's rise closes (Design failures, F29).
     - model bench, bl_diff_error_pct, and the project's row
       model_differential_slow at ss, -40 C, 1.50 V (9.21 % at commit
       2aaa0a4 on the extracted slice); the agreement table of the model
       document, within 18 % at tt and at ss and fs, 1.50 V, both
       temperatures
   * - R22
     - The leakage transient still fell at its end, and the split per
       block read -180 to +208 nA.
     - low
     - The leakage bench and split_idle run 6 us and read two late
       windows, and idd_ua is printed only when they agree within 10 %.
     - leakage at ff, 1.95 V, 85 C; split_idle with every block above
       zero (Design failures, F13)
   * - R23
     - The slice was 14.0 by 55.9 um in rows of devices joined by long
       wires.
     - medium
     - The slice is redrawn compact, 14.0 by 32.16 um, with the sense core
       in about 10 um of height.
     - layout/sram_column.tcl prints the size (450.24 um2); DRC, LVS,
       extraction and the layout fault in ``signoff run
       signoff/sram_column.toml``, SIGNOFF PASS at commit 12c968e
   * - R25
     - The first energy budget cut rows that had no lever.
     - high
     - The budget keeps unlevered rows at their measured values and takes
       the savings from the sense core and the replica.
     - read_energy at tt with the drawn slice, beside the budget in the
       read energy document
   * - R24
     - Drawing the array while the replica stays a schematic unbalances the
       replica: the drawn word line gains wire that the replica word line's
       copy lacks, about 1 ps/fF on word_line_lag.
     - high
     - The replica word line takes the heaviest drawn word line's wire
       (19.9 fF) and the replica bitline half the heaviest bitline's
       (4.7 fF), from ``make array-loads``, and a test holds the typed
       copies within 2 % of the extraction. The two active replica cells
       were kept (Design failures, F30).
     - word_line_lag +34.81 ps at ss, -40 C, 1.50 V with the old copy at
       commit bfcfc2e, -7.11 ps with the new one at 70fb748;
       word_line_lag and bitline_differential at every point of
       ``make signoff`` with the extracted array
   * - R26
     - Extraction flattens the drawn array, so a storage node named by
       hierarchy in the initial conditions, the pattern decks and the write
       completion deck would not exist, and every cell would start at 0 V.
     - medium
     - The storage node's name comes from one setting in
       tools/gen_array.py, in the extracted form (xcell_r3_c5_q), and the
       schematic array is typed out flat with the same names, so either
       view simulates the same probes.
     - tests/test_bench_nodes.py: every node named in an initial
       condition, a save or a measure of every sign-off deck resolves in
       the netlist put together as signoff hands it to ngspice, with the
       drawn blocks extracted; the pattern rows with the extracted array
   * - R27
     - The cell's pull-up, pfet_01v8 0.42/0.40 um, has a threshold near
       1.0 V that rises when cold, so a retention supply could leave both
       inverters subthreshold with little hold margin. The review's sweep
       of the hold butterfly put V_RET near 0.70 V, with 16 mV at 0.60 V
       at sf, -40 C, and a figure that was not monotonic in the supply
       between 0.40 and 0.60 V at -40 C.
     - medium
     - V_RET is set from the project's own sweep of the hold SNM, mean - 3
       sigma of 50 samples at the five corners and both temperatures. The
       hold bench lowers gmin to 1e-18 S and sets its open forcing
       resistor to 1e18 ohm, because a cold cell near V_RET draws only
       1e-17 to 3e-16 A, which the default fixture's picoamperes swamped.
       measure/snm.py drops the open tails beyond the stable points, which
       it had read as lobes once the cell held one state. With both, every
       point falls monotonically with the supply, and V_RET is 0.45 V
       (data retention voltage, sections 2 and 5).
     - ``make drv`` at commit 42fbbf9: 61.0 mV at sf, -40 C, 0.45 V, the
       worst of the ten points, and 37.7 mV there at 0.40 V; the
       project's row hold_snm at 0.45 V, 61.0 mV at sf, -40 C in ``make
       signoff`` at commit 687213c
   * - R28
     - A retention bench that writes a checkerboard and reads every word
       back costs 570 to 610 s a point, so ten points would add 95 to
       102 CPU-minutes.
     - low
     - bench/retention.sp starts from the array's generated checkerboard
       as initial conditions, steps through the 1 us ramps and dwell with
       a largest step of 20 ns, compares all 512 storage nodes when VDD is
       back, and reads back one word of each data value. Its highest word
       line is folded a pair at a time, as one nested expression had
       taken 76 s to parse (Design failures, F32).
     - the project's rows retention_bit_errors, retention_word_lines and
       retention_wren at the five corners, -40 C and 85 C, in ``make
       signoff`` at commit 687213c: no bit error, highest word line
       17.4 mV and WREN 45.0 mV, 45 to 51 s a run and 7.9 minutes for the
       ten, given with every other bench's in the CPU document


5. Finding on read energy under random traffic
==============================================

The finding is given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R29
     - The bench metered the cheapest read. Reads with a new address and
       random data took 4.202 pJ.
     - high
     - 24 random reads, one shared latch enable, a half-scale replica
       word line (Design failures, F36 to F39).
     - read_energy, read_stream_errors
