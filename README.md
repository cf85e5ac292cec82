# geomargin-sram

geomargin-sram is a 64-word by 4-bit single-port 6T SRAM hard macro on SKY130 for the scratchpad of a low-power microcontroller. It reads in 4 ns at 1.50 V at every corner, and its sense enable is fired by a replica bitline, so that the sense amplifier's offset is set against the bitline swing that the slowest corner delivers. It is designed at transistor level (nfet_01v8 and pfet_01v8, pfet_01v8_hvt for idle-off pull-ups off the access path, and nfet_01v8_lvt for the sense latch's NMOS pair) and simulated in ngspice.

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

Four ports go beyond the block table of geomargin-sram architecture, section 4. The input latches take LE and LEB from sram_control in place of CLK and OPEN. LE is high while CLK is low and precharge is back, so all twelve latches are transparent together, and the clock moves only these two lines and the latches' pass gates, never a node of a latch whose data stays (Design failures, F36 to F38). sram_col_decoder takes the latched WEB, because the column mux's NMOS opens in writes alone and a read passes through its PMOS only (Design failures, F1 and F3, in doc/failures.rst). sram_replica gives SAEN, the replica bitline's trip gated by the read flag, which ends the word lines through the WLEN gate of sram_control and closes the column mux through sram_col_decoder, so the bitlines and data lines stop with it. sram_control takes SAE as well, because precharge returns only after SAE falls (PCHB = CK.CSBB + RWL + WREN + SAE).

The sense amplifier is a latch on the data lines. In a read the column mux passes the selected bitline pair to the data lines through its PMOS, and SAEN closes the mux at the replica trip, so the mux is also the latch's isolation. SAE rises two skewed stages and a driver after SAEN, once the mux has closed, turns on the latch tails of the four slices directly and supplies their output inverters, so no output can rise while SAE is low. When SAE falls the tails turn off at once, precharge follows, as it waits for SAE, and the mux stays off until the next access. One SAE line crosses the four slices, and no slice holds an enable chain of its own.

Each block is one subcircuit under cells/, with the reason for each device's size beside it. tools/gen_array.py types out the array and its initial conditions, tools/gen_benches.py the macro benches, tools/gen_write_hold.py the write completion bench, and tools/supply_split.py the supply split decks (a 0 V source on each block, on the schematic slice) under bench/.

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
| VDD, VSS | supply | 1.50 V to 1.95 V in operation. In retention VDD may fall to V_RET, 0.45 V (section 2.1). |

The input latches close on the rising edge of CLK and open again once CLK is low and the word lines and WREN are off. Inputs must be stable from the latches' opening to the rising edge. The low phase covers the fall of a write's word line, the restore of the bitlines and data lines and the opening of the latches, which take about 2.5 ns at the slow corner and 1.50 V, so 3.0 ns is the minimum. The benches change the inputs 0.3 ns after each rising edge, except the short pattern bench, which changes them 2.0 ns after it.

A register that drives the macro, or takes its Q, can rely on the bounds in the table below. Each is held by a row of the sign-off at the corners that bind it, and the engine's flow takes exactly these bounds as its port constraints.

| Bound | Value | Row that holds it |
|---|---|---|
| Earliest input change after the rising edge | 0.3 ns | pattern_typical, pattern_corners (every corner) |
| Latest input change after the rising edge, 0.1 ns edges | 2.0 ns | pattern_short_low (ss and fs, 1.50 V, -40 C and 85 C) |
| Latest Q after the rising edge | 4.0 ns | access_time (every corner, 1.50 V) |
| Earliest change of Q after the rising edge | 1.0 ns | clock_to_q_min (ff, 1.50 V and 1.95 V, -40 C and 85 C) |

### 2.1 Retention

The macro keeps its data while VDD is lowered in sleep, with no pin of its own for the mode. Every cell then holds its state with its word line low and its bitlines at the precharged supply, and every word line and WREN stay low because the periphery is static CMOS on the same supply. The steps of the mode are given in the table below.

