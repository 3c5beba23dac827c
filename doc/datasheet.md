# Lazel 32 x 8 radiation-hardened SRAM macro

Lazel is a 32-word by 8-bit single-port SRAM macro for the register file of a space processor, on IHP SG13G2 with sg13_lv devices at 1.2 V (1.08 to 1.32 V, -40 to 125 C). Its 256 cells are Nwise 10T cells adapted to bulk CMOS, in a 16 by 16 array with hand-written periphery. A plain 6T cell with the same main pair, loads and access devices is the baseline for critical charge. A March C- self-test controller and a real-number SystemVerilog model of the macro come with it.

Every figure below names the run that made it and its source:
- *extracted* is the extraction of a drawn block on its own (the 4 by 4 corner tile, or a leaf of the column slice),
- *schematic, extracted tile and slice* is the macro with the tile's extraction in the array corner and the drawn column slice's in all eight bits, and schematics with estimated wire loads elsewhere (*schematic, extracted tile* where a run had the tile alone),
- *schematic* is a block or cell schematic with estimated wire loads,
- *model* is the real-number model.

## Block diagram

```
                 addr[4:1]                    16 wordlines
  clk cs we  +--------------+  wlen   +-------------+     +-------------------------------+
 addr din -->| input_latch  |-------->| row_decoder |---->|  lazel_array 16 x 16 Nwise    |
             |   x15        |         +-------------+     |  15 nwise_quad + nwise_tile   |
             +--------------+         | backup_     |====>|  (tile: rows 12-15,           |
                 |   hold             | assist x16  |     |   cols 12-15, drawn and       |
                 v                    +-------------+     |   extracted)                  |
          +----------------+              ^   32 vsb lines+-------------------------------+
   clk -->| timing_control |--rel0 rel1---+                  | 16 bitline pairs
          +----------------+  pc_n, sae, wen,              +-------------------------------+
                  |           rs0_n rs1_n ws0 ws1 -------->| precharge x8, column_mux x8   |
                  |                                        +-------------------------------+
                  |                                           | dl, dlb           ^ wd, wdb
                  |                                    +-------------+    +--------------+
                  +----------------------------------->| sense_amp x8|    | write_driver |<-- din latches
                                                       +-------------+    |      x8      |
                                                              | so, sob   +--------------+
                                                       +---------------+
                                                       | output_latch  |--> dout[7:0]
                                                       |      x8       |
                                                       +---------------+
```

Bit b of word `addr` sits in row `addr[4:1]` and column 2b + `addr[0]`, so cells that are neighbours on a row belong to different words, and a strike that upsets two neighbouring cells leaves one wrong bit in each of two words. Word 31 holds the slowest cell, at row 15, column 15, at the far end of its wordline and of its bitlines.

## Ports

| Port | Direction | Function |
|---|---|---|
| `clk` | input | rising edge starts an access, high phase accesses, low phase precharges |
| `cs` | input | chip select, active high |
| `we` | input | write enable, active high |
| `addr[4:0]` | input | word address |
| `din[7:0]` | input | write data |
| `dout[7:0]` | output | read data, held until the next read |
| `vdd`, `vss` | supply | 1.08 V to 1.32 V |

## Timing

The clock runs at 100 MHz with a 50% duty cycle. While `clk` is low the bitlines and the sense amplifiers are precharged and the input latches are transparent, so the address is decoded ahead of the edge. At the rising edge the latches close and the selected wordline rises for the whole high phase. A read raises sense enable as the AND of `clk` and a delayed copy of it, so sense enable falls with `clk`, and the set-reset output latch holds `dout` until the next read. A write pulls one line of each selected pair low through the column mux, and the written word's own `vsb` line is released from the wordline's rise to a delayed edge of the wordline enable. No other line is released.

| Parameter | Value |
|---|---|
| clock period, least | 10 ns (100 MHz) |
| input setup before the rising `clk` edge | 1.0 ns |
| input hold after it | 0.3 ns |
| read access, `clk` to `dout` at 50%, slow corner | at most 5 ns (specification) |
| write, `clk` to all four storage nodes past half supply, slow corner | at most 4 ns (specification) |

The input latches close one gate after the rising edge, on `holdb`, a NOR of the clock pin and `pc_n`. The input-window bench measures the window at the macro's pins on the input latches, `timing_control`, the row decoder and kit buffers, with a write of word 31 judged on its wordlines, write selects and latched data bit (README, Ports and timing). All figures in ns, schematic, from the `window` runs of `make characterise` (`doc/characterisation.csv`); the CI run's `input_setup` and `input_hold` rows give the same worst figures:

| | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| setup, -40 C / 125 C | 0.164 / 0.187 | 0.237 / 0.271 | 0.117 / 0.128 | 0.200 / 0.212 | 0.213 / 0.236 |
| hold, -40 C / 125 C | 0.031 / 0.043 | 0.035 / 0.054 | 0.030 / 0.040 | 0.040 / 0.059 | 0.027 / 0.047 |

The worst is the address pair's setup and the data bit's hold. The data bit is taken until 0.04 to 0.09 ns after the edge, so its setup is negative. The 1.0 ns and 0.3 ns of the table above keep 0.73 ns and 0.24 ns of margin on these figures.

Inputs must not move inside the setup and hold window, because the address is predecoded while the latches are open and a late change pulses a wrong wordline. The benches drive every input and the clock through `sg13g2_buf_2` with 100 ps edges and launch the inputs at the falling clock edge, and each `dout` bit drives an `sg13g2_buf_1` input and 5 fF.

