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
pulled by four cells, reaches its detector's threshold. The sense inputs
follow the selected bitline through the column mux with a lag, so the
differential at SAE is::

   bl_diff = I_cell * (t_replica - t_mux) / C_BL

A read returns X when bl_diff is under six times the sense offset sigma,
because there is no trim. A write stores X when the written bitline does not
fall below the cell's write trip. An unknown CSB, WEB or address spoils the
addressed word (every word for an unknown address).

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
| i_cell_ua          | cell         | read current of one sram_cell, bitline 0.1 V below supply    |
+--------------------+--------------+--------------------------------------------------------------+
| c_bitline_ff       | bitline      | one bitline with 16 cells, 7.2 fF of wire and the open read  |
|                    |              | path of the column slice, from a 20 uA ramp of 200 mV        |
+--------------------+--------------+--------------------------------------------------------------+
| t_mux_ns           | bitline      | lag of the data line behind the bitline at 150 mV of fall    |
+--------------------+--------------+--------------------------------------------------------------+
| v_write_bitline_mv | bitline      | written bitline 1 ns after WREN, with a cell holding 1 on    |
+--------------------+--------------+--------------------------------------------------------------+
| v_write_trip_mv    | write        | bitline voltage at which a stored 1 flips (bench/write.sp,   |
|                    |              | no mismatch)                                                 |
+--------------------+--------------+--------------------------------------------------------------+
| t_sense_ns         | sense        | SAE to the first sense output at half supply, two reads of   |
|                    |              | real cells with SAE fired t_replica after the word line      |
+--------------------+--------------+--------------------------------------------------------------+
| t_output_ns        | sense        | sense output to Q through sram_dout into 20 fF               |
+--------------------+--------------+--------------------------------------------------------------+
| sigma_offset_mv    | offset       | sigma of the offset of 10 mismatch samples (seeds 1 to 10)   |
|                    |              | of bench/offset.sp                                           |
+--------------------+--------------+--------------------------------------------------------------+

3. Benches
==========

The model bench (``model``, model/model_bench.py) makes the block runs,
writes model_params.txt, runs the model in Icarus through the access bench's
cycles (model/tb_access.sv), runs the transistor access bench itself at the
same corner and prints access_error_pct, the model's t_access_ns and
bl_diff_mv, and the transistor figures beside them. It shares no results
with the other benches and exits non-zero when any run or measure fails. The
sign-off runs it at tt (row model_agreement) and at ss (the project's row
model_access_slow), about 2.5 and 3.5 CPU-minutes. The BIST bench runs the
same block script at tt before it runs the March C- engine on the model.

4. Agreement with the transistors
=================================

The table below gives the model against the transistor access bench at the
typical corner and at ss and fs, 1.50 V, both temperatures. The tt figures
come from the sign-off run (``make signoff``) at commit e70a998, the others
from ``make model-corners`` at commit b8d8765, whose model, block runs and
cells are those of e70a998.
The sign-off run gave the same figures at ss, 1.50 V, -40 C. The transistor
figures are the macro with the extracted slice.

+------------------+--------------+--------------+-------+--------------+--------------+
| Point            | Model access | Transistors  | Error | Model        | Transistor   |
|                  | (ns)         | access (ns)  | (%)   | bl_diff (mV) | bl_diff (mV) |
+==================+==============+==============+=======+==============+==============+
| tt, 1.80 V, 27 C | 1.673        | 1.757        | 4.77  | 340          | 354          |
+------------------+--------------+--------------+-------+--------------+--------------+
| ss, 1.50 V, -40 C| 3.240        | 3.373        | 3.95  | 539          | 220          |
+------------------+--------------+--------------+-------+--------------+--------------+
| ss, 1.50 V, 85 C | 2.874        | 2.982        | 3.61  | 372          | 285          |
+------------------+--------------+--------------+-------+--------------+--------------+
| fs, 1.50 V, -40 C| 2.499        | 2.615        | 4.44  | 401          | 262          |
+------------------+--------------+--------------+-------+--------------+--------------+
| fs, 1.50 V, 85 C | 2.419        | 2.522        | 4.10  | 316          | 301          |
+------------------+--------------+--------------+-------+--------------+--------------+

The model's access time is 3.6% to 4.8% short of the transistors' at every
point. The stages are measured one block at a time, and the macro's own
wiring between them (the array's 256 cells on the word lines and bitlines,
four output latches) adds a little to each. The differential agrees within
4% at tt and 85 C, but the model overstates it at -40 C (539 mV against 220
mV at ss). There the bitline's linear fall at the static cell current runs
ahead of what the data lines take through the mux, so the model's read
criterion (six offset sigmas, about 45 mV) is met by a wider margin than the
transistors show. The transistor differential is the figure that the
specification's row judges.

5. Replica timing
=================

Most of t_replica is the replica's logic, not its bitline. By
C_BL * (VDD / 2) / (4 * I_cell), with the tt parameters of the run in
section 4 (67.5 fF, 176.7 uA), the four active cells take RBL to the
detector's threshold in about 0.09 ns of the 0.343 ns. The detector, the
NAND gate with READ and the SAE driver, which carries four sense amplifiers
and 56 um of line, take the rest. A copy of the project at
commit 911dae8 with all 16 replica cells on RWL gave t_replica = 0.315 ns at
tt against 0.343 ns, and a transistor access of 1.721 ns against 1.757 ns,
from ``signoff sim signoff/sram.toml model --corner tt``. The differential
at SAE therefore tracks the cell current less than the replica's name
suggests, and the margin at the weak corners rests on the fixed delay of
the SAE path as much as on the replica bitline.