| Step | Condition |
|---|---|
| Entry | CLK low and CSB high, after the last access has ended (CLK low for 3.0 ns or more). The logic that drives the inputs shares the supply, so CSB and WEB follow VDD down. |
| Dip | VDD falls to any level from 1.50 V down to V_RET, 0.45 V, with a ramp of 1 us or longer, and may dwell there. |
| Exit | VDD returns to 1.50 V or more with a ramp of 1 us or longer. |
| First access | A rising edge of CLK with CSB low no sooner than 100 ns after VDD is back at 1.50 V. |

Q holds no guaranteed value through the dip. The first read after it sets Q again.

V_RET is set from the hold static noise margin of the bit cell (word line low, bitlines precharged), as mean - 3 sigma of 50 mismatch samples, swept in 50 mV steps from 1.00 V down to 0.40 V at the five corners, -40 C and 85 C. It is the lowest step at which that figure is 60 mV or more at every point and at every step above it. The table below gives the lowest passing step of each point, from `make drv` at commit 42fbbf9 on the schematic cell. doc/drv.rst gives the whole sweep and why the hold bench lowers ngspice's gmin.

| Corner | -40 C | 85 C |
|---|---|---|
| tt | 0.40 V or below (107 mV at 0.40 V) | 0.40 V or below (132 mV) |
| ss | 0.40 V or below (111 mV) | 0.40 V or below (135 mV) |
| ff | 0.40 V or below (104 mV) | 0.40 V or below (129 mV) |
| sf | 0.45 V (61.0 mV; 37.7 mV at 0.40 V) | 0.40 V or below (68 mV) |
| fs | 0.40 V or below (145 mV) | 0.40 V or below (112 mV) |

Fast NMOS with slow PMOS (sf) pulls the inverters' switching points down and binds at -40 C. At V_RET a held cell draws only 1e-17 to 3e-16 A when cold, so the margin there rests on the models' subthreshold currents at those levels.

The mode is held by rows of the project's own in signoff/sram.toml, which `signoff run` at commit 13611fa met at every point. The hold SNM at V_RET is 61.0 mV at its worst point (sf, -40 C), mean - 3 sigma of 50 samples on the schematic cell. The retention bench starts from the array's generated checkerboard, lowers both supplies from 1.50 V to V_RET with the inputs held, dwells 1 us, raises them, compares all 512 storage nodes and then reads back one word of each value (0000 and 1111), on the extracted array and slices. It found no bit error at the five corners at -40 C and 85 C. The highest word line during the dip and the wake time was 18.1 mV (ss, -40 C) and the highest WREN 45.0 mV (fs, -40 C), against a bound of 100 mV, as the NMOS that hold them low are themselves near threshold at 0.45 V when cold. The idle current at V_RET is 0.00858 uA at ff, 85 C, against 0.0612 uA at 1.95 V.

## 3. Layout

Three blocks are drawn: the bit cell, the array and the read column slice. Each is one Magic Tcl script under layout/, and `make layout` draws them into build/layout/. The GDS files are built, never committed.

The bit cell, sram_cell, is drawn by layout/sram_cell.tcl from paint and contact commands under the kit's ordinary logic rules, with no device generator. It is 3.50 um wide, the slice's column pitch, and 2.955 um high (10.34 um2), and its devices are at the schematic's sizes. The gates run vertically, and each pass gate shares its diffusion with its pull-down and reaches the word line through a poly strip. The word line and both rails cross the cell on metal1, and the bitlines run down it on metal2, BL at 1.27 um and BLB at 2.23 um from its left edge, where the slice's bitline risers enter. Each cell carries its own substrate and nwell tap on its axis, so the array needs no tie rows. Q and QB are labelled inside the cell, so the extracted cell keeps the schematic's node names. doc/sram_cell.png shows the drawn cell.

The array, sram_array, is drawn by layout/sram_array.tcl from 256 instances of the cell, with odd rows mirrored about the row boundary so that neighbouring rows share a rail and the nwell. It is 57.50 um wide and 47.28 um high (2,718.6 um2). The cells take 56.0 um of the width, and a VSS and a VDD strap on metal2 beyond the last column take the rest. The bitlines are labelled at the bottom edge, where the four slices abut under the array, and the word lines at the left edge. A drawn word line carries 19.9 fF of wire, most of it to the VSS rail that runs 0.14 um beside it on metal1, against the 8.4 fF once estimated, and a bitline 9.4 fF against 7.2 fF (`make array-loads` at commit 14ef15c). The replica takes half of each. Its copy of the word line's path runs at half scale with half a drawn word line's wire, and its bitline holds eight cells with half a bitline's wire (Design failures, F30 and F39). doc/sram_array.png shows the drawn array.