## Cell

In the stored 1 state Q = P = 1 and QB = PB = 0. The main pair N1 and N2 pulls Q and QB down, P1 and P2 (gated by PB and P) pull them up, and the access devices N7 and N8 connect them to BL and BLB. The backup pair N5 and N6 (gated by PB and P) pulls P and PB down to its word's line, and P4 (gated by QB) and P3 (gated by Q) pull them up. Each row has two lines: `vsb0` joins the backup sources of its even columns (the word with `addr[0]` = 0) and `vsb1` those of its odd columns. Half-cell A holds N1, P1, N7, P4 and N5, and half-cell B is its mirror.

| Device | W / L (um) | Role |
|---|---|---|
| N1, N2 | 0.80 / 0.13 | main pull-downs, twice the access width for read stability |
| P1, P2 | 0.15 / 0.30 | main pull-ups, weak so that the access device wins a write |
| N7, N8 | 0.40 / 0.13 | access devices |
| P4, P3 | 0.40 / 0.13 | pull P and PB up, weak against N5 and N6 so that a strike at a main node cannot lift a backup node |
| N5, N6 | 1.00 / 0.13 | backup pull-downs to the word's line, wide for restoring current and low threshold mismatch |
| footer (each line) | 9.0 / 0.13 | holds the line at ground except while it is released |
| pull-up (each line) | 6.0 / 0.13 PMOS | pulls a released line to vdd, so that the written cell's N6 is off |
| release gate (each line) | NAND2 | drives the footer and the pull-up, and releases the line only while the row's wordline and `rel0` or `rel1` are both high |

The 6T baseline keeps N1, N2, P1, P2, N7 and N8 with the same sizes, so the ratio of critical charges measures the hardening alone.

### Changes from the published Nwise cell

The cell is taken from "Nwise and Pwise: 10T Radiation Hardened SRAM Cells for Space Applications With High Reliability Requirements" (A. Seyedi, S. Aunet, P. G. Kjeldsberg, IEEE Access, vol. 10, 2022), Section III, where it is drawn in 28 nm FD-SOI at 1 V. We changed four things.

- **PMOS pull-ups for P and PB.** The published cell pulls P and PB up with NMOS devices (N4 gated by Q, N3 gated by QB). In bulk SG13G2 a write of 0 lifts QB only to vdd less a threshold, PB then rises through the NMOS follower against N6, whose gate P is still high, and N5 never turns on. The published cell, simulated on the kit (`make published`, `benches/published/`), kept its old backup data at ss, 1.08 V, -40 C and took 4.81 ns of a 5 ns wordline pulse at tt. Lazel pulls P up with P4 and PB with P3.
- **Backup write assist.** One ratio of P3 to N6 cannot serve both the strike and the write. A falling strike at Q turns P3 on against N6, and a write of 0 needs the same P3 to lift PB against the same N6. With P3 at 2.0 um against N6 at 0.4 um the cell wrote at every corner but its lowest critical charge was only 1.08 to 1.14 times the 6T cell's. Lazel sizes the cell for the strike and helps the write from the backup pair's sources: they sit on a line that a `backup_assist` block grounds in hold and read and pulls up to vdd while the cell is written. The written cell's N6 is then off, the weak P3 lifts PB, and the backup pair flips when the line is grounded again.
- **Two source lines a row.** The released line makes every cell on it writable from a small dip of Q, because that is how the assist works. The first assist released one line per column, down all 16 rows, for every write, and in the design review's one-cell runs an unwritten cell on a released column upset at 2.2 to 4.6 fC, below the 6T cell. Lazel gives each row two lines, one for each of its words, and each row's assist releases a line only while the row's wordline and that word's release are high, so no cell outside the written word is ever released. The published cell has no source line and no assist.
- **Sizes.** The published cell uses 200 nm for P1, P2, N1 and N2, 170 nm for N3 and N4, 80 nm for N5 and N6 and 110 nm for N7 and N8 (its Table 1). On SG13G2 the main pair is twice the access width for read stability, P1 and P2 have a long gate so that a write wins against them, N5 and N6 are 1.0 um wide for their restoring current and low mismatch, and P3 and P4 are 0.4 um wide, weak against N5 and N6, so that a strike at Q or QB cannot lift a backup node.

## Specification

The binding rows of the specification, from `.ci/run` on a clean clone of commit 9345712 (signoff 1.6c, configuration `signoff/lazel.toml`, SIGNOFF PASS). "Where" is the corner of the worst value: tt is 1.2 V, 27 C; ss 1.08 V, 125 C; ff 1.32 V, -40 C; sf 1.08 V, -40 C; fs 1.08 V, 125 C, and `temp=` moves the temperature alone.

