# Lazel

Lazel is a 32-word by 8-bit radiation-hardened SRAM macro for the register file of a space processor, on IHP SG13G2 with sg13_lv devices at 1.2 V. Its 256 cells are Nwise 10T cells adapted to bulk CMOS, in a 16 by 16 array with hand-written periphery. A plain 6T cell with the same main pair, loads and access devices stands beside it as the baseline for critical charge.

The cell's backup pair N5 and N6 takes its sources from one of two lines, `vsb0` and `vsb1`, that run along each row, one for each of the row's two words. A `backup_assist` block beside each wordline driver holds both lines at ground in hold and read, and pulls the written word's line up to vdd only while the row's wordline and that line's release (`rel0` or `rel1`) are high. That lets the cell be sized for the strike alone: P3 and P4 are weak against N5 and N6, so in hold a strike at a main node cannot lift a backup node, and the write flips the backup pair only while the released line holds N6 off. No cell outside the written word is ever on a released line. The lowest single-node critical charge, on the schematic, is 7.68 to 9.74 times the 6T cell's lowest in hold for a cell in hold, and 3.98 to 9.55 times for the two cells that a write leaves unwritten, struck 0.5 ns after the wordline rises: the half-selected cell of the written row (wordline high, bitlines floating, its own line grounded) and a cell of another row on the written column. The lowest of those, 3.98 at ss, 125 C, is the half-selected cell. These figures hold for that strike time only. A strike while the wordline rises upsets the half-selected cell's Q storing 1 at far lower charge and fails them. No bench strikes that instant, so the project has no figure for it. The cells of a row being read also have their wordline high and their bitlines floating, but no bench strikes them during a read. A 100 fC strike on any node of a line's far cell, or on the gate of the line's footer and pull-up, changes no cell of the line. The drawn tile's cell in hold is 6.04 to 7.97 times the drawn 6T cell. The cells being written are not struck by any bench, since a strike there belongs to the write. A cell of another row on a read column sees one bitline fall by up to 0.63 V with its own access devices off; no bench strikes that state on its own, and the nearest state struck is the written column's, with that bitline at ground. The strike campaigns of `doc/campaigns.md` give each struck cell the charges of what it is doing, drawn from the time that it spends in hold, half-selected and on a written column under a stated workload, so their half-selected upset counts are optimistic for strikes near the wordline's rise.

Every block is a SPICE subcircuit in `spice/`. The 4 by 4 corner tile that holds the slowest cell (rows 12 to 15, columns 12 to 15) is drawn by `layout/lazel_layout.py` with its dummy ring, and its extraction replaces the tile's schematic in every macro bench. The column periphery of one bit (precharge, mux, write driver, sense amplifier and output latch) is drawn by `layout/column_slice.py`, and its leaves' extractions stand in all eight bits of every macro bench. The rest of the array, the row periphery and the input latches are simulated as schematics with estimated wire loads. A real-number SystemVerilog model in `model/` takes its figures from block runs at each corner, a March C- self-test controller in `rtl/` goes through the kit's stock OpenROAD flow, and `doc/datasheet.md` gathers the figures. What is open stands in `signoff/pending`.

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

Bit b of word `addr` sits in row `addr[4:1]` and column 2b + `addr[0]`, so neighbouring cells on a row belong to different words. A row's line `vsb0` joins the backup sources of its even columns (the word with `addr[0]` = 0) and `vsb1` those of its odd columns. Word 31 holds the slowest cell (row 15, column 15), on line `vsb1` of row 15.

## Cell and write assist

| Device | Size (um) | Role |
|---|---|---|
| N1, N2 | 0.80 / 0.13 | main pull-downs, twice the access width for read stability |
| P1, P2 | 0.15 / 0.30 | main pull-ups gated by PB and P, weak so that the access device wins a write |
| N7, N8 | 0.40 / 0.13 | access devices |
| P4, P3 | 0.40 / 0.13 | pull P and PB up, gated by QB and Q; weak against N5 and N6 |
| N5, N6 | 1.00 / 0.13 | backup pull-downs to the word's line, wide for restoring current and low mismatch |
| footer, one a line | 9.0 / 0.13 | holds the line at ground except while it is released; 0.3 mA of strike current lifted a column line by 31 mV at ss, 125 C (one-off run) |
| pull-up, one a line | 6.0 / 0.13 | PMOS gated with the footer, pulls a released line to vdd so that the written cell's N6 is off |
| release gate, one a line | NAND2 1.0 n, 0.5 and 2.0 p | drives the footer and the pull-up; the line is released only while the row's wordline and its `rel` are both high |

`rel0` and `rel1` rise with the write select at the clock edge and fall on a chain of six long-channel stages from the wordline enable `wlen`. The row's assist releases the line once the row's wordline is up, and the footer's gate is back at half supply 0.908 ns after the far-end wordline at ss, -40 C and 1.170 ns after it at 125 C (`release_window`, CI run of 9345712). While the line is at vdd the written cell's N6 is off, so the weak P3 lifts PB towards vdd, while P4 holds P up. The backup pair flips when the line is grounded again: N5, whose gate PB now stands near vdd, pulls P down, and P2 then lifts QB. PB crosses half supply before the release ends, with or without 4-sigma threshold shifts against the write, at every corner and both temperature ends (`release_margin`), and the line is grounded early enough for P to reach ground while the wordline is still high. The row's other word keeps its line grounded and sees an ordinary read disturb, and every other row keeps both lines grounded.

The published cell (Seyedi, Aunet and Kjeldsberg, see Documents) pulls P and PB up with NMOS followers and keeps the backup sources at ground. In bulk SG13G2 its backup pair is not written at ss, 1.08 V, -40 C, and at tt the write takes 4.81 ns of a 5 ns pulse (`benches/published`). Lazel pulls P and PB up with PMOS devices. With the backup sources at ground that cost the critical charge (the first cut reached only 1.08 to 1.14 times the 6T cell), and the write assist restores it, as `doc/design_notes.md` records. The first assist released one line per column, down all 16 rows, for every write, and a cell on a released column line upset at 2.2 to 4.6 fC in the design review's one-cell runs, below the 6T cell. The two lines a row release only the written word.

## Results