![Drawn 16 by 16 array, metal1 blue, metal2 magenta, poly red, diffusion green](doc/sram_array.png)

The extracted array is flat, and a storage node takes the name of its cell instance and label (xcell_r3_c5_q for Q of row 3, column 5). tools/gen_array.py therefore types the schematic array out flat with the same names, and one setting there gives the name to the initial conditions, the pattern decks and the write completion deck, so a bench probes the same node in either view. tests/test_bench_nodes.py puts each deck together as signoff hands it to ngspice, with the drawn blocks' extracted netlists, and checks that every node named in an initial condition, a save or a measure exists.

The read column slice, sram_column, is drawn by layout/sram_column.tcl, one Magic Tcl script that places the kit's device generators and wires them by hand-placed segments. The slice is 14.0 um wide, four columns at the 3.5 um column pitch, and 32.16 um high (450.24 um2). From the top it holds the precharge pairs, the column mux with the data line precharge between its columns, the sense latch and its tail, and the write driver with the two output inverters. The precharge pairs and the mux sit on the column pitch, mirrored per bitline pair. The latch's NMOS and PMOS pairs are each two fingers placed ABBA about the slice's axis, with the tail's two fingers outside them. The data lines collect the mux on metal3 buses and run down the slice on a mirrored pair of metal4 risers with VSS on the axis between them, so each line that passes one data line passes the other alike. Each data line carries 17.4 fF of drawn wire (`signoff extract signoff/sram_column.toml sram_column` at commit 450e994). PCHB, WREN, SAE, SEL0 to SEL3, SELB0 to SELB3, VDD and VSS cross the slice from edge to edge at equal heights, so four slices abut under the array and carry the whole 56 um of those lines, and the parent netlists hold no estimated wire for them. The bitlines enter at the top edge, and D, OUT and OUTB leave at the bottom. doc/sram_column.png, made by tools/plot_slice.py from the GDS, shows the drawn slice.

signoff/sram.toml lists the slice and the array with their layouts, so every macro bench simulates both extracted netlists (capacitance only), and the other blocks as schematics. Each drawn block has a configuration of kind analog that runs DRC, LVS and extraction on it with rows on that block alone: signoff/sram_column.toml holds the slice to the specification's sense offset row, signoff/sram_cell.toml holds the extracted cell's read SNM and write margin at the corners where the schematic's are worst, and signoff/sram_array.toml the array's bitline development.

The table below gives the macro's area, from `python3 tools/area.py` at commit 13611fa. A drawn block counts its bounding box. A block that is not drawn yet counts its device area, the sum over its transistors of W x (L + 0.58 um), the gate and a contacted diffusion on each side, which is a lower bound that leaves out wiring, wells and spacing, so the macro's sum is a lower bound too. A latch array of the kit's standard cells is given beside it.

| Block | Instances | Basis | Area, um2 |
|---|---|---|---|
| sram_array | 1 | drawn, 57.50 x 47.28 um | 2,718.6 |
| sram_column | 4 | drawn, 14.0 x 32.16 um each | 1,801.0 |
| sram_row_decoder (2 predecoders, 16 word-line drivers) | 1 | device area | 180.8 |
| sram_control | 1 | device area | 67.5 |
| sram_latch | 12 | device area | 64.7 |
| sram_replica (4 half-width word-line drivers, 8 replica cells, precharge) | 1 | device area | 64.6 |
| sram_col_decoder | 1 | device area | 53.2 |
| sram_dout | 4 | device area | 38.8 |
| sram_macro | | sum | 4,989.3 |
| 256 sky130_fd_sc_hd__dlxtp_1 latches, for comparison | 256 | standard cells, 5.52 x 2.72 um each | 3,843.7 |

The array stores a bit in 10.6 um2 against the latch's 15.0 um2 before its read muxes, but at 256 bits the four read column slices weigh as much as two thirds of the array, so the macro's lower bound is still above the bare latches.