| Row | Limit | Worst | Where | Range over the runs | Source |
|---|---|---|---|---|---|
| checkerboard and its inverse written and read back, every word, every corner | 256 bits | 256 bits | every corner, both patterns | 256 | schematic, extracted tile and slice |
| read access, clk to `dout`, slow corner | at most 5 ns | 1.840 ns | ss, 125 C | 1.657 to 1.840 ns | schematic, extracted tile and slice |
| write, clk to all four storage nodes of the slowest cell, slow corner | at most 4 ns | 2.203 ns | ss, 125 C | 2.073 to 2.203 ns | schematic, extracted tile and slice |
| lowest single-node critical charge, Nwise over 6T | at least 1.5 | 7.68 | ss, -40 C | 7.68 to 9.74 | schematic |
| the same, drawn tile's cell at row 3, column 3 against the drawn 6T cell | at least 1.5 | 6.04 | ss, -40 C | 6.04 to 7.97 at both ends of every corner (`signoff/nwise_tile.toml`) | extracted |
| RSNM, mean less 4 sigma of 50 samples, ss, 1.08 V | at least 60 mV | 262.5 mV at -40 C, 202.4 mV at 125 C | | | schematic |
| write margin, mean less 4 sigma of 50 samples, ss, 1.08 V, with the write margin deck's release of 0.88 ns | at least 100 mV | 281.0 mV at -40 C, 359.0 mV at 125 C | | | schematic cell |
| the same, drawn cell | at least 100 mV | 167.1 mV at -40 C, 240.9 mV at 125 C | | | extracted cell (`signoff/nwise_cell.toml`) |
| power at 100 MHz, alternating read and write, typical | at most 0.4 mW | 0.276 mW | tt | | schematic, extracted tile and slice |
| model read access against the transistors | at most 10% | 0.62% | fs | 0.16 to 0.62% | model against schematic, extracted tile and slice |
| self-test controller's testbench around the model | 0 failures | 0 | | | model and RTL |
| controller outputs unknown after reset | 0 | 0 | | | RTL |
| routing violations after the stock OpenROAD flow | 0 | 0 | | | layout (flow) |
| worst slack at the slow corner, 5% derate | at least 0 ns | 0.420 ns | slow, 1.08 V, 125 C | | layout (flow) |
| worst slack at the fast corner, 5% derate | at least 0 ns | 0.178 ns | fast, 1.32 V, -40 C | | layout (flow) |
| double-node strikes (Q-P, QB-P, Q-QB) at half the lowest single-node charge, stretch | 0 upsets | 3 to 4 upsets | every corner | 3 to 4 | schematic, missed |
| both states retained at 0.7 V, typical, 27 C, stretch | 2 states | 2 | tt | | schematic |

The write margin is searched on one cell with its row's real assist, its wordline and release from kit buffers and its row line lumped with the line's other seven cells holding the written data (`benches/wm.sp`). The release ends 0.88 ns after the wordline reaches half supply at both temperature ends, the shortest that the macro gives at ss: the cell write bench's far-end cell sees 0.908 ns at -40 C and 1.170 ns at 125 C, and its row `release_window` holds that to at least 0.89 ns.

The double-node stretch row is missed at every corner. Half of the lowest single-node charge on Q and QB together writes the main pair outright in both states, Q-P storing 1 upsets too, and at some corners QB-P storing 0 (`doc/design_notes.md`). The pair charges below give the margin of each pair.

The project's own rows in the same run: the smallest bitline split at sense enable over the reads of word 31 is 263.6 mV (sf, pattern 0; at least 120 mV), a different byte in each word reads back with 256 bits at tt, and no cell of a row line upsets when the line's far cell takes 100 fC at any node or the gate of the line's footer and pull-up is struck. The far-end cell holds and writes at every corner and both ends, with and without 4-sigma threshold shifts against it (worst 1.296 ns from the wordline, at most 1.4 ns). Its backup pair flips at least 0.364 ns before its line's release ends (ff, -40 C; 0.362 ns with the shifts; at least 0.2 ns), its line's release ends at least 0.908 ns after its wordline at ss (-40 C; at least 0.89 ns), no cell of the row's other word or of another row on the written column changes in either write, and the released line reaches at least 1048.6 mV at its far end (fs, 125 C; at least 450 mV). The unwritten cells' lowest critical charge during a write, struck 0.5 ns after the wordline rises, is 3.98 times the 6T cell's lowest in hold at ss, 125 C and 7.53 to 9.55 times elsewhere (at least 1.5). The read margin goals, the split scaled to a mean less 4 sigma cell current less the drawn sense amplifier's 4-sigma offset, are 164.6 mV at worst (fs) and 168.4 to 173.5 mV at tt, ss at both ends, ff and sf, against at least 0 mV (184.1 to 189.8 mV with the schematic amplifier, CI run of b5fd56c). The split at sense enable is 263.6 to 539.4 mV over the corners' checkerboard runs (sf lowest), because sense enable follows the clock by a fixed delay while the extracted wordline load delays the far-end wordline. The input window's setup is 0.117 to 0.271 ns (worst at ss, 125 C; at most 1.0 ns) and its hold 0.027 to 0.059 ns (worst at sf, 125 C; at most 0.3 ns) over both temperature ends of every corner. The model's read-failing point, clk to sense enable, lies 5.97% from the transistors' at tt and 6.81 and 9.08% at ss, 125 C and -40 C (at most 10%). The sense rows, on the drawn amplifier and output latch: both reads correct from 120 mV of split, sense enable to `dout` within 0.444 ns, the amplifier's resolve within 0.283 ns and the latch within 0.162 ns at ss (at most 0.5, 0.3 and 0.2 ns), and the losing output peaking at 136 mV (at most 300 mV).

## Critical charge

A strike is Messenger's double-exponential current with 50 ps rise and 200 ps collection time constants, injected in hold with the wordline held low by its driver, both bitlines precharged, and the cell's row line grounded through its footer with the line's load. A node storing 1 is pulled down and a node storing 0 pulled up. The search bisects the charge between 0 and 100 fC to 0.1 fC and reports a node that survives 100 fC as at least 100 fC. The cell counts as upset when any storage node ends on the wrong side of vdd/2, 5 ns after the strike.

