.. ---------------------------------------------------------------------------
.. model.rst  Real-number model of the macro and its agreement
.. ---------------------------------------------------------------------------

==========================
geomargin-sram model
==========================

1. Model
========

model/sram_model.sv is a real-number SystemVerilog model with the macro's
ports (CLK, CSB, WEB, A, D, Q). It stores 64 words of 4 bits, takes an
access on each rising edge of CLK with CSB low, and drives Q after the
access time below. Its parameters are reals read from vvp plusargs at time
0, and the model stops when one is missing, so it never runs on typed-in
values. model/blocks.py makes the block runs that give them, at the corner
of the bench that calls it, through the header and netlist that signoff
hands a command bench.

The access time is the sum of the read path's stages::

   t_access = t_wordline + t_replica + t_sense + t_output

The replica fires SAE when its own bitline, loaded like a real one and
pulled by its active cells, reaches its detector's threshold, t_replica
after the far word line. The sense latch sits on the data lines, and in a
read the column mux passes the selected bitline through its PMOS alone. The
replica's trip drives SAEN low, which ends the word lines and closes the
selected mux at once (SELB is a NAND2 of the decode and SAEN), t_isolation
after the far word line. SAE rises two skewed stages and a driver later,
so the latch fires on data lines that have been isolated since the mux
closed, and the differential is the one that they had developed by then.
t_isolation is taken where SELB has risen to a quarter of the supply,
because the data line stops falling early in SELB's edge (section 4).

The selected bitline falls at I_cell / C_BL from the word line's rise. The
PMOS mux acts as a first-order lag of time constant tau_mux, and it passes a
low only down to about its threshold, so the data line falls by V_swing at
most. The held data line follows the falling one by a share k, its coupling
through the latch's cross-coupled gates. With the time t_swing at which the
bitline has fallen by V_swing, the data line's fall and the differential
are::

   t_swing  = V_swing * C_BL / I_cell

   dV_DL(t) = (I_cell / C_BL) * (t - tau_mux * (1 - exp(-t / tau_mux)))          t <= t_swing
   dV_DL(t) = V_swing - (V_swing - dV_DL(t_swing)) * exp(-(t - t_swing) / tau_mux)   t > t_swing

   bl_diff  = (1 - k) * dV_DL(min(t_isolation, t_replica))

The access time still runs through t_replica, as the latch fires at SAE.
Should the mux ever close after SAE, the latch would fire on data lines
that were still open, and the minimum covers that case. In the macro the
access bench's t_mux_closed_before_tail_ps, part of the row
latch_reset_order, keeps the mux ahead of SAE.

At every corner measured the bitline passes V_swing before the mux closes,
so the differential is set mostly by the mux's swing and the lag towards it, and
little by the cell current. A read returns X when bl_diff is under six times
the sense offset sigma, because there is no trim. A write stores X when the
written bitline does not fall below the cell's write trip. An unknown CSB,
WEB or address spoils the addressed word (every word for an unknown
address).

2. Parameters
=============

Each parameter comes from one block run of model/blocks.py, as listed in the
table below. Every deck starts from initial conditions, drives its controls
through sky130_fd_sc_hd buffers and loads each block with its next stage.