The figures below are from `.ci/run` on a clean clone of commit 9345712 (signoff 1.6c), copied from its `build/signoff/lazel/spec/table.md` and the other configurations' tables, leaving out the mean and sigma rows behind the goals, whose results the Goal table gives. That run ended SIGNOFF PASS for all eight configurations. Nine of the ten checkerboard runs finished at their first run; fs, pattern 0 stopped with 'timestep too small' at 162.2 ns, and its figures come from its second run at reltol=5e-4, as `lazel.macro` does after such a stop. In the Netlist column, "schematic, extracted tile and slice" marks the macro benches, which hold the drawn tile's extraction in the array and the column slice's extraction in all eight bits, with schematics elsewhere; "extracted amplifier and latch" marks the sense bench, whose amplifier and output latch are both drawn. signoff's own table calls these rows schematic. Rows marked stretch gate nothing. The per-node critical charges and the model's terms are in `doc/datasheet.md`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| checkerboard and inverse written and read back, typical corner | at least 256 | 256 | bits | tt pattern=0 | 256 | 256 | met on the schematic | schematic, extracted tile and slice |
| checkerboard and inverse written and read back, every corner | at least 256 | 256 | bits | tt pattern=0 | 256 | 256 | met on the schematic | schematic, extracted tile and slice |
| read access, clock to data out, slow corner | at most 5 | 1.8395 | ns | ss temp=125 | 1.6569 | 1.8395 | met on the schematic | schematic, extracted tile and slice |
| write completion, clock to all four storage nodes past half supply, slow corner | at most 4 | 2.2028 | ns | ss temp=125 | 2.0731 | 2.2028 | met on the schematic | schematic, extracted tile and slice |
| lowest single-node critical charge, Nwise over the 6T baseline | at least 1.5 | 7.682 |  | ss temp=-40 | 7.682 | 9.737 | met on the schematic | schematic |
| double-node strikes on Q-P, QB-P and Q-QB at half the lowest single-node charge, upsets | at most 0 | 4 | upsets | tt | 3 | 4 | missed on the schematic (stretch) | schematic |
| power at 100 MHz, alternating read and write, typical | at most 0.4 | 0.27571 | mW | tt | 0.27571 | 0.27571 | met on the schematic | schematic, extracted tile and slice |
| both stored states retained at 0.7 V, typical, 27 C | at least 2 | 2 | states | tt | 2 | 2 | met on the schematic (stretch) | schematic |
| model read access against the transistors with the extracted tile | at most 10 | 0.6178 | % | fs | 0.158 | 0.6178 | met on the schematic | model against schematic, extracted tile and slice |
| self-checking bench of the controller around the model, failures | at most 0 | 0 | failures | tt | 0 | 0 | met | model and RTL |
| outputs unknown after reset in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met | RTL |
| routing violations after the stock OpenROAD flow | at most 0 | 0 | violations | tt | 0 | 0 | met | layout (flow) |
| worst setup or hold slack at the slow corner, 5% derate | at least 0 | 0.4198 | ns | tt | 0.4198 | 0.4198 | met | layout (flow) |
| worst setup or hold slack at the fast corner, 5% derate | at least 0 | 0.1778 | ns | tt | 0.1778 | 0.1778 | met | layout (flow) |
| macro supply current with the clock high and no access, after writes and reads | no limit | 1.6509 | uA | ss temp=125 | 1.6509 | 1.6509 | measured on the schematic (stretch) | schematic, extracted tile and slice |
| smallest bitline split at sense enable over the reads of word 31 | at least 120 | 263.61 | mV | sf pattern=0 | 263.61 | 539.43 | met on the schematic | schematic, extracted tile and slice |
| a different byte in each of the 32 words, no two bits alike, written and read back | at least 256 | 256 | bits | tt | 256 | 256 | met on the schematic | schematic, extracted tile and slice |
| lowest single-node critical charge of the Nwise cell | no limit | 99.17 | fC | tt temp=-40 | 55.42 | 100 | measured on the schematic (stretch) | schematic |
| lowest single-node critical charge of the 6T baseline | no limit | 10.4 | fC | tt temp=-40 | 6.59 | 12.94 | measured on the schematic (stretch) | schematic |
| lowest critical charge of an unwritten Nwise cell during a write (half-selected cell of the written row, cell of another row on the written column) over the 6T cell's lowest in hold | at least 1.5 | 3.978 |  | ss temp=125 | 3.978 | 9.545 | met on the schematic | schematic |
| lowest critical charge of the unwritten Nwise cells while the written word's line is released | no limit | 99.27 | fC | tt temp=-40 | 26.22 | 100 | measured on the schematic (stretch) | schematic |
| cells upset on a row line by 100 fC at each struck node of its far cell, both states, and at the gate of the line's footer and pull-up | at most 0 | 0 | cells | tt temp=-40 | 0 | 0 | met on the schematic | schematic |
| one cell holds 1 from its DC state, all four storage nodes within 10% of their rails | at least 1 | 1 |  | tt temp=-40 | 1 | 1 | met on the schematic | schematic |
| one cell written with 0 and then 1 from the DC hold state, all four storage nodes past half supply | at least 2 | 2 | values | tt temp=-40 | 2 | 2 | met on the schematic | schematic |
| one cell, wordline at 50% to the last of the four storage nodes past half supply | at most 1.4 | 1.2961 | ns | ss temp=125 | 0.5542 | 1.2961 | met on the schematic | schematic |
| level of the written word's row line at its far end just before the release ends, lower of the two writes | at least 450 | 1048.6 | mV | fs temp=125 | 1048.6 | 1320 | met on the schematic | schematic |
| release edge at 50% to vsb at 90% of that level, slower of the two writes | at most 0.2 | 0.266 | ns | ss temp=125 | 0.10966 | 0.266 | missed on the schematic (stretch) | schematic |
| far-end cell through the real periphery, clk at 50% to the last of the four storage nodes past half supply | at most 3 | 2.1199 | ns | ss temp=125 | 0.90301 | 2.1199 | met on the schematic (stretch) | schematic |
| one cell written with 0 and then 1, with N6 4 sigma lower and N5 and P3 4 sigma higher in threshold | at least 2 | 2 | values | tt shift=4 temp=-40 | 2 | 2 | met on the schematic | schematic |
| far-end cell's backup flip to the end of its line's release, tighter of the two writes | at least 0.2 | 0.36403 | ns | ff temp=-40 | 0.36403 | 0.84868 | met on the schematic | schematic |
| far-end wordline at 50% to the end of its line's release, shorter of the two writes, at least the release of the write margin deck | at least 0.89 | 0.90754 | ns | ss temp=-40 | 0.90754 | 1.1697 | met on the schematic | schematic |
| far-end cell's backup flip to the end of its line's release, with the 4-sigma shifts against the write | at least 0.2 | 0.36233 | ns | ff shift=4 temp=-40 | 0.36233 | 0.84292 | met on the schematic | schematic |
| cells of the written row's other word and of other rows on the written column that changed in two writes | at most 0 | 0 | cells | tt temp=-40 | 0 | 0 | met on the schematic | schematic |
| unwritten cells that changed in two writes, with the 4-sigma shifts against the write of the far-end cell | at most 0 | 0 | cells | tt shift=4 temp=-40 | 0 | 0 | met on the schematic | schematic |
| setup of the address pair and the data bit against clk, at the macro's pins, for a write that selects the right word and takes the right bit | at most 1 | 0.2711 | ns | ss temp=125 | 0.1172 | 0.2711 | met on the schematic | schematic |
| hold of the address pair and the data bit after clk, at the macro's pins, for a write that selects the right word and takes the right bit | at most 0.3 | 0.0593 | ns | sf temp=125 | 0.0265 | 0.0593 | met on the schematic | schematic |
| sense amplifier and output latch read 1 and 0 from 120 mV of split | at least 2 | 2 | reads | tt | 2 | 2 | met on the schematic | extracted amplifier and latch |
| sense enable to data out at 50%, 120 mV of split, slow corner | at most 0.5 | 0.44435 | ns | ss temp=125 | 0.43048 | 0.44435 | met on the schematic | extracted amplifier and latch |
| sense enable to so or sob at 50%, 120 mV of split, slow corner | at most 0.3 | 0.28268 | ns | ss temp=125 | 0.27855 | 0.28268 | met on the schematic | extracted amplifier and latch |
| so or sob to data out at 50%, slow corner | at most 0.2 | 0.16167 | ns | ss temp=125 | 0.15194 | 0.16167 | met on the schematic | extracted amplifier and latch |
| peak of the losing sense amplifier output while it resolves | at most 300 | 136.33 | mV | ff | 29.215 | 136.33 | met on the schematic | extracted amplifier and latch |
| extracted wiring capacitance of dl through the mux, driver and amplifier | no limit | 10.392 | fF | tt | 10.392 | 10.392 | measured (stretch) | extracted |
| extracted wiring capacitance of dlb through the mux, driver and amplifier | no limit | 8.802 | fF | tt | 8.802 | 8.802 | measured (stretch) | extracted |
| difference of dl's and dlb's wiring capacitance over their mean | no limit | 16.57 | % | tt | 16.57 | 16.57 | measured (stretch) | extracted |
| extracted wiring capacitance of the amplifier's latch node outa | no limit | 13.078 | fF | tt | 13.078 | 13.078 | measured (stretch) | extracted |
| extracted wiring capacitance of the amplifier's latch node outb | no limit | 12.206 | fF | tt | 12.206 | 12.206 | measured (stretch) | extracted |
| difference of outa's and outb's wiring capacitance over their mean | no limit | 6.9 | % | tt | 6.9 | 6.9 | measured (stretch) | extracted |
| difference of x's and xb's wiring capacitance over their mean | no limit | 6.91 | % | tt | 6.91 | 6.91 | measured (stretch) | extracted |
| read current with nominal devices, the condition of the checkerboard split | no limit | 109.31 | uA | tt | 109.31 | 109.31 | measured on the schematic (stretch) | schematic |
| read current with nominal devices, the condition of the checkerboard split | no limit | 58.508 | uA | ss temp=125 | 58.508 | 58.508 | measured on the schematic (stretch) | schematic |
| read current with nominal devices, the condition of the checkerboard split | no limit | 60.661 | uA | ss temp=-40 | 60.661 | 60.661 | measured on the schematic (stretch) | schematic |
| read current with nominal devices, the condition of the checkerboard split | no limit | 179.71 | uA | ff | 179.71 | 179.71 | measured on the schematic (stretch) | schematic |
| read current with nominal devices, the condition of the checkerboard split | no limit | 68.232 | uA | sf | 68.232 | 68.232 | measured on the schematic (stretch) | schematic |
| read current with nominal devices, the condition of the checkerboard split | no limit | 81.3 | uA | fs | 81.3 | 81.3 | measured on the schematic (stretch) | schematic |
| clk to sense enable where the far-end cell's read starts to fail, model against transistors, with the amplifier's offset of mean plus 4 sigma against the read | at most 10 | 5.969 | % | tt | 5.969 | 5.969 | met on the schematic | model against schematic, extracted slice |
| clk to sense enable where the far-end cell's read starts to fail, model against transistors, slow corner | at most 10 | 9.08 | % | ss temp=-40 | 6.81 | 9.08 | met on the schematic | model against schematic, extracted slice |
| Nwise critical charge of Q with the cell storing 1 | no limit | 100 | fC | tt temp=-40 | 100 | 100 | measured on the schematic (stretch) | schematic |
| Nwise critical charge of Q with the cell storing 0 | no limit | 99.17 | fC | tt temp=-40 | 55.42 | 100 | measured on the schematic (stretch) | schematic |
| Nwise critical charge of QB with the cell storing 1 | no limit | 99.17 | fC | tt temp=-40 | 55.42 | 100 | measured on the schematic (stretch) | schematic |
| Nwise critical charge of QB with the cell storing 0 | no limit | 100 | fC | tt temp=-40 | 100 | 100 | measured on the schematic (stretch) | schematic |
| Nwise critical charge of P with the cell storing 1 | no limit | 100 | fC | tt temp=-40 | 100 | 100 | measured on the schematic (stretch) | schematic |
| Nwise critical charge of P with the cell storing 0 | no limit | 100 | fC | tt temp=-40 | 61.38 | 100 | measured on the schematic (stretch) | schematic |
| 6T critical charge of Q with the cell storing 1 | no limit | 10.4 | fC | tt temp=-40 | 6.59 | 12.94 | measured on the schematic (stretch) | schematic |
| 6T critical charge of Q with the cell storing 0 | no limit | 100 | fC | tt temp=-40 | 61.28 | 100 | measured on the schematic (stretch) | schematic |
| 6T critical charge of QB with the cell storing 1 | no limit | 100 | fC | tt temp=-40 | 61.28 | 100 | measured on the schematic (stretch) | schematic |
| 6T critical charge of QB with the cell storing 0 | no limit | 10.4 | fC | tt temp=-40 | 6.59 | 12.94 | measured on the schematic (stretch) | schematic |
| critical charge of Q of the half-selected Nwise cell of the written row, storing 1, during a write | no limit | 100 | fC | tt temp=-40 | 26.22 | 100 | measured on the schematic (stretch) | schematic |
| critical charge of Q of the half-selected Nwise cell of the written row, storing 0, during a write | no limit | 100 | fC | tt temp=-40 | 53.47 | 100 | measured on the schematic (stretch) | schematic |
| critical charge of QB of the half-selected Nwise cell of the written row, storing 1, during a write | no limit | 100 | fC | tt temp=-40 | 53.47 | 100 | measured on the schematic (stretch) | schematic |
| critical charge of QB of the half-selected Nwise cell of the written row, storing 0, during a write | no limit | 100 | fC | tt temp=-40 | 26.22 | 100 | measured on the schematic (stretch) | schematic |
| critical charge of P of the half-selected Nwise cell of the written row, storing 1, during a write | no limit | 100 | fC | tt temp=-40 | 100 | 100 | measured on the schematic (stretch) | schematic |
| critical charge of P of the half-selected Nwise cell of the written row, storing 0, during a write | no limit | 100 | fC | tt temp=-40 | 61.57 | 100 | measured on the schematic (stretch) | schematic |
| critical charge of PB of the half-selected Nwise cell of the written row, storing 1, during a write | no limit | 100 | fC | tt temp=-40 | 61.57 | 100 | measured on the schematic (stretch) | schematic |
| critical charge of PB of the half-selected Nwise cell of the written row, storing 0, during a write | no limit | 100 | fC | tt temp=-40 | 100 | 100 | measured on the schematic (stretch) | schematic |
| critical charge of Q of the Nwise cell of another row on the written column, storing 1, during a write | no limit | 100 | fC | tt temp=-40 | 100 | 100 | measured on the schematic (stretch) | schematic |
| critical charge of Q of the Nwise cell of another row on the written column, storing 0, during a write | no limit | 99.27 | fC | tt temp=-40 | 55.42 | 100 | measured on the schematic (stretch) | schematic |
| critical charge of QB of the Nwise cell of another row on the written column, storing 1, during a write | no limit | 99.27 | fC | tt temp=-40 | 55.42 | 100 | measured on the schematic (stretch) | schematic |
| critical charge of QB of the Nwise cell of another row on the written column, storing 0, during a write | no limit | 100 | fC | tt temp=-40 | 100 | 100 | measured on the schematic (stretch) | schematic |
| critical charge of P of the Nwise cell of another row on the written column, storing 1, during a write | no limit | 100 | fC | tt temp=-40 | 100 | 100 | measured on the schematic (stretch) | schematic |
| critical charge of P of the Nwise cell of another row on the written column, storing 0, during a write | no limit | 100 | fC | tt temp=-40 | 61.38 | 100 | measured on the schematic (stretch) | schematic |
| critical charge of PB of the Nwise cell of another row on the written column, storing 1, during a write | no limit | 100 | fC | tt temp=-40 | 61.38 | 100 | measured on the schematic (stretch) | schematic |
| critical charge of PB of the Nwise cell of another row on the written column, storing 0, during a write | no limit | 100 | fC | tt temp=-40 | 100 | 100 | measured on the schematic (stretch) | schematic |
| clk to sense enable, read path run | no limit | 0.83458 | ns | tt | 0.56558 | 1.3238 | measured on the schematic (stretch) | model against schematic, extracted tile and slice |
| sense enable to sense amplifier output, read path run | no limit | 0.1911 | ns | tt | 0.11531 | 0.32556 | measured on the schematic (stretch) | model against schematic, extracted tile and slice |
| sense amplifier output to dout, read path run | no limit | 0.092476 | ns | tt | 0.058789 | 0.15291 | measured on the schematic (stretch) | model against schematic, extracted tile and slice |
| clk to far-end wordline, read path run | no limit | 0.51499 | ns | tt | 0.34539 | 0.81505 | measured on the schematic (stretch) | model against schematic, extracted tile and slice |
| bitline capacitance seen from the sense amplifier | no limit | 40.419 | fF | tt | 39.814 | 41.535 | measured on the schematic (stretch) | model against schematic, extracted tile and slice |
| cell read current, wordline high, bitlines at vdd | no limit | 109.31 | uA | tt | 58.508 | 179.71 | measured on the schematic (stretch) | model against schematic, extracted tile and slice |
| sense enable less the wordline delay and the time to 120 mV of split | no limit | 0.29687 | ns | tt | 0.20495 | 0.46712 | measured on the schematic (stretch) | model against schematic, extracted tile and slice |
| read access of the real-number model | no limit | 1.118 | ns | tt | 0.74 | 1.802 | measured on the schematic (stretch) | model against schematic, extracted tile and slice |
| read access of word 31 on transistors with the extracted tile, reltol 3e-4 | no limit | 1.1206 | ns | tt | 0.74365 | 1.8117 | measured on the schematic (stretch) | model against schematic, extracted tile and slice |
| write of word 31 on transistors with the extracted tile, reltol 3e-4 | no limit | 1.3687 | ns | tt | 0.92203 | 2.1568 | measured on the schematic (stretch) | model against schematic, extracted tile and slice |
| macro supply current with the clock high and no access, after writes and reads | no limit | 0.97879 | uA | tt | 0.76554 | 3.5457 | measured on the schematic (stretch) | model against schematic, extracted tile and slice |