## 4. Model and self-test

model/sram_model.sv is a real-number SystemVerilog model of the macro. Its access time is the sum of the stages CLK to the far word line, the replica's time from word line to SAE, sense resolution and the output latch and driver, and its differential at SAE is the data line's fall by the time the column mux closes, less the share that the held data line follows by coupling. The model integrates the bitline, which the cell pulls down, and the data line behind the PMOS mux, taken as a square-law device whose overdrive SELB's measured rise takes away. A read returns X when that differential is under six offset sigmas, and a write stores X when the written bitline stays above the cell's write trip. model/blocks.py simulates each parameter in a block run at the bench's corner, and the model bench runs the transistor access bench beside it. doc/model.rst gives the equations, the block runs and the agreement at tt, ss and fs, and doc/bist.rst the engine, its testbench, its flow and its transistor pass.

rtl/march_bist.sv is a synthesisable March C- engine for production screening at 100 MHz. It runs up-or-down(w0), up(r0,w1), up(r1,w0), down(r0,w1), down(r1,w0) and up-or-down(r0) over the 64 words with solid backgrounds, compares each read on the edge after the macro takes it, and keeps the first failing address and data. Every output comes from a register. Its ports are listed in the table below.

| Port | Direction | Function |
|---|---|---|
| clk | input | Clock, 100 MHz. The macro's CLK is the same net. |
| rst | input | Synchronous reset, active high. |
| start | input | Starts one pass after reset. |
| sram_csb, sram_web, sram_addr[5:0], sram_din[3:0] | output | To the macro's CSB, WEB, A and D. |
| sram_dout[3:0] | input | From the macro's Q. |
| done | output | The pass has ended. |
| fail | output | A read differed from its expected data. |
| fail_addr[5:0], fail_data[3:0] | output | Address and data of the first failing read. |

Its testbench (bench/bist/) runs the engine in Icarus against the model, once clean and once with each memory fault injected by a wrapper around the model (stuck-at, transition and coupling between neighbouring words), and a reset test holds every input but clk and rst unknown. model/bist_bench.py makes the model's block runs at tt first, so the model runs on simulated parameters. flow/ takes the engine through the kit's stock OpenROAD flow on sky130hd (flow/run.sh), repaired and timed at the slow (ss, 100 C, 1.40 V) and fast (ff, -40 C, 1.95 V) Liberty with a 5% derate and the routed parasitics, its macro ports bounded as in section 2. `make bist-transistor` runs a shortened pass of eight words on the transistor macro at tt, from the engine's own inputs, and replays the strobed Q into the engine.

## 5. Results

The table below gives each row of the specification with its figure. The figures of the macro configuration come from `signoff run -j 7 signoff/sram.toml` at commit 13611fa (sign-off 1.6c), which a second run at commit b0b9090, the one the datasheet takes, repeated to the last digit, and those of the cell, array and slice configurations from `signoff run` on each at commit b0b9090, with the drawn array and slices extracted and the other blocks as schematics. signoff labels every figure of the macro configuration "on the schematic", as that configuration is of kind models; the Source column says which views each bench simulated. No row is open, and the pending list is empty. doc/datasheet.md, made from the same runs by `make datasheet`, gives every row with its worst point, the offset mean and sigma at every corner, the crossings and the plots.