+--------------------+--------------+--------------------------------------------------------------+
| Parameter          | Block run    | What is simulated                                            |
+====================+==============+==============================================================+
| t_wordline_ns      | wordline     | CLK at the macro pin to the far word line (row 15) at half   |
|                    |              | supply, through the input latches, sram_control,             |
|                    |              | sram_replica, the row and column decoders, four column       |
|                    |              | slices and the cells of row 15                               |
+--------------------+--------------+--------------------------------------------------------------+
| t_replica_ns       | wordline     | far word line to SAE, both at half supply, in the same run   |
+--------------------+--------------+--------------------------------------------------------------+
| t_isolation_ns     | wordline     | far word line at half supply to the selected SELB (SELB3)    |
|                    |              | rising through a quarter of the supply, in the same run      |
+--------------------+--------------+--------------------------------------------------------------+
| i_cell_ua          | cell         | read current of one sram_cell, bitline 0.1 V below supply    |
+--------------------+--------------+--------------------------------------------------------------+
| c_bitline_ff       | bitline      | one bitline with 16 cells, 7.2 fF of wire and the open read  |
|                    |              | path of the column slice, from a 20 uA ramp of 200 mV        |
+--------------------+--------------+--------------------------------------------------------------+
| tau_mux_ns         | bitline      | time constant of the data line's fall after an ideal switch  |
|                    |              | grounds the precharged bitline, mux open, SAE low            |
+--------------------+--------------+--------------------------------------------------------------+
| v_mux_swing_mv     | bitline      | final fall of the data line in the same step                 |
+--------------------+--------------+--------------------------------------------------------------+
| dl_coupling_pct    | bitline      | fall of the held data line over that of the falling one,     |
|                    |              | 0.3 ns after the step                                        |
+--------------------+--------------+--------------------------------------------------------------+
| v_write_bitline_mv | bitline      | written bitline 1 ns after WREN, with a cell holding 1 on    |
+--------------------+--------------+--------------------------------------------------------------+
| v_write_trip_mv    | write        | bitline voltage at which a stored 1 flips (bench/write.sp,   |
|                    |              | no mismatch)                                                 |
+--------------------+--------------+--------------------------------------------------------------+
| t_sense_ns         | sense        | SAE to the first sense output at half supply, two reads of   |
|                    |              | real cells with the selected SELB starting to rise           |
|                    |              | t_isolation and SAE t_replica after the word line, and SELB  |
|                    |              | opening the mux 0.2 ns after SAE falls                       |
+--------------------+--------------+--------------------------------------------------------------+
| t_output_ns        | sense        | sense output to Q through sram_dout into 20 fF               |
+--------------------+--------------+--------------------------------------------------------------+
| sigma_offset_mv    | offset       | sigma of the offset of 10 mismatch samples (seeds 1 to 10)   |
|                    |              | of bench/offset.sp                                           |
+--------------------+--------------+--------------------------------------------------------------+

The bitline run strobes the data lines 0.1, 0.2 and 0.3 ns after the
bitline crosses half supply in the step. A first-order approach to a final
level gives falls f1, f2 and f3 at equal spacing, so model/blocks.py takes::

   V_swing = (f2^2 - f1 * f3) / (2 * f2 - f1 - f3)
   tau_mux = 0.1 ns / ln((V_swing - f1) / (V_swing - f2))

and fails the run when the falls do not rise and slow down. The data line
keeps creeping down slowly after the fast approach, which the fit leaves
out, because the latch fires within the first nanosecond.

3. Benches
==========

The model bench (``model``, model/model_bench.py) makes the block runs,
writes model_params.txt, runs the model in Icarus through the access bench's
cycles (model/tb_access.sv), runs the transistor access bench itself at the
same corner and prints the model's t_access_ns and bl_diff_mv, the
transistor figures beside them, access_error_pct and bl_diff_error_pct
(each the distance from the transistor figure, in percent of it). It shares
no results with the other benches and exits non-zero when any run or
measure fails. The sign-off runs it at tt (row model_agreement) and at ss,
1.50 V, -40 C (the project's rows model_access_slow and
model_differential_slow). One run took 1.9 CPU-minutes at tt
(``signoff sim signoff/sram.toml model --corner tt -j 2 --schematic`` at
commit 51ca054, 111 s user and 5 s system). The BIST bench runs the same
block script at tt before it runs the March C- engine on the model. At
commit 51ca054 ``signoff sim signoff/sram.toml bist --schematic -j 2`` gave
failures = 0 and reset_unknowns = 0 in 65 s user and 3 s system.

4. Agreement with the transistors
=================================

The table below gives the model against the transistor access bench at the
typical corner and at ss and fs, 1.50 V, both temperatures. Every figure
comes from the model bench at commit 51ca054, on the schematic slice for the
block runs and the transistor runs alike, because the drawn slice is being
redrawn. The tt row comes from ``signoff sim signoff/sram.toml model
--corner tt -j 2 --schematic``, the others from ``make model-corners
JOBS=2``, whose signoff calls take ``--schematic``. The four corner runs
took 473 s user and 22 s system in all.

