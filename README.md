# Lazel

Lazel is a 32-word by 8-bit radiation-hardened SRAM macro for the register file of a space processor, on IHP SG13G2 with sg13_lv devices at 1.2 V. Its 256 cells are Nwise 10T cells adapted to bulk CMOS, in a 16 by 16 array with hand-written periphery. A plain 6T cell with the same main pair, loads and access devices stands beside it as the baseline for critical charge.

This is a first cut on transistors. Every block is a SPICE subcircuit in `spice/`, simulated as a schematic with estimated wire loads. The tile is not drawn yet, and the real-number model, the March C- controller and the datasheet are not built yet. What is open stands in `signoff/pending`.

## Block diagram

```
                 addr[4:1]                    16 wordlines
  clk cs we  +--------------+  wlen   +-------------+     +-------------------------------+
 addr din -->| input_latch  |-------->| row_decoder |---->|  lazel_array 16 x 16 Nwise     |
             |   x15        |         +-------------+     |  15 nwise_quad + nwise_tile    |
             +--------------+                             |  (tile: rows 12-15, cols 12-15)|
                 |   hold                                 +-------------------------------+
                 v                                               | 16 bitline pairs
          +----------------+  pc_n, sae, wen,           +-------------------------------+
   clk -->| timing_control |--------------------------->| precharge x8, column_mux x8    |
          +----------------+  rs0_n rs1_n ws0 ws1       +-------------------------------+
                                                           | dl, dlb           ^ wd, wdb
                                                    +-------------+    +--------------+
                                                    | sense_amp x8|    | write_driver |<-- din latches
                                                    +-------------+    |      x8      |
                                                           | so, sob   +--------------+
                                                    +---------------+
                                                    | output_latch  |--> dout[7:0]
                                                    |      x8       |
                                                    +---------------+
```

Bit b of word `addr` sits in row `addr[4:1]` and column 2b + `addr[0]`, so neighbouring cells on a row belong to different words. Word 31 holds the slowest cell (row 15, column 15).

## Results

The figures below are from the CI run of commit 1fe16f3 (`.ci/run` in a clean clone, signoff 1.6c, verdict SIGNOFF OPEN), copied from its `build/signoff/lazel/spec/table.md`. Every figure is from the schematic with estimated wire loads; nothing is extracted yet. Rows marked stretch gate nothing, and the mismatch statistics behind the four margin goals and the six read-margin goals are in the same table.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| checkerboard and inverse written and read back, typical corner | at least 256 | 256 | bits | tt pattern=0 | 256 | 256 | met on the schematic |
| checkerboard and inverse written and read back, every corner | at least 256 | 256 | bits | tt pattern=0 | 256 | 256 | met on the schematic |
| read access, clock to data out, slow corner | at most 5 | 1.9982 | ns | ss temp=125 | 1.7179 | 1.9982 | met on the schematic |
| write completion, clock to all four storage nodes past half supply, slow corner | at most 4 | 1.1554 | ns | ss temp=125 | 1.1504 | 1.1554 | met on the schematic |
| lowest single-node critical charge, Nwise over the 6T baseline | at least 1.5 | 1.076 |  | ff | 1.076 | 1.144 | missed on the schematic |
| double-node strikes on Q-P, QB-P and Q-QB at half the lowest single-node charge, upsets | at most 0 | 0 | upsets | tt | 0 | 0 | met on the schematic (stretch) |
| power at 100 MHz, alternating read and write, typical | at most 0.4 | 0.17913 | mW | tt | 0.17913 | 0.17913 | met on the schematic |
| both stored states retained at 0.7 V, typical, 27 C | at least 2 | 2 | states | tt | 2 | 2 | met on the schematic (stretch) |
| model read access against the transistors with the extracted tile | at most 10 |  | % |  |  |  | not measured |
| self-checking bench of the controller around the model, failures | at most 0 |  | failures |  |  |  | not measured |
| outputs unknown after reset in Icarus | at most 0 |  | outputs |  |  |  | not measured |
| routing violations after the stock OpenROAD flow | at most 0 |  | violations |  |  |  | not measured |
| worst setup or hold slack at the slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst setup or hold slack at the fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| smallest bitline split at sense enable over the reads of word 31 | at least 120 | 620.46 | mV | sf pattern=1 | 620.46 | 880.83 | met on the schematic |
| a different byte in each of the 32 words, no two bits alike, written and read back | at least 256 | 256 | bits | tt | 256 | 256 | met on the schematic |
| lowest single-node critical charge of the Nwise cell | no limit | 10.4 | fC | tt | 7.28 | 13.82 | measured on the schematic (stretch) |
| lowest single-node critical charge of the 6T baseline | no limit | 9.23 | fC | tt | 6.59 | 12.84 | measured on the schematic (stretch) |
| one cell holds 1 from its DC state, all four storage nodes within 10% of their rails | at least 1 | 1 |  | tt temp=-40 | 1 | 1 | met on the schematic |
| one cell written with 0 and then 1 from the DC hold state, all four storage nodes past half supply | at least 2 | 2 | values | tt temp=-40 | 2 | 2 | met on the schematic |
| one cell, wordline at 50% to the last of the four storage nodes past half supply | at most 1.4 | 0.49787 | ns | sf temp=125 | 0.207 | 0.49787 | met on the schematic |
| sense amplifier and output latch read 1 and 0 from 120 mV of split | at least 2 | 2 | reads | tt | 2 | 2 | met on the schematic |
| sense enable to data out at 50%, 120 mV of split, slow corner | at most 0.5 | 0.32143 | ns | ss temp=125 | 0.31933 | 0.32143 | met on the schematic |
| sense enable to so or sob at 50%, 120 mV of split, slow corner | at most 0.3 | 0.20907 | ns | ss temp=-40 | 0.20505 | 0.20907 | met on the schematic |
| so or sob to data out at 50%, slow corner | at most 0.2 | 0.11639 | ns | ss temp=125 | 0.11025 | 0.11639 | met on the schematic |
| peak of the losing sense amplifier output while it resolves | at most 300 | 144.15 | mV | ff | 34.597 | 144.15 | met on the schematic |