| Checkerboard run (CI run of 9345712) | tt p0 | tt p1 | ss p0 | ss p1 | ff p0 | ff p1 | sf p0 | sf p1 | fs p0 | fs p1 |
|---|---|---|---|---|---|---|---|---|---|---|
| bits correct | 256 | 256 | 256 | 256 | 256 | 256 | 256 | 256 | 256 | 256 |
| smallest split at sense enable, mV | 451.1 | 460.3 | 382.8 | 389.8 | 525.0 | 539.4 | 263.6 | 266.7 | 441.3 | 446.5 |

| Goal (CI run of 9345712, 50 samples) | Figure | Limit |
|---|---|---|
| RSNM mean minus 4 sigma, ss, -40 C / 125 C | 262.5 / 202.4 mV | at least 60 mV |
| write margin mean minus 4 sigma, ss, -40 C / 125 C, schematic cell (`signoff/lazel.toml`) | 281.0 / 359.0 mV | at least 100 mV |
| write margin mean minus 4 sigma, ss, -40 C / 125 C, drawn cell extracted (`signoff/nwise_cell.toml`) | 167.1 / 240.9 mV | at least 100 mV |
| read margin, worst of six (tt, ss at both ends, ff, sf, fs), with the extracted amplifier's offset | 164.6 mV (fs); the others 168.4 to 173.5 mV | at least 0 mV |

