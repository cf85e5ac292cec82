.. ---------------------------------------------------------------------------
.. energy.rst  Read energy by block and by drawn net
.. ---------------------------------------------------------------------------

==============================
geomargin-sram read energy
==============================

1. Where a read's charge goes
=============================

A read at tt, 1.80 V, 27 C takes 3.957 pJ from the macro's supply with the
drawn array and slices extracted (row read_energy, ``make signoff`` at
commit 95e3524, against the specification's 4.0 pJ), and 3.485 pJ in the
views that the specification names, the schematic with the extracted slice
(section 4). The split below was made before the array was drawn. Every bitline of the
open row swings fully in a read, because a cell takes its bitline to
ground within about 0.3 ns at tt and the word line ends about six stages
after the replica trip, so the sixteen bitlines and their precharge are a
floor of about 1 pJ. The sense latch sits on the data lines, so one data line of
each slice swings fully as well, and the other by about 0.6 V. The rest is
the periphery's logic, which switches in every access.

2. Split by block and by net
============================

The table below sets the measured split beside the budget of geomargin-sram
architecture, section 10.1. The first column is the supply split per block
on the schematic slice, ``signoff sim signoff/sram.toml split_read --corner
tt --schematic`` at commit 7e6dc70, run by ``make datasheet``. The second is
the drawn slice's wire, weighed net by net from one access read at the same
point by ``make wire-energy`` at commit 12c968e, whose circuits and layout
are those of the sign-off run: each extracted capacitance of one slice times VDD times the upward
swing of its net over the read's cycle (53 to 63 ns of the access bench),
a coupling capacitance taking the swing of the net that moves more, times
four slices.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 14 20

   * - Part
     - Schematic slice, pJ
     - Drawn wire, four slices, pJ
     - Sum, pJ
     - Budget with the drawn slice, pJ
   * - Sixteen bitlines, precharged back
     - 0.852
     - 0.126
     - 0.978
     - 1.03
   * - Four sense amplifiers, data lines, mux and write drivers
     - 0.375
     - 0.355
     - 0.730
     - 0.85
   * - Control, with PCHB
     - 0.624
     - 0.087
     - 0.711
     - 0.70
   * - Replica, with the SAE driver
     - 0.585
     - 0.068
     - 0.653
     - 0.40
   * - Input latches, decoders and Q, with SEL, SELB and WREN
     - 0.742
     - 0.070
     - 0.812
     - 0.78
   * - Total
     - 3.179
     - 0.707
     - 3.886
     - 3.76

The sum of the two columns is 0.045 pJ above the supply figure of the
drawn run, because the weighing charges a coupling capacitance at the full
swing of one net, where the supply delivers less when its neighbour moves
the same way. The replica exceeds its line, as it now also supplies the
sense outputs through SAE and fires SAE through two more stages (Design
failures, F28), and the sense core comes in under its own.

The nets of one drawn slice that cost most in a read are given in the
table below, from the same weighing.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 20

   * - Net
     - Wire, fF
     - Upward swing, V
     - Energy, fJ
   * - DL (the data line that falls)
     - 17.28
     - 1.98
     - 61.5
   * - PCHB
     - 6.42
     - 1.89
     - 21.8
   * - SAE
     - 4.95
     - 1.91
     - 17.0
   * - SELB3 (the selected mux gate)
     - 3.62
     - 1.98
     - 12.9
   * - DLB (the data line held high)
     - 9.73
     - 0.59
     - 10.2
   * - OUTB
     - 2.69
     - 1.95
     - 9.4
   * - Four bitlines that fall (BLB0, BLB2, BL3, BL1)
     - 8.59
     - 1.90
     - 29.4
   * - TAIL
     - 2.39
     - 1.43
     - 6.1
   * - One slice, every net
     - 131.52
     -
     - 176.6

3. What changed the figure
==========================

Before the sense core was rebuilt the same row read 5.415 pJ: four enable
chains of four stages each took about 0.57 pJ of drawn wire alone, and the
latch reset out of order. The latch now sits on the data lines with the
column mux as its isolation, its tails hang on the one SAE line, its
outputs are inverters powered from SAE, and the slice is 32.16 um high in
place of 55.9 um. Design failures F27 gives the steps and their figures.

4. The drawn array
==================

The table below gives the row's figure in each set of views. Each figure is
one access run at tt, 1.80 V, 27 C, and the runs share the replica's wire
copies from the drawn array (Design failures, F30).

.. list-table::
   :header-rows: 1

   * - Views
     - Read energy, pJ
     - Run
   * - Array and slices extracted, the rest schematic (the sign-off row)
     - 3.957
     - ``make signoff`` at commit 95e3524
   * - Schematic array with no wire, slices extracted (the specification's
       views)
     - 3.485
     - ``make energy-views`` at commit 14ef15c
   * - Schematic array with 7.2 fF per bitline and 8.4 fF per word line
       estimated, slices extracted
     - 3.841
     - ``make signoff`` at commit 7ee215e

The drawn array adds 0.472 pJ to a read over its bare schematic. A drawn
bitline carries 9.3 fF of wire, where the budget's 52 fJ for each 1 fF more
on the sixteen bitlines puts 2.1 fF above the estimate at about 0.11 pJ,
and the selected word line and its replica copy carry 19.9 fF each. The
0.043 pJ left under the limit is the row's margin with the drawn array.
Most of a word line's wire is its coupling to the VSS rail that runs
0.14 um beside it on metal1 inside the cell, so moving the word line away
from that rail is the lever if the margin is needed.