| Row | Figure | Limit | Worst at | Source |
|---|---|---|---|---|
| pattern_typical | 0 bit errors | at most 0 | tt, 1.80 V, 27 C | extracted array and slices |
| pattern_corners | 0 bit errors at each of tt, ss, ff, sf and fs | at most 0 | every corner | extracted array and slices |
| pattern_short_low (own) | 0 bit errors at all four points | at most 0 | ss and fs, 1.50 V, -40 C and 85 C | extracted array and slices |
| access_time | 3.507 ns (2.134 ns to 3.507 ns over the ten 1.50 V points) | at most 4 ns | ss, 1.50 V, -40 C | extracted array and slices |
| bitline_differential | 148.8 mV (148.8 mV to 348.1 mV over 20 points) | at least 100 mV | sf, 1.50 V, -40 C | extracted array and slices |
| read_snm | 223.4 mV, mean - 3 sigma of 50 samples | at least 60 mV | sf, 1.50 V, 85 C | schematic |
| read_snm_drawn (own, cell configuration) | 222.2 mV, mean - 3 sigma of 50 samples | at least 60 mV | sf, 1.50 V, 85 C | extracted cell |
| write_margin | 411.2 mV, mean - 3 sigma of 50 samples | at least 200 mV | fs, 1.50 V, -40 C | schematic |
| write_margin_drawn (own, cell configuration) | 417.6 mV, mean - 3 sigma of 50 samples | at least 200 mV | fs, 1.50 V, -40 C | extracted cell |
| sense_offset, slice configuration | 8.74 mV sigma of 30 samples, mean +1.80 mV | at most 12 mV | tt, 1.50 V | extracted slice |
| sense_offset, macro configuration | 9.72 mV sigma of 30 samples (ss 9.68, tt 8.74, fs 8.53, ff 8.31), means +1.6 to +2.4 mV | at most 12 mV | sf, 1.50 V | extracted slice |
| read_energy | 3.878 pJ, mean of reads with a new address and random data, 20 fF on each Q (24 reads); 3.385 pJ with the schematic array with no wire (`make energy-views` at commit b0b9090) | at most 4 pJ | tt, 1.80 V, 27 C | extracted array and slices; schematic array with no wire and extracted slices |
| read_energy_stream (own) | 3.878 pJ, the same figure | at most 4 pJ | tt, 1.80 V, 27 C | extracted array and slices |
| read_stream_errors (own) | 0 Q bits wrong over the 24 reads | at most 0 | tt, 1.80 V, 27 C | extracted array and slices |
| read_energy_worst (stretch) | 4.105 pJ, the costliest read of the stream (least 3.600 pJ), missed | at most 4 pJ | tt, 1.80 V, 27 C | extracted array and slices |
| bitline_development (own, array configuration) | 111.6 ps from the word line's half supply to 150 mV on the far column | at most 400 ps | ss, 1.50 V, -40 C | extracted array |
| write_completion (own) | 0.902 ns at sf, 0.722 ns at fs | at most 1.0 ns | sf, 1.50 V, -40 C | extracted array and slices |
| latch_reset_order (own) | 164.1 ps (164.1 ps to 315.3 ps over the ten 1.50 V points) | at least 0 ps | ff, 1.50 V, 85 C | extracted array and slices |
| word_line_lag (own) | -7.07 ps (-20.64 ps at ss, 1.50 V, -40 C in a run of its own on the same circuits) | at most 0 ps | tt, 1.80 V, 27 C | extracted array and slices |
| pattern_1v40 (stretch) | 0 bit errors | at most 0 | ss, 1.40 V, 0 C | extracted array and slices |
| leakage (stretch) | 0.0612 uA, the mean over 5 to 6 us of a 6 us idle transient | at most 1 uA | ff, 1.95 V, 85 C | extracted array and slices |
| clock_to_q_min (own) | 1.228 ns (1.228 ns to 2.233 ns over the four ff points) | at least 1.0 ns | ff, 1.95 V, -40 C | extracted array and slices |
| model_agreement | 1.57 % (model 1.757 ns, transistors 1.785 ns) | at most 10 % | tt, 1.80 V, 27 C | model against the extracted array and slices |
| model_access_slow (own) | 3.499 ns (transistors 3.507 ns) | at most 4.0 ns | ss, 1.50 V, -40 C | model |
| model_differential_slow (own) | 10.11 % (model 197.2 mV, transistors 179.1 mV) | at most 20 % | ss, 1.50 V, -40 C | model against the extracted array and slices |
| hold_snm (own) | 61.0 mV, mean - 3 sigma of 50 samples (91.3 mV at sf, 85 C; 127.1 mV or more at the other corners) | at least 60 mV | sf, 0.45 V, -40 C | schematic |
| retention_bit_errors (own) | 0 bit errors at all ten points | at most 0 | every corner, -40 C and 85 C, dip from 1.50 V to 0.45 V | extracted array and slices |
| retention_word_lines (own) | 18.1 mV (2.4 mV to 18.1 mV over the ten points) | at most 100 mV | ss, -40 C | extracted array and slices |
| retention_word_lines_tt (own) | 15.1 mV, the same figure at one point, the run that the planted fault reruns | at most 100 mV | tt, -40 C | extracted array and slices |
| retention_wren (own) | 45.0 mV (4.9 mV to 45.0 mV over the ten points) | at most 100 mV | fs, -40 C | extracted array and slices |
| retention_idle (stretch) | 0.00858 uA, as the leakage row takes it | at most 1 uA | ff, 0.45 V, 85 C | extracted array and slices |
| bist_bench | 0 failures over 12 cases (two clean, ten with a memory fault) | at most 0 | tt | engine on the model |
| bist_reset | 0 unknown outputs | at most 0 | tt | Icarus |
| bist_setup_slack | 0.228 ns | at least 0 ns | slow Liberty, sram_din outputs | routed engine |
| bist_hold_slack | 0.032 ns | at least 0 ns | fast Liberty, sram_addr outputs | routed engine |
| bist_route | 0 violations | at most 0 | | routed engine |

