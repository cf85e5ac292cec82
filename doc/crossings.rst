.. ---------------------------------------------------------------------------
.. crossings.rst  Benches across the specification's ranges
.. ---------------------------------------------------------------------------

==========================
geomargin-sram crossings
==========================

1. Scope
========

The sign-off rows hold each bench at the corners and points that the
specification names. The supply range (1.50 V to 1.95 V) and the temperature
range (-40 C to 85 C) also allow the opposite pairings, such as the fast
corner at the lowest supply and the coldest temperature. These crossings are
run once, outside CI, by ``make crossings``, because they would double the
CPU of a sign-off run. They gate nothing. A crossing that misses a row's limit
is a design failure all the same and goes into the failure notes.

2. Running
==========

Each crossing is one ``signoff sim`` of one bench, with its own folder under
build/crossings/ and its full output in a log of the same name beside it. The
figure and row lines of each crossing are kept in a .figures file, and all
of them are gathered in build/crossings/figures.log. A crossing that misses a
row still leaves its figures, and the target runs every crossing before it
fails. The variable JOBS (3 by default) sets the ngspice runs in parallel.
One crossing can be run alone, for example ``make crossing-snm_tt_1v95``.

3. Results
==========

The table below lists every crossing with its command. The figure and verdict
are the row lines that signoff prints. Only the read SNM at tt has been run,
to try the target (``make crossing-snm_tt_1v95 JOBS=1``, on the schematic
of commit 5558e43). The others have not been run yet, because the circuit was
still being repaired, and their cells are empty.

.. list-table::
   :header-rows: 1
   :widths: 46 30 24

   * - Command (``signoff sim signoff/sram.toml`` and ``-j 3 --out build/crossings/NAME``)
     - Figure
     - Verdict
   * - ``pattern --corner ff --at vdd=1.5 --at temp=-40``
     -
     -
   * - ``pattern --corner ss --at vdd=1.95 --at temp=85``
     -
     -
   * - ``pattern --corner sf --at vdd=1.95 --at temp=85``
     -
     -
   * - ``pattern --corner fs --at vdd=1.95 --at temp=-40``
     -
     -
   * - ``pattern_short --corner ff --at vdd=1.95 --at temp=-40``
     -
     -
   * - ``snm --corner tt --at vdd=1.95 --at temp=-40,85 --samples 50``
     - 315.0 mV, mean - 3 sigma of 50 samples, at 85 C (391.3 mV at -40 C)
     - met (at least 60 mV), schematic
   * - ``write --corner tt --at vdd=1.95 --at temp=-40,85 --samples 50``
     -
     -
   * - ``snm --corner ss --at vdd=1.95 --at temp=-40,85 --samples 50``
     -
     -
   * - ``write --corner ss --at vdd=1.95 --at temp=-40,85 --samples 50``
     -
     -
   * - ``snm --corner ff --at vdd=1.95 --at temp=-40,85 --samples 50``
     -
     -
   * - ``write --corner ff --at vdd=1.95 --at temp=-40,85 --samples 50``
     -
     -
   * - ``snm --corner sf --at vdd=1.95 --at temp=-40,85 --samples 50``
     -
     -
   * - ``write --corner sf --at vdd=1.95 --at temp=-40,85 --samples 50``
     -
     -
   * - ``snm --corner fs --at vdd=1.95 --at temp=-40,85 --samples 50``
     -
     -
   * - ``write --corner fs --at vdd=1.95 --at temp=-40,85 --samples 50``
     -
     -
   * - ``offset --corner ss --at vdd=1.95 --samples 30``
     -
     -
   * - ``offset --corner ff --at vdd=1.95 --samples 30``
     -
     -

The pattern crossings take the checkerboard of the pattern rows, at a single
point each. The corner's own temperature holds where a command sets none (ss
at -40 C and ff at 85 C for the offset).
