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

1.1 Access time
---------------

The access time is the sum of the read path's stages::

   t_access = t_wordline + t_replica + t_sense + t_output

The replica fires SAE t_replica after the far word line. The sense latch
sits on the data lines, and its output inverters take their supply from
SAE, so SAE's driver carries the four slices' output edges. t_sense and
t_output are therefore timed behind the replica's own SAE driver with all
four slices and their output latches on it (section 2).

1.2 Differential
----------------

In a read the column mux passes the selected bitline to its data line
through its PMOS alone. The replica's trip drives SAEN low, which ends the
word lines and raises the selected SELB (a NAND2 of the decode and SAEN),
so the mux closes ahead of SAE and the latch fires on data lines that have
been isolated since then.

Time t runs from the far word line's half-supply crossing, and the falls
below precharge are dV_BL for the selected bitline and dV_DL for its data
line. The cell's current builds up over the word line's upper edge and is
taken as linear up to its 90% crossing::

   I(t) = I_cell * min(1, t / t_wl_rise)

The mux PMOS has its gate on SELB and its source on the data line, so its
overdrive is what is left of the swing V_swing (the data line's final fall
behind a grounded bitline, down to about the PMOS threshold) less SELB's
rise. It is a square-law device, in triode while the bitline is within the
overdrive of the data line and saturated below that::

   V_G(t)   = s_SELB * max(0, t - t_isolation)
   x        = max(0, V_swing - dV_DL - V_G)
   v_SD     = dV_BL - dV_DL
   d(dV_DL)/dt = (x^2 - max(0, x - v_SD)^2) / (V_swing * T_mux)
   d(dV_BL)/dt = I(t) / C_BL - (C_DL / C_BL) * d(dV_DL)/dt

Behind a grounded bitline the data line falls by V_swing * t / (T_mux + t),
which sets the square law's factor to 1 / (V_swing * T_mux). The charge
that the data line gives up flows through the mux into the bitline, which
the last term carries. The bitline's fall is not limited at ground,
because by then the mux is saturated and the data line no longer depends
on it. The model integrates both falls by forward Euler in 1 ps steps up
to SAE. SELB's rise takes the overdrive away, so the data line stops
falling by itself when the mux closes, with no level of SELB chosen for
it. The held data line follows the falling one by its coupling share k,
and the differential is::

   bl_diff = (1 - k) * dV_DL(t_replica)

1.3 Reads and writes
--------------------

A read returns X when bl_diff is under six times the sense offset sigma,
because there is no trim. A write stores X when the written bitline does
not fall below the cell's write trip. An unknown CSB, WEB or address spoils
the addressed word (every word for an unknown address).

2. Parameters
=============

Each parameter comes from one block run of model/blocks.py, as listed in
the table below. Every deck starts from initial conditions, drives its
controls through sky130_fd_sc_hd buffers and loads each block with its
next stage. The read column slice is whatever the bench's netlist holds,
the extracted slice in the runs of section 4.