The drawn array moved the figures of the run before it (commit 7ee215e, with an estimated array): access time rose from 3.475 to 3.540 ns and the bitline differential fell from 217.5 to 159.0 mV, as each drawn bitline couples 2.66 fF to its pair (Design failures, F30 and F31). The access bench then took random array contents in place of the checkerboard, for its read stream, and with the circuits of that time the differential at sf, 1.50 V, -40 C fell from 159.0 to 147.2 mV (`signoff sim` at commit 91c11b8), as the data on the neighbouring columns now differ from read to read.

The configurations of the cell, the array and the slice passed DRC (the kit's KLayout deck and Magic's rules), LVS and extraction, the slice's caught its planted layout fault, and each ended SIGNOFF PASS. The macro configuration ended SIGNOFF PASS as well. It caught its four planted faults: a replica word line with half its dummy gates on word_line_lag (+3.75 ps at tt), a Q driver pull-up drawn at L = 1.80 um on the model's model_access_slow (6.159 ns at ss), an engine whose descending elements run upward on bist_bench (2 failures, the two coupling faults that only the descending order exposes), and a low predecoder whose enable is tied to VDD like the high one's on retention_word_lines_tt (1,500 mV at tt, -40 C, and at all ten points of retention_word_lines at commit 687213c, as the held address's word line stays on), each in the run at commit 13611fa. The engine's flow placed 215 cells (43 registers) on a 4,670 um2 die. Its hold margin is thin, because an input of the macro may change only between 0.3 ns after the edge at the fast corner and 2.1 ns after it at the slow one.

Read energy is metered as the mean of 24 reads of random words from random contents, each at a word other than the access before it, with 20 fF on each Q, which the access bench runs at 1.80 V after its access cycles. The twelve input latches take one LE and LEB pair from the control, so a latch whose data stays moves no node of its own, and the replica's copy of the word line's path runs at half scale, every node keeping its delay at half the charge. The bitlines are a floor of about 0.9 pJ, as a cell takes its bitline to ground within about 0.3 ns at tt. doc/energy.rst gives the split by block and the drawn slice's wire net by net.

The sense latch sits on the data lines with the column mux as its isolation, its tails hang on the one SAE line and its outputs are inverters powered from SAE, so no slice holds an enable chain, and the slice is 32.16 um high (Design failures, F23 to F28). The cost is access time at ss, -40 C, 1.50 V, where SAE waits for the mux to close.

The idle current is read from a settled transient. `signoff sim signoff/sram.toml split_idle --corner ff --at vdd=1.95 --at temp=85` runs 6 us and reads two 1 us windows, and at commit 9b42d23 on the schematic slice it gave 0.0574 uA in all, within 0.2 % of the earlier window, with every block above zero: row decoder 17.8 nA, Q drivers 12.0, replica 7.9, control 5.8, precharge 4.6, input latches 3.4, array 3.1, sense amplifiers 2.2 and column decoder 0.7 nA. At commit b0b9090 the same run gave 0.0612 uA: row decoder 17.9 nA, replica 12.6, Q drivers 12.0, control 7.1, precharge 4.6, array 2.9, input latches 1.9, sense amplifiers 1.4 and column decoder 0.7 nA. One sram_cell leaks 57 pA at ff, 1.95 V, 85 C, about 15 nA for all 256. The first cut's 6.18 uA came from regular-Vt, minimum-length periphery PMOS that idle off over a low node, which now take pfet_01v8_hvt or L = 0.18 um.

