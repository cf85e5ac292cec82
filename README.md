# geomargin-sram

geomargin-sram is a 64-word by 4-bit single-port 6T SRAM hard macro on SKY130 for the scratchpad of a low-power microcontroller. It reads in 4 ns at 1.50 V at every corner, and its sense enable is fired by a replica bitline, so that the sense amplifier's offset is set against the bitline swing that the slowest corner delivers. It is designed at transistor level (nfet_01v8, pfet_01v8 and pfet_01v8_hvt) and simulated in ngspice.

## 1. Blocks

The macro is built from the blocks below. The array has 16 rows and 16 columns, and each output bit owns one read column slice of four columns.

```
 CLK  CSB  WEB  A[5:0]  D[3:0]
  |    |    |     |       |
  v    v    v     v       v
 +-------------------------------+
 |        sram_latch x 12        |
 +-------------------------------+
    |             | A[5:2]     | A[1:0], D
    v             v            |
 +--------------+ WLEN +------------------+    +-----------------------+
 | sram_control |----->| sram_row_decoder |--->| sram_array, 16 x 16   |
 +--------------+      +------------------+ WL +-----------------------+
   |  ^    |                                        | 16 bitline pairs
   |  |    | WLEN    +------------------+           v
   |  |    +-------->| sram_col_decoder |---->+-----------------------+
   |  |              +------------------+ SEL | sram_column x 4       |
   |  | SAE, RWL     +------------------+     | precharge, 4:1 mux,   |
   |  +--------------| sram_replica     |---->| write driver, sense   |
   +---------------->| RWL, RBL, SAE    | SAE | amplifier             |
     WLEN, PCHB,     +------------------+     +-----------------------+
     READ                                         | OUT, OUTB
                                                  v
                                          +---------------+
                                          | sram_dout x 4 |---> Q[3:0]
                                          +---------------+
```

sram_col_decoder also takes the latched WEB, a port that the block table of geomargin-sram architecture, section 4, does not give it: the column mux's NMOS opens in writes alone, and a read passes through the mux's PMOS only, which keeps the data lines about a threshold above ground and saves read energy (Design failures, F1 and F3, in doc/failures.rst).

Each block is one subcircuit under cells/, with the reason for each device's size beside it. tools/gen_array.py types out the array and its initial conditions, and tools/gen_benches.py types out the macro benches under bench/.

## 2. Ports and timing

The ports are listed in the table below.

| Port | Direction | Function |
|---|---|---|
| CLK | input | Clock. A rising edge starts an access. The high phase must be 4.5 ns or more, and the low phase 3.0 ns or more. |
| CSB | input | Chip select, active low. With CSB high the cycle does nothing and Q holds. |
| WEB | input | Write enable, active low. |
| A[5:0] | input | Word address. A[5:2] selects the row and A[1:0] the column group. |
| D[3:0] | input | Write data. |
| Q[3:0] | output | Read data, held from a read until the next read. |
| VDD, VSS | supply | 1.50 V to 1.95 V. |

The input latches close on the rising edge of CLK and open again once CLK is low and the word lines and WREN are off. Inputs must be stable from the latches' opening to the rising edge. The low phase covers the fall of a write's word line, the restore of the bitlines and data lines and the opening of the latches, which take about 2.5 ns at the slow corner and 1.50 V, so 3.0 ns is the minimum. The benches change the inputs 0.3 ns after each rising edge.

## 3. Results

The table below gives each row of the specification with its figure. Every figure comes from one run: `make check` in a clean clone at commit c8cd509, which ran `signoff run signoff/sram.toml` (sign-off 1.6c) on the schematic netlists of cells/ with estimated wire loads. No layout is drawn or extracted, so rows that the specification names on an extracted slice are met on the schematic only, and signoff says so.