Both write margin goals come from the same deck, `benches/wm.sp`, with the cell's row line lumped and the real assist. Its release ends 0.88 ns after the wordline at 50% (the footer's gate back at half supply) at both temperature ends, the shortest that the macro gives at ss, whose release ends 0.908 ns after the far-end wordline at -40 C and 1.170 ns after it at 125 C (`release_window`, at least 0.89 ns). The line's other seven cells are taken as holding the written data, which lifts the line least.

The read margin takes the offset of the drawn amplifier, extracted with its output latch. Beside it, the schematic's offset from the CI run of b5fd56c, over the same 50 seeds:

| Amplifier offset, mean / sigma (mV) | tt | ss, 125 C | ss, -40 C | ff | sf | fs |
|---|---|---|---|---|---|---|
| extracted (CI run of 9345712) | 4.31 / 14.28 | 3.43 / 13.79 | 1.24 / 11.22 | 5.83 / 15.74 | 1.40 / 12.07 | 5.39 / 15.39 |
| schematic (CI run of b5fd56c) | 0.34 / 13.36 | 0.27 / 12.43 | 0.82 / 11.31 | 0.36 / 15.00 | 0.61 / 11.58 | 0.22 / 14.27 |
| read margin, extracted / schematic | 171.0 / 189.8 | 168.7 / 188.2 | 173.5 / 184.1 | 168.4 / 188.2 | 171.8 / 185.2 | 164.6 / 185.3 |

The drawn tile's own configuration ran in the same CI run and ended SIGNOFF PASS:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| lowest single-node critical charge of the drawn Nwise cell over the 6T baseline's, extracted | at least 1.5 | 6.213 |  | sf | 6.213 | 7.968 | met | extracted |
| lowest single-node critical charge of the drawn Nwise cell over the 6T baseline's at -40 C, extracted | at least 1.5 | 6.039 |  | ss temp=-40 | 6.039 | 7.824 | met | extracted |
| lowest single-node critical charge of the drawn Nwise cell over the 6T baseline's at 125 C, extracted | at least 1.5 | 6.319 |  | sf temp=125 | 6.319 | 7.392 | met | extracted |
| spacing of Q's diffusion from P's in the drawn Nwise cell | no limit | 3.255 | um | tt | 3.255 | 3.255 | measured (stretch) | layout |
| spacing of Q's diffusion from PB's in the drawn Nwise cell | no limit | 2.73 | um | tt | 2.73 | 2.73 | measured (stretch) | layout |
| spacing of QB's diffusion from P's in the drawn Nwise cell | no limit | 2.73 | um | tt | 2.73 | 2.73 | measured (stretch) | layout |
| spacing of Q's diffusion from QB's in the drawn Nwise cell | no limit | 4.542 | um | tt | 4.542 | 4.542 | measured (stretch) | layout |
| spacing of P's diffusion from PB's in the drawn Nwise cell | no limit | 3.955 | um | tt | 3.955 | 3.955 | measured (stretch) | layout |

The tile's ratio is 6.21 to 7.97 at the five corners' own temperatures (worst at sf, -40 C) and 6.04 to 7.82 at the other ends (worst at ss, -40 C). DRC has no error and LVS matches for `nwise_tile` and `cell_6t`, with the tile's eight row lines as eight nets, and the planted layout fault (`tests/faults/p4_drain_contact.patch`, a dropped contact on P4's drain) fails LVS.

The drawn cell's own configuration, `signoff/nwise_cell.toml`, ran in the same CI run and ended SIGNOFF PASS. It runs `benches/wm.sp` on the extraction of the drawn `nwise_cell` (DRC clean, LVS matching its schematic) over the same 50 samples as the schematic's rows, and judges the two write margin goals on it:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| write margin of the drawn cell with nominal devices, ss, 1.08 V | at least 100 | 234.14 | mV | ss temp=-40 | 234.14 | 309.02 | met | extracted |
| wm_drawn_cold_mean | no limit | 228.23 | mV | ss temp=-40, mean of 50 samples | 228.23 | 228.23 | measured (stretch) | extracted |
| wm_drawn_cold_sigma | no limit | 15.287 | mV | ss temp=-40, sigma of 50 samples | 15.287 | 15.287 | measured (stretch) | extracted |
| wm_drawn_hot_mean | no limit | 304.53 | mV | ss temp=125, mean of 50 samples | 304.53 | 304.53 | measured (stretch) | extracted |
| wm_drawn_hot_sigma | no limit | 15.918 | mV | ss temp=125, sigma of 50 samples | 15.918 | 15.918 | measured (stretch) | extracted |

signoff's figures give the two goals, mean minus 4 sigma, as 167.09 mV at -40 C and 240.86 mV at 125 C, both met. The schematic cell in the same deck gives 281.0 and 359.0 mV (the Goal table above).

The critical-charge ratio in hold is 7.68 to 9.74 over both temperature ends of every corner, against the limit of 1.5. The Nwise cell's Q node storing 1 survives the full 100 fC in hold everywhere, and its lowest node is a main node storing 0 struck up, at 55 to 100 fC. Struck 0.5 ns after the wordline rises, the unwritten cells keep 53 to 100 fC everywhere but at ss, 125 C, where the half-selected cell's Q storing 1 upsets at 26.2 fC: the ratio to the 6T cell's hold charge is 3.98 there and 7.53 to 9.55 elsewhere, so the row (at least 1.5) is met and the design target of 5 is missed at that one point (`doc/design_notes.md`). The double-node stretch row counts 3 or 4 upsets at every corner, because half of the lowest charge on Q and QB writes the main pair outright. Power at tt is 0.276 mW (0.240 mW with the schematic periphery and the follower assist, CI run of b5fd56c), with the drawn slice's wiring and the amplifier's larger tail and output inverters. Read access at ss is 1.84 ns (1.62 ns with the schematic periphery): the amplifier's tail loads sense enable with 40 um of gate in place of 16, and the drawn amplifier takes 0.07 ns more to resolve. Write at ss is 2.20 ns, 0.06 ns longer than with the follower assist (CI run of a4b7325), because the released line now falls from vdd when the release ends. The split at sense enable is 264 to 539 mV over the corners, lowest at sf, because the extracted wordline (3.05 fF a cell against the estimate of 1.9) delays the far-end wordline while sense enable keeps its delay from the clock. The input window is 0.117 to 0.271 ns of setup and 0.027 to 0.059 ns of hold over both ends of every corner, against 1.0 and 0.3 ns, and the model's read-failing point lies within 6.0 to 9.1% of the transistors' (at most 10%, worst at ss, -40 C; 3.7 to 4.5% with the schematic amplifier), on the safe side. The controller's flow meets timing with the measured window and reads as its constraints.

![Lowest single-node critical charge at each corner](doc/qcrit.png)

The plot is drawn by `doc/plot_results.py` from the same run's `spec/values.csv`.

## Layout

![Corner tile, 6 by 6 cells with the dummy ring](doc/tile_layout.png)

`layout/lazel_layout.py` draws the Nwise cell, the 6T cell and the corner tile with klayout.db, under the kit's ordinary DRC rules, and writes their GDS to `build/layout/` (`make layout`). The Nwise cell is 8.2 um by 4.87 um. Half-cell B is half-cell A turned through 180 degrees, so Q and QB sit in opposite corners and P in a third, and rows and columns are mirrored so that bitline and vdd contacts are shared. Each row carries its wordline and its two lines `vsb0` and `vsb1` horizontally in Metal3, the lines 0.45 um wide (0.196 ohm/um, 25.7 ohm over a 16-cell row). The backup sources of neighbouring rows sit on diffusions of their own, 0.21 um apart, so that the rows' lines stay separate nets, and that cost 0.47 um of cell height against the column design. Every cell has its own well and substrate taps. The dummy ring holds each dummy in state 0 with its wordline at ground, Q at ground and P and its backup sources on vss; the tile rows' lines pass the dummy columns to the tile's ports, and LVS shows the tile's eight lines as eight nets. Every storage net of the 16 cells is labelled in the tile's top cell as `xr{row}c{column}_{node}`, the name that the tile's schematic gives it, so benches probe the same net in the schematic and the extraction. The plot is drawn by `doc/plot_layout.py`.