+---------------------+--------------+-------------------------------------------------------------+
| Parameter           | Block run    | What is simulated                                           |
+=====================+==============+=============================================================+
| t_wordline_ns       | wordline     | CLK at the macro pin to the far word line (row 15) at half  |
|                     |              | supply, through the input latches, sram_control,            |
|                     |              | sram_replica, the row and column decoders, four column      |
|                     |              | slices, their output latches and the cells of row 15        |
+---------------------+--------------+-------------------------------------------------------------+
| t_wordline_rise_ns  | wordline     | far word line from half supply to 90%, in the same run      |
+---------------------+--------------+-------------------------------------------------------------+
| t_replica_ns        | wordline     | far word line to SAE, both at half supply                   |
+---------------------+--------------+-------------------------------------------------------------+
| t_isolation_ns      | wordline     | far word line to the start of the selected SELB's (SELB3)   |
|                     |              | rise, where the line through its 10% and 50% crossings      |
|                     |              | meets ground                                                |
+---------------------+--------------+-------------------------------------------------------------+
| selb_slope_v_per_ns | wordline     | slope of that line                                          |
+---------------------+--------------+-------------------------------------------------------------+
| t_sense_ns          | wordline     | SAE to the first sense output at half supply, the latest of |
|                     |              | the four bits                                               |
+---------------------+--------------+-------------------------------------------------------------+
| t_output_ns         | wordline     | sense output to Q at half supply into 20 fF, the latest of  |
|                     |              | the four bits, two of which fall and two rise               |
+---------------------+--------------+-------------------------------------------------------------+
| i_cell_ua           | cell         | read current of one sram_cell, bitline 0.1 V below supply   |
+---------------------+--------------+-------------------------------------------------------------+
| c_bitline_ff        | bitline      | one bitline with 16 cells, the drawn array's wire and the   |
|                     |              | slice,                                                      |
|                     |              | mux closed, from a 20 uA ramp of 200 mV                     |
+---------------------+--------------+-------------------------------------------------------------+
| c_dataline_ff       | bitline      | what the same ramp adds with the mux open                   |
+---------------------+--------------+-------------------------------------------------------------+
| v_mux_swing_mv      | bitline      | square law fitted to the data line's fall after an ideal    |
| t_mux_half_ns       |              | switch grounds the precharged bitline, mux open, SAE low    |
+---------------------+--------------+-------------------------------------------------------------+
| dl_coupling_pct     | bitline      | fall of the held data line over that of the falling one,    |
|                     |              | 0.3 ns after a step that also grounds the neighbours'       |
|                     |              | falling lines                                               |
+---------------------+--------------+-------------------------------------------------------------+
| v_write_bitline_mv  | bitline      | written bitline 1 ns after WREN, with a cell holding 1 on   |
+---------------------+--------------+-------------------------------------------------------------+
| v_write_trip_mv     | write        | bitline voltage at which a stored 1 flips (bench/write.sp,  |
|                     |              | no mismatch)                                                |
+---------------------+--------------+-------------------------------------------------------------+
| sigma_offset_mv     | offset       | sigma of the offset of 10 mismatch samples (seeds 1 to 10)  |
|                     |              | of bench/offset.sp                                          |
+---------------------+--------------+-------------------------------------------------------------+

The bitline run strobes the data line at eight times from 0.1 ns to 0.8 ns
after the bitline crosses half supply in the step, which covers three to
four half times at every corner. model/blocks.py fits::

   1 / dV_DL = 1 / V_swing + (T_mux / V_swing) * (1 / t)

by least squares, and fails the run when the falls do not rise, when the
fit has no final level, when its half time exceeds half the last strobe,
or when it misses any strobe by more than 3%. On the extracted slice the
fit missed by at most 0.6% at ss, -40 C and 1.7% at tt, where an
exponential approach misses by 4% or more.

In the macro's read of row 15, which holds the power-up checkerboard, the
three unselected pairs of each slice also discharge one line each. With
the selected cell holding 0, two of them fall on the held side and couple
into DLB through the drawn slice's wiring (0.77 fF together, beside 4.1 fF
between DL and DLB). The coupling step therefore grounds BLB0, BL1 and
BLB2 with BL3. The square law comes from a step of BL3 alone, so that the
neighbours' coupling does not enter the mux's fit.

3. Benches
==========

The model bench (``model``, model/model_bench.py) makes the block runs,
writes model_params.txt, runs the model in Icarus through the access
bench's cycles (model/tb_access.sv), runs the transistor access bench
itself at the same corner and prints the model's t_access_ns and
bl_diff_mv, the transistor figures beside them, access_error_pct and
bl_diff_error_pct (each the distance from the transistor figure, in
percent of it). It shares no results with the other benches and exits
non-zero when any run or measure fails. The sign-off runs it at tt (row
model_agreement) and at ss, 1.50 V, -40 C (the project's rows
model_access_slow and model_differential_slow). The BIST bench runs the
same block script at tt before it runs the March C- engine on the model.

The runs of this section and the next were made at commit 2aaa0a4 on the
extracted slice, after ``make layout``, with the commands and CPU times in
the table below.