![Critical charge of every struck node](qcrit_nodes.png)

| Node, stored state | tt -40 / 125 C | ss -40 / 125 C | ff -40 / 125 C | sf -40 / 125 C | fs -40 / 125 C |
|---|---|---|---|---|---|
| Nwise Q storing 1 (QB storing 0) | ≥100 / ≥100 | ≥100 / ≥100 | ≥100 / ≥100 | ≥100 / ≥100 | ≥100 / ≥100 |
| Nwise Q storing 0 (QB storing 1) | 99.2 / 77.0 | 64.9 / 55.4 | ≥100 / 94.8 | 69.4 / 58.4 | 81.4 / 64.3 |
| Nwise P storing 1 | ≥100 / ≥100 | ≥100 / ≥100 | ≥100 / ≥100 | ≥100 / ≥100 | ≥100 / ≥100 |
| Nwise P storing 0 | ≥100 / 90.5 | 70.6 / 61.4 | ≥100 / ≥100 | 75.8 / 65.9 | 90.1 / 74.7 |
| 6T Q storing 1 (QB storing 0) | 10.4 / 8.35 | 8.45 / 6.59 | 12.9 / 10.9 | 8.94 / 7.18 | 8.45 / 6.79 |
| 6T Q storing 0 (QB storing 1) | ≥100 / 80.5 | 80.0 / 61.3 | ≥100 / 95.8 | 80.5 / 62.9 | 92.5 / 67.9 |
| ratio of the lowest nodes | 9.54 / 9.22 | 7.68 / 8.41 | 7.73 / 8.70 | 7.76 / 8.13 | 9.74 / 9.47 |

All in fC, schematic, from the `qcrit` bench of the same CI run. The search strikes Q, QB and P in both states. Q and QB came out equal with the state exchanged (QB storing 1 as Q storing 0, and so on), as the cell's symmetry says, so they share a line. The search strikes every cell of its deck in each run, and the other cells' strikes move the time points a little. A main node storing 1 survives the full 100 fC, because P3 and P4 are too weak to lift a backup node and the backup pair restores it. The lowest Nwise node is a main node storing 0 struck up, which N1 or N2 alone holds down, so its charge follows the main pull-down's width and falls with temperature. The 6T cell loses a node storing 1 at 6.5 to 12.9 fC.

### During a write

A write releases only the written word's line. The cells of the written word are not struck, since a strike there belongs to the write, and a cell of another row on a read column (one bitline down by up to 0.63 V, access devices off) is not struck on its own; the written column's cell, with its bitline at ground, is the nearest state struck. The same bench strikes the two cells that the write leaves unwritten while that line is released: the half-selected cell of the written row (wordline high for 4 ns, bitlines precharged and then floating, its own line grounded, the row's other line released for 2 ns) and a cell of another row on the written column (wordline low, its bitline driven low through the mux's write device). Every storage node is struck in both states at one instant only, 0.5 ns after the wordline's edge at its driver's input, and judged 5 ns later. The half-selected cell is symmetric, so its state 0 takes state 1's charges with Q and QB, and P and PB, swapped.

![Critical charge of the unwritten cells during a write](qcrit_write.png)

| Node, stored state | tt -40 / 125 C | ss -40 / 125 C | ff -40 / 125 C | sf -40 / 125 C | fs -40 / 125 C |
|---|---|---|---|---|---|
| half-selected, Q storing 1 | ≥100 / ≥100 | 81.8 / 26.2 | ≥100 / ≥100 | ≥100 / ≥100 | ≥100 / ≥100 |
| half-selected, Q storing 0 | ≥100 / 74.4 | 63.6 / 53.5 | ≥100 / ≥100 | 67.6 / 55.0 | 78.7 / 59.0 |
| half-selected, QB storing 1 | ≥100 / 74.4 | 63.6 / 53.5 | ≥100 / ≥100 | 67.6 / 55.0 | 78.7 / 59.0 |
| half-selected, QB storing 0 | ≥100 / ≥100 | 81.8 / 26.2 | ≥100 / ≥100 | ≥100 / ≥100 | ≥100 / ≥100 |
| half-selected, P storing 1 | ≥100 / ≥100 | ≥100 / ≥100 | ≥100 / ≥100 | ≥100 / ≥100 | ≥100 / ≥100 |
| half-selected, P storing 0 | ≥100 / 90.4 | 71.0 / 61.6 | ≥100 / ≥100 | 76.1 / 65.9 | 90.6 / 74.7 |
| half-selected, PB storing 1 | ≥100 / 90.4 | 71.0 / 61.6 | ≥100 / ≥100 | 76.1 / 65.9 | 90.6 / 74.7 |
| half-selected, PB storing 0 | ≥100 / ≥100 | ≥100 / ≥100 | ≥100 / ≥100 | ≥100 / ≥100 | ≥100 / ≥100 |
| other row, Q storing 1 | ≥100 / ≥100 | ≥100 / ≥100 | ≥100 / ≥100 | ≥100 / ≥100 | ≥100 / ≥100 |
| other row, Q storing 0 | 99.3 / 77.0 | 65.0 / 55.4 | ≥100 / 94.7 | 69.4 / 58.4 | 81.5 / 64.4 |
| other row, QB storing 1 | 99.3 / 77.1 | 64.9 / 55.4 | ≥100 / 94.7 | 69.4 / 58.4 | 81.5 / 64.4 |
| other row, QB storing 0 | ≥100 / ≥100 | ≥100 / ≥100 | ≥100 / ≥100 | ≥100 / ≥100 | ≥100 / ≥100 |
| other row, P storing 1 | ≥100 / ≥100 | ≥100 / ≥100 | ≥100 / ≥100 | ≥100 / ≥100 | ≥100 / ≥100 |
| other row, P storing 0 | ≥100 / 90.5 | 70.6 / 61.4 | ≥100 / ≥100 | 75.8 / 65.9 | 90.1 / 74.7 |
| other row, PB storing 1 | ≥100 / 90.5 | 70.6 / 61.4 | ≥100 / ≥100 | 75.8 / 65.9 | 90.1 / 74.7 |
| other row, PB storing 0 | ≥100 / ≥100 | ≥100 / ≥100 | ≥100 / ≥100 | ≥100 / ≥100 | ≥100 / ≥100 |
| ratio of the lowest to the 6T cell's lowest in hold | 9.54 / 8.91 | 7.53 / 3.98 | 7.73 / 8.70 | 7.57 / 7.67 | 9.42 / 8.70 |