The extraction gives 3.05 fF of wordline, 1.0 fF of bitline and 3.84 fF of each row line a cell, with about 4 fF more a cell on a line from its transistors in hold, so a row line carries about 93 fF. The quads' wire estimates and the benches' loads take these figures.

| Storage diffusions | Spacing (um) |
|---|---|
| Q-P | 3.255 |
| Q-PB | 2.73 |
| QB-P | 2.73 |
| Q-QB | 4.542 |
| P-PB | 3.955 |

Q-PB and QB-P cannot move further apart in this cell. P's drain on N5 and QB's drain on N2 and N8 lie side by side in the band along the cell's bottom edge, as Q's and PB's do along the top, one on each side of the cell's centre line. Their distance is twice the distance from N5's diffusion edge to the centre line plus the difference of the N5 and N1 widths (2 x 1.265 + 1.0 - 0.8 um). That 1.265 um holds N5's gate riser, the line's riser and half the wordline pad, each at the least Metal2 spacing, so only a wider cell moves the pair apart. The gap is horizontal, so raising N5 out of the band buys little (a full micrometre of vertical offset adds 0.18 um), and folding N5 into two fingers would add about 0.5 um of spacing for about 0.5 um of cell height.

`signoff/nwise_tile.toml` judges the drawn tile and 6T cell on their own: DRC, LVS, the critical charge of the tile's cell at row 3, column 3 against the drawn 6T cell at every corner and at both temperature ends, and the five spacings. Only the lowest node sets the ratio, so the tile's search bisects the node that has been lowest at every corner and its mirror, and tries each other node once at the lowest charge found so far; a node that holds there is printed as holding at that bound.

### Column slice

![Column slice, from the output latch at the bottom to the precharge at the top](doc/slice_layout.png)

`layout/column_slice.py` draws the periphery of one bit at the pitch of its two cell columns (16.4 um), in the same style and from the same cell frame as the tile: `precharge`, `column_mux`, `write_driver`, `sense_amp` and `output_latch`, each a leaf cell with its own GDS, stacked into `column_slice` (44.2 um tall). The bitlines come down on Metal2 where the cells put them, `dl` and `dlb` run straight from the mux through the write driver to the amplifier, and `so` and `sob` from the amplifier down to the latch. The control lines (`pc_n`, `rs0_n`, `rs1_n`, `ws0`, `ws1`, `wen`, `sae`) cross every leaf on Metal3, so eight slices side by side form the macro's lines, and the macro dropped its wire estimates for them. vdd comes down Metal2 at the slice's edges and vss down Metal4 under the array's vss lines, with every leaf's rails tied to them, so the stacked slice also passes LVS as one block in a scratch check.

The amplifier's input pair and latch NMOS share one core row: tail, input, x, latch, outa in each outer diffusion, and outb, latch, xb, input, tail mirrored in the inner one, with a dummy finger beside every tail piece. Every device has one finger on each side of the centre at mirrored places, so both devices of each pair have their centroid at the slice centre. The tracks under and over the row lie in pairs, outa beside outb and x beside xb, with vss lines on the outer flanks, and each track of a pair is drawn as the mirror image of its partner's, because what offset the drawn amplifier most was sae, tail and the latch nodes' common fall coupling into one side more than the other (`doc/design_notes.md`). The schematic carries the four dummy fingers, gates at vss, so that LVS matches them. With the drawn wiring the amplifier's tail is 5.0 um (2.0 um before) and its output inverters' PMOS 2.0 um (1.2 um), so that it still resolves within 0.3 ns at ss.

`klayout -zz -r layout/column_slice.py -rd netlist=...` prints the extracted wiring of the slice's sensitive nets, and the `slicecap` bench of `signoff/lazel.toml` runs it on signoff's extraction of the mux, driver and amplifier:

| Nets (CI run of a4b7325) | Extracted wiring (fF) | Difference over their mean |
|---|---|---|
| `dl`, `dlb`, through mux, driver and amplifier | 10.39, 8.80 | 16.6% |
| `outa`, `outb`, the amplifier's latch nodes | 13.08, 12.21 | 6.9% |
| `x`, `xb`, the input pair's drains | 6.82, 6.36 | 6.9% |

`dl` is longer than `dlb` in the mux, where the read devices' outer pieces sit on it; against about 40 fF of bitline that 1.6 fF was left as drawn. The amplifier's offset over the 50 seeds of the `saoffset` rows at tt is 5.7 mV of mean and 14.6 mV of sigma with the amplifier extracted and the output latch schematic, against -0.3 and 14.8 mV on the schematic (scratch runs of the `saoffset` deck at commit cd08e79).