+---------------------------------------------------------------------------+-------------------+-------------------+
| Command                                                                   | Result            | CPU (user, system)|
+===========================================================================+===================+===================+
| ``signoff sim signoff/sram.toml model --corner tt -j 2``                  | section 4         | 124 s, 5 s        |
+---------------------------------------------------------------------------+-------------------+-------------------+
| ``signoff sim signoff/sram.toml model --corner ss --at vdd=1.5            | section 4         | 123 s, 5 s        |
| --at temp=-40 -j 2``                                                      |                   |                   |
+---------------------------------------------------------------------------+-------------------+-------------------+
| ``make model-corners JOBS=2 MODEL_VIEW=``                                 | section 4         | 475 s, 21 s       |
+---------------------------------------------------------------------------+-------------------+-------------------+
| ``signoff sim signoff/sram.toml bist -j 2``                               | failures = 0,     | 67 s, 3 s         |
|                                                                           | reset_unknowns = 0|                   |
+---------------------------------------------------------------------------+-------------------+-------------------+

``make model-corners`` takes ``--schematic`` unless MODEL_VIEW is set
empty, as it was here. Its four runs share the time above. At commit
0508487, whose wordline run goes on past CLK's fall, the first two commands
gave the same figures to the last digit (125 s and 122 s user).

4. Agreement with the transistors
=================================

The table below gives the model against the transistor access bench at the
typical corner and at ss and fs, 1.50 V, both temperatures, with the drawn
array and slice extracted in the transistor runs and the block runs taking
the drawn array's wire (``make array-loads``). The tt and ss, -40 C figures
come from ``make signoff`` at commit 95e3524, the others from ``make
model-corners`` at commit b67505b, which changed no circuit.

+-------------------+--------------+--------------+-------+--------------+--------------+-------+
| Point             | Model access | Transistor   | Error | Model        | Transistor   | Error |
|                   | (ns)         | access (ns)  | (%)   | bl_diff (mV) | bl_diff (mV) | (%)   |
+===================+==============+==============+=======+==============+==============+=======+
| tt, 1.80 V, 27 C  | 1.772        | 1.805        | 1.83  | 330.2        | 289.8        | 13.94 |
+-------------------+--------------+--------------+-------+--------------+--------------+-------+
| ss, 1.50 V, -40 C | 3.529        | 3.540        | 0.30  | 194.4        | 189.2        | 2.77  |
+-------------------+--------------+--------------+-------+--------------+--------------+-------+
| ss, 1.50 V, 85 C  | 3.060        | 3.081        | 0.68  | 266.0        | 249.4        | 6.67  |
+-------------------+--------------+--------------+-------+--------------+--------------+-------+
| fs, 1.50 V, -40 C | 2.682        | 2.693        | 0.42  | 268.8        | 234.0        | 14.90 |
+-------------------+--------------+--------------+-------+--------------+--------------+-------+
| fs, 1.50 V, 85 C  | 2.557        | 2.576        | 0.73  | 289.4        | 265.5        | 8.97  |
+-------------------+--------------+--------------+-------+--------------+--------------+-------+

With the array's wire estimated at 7.2 fF to ground on each bitline
(commit 2aaa0a4, extracted slice), the same points gave access errors of
0.27 to 1.60 % and differential errors of 9.21 to 17.36 %. The drawn
bitline's coupling to its pair and neighbour, which the block runs now
carry, brought the model's differential at ss, -40 C from 39.34 % to
2.77 % over the transistors (Design failures, F31).

4.1 Access time
---------------

The stage times were read from copies of the access bench's deck at commit
12c968e with the word line, SAE, SELB3, the data lines, the sense outputs
and Q saved, run with ngspice on the extracted slice. The table below sets
them beside the model's stages before and after the change (read of the
falling Q at 53 ns).