+-------------------+--------------+--------------+-------+--------------+--------------+-------+
| Point             | Model access | Transistor   | Error | Model        | Transistor   | Error |
|                   | (ns)         | access (ns)  | (%)   | bl_diff (mV) | bl_diff (mV) | (%)   |
+===================+==============+==============+=======+==============+==============+=======+
| tt, 1.80 V, 27 C  | 1.414        | 1.511        | 6.44  | 594          | 598          | 0.65  |
+-------------------+--------------+--------------+-------+--------------+--------------+-------+
| ss, 1.50 V, -40 C | 2.687        | 2.875        | 6.54  | 393          | 350          | 12.28 |
+-------------------+--------------+--------------+-------+--------------+--------------+-------+
| ss, 1.50 V, 85 C  | 2.435        | 2.577        | 5.52  | 495          | 431          | 14.80 |
+-------------------+--------------+--------------+-------+--------------+--------------+-------+
| fs, 1.50 V, -40 C | 2.081        | 2.220        | 6.25  | 491          | 426          | 15.42 |
+-------------------+--------------+--------------+-------+--------------+--------------+-------+
| fs, 1.50 V, 85 C  | 2.057        | 2.175        | 5.43  | 519          | 444          | 16.96 |
+-------------------+--------------+--------------+-------+--------------+--------------+-------+

The model's access time is 5.4% to 6.5% short of the transistors' at every
point. The stages are measured one block at a time, and the macro's own
wiring between them (the array's 256 cells on the word lines and bitlines,
four output latches) adds a little to each. The transistor differential is
the figure that the specification's row judges.

The isolation level was set from the macro itself. Copies of the access
bench's deck at commit 6c3cc34, with the selected data lines and SELB3 also
saved, were run with ngspice on the schematic slice at the five points
above. At every point the
falling data line levelled off within a few millivolts of its lowest value
once SELB3 had risen by 10% to 25% of the supply, 35 to 70 ps before SELB3's
half-supply crossing, as SELB3's edge couples into the data line through the
mux gate while the PMOS turns off. With t_isolation taken at half supply
(model bench at commit 6c3cc34, same commands) the model's differential was
5.8% high at tt and 14.5% to 25.3% high at 1.50 V, the fs, 85 C point
outside 20%.

The model's differential is still 12% to 17% high at 1.50 V. The same
waveforms show two causes. The held data line, which the coupling share k
lowers in the model, has recovered to within about 10 mV of its precharge
level by SAE at every point. The falling data line lags the bitline more
near the end of its fall than the first-order fit from a grounded bitline
gives, because in a read the bitline is still well above ground there. At tt
the latch has already widened the differential by about 60 mV when SAE
crosses half supply, where the access bench takes it, which hides the same
excess at that point.

The model used to take the differential at SAE, dV_DL(t_replica). With SAE
rising well after the mux closes, the tt command above at commit a3fb0bc
gave 732.7 mV against the transistors' 598.2 mV (22.5%). Before that it took
I_cell * (t_replica - t_mux) / C_BL, with t_mux the data line's lag at
150 mV of a slow bitline ramp. In the sign-off run at commit e70a998 that
gave 539 mV against the transistors' 220 mV at ss, -40 C, because the
bitline swings fully before SAE and the PMOS mux never passes that swing to
the data line.

5. Replica timing
=================

Most of t_replica is the replica's logic, not its bitline. By
C_BL * (VDD / 2) / (4 * I_cell), with the tt parameters of the sign-off run
at commit e70a998 (67.5 fF, 176.7 uA), the four active cells then took RBL
to the detector's threshold in about 0.09 ns of the 0.343 ns. The detector,
the NAND gate with READ and the SAE driver take the rest. A copy of the
project at commit 911dae8 with all 16 replica cells on RWL gave
t_replica = 0.315 ns at tt against 0.343 ns, and a transistor access of
1.721 ns against 1.757 ns, from ``signoff sim signoff/sram.toml model
--corner tt``. The replica now has two active cells on a bitline with half
the read path's load. SAE now rises two skewed stages and a driver after the
trip, and the wordline run at commit 51ca054 gives t_replica = 0.412 ns at
tt, of which the mux's closing takes the first 0.255 ns (t_isolation). The
differential therefore tracks the cell current less than the replica's name
suggests, and the margin at the weak corners rests on the fixed delay of
the SAEN path and on the mux's swing.
