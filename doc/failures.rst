.. ---------------------------------------------------------------------------
.. failures.rst  Design failures met, with cause and fix
.. ---------------------------------------------------------------------------

==========================
geomargin-sram failures
==========================

Each entry is one failure met in a simulation of this project: what was
seen, in which run, its cause, and the fix or the reason there is none yet.
Runs are named by the command that made them; all figures here are from
the schematic with estimated wire loads.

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
   turn-off path widened again (SAEB inverter, WLENB pull-up, WLEN, P-line
   and word-line pull-downs). Result: see the entry's last line.