All in fC, schematic, same CI run, for a strike 0.5 ns after the wordline rises. The cell of another row on the written column is as hard as in hold. The half-selected cell keeps its hold figures within 5.3 fC except Q storing 1 at ss, which upsets at 81.8 fC at -40 C and 26.2 fC at 125 C. There Q is struck down while the wordline is high and its bitline floats, and the access device on the QB side helps the strike as a read disturb. The ratio at ss, 125 C, 3.98, meets the row and misses the design target of 5 (`doc/design_notes.md`).

A strike while the wordline rises upsets the half-selected Q storing 1 at far lower charge than the table gives, and fails its half-selected figures. No bench strikes that instant, so the project has no figure for it. No bench strikes a cell of a row being read either, although its wordline is high and its bitlines float as in the half-selected cell.

The model bench searches the double-node charges at each corner's own temperature (charge on each node, fC, schematic, same CI run):

| Pair, stored state | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Nwise Q-P, storing 1 | 22.5 | 14.0 | 34.8 | 15.1 | 16.8 |
| Nwise Q-P, storing 0 | 97.9 | 60.3 | ≥100 | 77.8 | 67.6 |
| Nwise QB-P, storing 1 | 72.1 | 43.1 | ≥100 | 49.5 | 51.7 |
| Nwise QB-P, storing 0 | 45.4 | 25.3 | 66.7 | 22.7 | 34.5 |
| Nwise Q-QB, either state | 8.84 | 5.81 | 12.7 | 7.67 | 6.4 |
| 6T Q-QB, either state | 7.28 | 4.74 | 10.9 | 6.01 | 5.42 |

The pair Q-QB is the cell's weakness in bulk silicon: a strike that drives Q down and QB up together writes the main pair before the backup pair can restore it, at about the charge that upsets the 6T cell. In the drawn cell Q's diffusion is 4.54 um from QB's, 3.26 um from P's and 2.73 um from PB's, QB's 2.73 um from P's, and P's 3.96 um from PB's (the tile's own configuration, same CI run), to make a strike that reaches two nodes less likely.

## Read and write over the corners

![Read access and write time over the corners](timing_corners.png)

| Figure | tt | ss, 125 C | ff, -40 C | sf, -40 C | fs, 125 C | Source |
|---|---|---|---|---|---|---|
| read access of word 31, clk to `dout` | 1.121 | 1.812 | 0.744 | 1.310 | 1.497 | schematic, extracted tile and slice |
| write of word 31, clk to the last storage node | 1.369 | 2.157 | 0.922 | 1.662 | 1.820 | schematic, extracted tile and slice |
| model read access | 1.118 | 1.802 | 0.740 | 1.308 | 1.488 | model |

All in ns, from the model bench's run of the macro's access deck at reltol=3e-4 in the same CI run. The `access` bench, at the function decks' reltol=1e-3, gives the specification's rows at ss: read 1.657 ns at -40 C and 1.840 ns at 125 C, write 2.073 and 2.203 ns. At ff, 125 C and -40 C and fs, 125 C, `make characterise` (runs at commit a5e204b) read 0.928, 0.749 and 1.505 ns and wrote 1.183, 0.940 and 1.853 ns. With the drawn slice the read is 0.07 to 0.22 ns slower than with the schematic periphery (CI run of b5fd56c): sense enable now drives the tails' 40 um of gate (16 um before), and the drawn amplifier and latch resolve later; the write was within 5 ps of it (CI run of a4b7325), and the pull-up assist has since added 0.02 to 0.05 ns to the write, since the released line now falls from vdd. The latch enables taken from the clock pin made the read 7 to 15 ps slower at ss than in the CI run of 1463a56, through the clock pin's larger load (`doc/design_notes.md`). Against the column lines (CI run of 1970c71) the write was 0.18 to 0.26 ns longer before the pull-up assist, because the release now ends on a chain from the wordline enable and P falls only once the line is grounded again, and the read is 0.01 to 0.03 ns longer with the extracted wordline load.

## Energy and standby current