The crossings of the specification's ranges, run once outside CI by `make crossings`, are in doc/crossings.rst, and the CPU time of each bench in doc/cpu.rst.

## 6. Use

The commands below run the macro.

| Command | What it runs |
|---|---|
| `make typ` | The checkerboard pattern at the typical corner, `signoff sim signoff/sram.toml pattern --corner tt`, which prints bit_errors. |
| `make margins VDD=1.50` | Read SNM, write margin and sense offset over fixed-seed mismatch at every corner. |
| `make slice` | Draws the slice, extracts it, and runs the access bench at tt and at ss, 1.50 V, -40 C on the extracted slice and on the schematic, printing both. |
| `make crossings` | The crossings of the supply and temperature ranges, once, outside CI. |
| `make cpu` | A table of each bench's runs and their time, from the logs of the last `signoff run`. |
| `make model-corners` | The model bench at ss and fs, 1.50 V, -40 C and 85 C, once, outside CI (doc/model.rst). |
| `make wire-energy` | The drawn slice's wire energy net by net, from one access run at tt, 1.80 V, 27 C, outside CI. |
| `make array-loads` | The drawn array's bitline and word-line wire from its extraction, beside the copies typed into the replica and the model's block runs. |
| `make drv` | The hold SNM sweep that sets V_RET, 1.00 V down to 0.40 V at every corner and both temperatures over 50 samples, once, outside CI (doc/drv.rst). |
| `make energy-views` | One access run at tt, 1.80 V, 27 C with the schematic array with no wire and the extracted slices, for read energy, outside CI. |
| `make pictures` | The pictures of the drawn cell, array and slice (doc/sram_cell.png, doc/sram_array.png, doc/sram_column.png). |
| `make flow` | The engine through the stock ORFS flow into build/flow, printing its slacks and route violations. |
| `make bist-transistor` | One March C- pass of eight words on the transistor macro at tt, replayed into the engine, outside CI. |
| `make datasheet` | doc/datasheet.md and its plots from the last `make signoff` and `make crossings`, outside CI. |
| `make check` | The drawn blocks' extraction and the Python tests, then `signoff run` on every configuration in signoff/ other than the limits files, then the pending list. |

`.ci/run` installs the Python packages from requirements.txt (and make, rsync and patch from Debian where they are missing), then calls `make check` and prints its wall time and the CPU time of everything it ran. It needs the tools below, which are installed on the machine and not fetched by CI, apart from matplotlib.

| Tool | Use |
|---|---|
| signoff | The project's sign-off. It runs the benches at every corner, checks the drawn blocks and judges the rows of the specification. |
| ngspice | Every bench, through signoff. |
| Magic, netgen and KLayout | Drawing the cell, the array and the slice (Magic), and DRC, LVS and extraction through signoff. |
| SKY130 PDK under $PDK_ROOT | Device models, device generators, rule decks and the sky130_fd_sc_hd buffers that drive the benches' inputs. |
| Icarus Verilog | The model and the March C- engine's testbenches. |
| Yosys, OpenROAD and OpenROAD-flow-scripts under $FLOW_HOME | The engine's flow on sky130hd, and its timing at the slow and fast Liberty. |
| Python 3 with numpy, scipy and pytest | The measurements (measure/), the model's block runs and benches (model/), the bench generators and their tests; the klayout module of $PYTHON_EXE for the pictures of the drawn blocks and the area table (tools/area.py). |
| matplotlib | The datasheet's plots (tools/plot_datasheet.py), outside CI; it is installed from requirements.txt. |

## 7. Sign-off

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. The slice's configuration, signoff/sram_column.toml, ends SIGNOFF PASS. The macro's, signoff/sram.toml, ends SIGNOFF PASS too. A row that is missed or not yet built goes on the list in signoff/pending, which `make check` prints, and the list is empty. The design review's findings and the test that covers each are in doc/design_review.rst, and each design failure met, with its cause and fix, is in doc/failures.rst.
