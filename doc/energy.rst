.. ---------------------------------------------------------------------------
.. energy.rst  Read energy by block and by drawn net
.. ---------------------------------------------------------------------------

==============================
geomargin-sram read energy
==============================

1. How a read is metered
========================

Read energy is the mean supply energy of a read over a stream of 24 reads
at tt, 1.80 V, 27 C. The access bench runs the stream after its access
cycles at that supply alone. The reads go to random words from a fixed
seed, each at a word other than the access before it, and the array starts
from random contents, also from a fixed seed, so a read changes 2.96
address bits and raises 1.04 Q bits on average, near the 3.05 and 1.0 of
random traffic. A read's energy is the integral of V(VDD) x I(VDD) from
its rising clock edge to the next, so it takes in the next address, which
arrives 0.3 ns after the edge and passes the latches and decoders in the
low phase. The inputs come through sky130_fd_sc_hd buffers on a supply of
their own and each Q drives 20 fF, so the supply current is the macro's
alone. The deck checks Q after every read of the stream (row
read_stream_errors).

``signoff run -j 7 signoff/sram.toml`` at commit 13611fa gave 3.878 pJ
with the drawn array and slices extracted, against the specification's
4.0 pJ. The least read took 3.600 pJ and the costliest 4.105 pJ, which the
stretch row read_energy_worst prints. With the schematic array with no
wire and the extracted slices, the mean is 3.385 pJ and the costliest read
3.618 pJ (``make energy-views`` at commit b0b9090).

Every bitline of the open row swings fully in a read, because a cell takes
its bitline to ground within about 0.3 ns at tt and the word line ends
about six stages after the replica trip (Design failures, F14), so the
sixteen bitlines and their precharge are a floor of about 0.9 pJ. The
sense latch sits on the data lines, so one data line of each slice swings
fully as well, and the other by about 0.6 V. The rest is the periphery's
logic. The twelve input latches take one LE and LEB pair from the control,
so the clock moves only those two lines and the latches' pass gates, and
the replica's copy of the word line's path runs at half scale, every node
keeping its delay at half the charge (Design failures, F36 to F39).

2. Split by block
=================

The table below gives the supply split per block over the stream, from
``signoff sim signoff/sram.toml split_read --corner tt`` at commit
b0b9090, which simulates the drawn array and, in place of the drawn
slice, its schematic, whose precharge pairs take a meter of their own.

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Block
     - Energy, pJ
   * - Sixteen bitlines, precharged back
     - 0.881
   * - Control, with PCHB, WLEN and the latch enable
     - 0.740
   * - Replica, with the SAE driver
     - 0.490
   * - Row decoder and word line
     - 0.388
   * - Four sense amplifiers, data lines, mux and write drivers
     - 0.382
   * - Output latches and Q drivers
     - 0.137
   * - Column decoder
     - 0.098
   * - Input latches
     - 0.095
   * - Total, schematic slice
     - 3.210

The drawn slices' wire adds 0.668 pJ to that total, the difference from
the sign-off figure. The nets of one drawn slice that cost most in a
read are given in the table below, from ``make wire-energy`` at commit
12c968e: each extracted capacitance of the slice times VDD times the
upward swing of its net over the read of the word just written (53 to
63 ns of the access bench), a coupling capacitance taking the swing of the
net that moves more. The slice has not changed since.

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

3. The drawn array
==================

The drawn array adds 0.493 pJ to the stream's mean over its bare
schematic (3.878 against 3.385 pJ). A drawn bitline carries 9.3 fF of
wire, and the selected word line 19.9 fF, most of it its coupling to the
VSS rail that runs 0.14 um beside it on metal1 inside the cell, where the
replica's half-scale copy carries 9.95 fF. Moving the word line away from
that rail is the next lever if more margin is needed.