| Figure | Corner | Value | Source | Run |
|---|---|---|---|---|
| power at 100 MHz, alternating write and read | tt | 0.276 mW | schematic, extracted tile and slice | CI of 9345712 |
| energy per read | tt | 2.88 pJ | schematic, extracted tile and slice | `make characterise`, commit a5e204b |
| energy per write | tt | 2.47 pJ | schematic, extracted tile and slice | `make characterise`, commit a5e204b |
| supply current, clock running, `cs` low | tt | 31.7 uA | schematic, extracted tile and slice | `make characterise`, commit a5e204b |
| standby current, clock high, no access | tt | 0.979 uA | schematic, extracted tile and slice | CI of 9345712 (model bench) |
| standby current, clock high, no access | ff, 1.32 V, 125 C | 12.5 uA | schematic, extracted tile and slice | `make characterise`, commit a5e204b |
| standby current, clock high, no access | fs, 1.08 V, 125 C | 3.48 uA | schematic, extracted tile and slice | `make characterise`, commit a5e204b |

The standby figures are averages of the supply current in the last idle cycle of the access deck, with the clock high, from 3 ns after the rising edge to 0.5 ns before the falling one, after writes and reads of word 31, never an operating point. At ss, 125 C the same deck gives 1.65 uA at reltol=1e-3 (`access` bench, CI run of 9345712). The 16 row assists hold 32 pull-ups off, which adds their leakage. With the drawn slice the standby current at tt rose from 0.278 to 0.985 uA (CI runs of b5fd56c and a4b7325, with the follower assist). The devices that grew and sit off in standby are the amplifiers' tails (40 um of NMOS, 16 um before) and the output inverters' PMOS (16 um, 9.6 um before); how the rise splits between them and the slice's wiring was not measured. A write lifts and grounds one line and costs 2.47 pJ; a read costs 2.88 pJ against 2.25 pJ with the schematic periphery, most of it the larger tails' gates on sense enable and the drawn slice's wiring.

## Strike campaigns

The strike campaigns run on the model (`make campaigns`, `doc/campaigns.md`), with the parameters of every corner in `model/params/`, over every address and bit of the Nwise and the 6T macros. A struck cell takes the critical charges of what it is doing: hold, half-selected in a selected row (the row's other word in a write, every cell of the row in a read), or on a written column in another row. The half-selected and written-column charges are those of a strike 0.5 ns after the wordline rises, and the model gives them to the whole selected half-cycle, reads included, so the half-selected upset counts are optimistic for strikes near the wordline's rise. The cells of the written word itself are not struck, since the write sets them again. At each charge from 1 to 100 fC every cell is struck once at every node or characterised pair, in both states and in each activity. A seeded random campaign of 20 runs of 64 strikes, with exponentially distributed charge of mean 20 fC, draws each strike's activity from the time that a cell spends in it under a workload, and counts wrong bits and words with more than one wrong bit, without scrubbing. Charges above 100 fC, the top of the critical-charge searches, are drawn again, so the campaigns say nothing of larger charges.

| Workload | hold | half-selected | written column | being written |
|---|---|---|---|---|
| standby, no access | 100% | 0 | 0 | 0 |
| the controller's March C-, both backgrounds | 85.16% | 2.34% | 11.72% | 0.78% |
| a register file written every other cycle at 100 MHz | 86.72% | 0.78% | 11.72% | 0.78% |

![Strike sweep on the model](campaigns.png)

Wrong bits / words with more than one wrong bit, after 1,280 random strikes at each corner's parameters, March C- workload:

| Params | Nwise single | Nwise double | 6T single | 6T double |
|---|---|---|---|---|
| tt | 2 / 0 | 246 / 31 | 366 / 68 | 729 / 199 |
| ss | 35 / 1 | 374 / 64 | 431 / 89 | 818 / 233 |
| ff | 0 / 0 | 171 / 22 | 319 / 56 | 627 / 163 |
| sf | 10 / 1 | 355 / 57 | 373 / 70 | 763 / 215 |
| fs | 12 / 1 | 330 / 50 | 417 / 86 | 787 / 224 |

The register-file workload gives the same figures within 1 bit, and standby within 5 bits, because the same seed draws the same cells, targets and charges and only about one strike in seven lands on a cell that is not in hold. Single-node strikes left one Nwise word with two wrong bits at ss, sf and fs, from two strikes on the same word within a run, while the 6T macro held 56 to 89 such words.

All figures in this section come from the model (`make campaigns` at commit 1e071eb, with the parameters that `make model-params` wrote from the sources of commit af47203, committed in a5e204b). The half-selected and written-column charges of the Nwise cell come from the model bench's own write searches (`lazel.qcrit`'s decks). No bench searches the 6T cell during a write, so the 6T model takes its hold charges in every activity; a one-off run found them to be no bound for a half-selected 6T cell (`doc/campaigns.md`). Every cell of the model carries the same critical charges, so these figures hold no spread between cells, and a double-node strike is taken inside one cell. The interleave of `addr[0]` puts the two cells of a row pair in different words, so a strike across two neighbouring cells leaves one wrong bit in each of two words.

## Real-number model

`model/lazel_sram_model.sv` behaves as the macro behind the same ports:

- read access t_read = t_se + t_sa + t_out, from the rising clk edge to `dout`;
- a read fails, giving an unknown word, when t_wl + C_bl ΔV_s / I_read exceeds t_se, with ΔV_s the sense amplifier's mean offset plus 4 sigma at the corner;
- a strike upsets a bit when its charge reaches the struck node's critical charge in the stored state and in what the cell is doing (hold, half-selected in a selected row, or on a written column), or each node's charge reaches the pair's critical charge;
- an input that moves within the setup before or the hold after a rising edge that starts an access makes that access's word unknown, with the input-window bench's setup and hold at the corner.