| Row | Figure | Limit | Worst at | Source |
|---|---|---|---|---|
| pattern_typical | 0 bit errors | at most 0 | tt, 1.80 V, 27 C | schematic |
| pattern_corners | 0 bit errors at each of tt, ss, ff, sf and fs | at most 0 | every corner | schematic |
| pattern_short_low | 0 bit errors at a 3.0 ns low phase | at most 0 | ss and fs, 1.50 V, -40 C and 85 C | schematic |
| access_time | 2.590 ns (1.783 ns to 2.590 ns over the ten 1.50 V corners) | at most 4 ns | ss, 1.50 V, -40 C | schematic |
| bitline_differential | 310.4 mV (310.4 mV to 525.5 mV over 20 corners) | at least 100 mV | sf, 1.50 V, -40 C | schematic |
| read_snm | 223.4 mV, mean - 3 sigma of 50 samples | at least 60 mV | sf, 1.50 V, 85 C | schematic |
| write_margin | 411.2 mV, mean - 3 sigma of 50 samples | at least 200 mV | fs, 1.50 V, -40 C | schematic |
| sense_offset | 5.50 mV sigma of 30 samples | at most 12 mV | sf, 1.50 V | schematic |
| read_energy | 3.936 pJ | at most 4 pJ | tt, 1.80 V, 27 C | schematic |
| pattern_1v40 (stretch) | 0 bit errors | at most 0 | ss, 1.40 V, 0 C | schematic |
| leakage (stretch) | 6.14 uA, missed | at most 1 uA | ff, 1.95 V, 85 C | schematic |
| model_agreement | not measured: the real-number model is not built | at most 10 % | | |
| bist_bench, bist_reset | not measured: the March C- engine is not built | at most 0 | | |
| bist_setup_slack, bist_hold_slack, bist_route | not measured: the flow script is not built | slack at least 0 ns, 0 violations | | |

At tt, 1.80 V, 27 C the access bench of the same run printed t_access_ns = 1.430, bl_diff_mv = 472.1, wl_lag_ps = -3.4 (the farthest word line rises 3.4 ps before the replica word line in every read, so sense enable never leads the slowest word) and read_energy_pj = 3.936. Each bench also runs alone at one corner, for example `signoff sim signoff/sram.toml access --corner tt`.

The figure of each bench at the typical corner, tt, is below, on the schematic. The conditions are the row's own; pattern_short and leakage, which the sign-off run does not take to tt, were run alone at tt at commit 1782b67, whose netlists and benches are those of c8cd509.

| Bench | Figure at tt | Conditions | Run |
|---|---|---|---|
| pattern | bit_errors = 0 | 1.80 V, 27 C | `make check` at c8cd509 |
| pattern_short | bit_errors = 0 at both | 1.50 V, -40 C and 85 C, 3.0 ns low phase | `signoff sim signoff/sram.toml pattern_short --corner tt` |
| access | t_access_ns = 1.430, bl_diff_mv = 472.1, wl_lag_ps = -3.4, read_energy_pj = 3.936 | 1.80 V, 27 C | `make check` at c8cd509 |
| snm | read_snm_mv = 271.0, mean - 3 sigma of 50 samples (292.1 at -40 C) | 1.50 V, 85 C | `make check` at c8cd509 |
| write | write_margin_mv = 497.7, mean - 3 sigma of 50 samples (521.9 at 85 C) | 1.50 V, -40 C | `make check` at c8cd509 |
| offset | offset_mv sigma = 4.46 over 30 samples | 1.50 V | `make check` at c8cd509 |
| leakage | idd_ua = 0.839 | 1.95 V, 85 C | `signoff sim signoff/sram.toml leakage --corner tt` |

The leakage miss is a stretch row, which gates nothing; the 256 cells use regular-Vt devices. The rows not measured, and the parts not built, are on the pending list.

## 4. Use

The two commands below run the macro.

| Command | What it runs |
|---|---|
| `make typ` | The checkerboard pattern at the typical corner, `signoff sim signoff/sram.toml pattern --corner tt`, which prints bit_errors. |
| `make check` | The Python tests of the margin measurements, then `signoff run` on every configuration in signoff/ other than the limits files, then the pending list. |

`.ci/run` installs the Python packages from requirements.txt (and make, rsync and patch from Debian where they are missing), then calls `make check` and prints its wall time. It needs the tools below, which are installed on the machine and not fetched by CI.

| Tool | Use |
|---|---|
| signoff | The project's sign-off. It runs the benches at every corner and judges the rows of the specification. |
| ngspice | Every bench, through signoff. |
| SKY130 PDK under $PDK_ROOT | Device models and the sky130_fd_sc_hd buffers that drive the benches' inputs. |
| Python 3 with numpy, scipy and pytest | The margin measurements (measure/) and their tests. |

## 5. Sign-off

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. The current verdict is SIGNOFF OPEN, with every row that is missed or not yet built on the list in signoff/pending, which `make check` prints. The design review's findings and the test that covers each are in doc/design_review.rst, and each design failure met, with its cause and fix, is in doc/failures.rst.