| Goal (CI run of 1fe16f3) | Figure | Limit |
|---|---|---|
| RSNM mean minus 4 sigma, ss, -40 C / 125 C | 257.8 / 182.0 mV | at least 60 mV |
| write margin mean minus 4 sigma, ss, -40 C / 125 C | 209.8 / 304.9 mV | at least 100 mV |
| read margin (split scaled to a mean minus 4 sigma cell, less the amplifier's 4-sigma offset), worst of six | 471.0 mV (ss, -40 C) | at least 0 mV |

The critical-charge ratio misses its limit at every corner (1.08 to 1.14 against 1.5). The cause, and the sizings tried, are in `doc/design_notes.md`; the row stands in `signoff/pending`.

![Lowest single-node critical charge at each corner](doc/qcrit.png)

The plot is drawn by `doc/plot_results.py` from the same run's `spec/values.csv`.

## Ports and timing

| Port | Direction | Function |
|---|---|---|
| `clk` | input | rising edge starts an access, high phase accesses, low phase precharges |
| `cs` | input | chip select, active high |
| `we` | input | write enable, active high |
| `addr[4:0]` | input | word address |
| `din[7:0]` | input | write data |
| `dout[7:0]` | output | read data, held until the next read |
| `vdd`, `vss` | supply | 1.08 V to 1.32 V |

Inputs are latched while `hold` is low, that is from a delayed copy of the falling clock edge until the rising edge. They must be stable from 1.0 ns before the rising edge to 0.3 ns after it. Sense enable is the AND of `clk` and its delayed copy, so it falls with `clk`.

## Sign-off and tests

`signoff` is the project's sign-off tool and is needed to build and check the macro. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | regenerates the macro decks, then runs the checkerboard bench and the critical-charge search at tt |
| `make check` | the project's own tests (`python3 -m pytest -q tests`), then `signoff run` on every configuration in `signoff/` |
| `make test` | the project's own tests alone |
| `make published` | the published cell's write, which fails (kept as a design note) |
| `.ci/run` | installs the Python packages into `build/venv` and runs `make check` |

The macro decks (`checkerboard`, `distinct`, `access`, `power`) are written by `benches/stimulus.py`; edit the generator and run `make decks`, never the decks. The critical-charge search is the Python package `lazel/` (`python3 -m lazel.qcrit`, run by signoff once for each corner).

## Run times

- A 6-cycle macro deck at tt took 526 Newton iterations a cycle (counted with `.options acct`) after the changes in `doc/design_notes.md`, against about 1,000 before. The initial operating point alone had cost 120 s, so the macro decks start from preset nodes.
- In the CI run of 1fe16f3 each checkerboard run (65 cycles) took 12 to 14 minutes of wall time with eight runs in parallel, so the bench sets `minutes = 30`. The distinct-bytes bench is the same length.
- Measured again on the array of 2b70e76, the full sf checkerboard (pattern 0) took 553 iterations a cycle and 965 s of one core. Launching the inputs with the falling clock edge, which leaves four source breakpoints a cycle instead of six, and `vntol=1e-4` brought it to 481 iterations a cycle and 848 s, with the same 256 bits and a split within 0.01 mV. On the access deck the same change took tt from 512 to 450 iterations a cycle and ss from 491 to 458, and moved read access and write time by less than 0.1%.
- The whole of `.ci/run` took 1,903 s (32 minutes) on 8 cores: 57 s of our own tests and 1,828 s of signoff's spec check.

## Documents

- `doc/design_review.rst`: the faults found in the plan, each with its fix and the test or run that covers it.
- `doc/design_notes.md`: each design failure met so far, with cause and fix.
- The cell is adapted from "Nwise and Pwise: 10T Radiation Hardened SRAM Cells for Space Applications With High Reliability Requirements" (A. Seyedi, S. Aunet, P. G. Kjeldsberg, IEEE Access, vol. 10, 2022), Section III. The published cell pulls P and PB up with NMOS devices. In bulk SG13G2 its backup pair is not written at ss, 1.08 V, -40 C, and at tt the write takes 4.81 ns of a 5 ns pulse (`benches/published`), so Lazel pulls P and PB up with PMOS P4 (gate QB) and P3 (gate Q). That change costs the hardening at Q, as `doc/design_notes.md` explains.