Each leaf has its own configuration of kind analog (`signoff/precharge.toml`, `column_mux.toml`, `write_driver.toml`, `sense_amp.toml`, `output_latch.toml`, with the macro's corners from `signoff/slice/corners.toml`): DRC under the kit's rules, LVS against `spice/`, and one row on that leaf alone, judged at ss at both temperature ends. In each configuration only its own leaf is extracted; the deck's other blocks stay schematic. The extracted figures and the areas and wiring below are from the CI run of a4b7325, where all five configurations ended SIGNOFF PASS; the schematic column is from `signoff sim CONFIG BENCH --corner ss --at temp=-40,125 --schematic` at cd08e79, the same circuits.

| Leaf | Area (um2) | Wiring (fF) | Row, at ss at both ends | Limit | Extracted | Schematic |
|---|---|---|---|---|---|---|
| `precharge` | 75.6 | 9.39 | pc_n at 50% to a fully written pair equalised (within 1% of vdd, both above 90%) | at most 5 ns, the precharge phase | 0.348 ns | 0.330 ns |
| `column_mux` | 125.2 | 22.80 | write enable to the far end of a loaded bitline at 10% of vdd | at most 0.5 ns, the write budget's bitline share | 0.345 ns | 0.331 ns |
| `write_driver` | 81.8 | 6.72 | the same pull, with this leaf extracted | at most 0.5 ns | 0.331 ns | 0.331 ns |
| `sense_amp` | 311.6 | 55.32 | sense enable to so or sob at 50%, 120 mV of split | at most 0.3 ns, the amplifier's share of the read budget | 0.273 ns | 0.193 ns |
| `output_latch` | 147.8 | 12.53 | so or sob to data out at 50% | at most 0.2 ns, the rest of the 0.5 ns | 0.153 ns | 0.114 ns |

The amplifier's resolve and the latch's delay come from `benches/sense.sp`; the pull from `benches/bitline_pull.sp`, a driver and mux writing the mux's odd column through a 16-cell bitline (a ladder of four quads) with the far cell storing the opposite data; the equalisation from `benches/precharge_eq.sp`, both pairs' loads with one pair at a full swing. The planted layout fault `tests/faults/sense_input_finger.patch` leaves one input finger out of the amplifier and fails LVS of `sense_amp`.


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

Inputs pass the input latches while `holdb` is high, from the start of precharge after the falling clock edge until the rising edge. `holdb` is a NOR of the clock pin and `pc_n`, so the latches close one gate after the rising edge. They must be stable from 1.0 ns before the rising edge to 0.3 ns after it. The input-window bench (`python3 -m lazel.window`) measures the window on the input latches, `timing_control`, the row decoder and kit buffers at every corner and both temperature ends: an address pair (`addr0` and `addr1`, which pick the column and the row) and `din7` are moved towards the edge from before it and from after it, and a bisection to 20 ps finds the latest move at which a write of word 31 still takes the right word and the right bit. The right word means that `wl15` rises no more than 10% later than with settled inputs, `wl14` stays below 10% of vdd, and only `ws1` of the two write selects is on while `wen` is. The right bit means that the latched bit stays within 10% of its rail while `wen` is on. The figures are taken between the buffered pins at half supply, on the side of the last passing trial. Over the ten points the setup is 0.117 to 0.271 ns and the hold 0.027 to 0.059 ns (`make characterise` at commit 047c966, schematic), against the datasheet's 1.0 and 0.3 ns. The macro benches launch the inputs with the falling clock edge. Sense enable is the AND of `clk` and its delayed copy, so it falls with `clk`.

## Sign-off and tests

`signoff` is the project's sign-off tool and is needed to build and check the macro. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | regenerates the macro decks and draws the tile, then runs the checkerboard bench and the critical-charge search at tt |
| `make layout` | draws the tile, the cells and the column slice into `build/layout/` |
| `make check` | the project's own tests (`python3 -m pytest -q tests`), then `make layout` and `signoff run` on every configuration in `signoff/` (side by side under `make -j`) |
| `make test` | the project's own tests alone |
| `make crossings` | each block's shortest bench at the crossings of the supply and temperature ranges, written to `doc/crossings.md` (about 30 minutes of one core) |
| `make campaigns` | the strike campaigns on the model, written to `doc/campaigns.md` and `doc/campaigns.png` (needs matplotlib, for example `PYTHON=build/venv/bin/python`) |
| `make model-params` | the model bench at every corner, copied into `model/params/` |
| `make bist` | the controller's testbench and reset test in Icarus around the model |
| `make flow` | the controller through the stock OpenROAD flow at 100 MHz, slow and fast corners |
| `make characterise` | energy per read and per write at tt, read access and standby current at ff and ss at both ends and fs at 125 C, and the input window at every corner and both ends, into `doc/characterisation.csv` |
| `make constraints` | the flow's macro-port delays, `flow/lazel_bist_macro.sdc`, from the input window and the reads in `doc/characterisation.csv` |
| `make plots RUN=...` | the datasheet's plots from `build/signoff/lazel/spec/values.csv` |
| `make published` | the published cell's write, which fails (kept as a design note) |
| `.ci/run` | installs the Python packages into `build/venv`, runs `make test`, then `make -j --output-sync=target signoff` |

The macro decks (`checkerboard`, `distinct`, `access`, `power`) are written by `benches/stimulus.py`; edit the generator and run `make decks`, never the decks. The checkerboard and distinct decks run through `python3 -m lazel.macro NAME`, which joins the deck to signoff's header and netlist (the drawn tile's and slice's extractions and the listed blocks) and the rest of the macro from `spice/`, runs it, and runs it once more at reltol=5e-4 after a 'timestep too small' stop, printing a note with the first run's stop time. Such a stop is a runaway Newton iterate of the PSP 103 devices, which have no voltage limiting (`doc/design_notes.md`). The critical-charge search is the Python package `lazel/` (`python3 -m lazel.qcrit`, and `--tile` for the drawn tile), run by signoff once for each corner and temperature. Its bisections to 0.1 fC share their runs, because the cells of the hold deck are independent: every run strikes each cell that still has a search. The same bench strikes the cells that a write leaves unwritten while the written word's line is released: the half-selected cell of the written row (wordline high for the whole high phase, bitlines precharged and then floating, its own line grounded, the row's other line released for 2 ns) and a cell of another row on the written column (its bitline driven low through the mux's write device), at every storage node in both states, 0.5 ns into the release. The half-selected cell is symmetric, so its state 0 takes state 1's charges mirrored. The bench then strikes the far cell of a row line with 100 fC at each node, and the line's footer and follower gates, beside the line's other seven cells on a distributed line, and counts every cell that changed.

The failing-point bench (`python3 -m lazel.failpoint`, at tt and at ss at both ends) checks the model's read-failure rule on transistors. It first finds the sense amplifier's offset over the 50 seeds of the `saoffset` rows, from signoff's header with the kit's mismatch sections, and takes ΔV_s as the mean plus 4 sigma. The far-end column's read path (`benches/failpoint.sp`) then reads a 1 from the far-end cell with sense enable driven through an `sg13g2_buf_4` from an edge that a bisection to 2 ps moves earlier until `dout` is wrong. A source in series with the amplifier's `dl` input lowers it by ΔV_s less the nominal amplifier's own offset, so the amplifier needs exactly ΔV_s of split. The model in Icarus, with its terms from the same runs, is moved the same way by bisecting T_CLK_SE_NS, and the bench prints `fail_point_error_pct`.

## Real-number model

`model/lazel_sram_model.sv` models the macro behind the same ports. A read gives the stored word t_se + t_sa + t_out after the rising clk edge (clk to sense enable, sense amplifier, output latch), and all eight bits unknown when t_wl + C_bl ΔV_s / I_read exceeds t_se, because sense enable would then find less split than ΔV_s, the amplifier's mean offset plus 4 sigma. A write stores `din` at the edge. Storage powers up unknown and has no reset. An input that moves inside the setup or hold window of a selected edge (T_SETUP_NS and T_HOLD_NS, the input-window bench's figures at the params file's corner) makes that access's word unknown (both words when the address moved), and is printed and counted in `timing_violations`.

The figures come from a params file that is compiled ahead of the model and defines `LAZEL_MODEL_PARAMS`, for example `iverilog -g2012 model/params/tt.svh model/lazel_sram_model.sv TOP.sv` with `lazel_sram_model #(`LAZEL_MODEL_PARAMS) dut (...)`. The committed files `model/params/{tt,ss,ff,sf,fs}.svh` are written by the model bench (`make model-params`).

The model bench (`python3 -m lazel.model`, bench `model`) runs at every corner. It simulates the far-end column's read path (`benches/model_readpath.sp`: input latches, `timing_control`, `row_decoder`, the column periphery, eight sense amplifiers and the output latch, with the far-end cell) for t_se, t_wl, t_sa and t_out, the bitline capacitance seen from the sense amplifier (`benches/model_bitline.sp`, a 20 uA sink), the cell's read current (`benches/iread.sp`), ΔV_s from the sense amplifier's offset over the 50 seeds of the `saoffset` rows (`python3 -m lazel.failpoint --offset`), the setup and hold from the input-window bench, and the critical charges with the searches of `lazel.qcrit`: every node and node pair of both cells in hold, and of the Nwise cell half-selected in a written row and on a written column in another row. The two side benches run in processes of their own, because libngspice holds one circuit set a process. It writes the params file, runs the model's read harness in Icarus, and runs the macro's access deck with the extracted tile at reltol=3e-4, then prints `read_error_pct` against the transistors' read access of word 31. The function decks' reltol=1e-3 would make the transistors' read 1.2% slower at tt (0.986 against 0.974 ns, scratch run of the bench's access deck).

| Task | Action |
|---|---|
| `strike_during(address, bit_index, activity, node, charge_fc, upset)` | flips the bit when the charge reaches the node's critical charge in the stored state and the cell's activity (`hold`, `half` for half-selected, `column` for a written column; node `q`, `qb`, `p` or `pb`) |
| `strike_pair_during(address, bit_index, activity, pair, charge_fc, upset)` | the same for the charge on each node of `q-p`, `qb-p`, `q-qb`, `qb-pb` or `q-pb` |
| `strike(...)`, `strike_pair(...)` | the same in hold |
| `stick(address, bit_index, value)` | the bit holds `value` whatever is written |
| `couple(aggressor, victim)` | every write to the aggressor also writes the victim |
| `couple_bit(aggressor, aggressor_bit, victim, victim_bit)` | a write that changes the aggressor's bit inverts the victim's bit |
| `clear_faults()` | removes stuck bits and couplings |

PB and the pairs `qb-pb` and `q-pb` have their own searches. On the schematic they equal the mirror of P, `qb-p` and `q-p` within 0.2 fC, and so did a hold search with the tile's extracted 3.50 fF on P and 3.79 fF on PB added (66.06 against 66.26 fC at ss, 125 C). The 6T model has only its hold charges, which it uses in every activity; no bench searches the 6T cell during a write (`doc/campaigns.md`). A node whose critical charge equals QCRIT_RANGE_FC survived the whole search, so it holds up to that charge, and a larger charge on it stops the run with an error. A strike at `p` or `pb` of the 6T model (HARDENED 0), at the uncharacterised pair `p-pb`, or with a negative charge is an error too. An unknown bit stays unknown and reports no upset.

`model/lazel_model_read_tb.sv` writes word 31 with 0xFF and with 0x00, reads it back each time, and prints `model_read_ns` (the slower read, clk edge to `dout`), `model_read_fail` and `model_timing_violations`. `make campaigns` runs `model/lazel_campaign_tb.sv` on the Nwise and 6T models with every params file in `model/params/`, and is not part of `make check`. The model's own tests (`tests/test_model.py`, `tests/test_campaigns.py`) need Icarus Verilog, which `.ci/run` checks for.

## Self-test controller

`rtl/lazel_bist.sv` runs March C- with a solid and a checkerboard background and reports `done`, `fail`, the first failing address, background, element and bits. Its macro-facing outputs come from falling-edge registers, half a cycle from either rising edge of the macro's clock. `rtl/tb/lazel_bist_tb.sv` checks it around the model (`model/params/tt.svh`): a fault-free memory, stuck bits, coupled words and single-bit coupling faults (a write that changes one bit of word A inverts one bit of word B) at addresses that the bench works out from a reference memory, and outputs moved inside the model's setup and hold window (half its setup before the edge and half its hold after it), which the model turns into unknown words, and 1.5 ns before the edge, which it takes. It prints `failures`. `rtl/tb/lazel_bist_reset_tb.sv` prints `unknown_outputs` after reset. `python3 -m lazel.flow` runs the controller through OpenROAD-flow-scripts on ihp-sg13g2 at 100 MHz with `flow/config.mk` and `flow/lazel_bist.sdc` (a 5% derate), which sources `flow/lazel_bist_macro.sdc`. That file is generated by `make constraints` from `doc/characterisation.csv`: output delays on the macro-facing outputs of the largest setup (0.272 ns, ss, 125 C) and minus the largest hold (-0.060 ns, sf, 125 C) over every corner and both ends, and an input delay on `mem_dout` from the fastest read (0.749 ns, ff, -40 C) to the slowest (1.840 ns, ss, 125 C). The flow times `6_final.odb` with the slow and the fast Liberty one at a time, and prints `route_violations`, `slack_slow_ns` and `slack_fast_ns`, and which parasitics timed each corner. The platform gives one set (one `setRC.tcl` and an RCX rules file with one extraction corner), so both corners are timed with the one extracted `6_final.spef`, as the flow prints.

## Run times

- The whole of `.ci/run` on the clean clone of 8ebf799, the last commit run (one datasheet sentence after fc80eb8), took 60.3 minutes of wall time and 365.4 core-minutes (363.2 user, 2.2 system, measured with `time`) on 8 cores with an empty HOME, exit status 0, 540 tests passed in 6.0 minutes and SIGNOFF PASS for all eight configurations, with the macro's `values.csv` the same as in the run of 9345712 byte for byte. The checkerboard's first eight runs took 19.7 to 21.5 minutes each, fs, pattern 1 took 17.6, and fs, pattern 0 stopped with 'timestep too small' at 162.2 ns after 5.4 minutes and ran a second time (29.4 minutes in all), so the checkerboard held the macro's configuration for 49.1 minutes. Wall time is 0.3 minutes over the 60 kept so far, and under the bound of 120 (`signoff/pending`).
- The whole of `.ci/run` on the clean clone of fc80eb8 (documents and the campaigns note after 567fb41, no circuit or bench changed) took 63.0 minutes of wall time and 393.4 core-minutes (391.3 user, 2.1 system, measured with `time`) on 8 cores with an empty HOME, exit status 0, 540 tests passed in 5.7 minutes and SIGNOFF PASS for all eight configurations, with the macro's `values.csv` the same as in the run of 9345712 byte for byte. The checkerboard's first eight runs took 23.6 to 25.6 minutes each. fs, pattern 0 and 1 started when the first two of them ended, fs, pattern 1 took 18.0 minutes, and fs, pattern 0 again stopped with 'timestep too small' at 162.2 ns after 6.2 minutes and ran a second time (29.0 minutes in all), so the checkerboard held the macro's configuration for 52.6 minutes. Wall time is over the 60 minutes kept so far, and under the bound of 120 (`signoff/pending`).
- The whole of `.ci/run` on the clean clone of 567fb41 (documents after 9345712) took 81.3 minutes of wall time and 496.2 core-minutes (493.4 user, 2.9 system, measured with `time`) on 8 cores with an empty HOME, exit status 0, 540 tests passed in 8.4 minutes and SIGNOFF PASS for all eight configurations, with the macro's table and values the same as in the run of 9345712 to the last digit. The checkerboard's first eight runs took 27.8 to 30.1 minutes each; fs, pattern 0 and 1 started when they ended, and fs, pattern 0 stopped with 'timestep too small' after 7 minutes and ran again (37.5 minutes in all), so the checkerboard alone held the macro's configuration for 66 minutes. The same decks took about 20 minutes a run in the run of 9388c51; why they ran about 45% longer in the two later runs was not found (only the write margin deck changed between them). Wall time is over the 60 minutes kept so far, and under the bound of 120 (`signoff/pending`).
- The whole of `.ci/run` on the clean clone of 9345712 (the write margin deck on one ngspice thread; the pull-up assist and the drawn cell's configuration before it) took 81.4 minutes of wall time and 497.6 core-minutes (494.6 user, 3.0 system, measured with `time`) on 8 cores with an empty HOME, exit status 0, 540 tests passed and SIGNOFF PASS for all eight configurations. The tables above quote it. The tests took 9.7 minutes against 6.9 in the run of 9388c51 started 75 minutes before, with the same tests, so the host ran slower, and the benches took 17 to 107% longer by their run folders' file times: the checkerboard 291.4 core-minutes (27.6 to 30.2 minutes a first run; fs, pattern 0 37.9 with its second run), the model bench 58.0, the distinct deck 25.0, the cells' critical-charge search 16.5, the offset search 16.4, the cell write bench 15.7, the input window 13.0, the failing-point bench 12.9 and the write margin 10.1; the drawn cell's write margin 48.0 and the tile's search 62.4, which run while all eight configurations share the cores. Wall time is over the 60 minutes kept so far and under the bound of 120.
- The whole of `.ci/run` on the clean clone of 9388c51 (the pull-up assist and the drawn cell's configuration, with the write margin deck on ngspice's default of two threads) took 59.0 minutes of wall time and 350.9 core-minutes (348.7 user, 2.1 system, measured with `time`) on 8 cores with an empty HOME, exit status 0, 540 tests passed and SIGNOFF PASS for all eight configurations, and its log's notes and figures, the stretch rows' values, the goals and the read margins among them, were the same line for line as in the run of 9345712; its tables were not kept. By the run folders' file times the checkerboard took 204.4 core-minutes, the model bench 37.5, the distinct deck 17.8, the offset search 14.0, the cells' critical-charge search 12.1, the failing-point bench 10.1, the write margin 8.6 (13.2 on the circuit before), the cell write bench 7.6 and the input window 7.2; the drawn cell's write margin 32.2 and the tile's search 42.5. The drawn cell's configuration alone, on one thread and with nothing else on the host, took 13.2 minutes of user time, DRC and extraction included, over the 10 core-minutes allowed a new bench (`signoff/pending`).
- The whole of `.ci/run` on the clean clone of 4e523ec (the slice script's leaves sharing their rail labels and column loop, with the drawn GDS unchanged), took 58.1 minutes of wall time and 346.5 core-minutes (344.6 user, 1.9 system, measured with `time`) on 8 cores with an empty HOME, exit status 0, 533 tests passed and SIGNOFF PASS for all seven configurations, with every row's figure the same as in the run of a4b7325. The macro's rows took 50.0 minutes and its faults 2.2; by the run folders' file times the checkerboard took 187.1 core-minutes (18.7 minutes a run), the model bench 46.4, the failing-point bench 7.6 and the input window 7.4, the same decks 4 to 19% slower than in the run of a4b7325 on the same host, so the host ran slower. Wall time is 1.9 minutes under the bound of 60, so the next bench must come with a saving.
- The whole of `.ci/run` on the clean clone of a4b7325 (the drawn column slice) took 54.2 minutes of wall time and 322.4 core-minutes (320.6 user, 1.8 system, measured with `time`) on 8 cores with an empty HOME and nothing else on the host, exit status 0, 533 tests passed and SIGNOFF PASS for all seven configurations. The tests took 5.3 minutes, and the five leaf configurations and the tile's ran beside the macro's configuration, which took 46.2 minutes for its rows and 2.4 for its faults. By the run folders' file times the checkerboard took 179.8 core-minutes (18.0 minutes a run, against 16.1 with the schematic periphery in the run of b5fd56c: each drawn amplifier has 24 devices against the schematic's 15 before, and the leaves' wiring), the model bench 39.0, the distinct deck 16.1, the cells' critical-charge search 12.9, the offset search 12.8, the write margin 12.0, the cell write bench 8.5, the failing-point bench 6.9 and the input window 6.5. Each leaf configuration took under a minute, its two rows 21 to 39 s, and the `slicecap` bench a few seconds. The run of 62bb05d before it, with the same circuits, took 53.3 minutes and 315.6 core-minutes and failed two items of the macro's configuration, the flow and the tail-length fault (`doc/design_notes.md`); every row that both runs measured gave the same figure.
- The whole of `.ci/run` on the clean clone of b5fd56c (the benches' shared kit-cell and figure readers, and the commits of documents before it) took 55.0 minutes of wall time and 315.9 core-minutes (314.4 user, 1.5 system, measured with `time`) on 8 cores with an empty HOME and nothing else on the host, exit status 0, 525 tests passed and SIGNOFF PASS for both configurations. Every row gave the same figure as in the run of 6b48a3c, whose figures the tables above quote. By the run folders' file times the checkerboard took 160.7 core-minutes, the model bench 38.5, the distinct deck 16.9, the write margin 13.7, the cells' critical-charge search 13.3, the offset search 11.0, the cell write bench 8.2, the failing-point bench 6.8 and the input window 6.4. The two new benches took 13.2 core-minutes against the 10 allowed them, which stands in `signoff/pending`.
- The whole of `.ci/run` on the clean clone of 6b48a3c, with the input window, the failing-point bench and the model's new terms, took 59.2 minutes of wall time and 340.0 core-minutes (338.4 user, 1.6 system, measured with `time`) on 8 cores with an empty HOME, exit status 0 and SIGNOFF PASS for both configurations; `make campaigns` (one core) shared the host with it for its first ten minutes. By the run folders' file times the checkerboard took 174.1 core-minutes (17.4 minutes a run against 15.3 in the run of 1463a56, the same decks on a slower host), the model bench 43.7 (against 20.0: it now runs the input window, the amplifier's offset over 50 seeds and the unwritten cells' searches at each corner), the distinct deck 17.6, the cells' critical-charge search 14.4, the write margin 14.3, the offset search 11.7, the cell write bench 8.6, the input window 8.1 and the failing-point bench 7.1. The two new benches took 15.2 core-minutes against the 10 allowed them. Wall time is 0.8 minutes under the bound of 60.
- The whole of `.ci/run` on the clean clone of 1463a56, the first with the row lines, took 53.0 minutes of wall time and 277.7 core-minutes (276.3 user, 1.4 system, measured with `time`) on 8 cores with an empty HOME, exit status 0 and SIGNOFF PASS for both configurations; `make characterise` and the crossings' last runs shared the host with it for its first ten minutes. By the run folders' file times the checkerboard took 153.0 core-minutes (15.3 minutes a run against 12.0 to 12.4 in the run of 1970c71, with 5% more devices and a slower host), the model bench 20.0, the tile's critical-charge search 16.1 (11 runs, against 6.9 for 5), the distinct deck 16.0, the write margin 13.0, the cells' critical-charge search 12.8 (against 5.8), the offset search 12.0 and the cell write bench 9.2 (20 runs, against 5.1 for 10). The new benches, the write search, the row-line check, the tile's other temperature ends and the 4-sigma writes at every corner, added about 20 core-minutes on this host, over the 10 core-minutes allowed them, and CI stays under 60 minutes of wall time. The budget of 200 core-minutes stands in `signoff/pending` as out of reach.
- The whole of `.ci/run` on the clean clone of 5007f0d, the last commit run, took 51.9 minutes of wall time and 274.7 core-minutes (273.6 user, 1.1 system) on 8 cores, exit status 0 and SIGNOFF PASS for both configurations with the same figures. Its checkerboard runs took 15.0 to 16.4 minutes each (22.6 for ss, pattern 1 with its second run), so the host was slower still. That is far over the budget of 200 core-minutes, which stands in `signoff/pending`.
- The whole of `.ci/run` on the clean clone of 8018894 took 48.9 minutes of wall time and 256.1 core-minutes (255.1 user, 1.0 system) with the same circuit, benches and figures as 1970c71 an hour earlier, exit status 0 and SIGNOFF PASS for both configurations. Its checkerboard runs took 13.1 to 15.3 minutes each (20.5 for ss, pattern 1 with its second run) against 12.0 to 12.4, so the host ran about a fifth slower than in the run before.
- The whole of `.ci/run` on the clean clone of 1970c71 took 39.5 minutes of wall time and 211.8 core-minutes (211.0 user, 0.8 system, measured with `time`) on 8 cores with eight runs at once, SIGNOFF PASS for both configurations. That is over the budget of 200 core-minutes that lets a 2-core machine finish within 120 minutes, and stands in `signoff/pending`. By the run folders' file times, the checkerboard took 126.5 core-minutes (12.0 to 12.4 minutes a run, and 17.3 for ss, pattern 1 with its stop and second run), the model bench 16.2, the distinct deck 12.8, the offset search 10.7, the write margin 7.8, the cells' critical-charge search 5.8 and the cell write bench 5.1.
- The runs of 2552b8a, 8fc06f8 and 0303966 below were of commits that were not kept in the history; their sources are those of c4b4c01, before the shorter delayed clock and the offset search's starting guess.
- The whole of `.ci/run` on the clean clone of 2552b8a took 41.5 minutes of wall time and 215.5 core-minutes (214.4 user, 1.2 system) on 8 cores with eight runs at once, SIGNOFF PASS for both configurations. Its checkerboard runs took 11.8 to 12.6 minutes each.
- The whole of `.ci/run` on the clean clone of 8fc06f8 took 42.3 minutes of wall time and 225.6 core-minutes (224.4 user, 1.2 system) on 8 cores with eight runs at once, SIGNOFF PASS for both configurations. Its checkerboard runs took 12.5 to 13.2 minutes each (131 core-minutes), the model bench 17.7, the offset search 16.3 and the distinct deck 14.8.
- The whole of `.ci/run` on the clean clone of 0303966 took 43.8 minutes of wall time and 231.8 core-minutes (230.6 user, 1.2 system, measured with `time`) on 8 cores with eight runs at once, SIGNOFF PASS for both configurations. Its ten checkerboard runs took 12.5 to 14.0 minutes each (137 core-minutes), against 12.1 to 13.2 minutes in the run of a759fa8 with 5% more Newton iterations, so the host ran slower than in that run. By the run folders' file times, the model bench took 18.5 core-minutes, the distinct deck 14.0, the offset search 13.9, the write margin 8.0, the drawn tile's critical-charge search 6.9, the cells' search 5.4, the cell write bench 5.1, and every other bench less than 3.5.
- Earlier CI runs of nearly the same circuit took 163.3 core-minutes (92205ac, before the model bench, with checkerboard runs of 9 to 10 minutes), 219.7 (a759fa8), 267.9 (13528b3, at most six runs at once) and 216.7 (a6a916c). The host's speed moves by a quarter within half an hour, and the ten checkerboard runs, 60% of the total, move with it (`doc/design_notes.md`).
- The model bench took 3.2 core-minutes a corner on average in the CI run of 1970c71. At tt (scratch `signoff sim`, 2026-12-24) it took 2.4 in the macro's access deck at reltol=3e-4, 0.5 in the critical-charge searches (1.1 before they shared their runs) and 0.75 in the read-path run.
- Measured on the access deck at ss, 125 C with `.options acct`, the macro decks take 445 Newton iterations a cycle (466 before the shorter delayed clock). Launching the inputs with the falling clock edge and vntol=1e-4 took the first cut's sf checkerboard from 553 to 481 iterations a cycle, and KLU took 11% off the access deck's time with the same figures. The function decks also take vntol=1e-3 and a 2 ns largest step, 5% fewer iterations on the access deck at tt, 125 C. The other settings tried are in `doc/design_notes.md`.
- The macro decks start from preset nodes, because the initial operating point alone had cost 120 s in the first cut. The checkerboard and distinct benches set `minutes = 60`, room for a second run.

## Documents

- `doc/design_review.rst`: the faults found in the plan and in the write assist's plan, each with its fix and the test or run that covers it.
- `doc/design_notes.md`: each design failure met so far, with cause and fix.
- `doc/crossings.md`: the crossings of the supply and temperature ranges, generated by `make crossings`.
- `doc/datasheet.md`: the macro's datasheet.
- `doc/campaigns.md`: the strike campaigns on the model, generated by `make campaigns`.
- `doc/characterisation.csv`: energy and standby figures, generated by `make characterise`.
- The cell is adapted from "Nwise and Pwise: 10T Radiation Hardened SRAM Cells for Space Applications With High Reliability Requirements" (A. Seyedi, S. Aunet, P. G. Kjeldsberg, IEEE Access, vol. 10, 2022), Section III.