The parameters come from block runs at each corner by the model bench (CI run of 9345712, with the drawn slice's extraction in its read-path decks; `model/params/` holds the same figures from `make model-params` on the sources of af47203, committed in a5e204b). The read-path deck's column periphery is the drawn slice, whose leaves carry the control lines across the periphery; the deck keeps the macro's wire estimates for the other lines. Without those estimates the model read 3.6% fast at tt (scratch run with the schematic periphery).

| Parameter | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| t_se, clk to sense enable (ns) | 0.835 | 1.324 | 0.566 | 0.929 | 1.135 |
| t_sa, sense enable to sense amplifier output (ns) | 0.191 | 0.326 | 0.115 | 0.264 | 0.232 |
| t_out, sense amplifier output to `dout` (ns) | 0.092 | 0.153 | 0.059 | 0.116 | 0.120 |
| t_wl, clk to far-end wordline (ns) | 0.515 | 0.815 | 0.345 | 0.648 | 0.666 |
| C_bl, bitline capacitance (fF) | 40.4 | 41.5 | 39.8 | 40.8 | 41.1 |
| I_read, cell read current (uA) | 109.3 | 58.5 | 179.7 | 68.2 | 81.3 |
| ΔV_s, amplifier offset, mean plus 4 sigma of 50 samples (mV) | 61.4 | 58.6 | 68.8 | 49.7 | 67.0 |
| slack, t_se - t_wl - C_bl ΔV_s / I_read (ns) | 0.297 | 0.467 | 0.205 | 0.251 | 0.436 |
| setup, hold at the corner's own temperature (ns) | 0.164, 0.031 | 0.271, 0.054 | 0.117, 0.030 | 0.200, 0.040 | 0.236, 0.047 |
| model read access (ns) | 1.118 | 1.802 | 0.740 | 1.308 | 1.488 |
| error against the transistors (%) | 0.23 | 0.54 | 0.49 | 0.16 | 0.62 |

The model's read-failure rule was checked against a failing read on transistors (`failpoint` bench, same CI run). Sense enable, driven through a kit buffer, was moved earlier until the far-end cell's read of 1 failed, with the amplifier's offset of mean plus 4 sigma set against the read by a source at its input. The model, with the same run's t_wl, C_bl, I_read and ΔV_s, was moved the same way in Icarus:

| Corner | ΔV_s (mV) | transistors fail below (ns) | model fails below (ns) | error (%) |
|---|---|---|---|---|
| tt, 27 C | 61.4 | 0.507 | 0.537 | 5.97 |
| ss, -40 C | 46.1 | 0.773 | 0.844 | 9.08 |
| ss, 125 C | 58.6 | 0.801 | 0.855 | 6.81 |

The model puts the failing point 30 to 71 ps later than the transistors do, on the safe side (19 to 36 ps with the schematic amplifier, CI run of b5fd56c). On transistors the amplifier keeps taking in split after its enable rises; that the drawn amplifier, with its larger tail, does so for longer is a likely cause of the larger gap, not a measured one. The offset samples use the seeds of the `saoffset` rows, and at tt ΔV_s equals those rows' mean plus 4 sigma (4.31 + 4 x 14.28 mV). C_bl grew from about 30 to 40 fF with the drawn slice, whose precharge, mux, driver and amplifier now put their extracted junctions and wiring on the line that the bitline bench loads.

The transistors' read access is the macro's access deck with the extracted tile, at reltol=3e-4. With the column lines, the function decks' reltol=1e-3 read 1.2% slower at tt (0.986 against 0.974 ns, scratch run of the bench's access deck, 2026-12-24); with the seven-stage delayed clock before commit 0da3dc3 it was 3.2%, all of it in the sense enable delay (`doc/design_notes.md`). The planted fault `tests/faults/sense_tail_length.patch`, a sense amplifier tail drawn 1.3 um long for 0.13 um, moves the model's t_sa at tt from 0.141 to 0.322 ns and t_se from 0.760 to 0.837 ns, through the tail's larger gate on sense enable (scratch `signoff sim` of the model bench at tt on a patched copy of commit 1970c71), and the `sense_resolve` row catches it at ss. With the amplifier drawn, the fault patches the layout script and the schematic alike, and on a patched copy of a4b7325 the drawn amplifier resolved in 0.591 ns at ss, 125 C (scratch `signoff sim` of the sense bench).

## Self-test controller

`rtl/lazel_bist.sv` runs March C- over the 32 words, ⇕(w0) ⇑(r0,w1) ⇑(r1,w0) ⇓(r0,w1) ⇓(r1,w0) ⇕(r0), first with a solid background (0x00) and then with a physical checkerboard (word data {8{addr[1] ^ addr[0]}}), where 0 is the background and 1 its inverse. A `start` pulse begins a test of 640 accesses, and `done` rises 641 cycles after it. The first failing read is kept.

| Port | Direction | Function |
|---|---|---|
| `clk`, `rst_n` | input | the macro's clock; asynchronous reset, active low |
| `start` | input | one-cycle pulse, taken while idle or done |
| `busy`, `done` | output | test running; test finished |
| `fail` | output | a read differed from its expected word |
| `fail_addr[4:0]` | output | address of the first failing read |
| `fail_background` | output | 0 solid, 1 checkerboard |
| `fail_element[2:0]` | output | March element of the first failing read |
| `fail_bits[7:0]` | output | read word XOR expected word |
| `mem_cs`, `mem_we`, `mem_addr[4:0]`, `mem_din[7:0]` | output | to the macro |
| `mem_dout[7:0]` | input | from the macro |