+--------------+--------------+--------------+------------+--------------+--------------+------------+
| Stage        | tt, before   | tt, now      | tt,        | ss -40 C,    | ss -40 C,    | ss -40 C,  |
|              | (ns)         | (ns)         | transistor | before (ns)  | now (ns)     | transistor |
+==============+==============+==============+============+==============+==============+============+
| t_wordline   | 0.733        | 0.733        | 0.751      | 1.407        | 1.407        | 1.420      |
+--------------+--------------+--------------+------------+--------------+--------------+------------+
| t_replica    | 0.470        | 0.470        | 0.481      | 0.916        | 0.916        | 0.922      |
+--------------+--------------+--------------+------------+--------------+--------------+------------+
| t_sense      | 0.157        | 0.272        | 0.273      | 0.308        | 0.595        | 0.596      |
+--------------+--------------+--------------+------------+--------------+--------------+------------+
| t_output     | 0.243        | 0.263        | 0.261      | 0.475        | 0.534        | 0.537      |
+--------------+--------------+--------------+------------+--------------+--------------+------------+

The sense stage was the miss. It used to come from a separate sense run in
which a sky130_fd_sc_hd__buf_4 drove SAE into one slice. In the macro SAE
is the output inverters' supply in four slices, so its driver rises slowly
once the outputs start to draw from it, and the sense outputs follow it.
The wordline run already held that driver and the four slices, so the
output latches and their loads were added to it and the sense run was
dropped. The remaining 1% to 2% is the array's other 240 cells and the
macro's input buffers, which the wordline run leaves out.

4.2 Differential
----------------

The model's differential is 9% to 17% above the transistors' at all five
points, so the model errs on one side. The same waveforms at ss, -40 C
show where. The modelled bitline leads the macro's by about 20% from
0.1 ns on, and the falling data line is about 40 mV ahead of the macro's
when SELB starts to rise (the model's 344 mV against 318 mV once the mux
has closed). The far word line is still below the supply until about
0.3 ns (1.45 V of 1.50 V at 0.2 ns), and the cell current grows with it
for longer than the linear build-up to the 90% crossing allows. The held
line's share agreed (27% in the macro against 26.7%). Not modelled are
SELB's and SAE's edges, which couple into both data lines, the held line's
recovery through the latch PMOS at tt between the mux's closing and SAE,
and the latch's regeneration before SAE crosses half supply, where the
access bench takes the differential. A row in which all three neighbours
fall on the held side would lower the differential further, which the
model does not cover.

4.3 What changed
----------------

The model bench at commit 12c968e, on the extracted slice, gave access
times 9.24% short at tt (1.603 ns against 1.766 ns) and 10.62% short at
ss, -40 C (3.106 ns against 3.475 ns), and differentials 8.16% high at tt
(382.7 mV against 353.8 mV) and 25.62% high at ss, -40 C (299.6 mV against
238.5 mV), from the two signoff commands of section 3. The drawn data line
wire (about 17 fF on each data line) is what the earlier model handled
badly, for these reasons:

* The mux was a first-order lag towards a swing, fitted from three strobes
  at 0.1, 0.2 and 0.3 ns. The data line behind a grounded bitline follows
  the PMOS square law instead, with a half time of 0.17 to 0.25 ns, so the
  three strobes left the swing and time constant poorly pinned (448 mV and
  0.229 ns at ss, -40 C, against 605 mV and 0.239 ns from the square law).
* The bitline fell at I_cell / C_BL with the data line's capacitance in
  C_BL. Once the data line lags, the bitline carries only its own 18 fF
  and the charge that the mux lets through, which the coupled equations of
  section 1.2 now give.
* The mux was taken to close where SELB crossed a quarter of the supply.
  Near the end of a slow read the PMOS is close to its threshold, so SELB
  cuts it off early in its edge at ss and later at tt. The gate ramp in the
  overdrive gives that difference by itself.
* The held line's share was taken from a step of the selected bitline
  alone, which left out the neighbours' lines that fall in the macro's read
  (19% against 27% at ss, -40 C).
* The sense and output stages came from the sense run described in
  section 4.1.

The earlier history of the differential's equation, on the schematic
slice, is in the design failures (F20 and F29).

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
the read path's load, and SAE rises two skewed stages and a driver after
the trip. On the extracted slice at commit 2aaa0a4 the wordline run gives
t_replica = 0.470 ns at tt, and SELB3 starts to rise 0.229 ns after the
far word line. The differential therefore tracks the cell current less
than the replica's name suggests, and the margin at the weak corners rests
on the fixed delay of the SAEN path and on the mux's swing.