The macro-facing outputs come from falling-edge registers, so they move half a cycle from either rising edge, far outside the macro's 1.0 ns setup and 0.3 ns hold. Rising-edge registers would move them 0.12 to 0.2 ns after the edge at the fast corner, inside the datasheet's hold window, though outside the measured hold of at most 0.059 ns. A read is compared at the next rising edge, 10 ns after it starts, against a read access of at most 5 ns. A word with unknown bits counts as a failure.

The controller went through OpenROAD-flow-scripts on ihp-sg13g2 at 100 MHz in the same CI run (`python3 -m lazel.flow`, `flow/config.mk`, `flow/lazel_bist.sdc`): no routing violation, and a worst slack of 0.420 ns at the slow corner and 0.178 ns at the fast corner, with the 5% derate. Its macro-facing outputs carry output delays of 0.272 ns (the largest setup, ss, 125 C) and -0.060 ns (minus the largest hold, sf, 125 C), and `mem_dout` input delays from 0.749 ns (the fastest read, ff, -40 C) to 1.840 ns (the slowest, ss, 125 C), all from `make characterise` through `make constraints` (`flow/lazel_bist_macro.sdc`). With the old constraints, which said `mem_dout` moves no earlier than 1.0 ns, the `mem_dout` hold slack of a scratch run was about 0.35 ns larger than it is now. The platform gives one set of parasitics, so both corners are timed with the same extracted SPEF, as the flow prints. Around the model, the testbench saw the controller report stuck bits, coupled pairs of words and single-bit coupling faults (a write that changes bit 2 of word 6 inverts bit 5 of word 25, and bit 0 of word 27 inverts bit 6 of word 11) at the addresses that its reference memory worked out, and report a failure when the controller's outputs were moved inside the model's setup or hold window. It counted no failure of its own checks, and no controller output was unknown after reset.

## Layout

![Corner tile, 6 by 6 cells with the dummy ring](tile_layout.png)

`layout/lazel_layout.py` draws the Nwise cell, the 6T cell and the 4 by 4 corner tile with its ring of dummy cells with klayout.db, under the kit's ordinary DRC rules. The Nwise cell is 8.2 um by 4.87 um. Half-cell B is half-cell A turned through 180 degrees, so Q and QB sit in opposite corners and P in a third, and neighbouring rows and columns are mirrored to share bitline and vdd contacts. Each row carries its wordline and its two lines `vsb0` and `vsb1` in Metal3, the lines 0.45 um wide (25.7 ohm over a 16-cell row), and the backup sources of neighbouring rows sit on diffusions of their own, which took the cell 0.47 um taller than with column lines. In the tile's own configuration (`signoff/nwise_tile.toml`, same CI run) DRC finds no error, LVS matches for the tile and the 6T cell with the tile's eight lines as eight nets, and the critical-charge ratio of the extracted cell at row 3, column 3 against the drawn 6T cell is 6.04 to 7.97 at both temperature ends of every corner (6.21 to 7.97 at the corners' own temperatures). The extraction replaces the array corner in every macro bench above.

![Column slice](slice_layout.png)

`layout/column_slice.py` draws one bit's column periphery at the pitch of two cell columns (16.4 um by 44.2 um): precharge, mux, write driver, sense amplifier and output latch, each a leaf, stacked with the bitlines, `dl` and `dlb` running straight through and the control lines crossing on Metal3. All eight slices of every macro bench above are these leaves' extractions. The amplifier's input pair and latch NMOS are common-centroid, one finger of each device on each side of the slice centre with dummy fingers beside the tails, and its tracks lie in mirrored pairs between vss lines. Each leaf passes DRC and LVS in its own configuration with one row at ss at both temperature ends (CI run of a4b7325; the schematic column from scratch runs of the same benches with `--schematic`):

| Leaf | Row at ss, both ends | Limit | Extracted | Schematic |
|---|---|---|---|---|
| precharge | equalise a fully written pair | 5 ns | 0.348 ns | 0.330 ns |
| column mux | write enable to the far bitline at 10% of vdd | 0.5 ns | 0.345 ns | 0.331 ns |
| write driver | the same pull, driver extracted | 0.5 ns | 0.331 ns | 0.331 ns |
| sense amplifier | sense enable to so or sob, 120 mV of split | 0.3 ns | 0.273 ns | 0.193 ns |
| output latch | so or sob to data out | 0.2 ns | 0.153 ns | 0.114 ns |

The rest of the array, the row periphery and the input latches are schematics with estimated wire loads.

## Runs

- CI: `.ci/run` on a clean clone of commit 9345712, 8 cores, all eight configurations SIGNOFF PASS. Every row above without another run named comes from it. The schematic amplifier's figures quoted beside the drawn one's come from the CI run of b5fd56c.
- `make characterise` on the sources of commit a5e204b, whose circuits are those of the CI run: energy per access, read access at ff and ss at both ends and fs, 125 C, and the input window at every corner and both ends (`doc/characterisation.csv`, `doc/energy.md`). The window figures equal the CI run's.
- `make model-params` on the sources of commit af47203 (`model/params/`, committed in a5e204b), and `make campaigns` at commit 1e071eb on those parameters (`doc/campaigns.md`).
- `make constraints` from that characterisation (`flow/lazel_bist_macro.sdc`), used by the flow of the CI run.
- The plots are drawn by `doc/plot_datasheet.py` (`make plots RUN=...`), `model/campaigns.py` and `doc/plot_layout.py`.
