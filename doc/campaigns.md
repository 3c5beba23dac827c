# Strike campaigns on the model

The campaigns strike every cell of the real-number model `lazel_sram_model`, for the Nwise macro (HARDENED 1) and for the 6T baseline (HARDENED 0). A strike takes the critical charge of the struck node or pair for the cell's stored state and for what the cell is doing at that moment: hold, half-selected in a selected row, or on a written column. Every figure in this note comes from the model, with the params file named in its section, and not from the schematic or a layout. The model gives every cell the same critical charges, so the spread between cells is not in these figures.

The Nwise charges in hold and during a write come from the model bench's searches on the schematic (`lazel.model`, which runs the decks of `lazel.qcrit`). No bench searches the 6T baseline during a write, so the model gives it its hold charges in every activity, and its sweep is the same in each. Its random campaigns differ between workloads only by the strikes that land on cells being written. The hold charges are neither a lower nor an upper bound for the half-selected 6T cell. In a one-off run with the write deck's timing (wordline high, bitlines precharged and then floating), its Q storing 1 upset at 30.5 fC at tt, 27 C, where the precharged bitline holds it up, and at 4.7 fC at ss, 125 C, where the read disturb weakens it, against 9.3 and 6.6 fC in hold.

## Workloads

Bit b of a word sits in row word[4:1] and column 2b + word[0]. While a row's wordline is high, the cells of the 16 by 16 array are in four activities:

- hold: wordline low, bitlines precharged or floating near vdd, the cell's own line grounded.
- half-selected: wordline high, bitlines precharged and then floating, the cell's own line grounded. The model puts the row's other word in a write in this activity, and every cell of the row in a read, the read word included, although no bench strikes a cell during a read.
- written column: another row on one of the 8 columns that a write drives, wordline low and one bitline pulled low through the mux.
- being written: the 8 cells of the written word. No bench judges a strike on them, because the write sets them again, so a random strike that lands there is counted and not applied, and the sweep leaves them out.

Cells of the 256 in each activity while the row is selected:

| Access | hold | half-selected | written column | being written |
|---|---|---|---|---|
| write | 120 | 8 | 120 | 8 |
| read | 240 | 16 | 0 | 0 |

The selected wordline follows the clock's high phase and the write driver holds its bitline low as long, so at 100 MHz and 50% duty a row is selected for 0.5 of each access cycle and every cell is in hold for the rest. The bitlines of a read column move by a few hundred millivolts, which its cells in other rows see only through access devices that are off, so they count as hold. Each workload addresses every word equally often, so every cell spends the same fraction of time in each activity:

| Workload | Cycles a pass | hold (%) | half-selected (%) | written column (%) | being written (%) |
|---|---|---|---|---|---|
| standby: no access, every cell in hold | 1 (0 writes, 0 reads) | 100.00 | 0.00 | 0.00 | 0.00 |
| march: the self-test controller's March C-, solid and checkerboard backgrounds | 640 (320 writes, 320 reads) | 85.16 | 2.34 | 11.72 | 0.78 |
| regfile: a register file written every other cycle at 100 MHz, each word in turn, idle between | 64 (32 writes, 0 reads) | 86.72 | 0.78 | 11.72 | 0.78 |

March C- writes and reads in half its cycles each, so a register file that is read in the cycles between its writes has the march figures. The half-selected and written-column charges come from one strike 0.5 ns after the wordline rises (`lazel.qcrit`), and the campaigns take them for the whole selected half-cycle, a read included. A strike while the wordline rises upsets the half-selected Q storing 1 at far lower charge, and no bench strikes that instant. The half-selected charges, and with them the half-selected upset counts below, are therefore optimistic for strikes near the wordline's rise.

## Run

- `make campaigns` (`model/campaigns.py`) on commit 1e071eb, with a clean working tree, with Icarus Verilog version 13.0 (stable) (v13_0).
- Sweep: each of the 256 cells struck once at every node and every characterised pair, in both stored states (every word written 0x00 or 0xFF through the port) and in each of hold, half-selected and written column, at 1 fC steps up to the params file's QCRIT_RANGE_FC. The upsets that the model reported were checked against the bits read back wrong through the port, and agreed.
- Random: for each workload, 20 runs of 64 strikes each on a physical checkerboard, with no scrubbing inside a run and every word read back at its end. Cell and node (or pair) are uniform, the struck cell's activity is drawn from the workload's fractions, and the charge is exponential with a mean of 20 fC. Charges above QCRIT_RANGE_FC (100 fC) are drawn again, so the spectrum is the exponential cut at 100 fC and the campaigns say nothing of larger charges. The seed is 1 for every workload, so the workloads share their cells, targets and charges and differ only in the activities drawn.

Note that a node whose critical charge equals QCRIT_RANGE_FC survived the whole critical-charge search, so the model holds it up to that charge.

## Params file `model/params/ff.svh`

The file's header reads:

> Generated by lazel.model from block runs at corner ff. Run it again, never edit this file.

Fraction of cells upset at each swept charge, over every node (or pair) and both stored states, in percent. The 6T cell has its hold charges in every activity.

| Charge (fC) | Nwise single, hold | Nwise single, half-selected | Nwise single, written column | Nwise double, hold | Nwise double, half-selected | Nwise double, written column | 6T single, hold | 6T double, hold |
|---|---|---|---|---|---|---|---|---|
| 5 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| 10 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| 15 | 0.0 | 0.0 | 0.0 | 20.0 | 0.0 | 20.0 | 50.0 | 100.0 |
| 20 | 0.0 | 0.0 | 0.0 | 20.0 | 0.0 | 20.0 | 50.0 | 100.0 |
| 25 | 0.0 | 0.0 | 0.0 | 20.0 | 0.0 | 20.0 | 50.0 | 100.0 |
| 30 | 0.0 | 0.0 | 0.0 | 20.0 | 20.0 | 20.0 | 50.0 | 100.0 |
| 40 | 0.0 | 0.0 | 0.0 | 40.0 | 20.0 | 40.0 | 50.0 | 100.0 |
| 50 | 0.0 | 0.0 | 0.0 | 40.0 | 40.0 | 40.0 | 50.0 | 100.0 |
| 60 | 0.0 | 0.0 | 0.0 | 40.0 | 40.0 | 40.0 | 50.0 | 100.0 |
| 70 | 0.0 | 0.0 | 0.0 | 60.0 | 40.0 | 60.0 | 50.0 | 100.0 |
| 80 | 0.0 | 0.0 | 0.0 | 60.0 | 40.0 | 60.0 | 50.0 | 100.0 |
| 90 | 0.0 | 0.0 | 0.0 | 60.0 | 40.0 | 60.0 | 50.0 | 100.0 |
| 100 | 0.0 | 0.0 | 0.0 | 60.0 | 40.0 | 60.0 | 50.0 | 100.0 |

The Nwise sweep weighted by each workload's time in hold, half-selected and written column, over the strikes that land on cells not being written, in percent:

| Charge (fC) | march, single | march, double | regfile, single | regfile, double |
|---|---|---|---|---|
| 5 | 0.0 | 0.0 | 0.0 | 0.0 |
| 10 | 0.0 | 0.0 | 0.0 | 0.0 |
| 15 | 0.0 | 19.5 | 0.0 | 19.8 |
| 20 | 0.0 | 19.5 | 0.0 | 19.8 |
| 25 | 0.0 | 19.5 | 0.0 | 19.8 |
| 30 | 0.0 | 20.0 | 0.0 | 20.0 |
| 40 | 0.0 | 39.5 | 0.0 | 39.8 |
| 50 | 0.0 | 40.0 | 0.0 | 40.0 |
| 60 | 0.0 | 40.0 | 0.0 | 40.0 |
| 70 | 0.0 | 59.5 | 0.0 | 59.8 |
| 80 | 0.0 | 59.5 | 0.0 | 59.8 |
| 90 | 0.0 | 59.5 | 0.0 | 59.8 |
| 100 | 0.0 | 59.5 | 0.0 | 59.8 |

Lowest swept charge that upset a cell, stored 1 and stored 0, and the fraction of cells that it upset:

| Cell | Strike | Target | hold | half-selected | written column |
|---|---|---|---|---|---|
| Nwise | single | q | none / none | none / none | none / none |
| Nwise | single | qb | none / none | none / none | none / none |
| Nwise | single | p | none / none | none / none | none / none |
| Nwise | single | pb | none / none | none / none | none / none |
| Nwise | double | q-qb | 13 fC, 100.0% / 13 fC, 100.0% | 27 fC, 100.0% / 27 fC, 100.0% | 13 fC, 100.0% / 13 fC, 100.0% |
| Nwise | double | q-p | 35 fC, 100.0% / none | 42 fC, 100.0% / none | 35 fC, 100.0% / none |
| Nwise | double | qb-p | none / 67 fC, 100.0% | none / none | none / 67 fC, 100.0% |
| Nwise | double | qb-pb | none / 35 fC, 100.0% | none / 42 fC, 100.0% | none / 36 fC, 100.0% |
| Nwise | double | q-pb | 67 fC, 100.0% / none | none / none | 66 fC, 100.0% / none |
| 6T | single | q | 13 fC, 100.0% / none | as hold | as hold |
| 6T | single | qb | none / 13 fC, 100.0% | as hold | as hold |
| 6T | double | q-qb | 11 fC, 100.0% / 11 fC, 100.0% | as hold | as hold |

"none" means no upset up to 100 fC.

Random campaigns, totals over the runs of each workload. Strikes and upsets are given by the struck cell's activity as hold / half-selected / written column, and the strikes on cells being written are counted apart.

| Workload | Cell | Strike | Strikes | Strikes on written cells | Upsets | Bits wrong | Words wrong | Words with two or more bits wrong |
|---|---|---|---|---|---|---|---|---|
| standby | Nwise | single | 1280 / 0 / 0 | 0 | 0 (0 / 0 / 0) | 0 | 0 | 0 |
| standby | Nwise | double | 1280 / 0 / 0 | 0 | 177 (177 / 0 / 0) | 173 | 150 | 22 |
| standby | 6T | single | 1280 / 0 / 0 | 0 | 338 (338 / 0 / 0) | 322 | 259 | 56 |
| standby | 6T | double | 1280 / 0 / 0 | 0 | 734 (734 / 0 / 0) | 632 | 425 | 164 |
| march | Nwise | single | 1100 / 26 / 142 | 12 | 0 (0 / 0 / 0) | 0 | 0 | 0 |
| march | Nwise | double | 1100 / 26 / 142 | 12 | 175 (157 / 2 / 16) | 171 | 148 | 22 |
| march | 6T | single | 1100 / 26 / 142 | 12 | 335 (291 / 6 / 38) | 319 | 258 | 56 |
| march | 6T | double | 1100 / 26 / 142 | 12 | 729 (636 / 13 / 80) | 627 | 424 | 163 |
| regfile | Nwise | single | 1117 / 9 / 142 | 12 | 0 (0 / 0 / 0) | 0 | 0 | 0 |
| regfile | Nwise | double | 1117 / 9 / 142 | 12 | 176 (158 / 2 / 16) | 172 | 149 | 22 |
| regfile | 6T | single | 1117 / 9 / 142 | 12 | 335 (295 / 2 / 38) | 319 | 258 | 56 |
| regfile | 6T | double | 1117 / 9 / 142 | 12 | 729 (645 / 4 / 80) | 627 | 424 | 163 |

## Params file `model/params/fs.svh`

The file's header reads:

> Generated by lazel.model from block runs at corner fs. Run it again, never edit this file.

Fraction of cells upset at each swept charge, over every node (or pair) and both stored states, in percent. The 6T cell has its hold charges in every activity.

| Charge (fC) | Nwise single, hold | Nwise single, half-selected | Nwise single, written column | Nwise double, hold | Nwise double, half-selected | Nwise double, written column | 6T single, hold | 6T double, hold |
|---|---|---|---|---|---|---|---|---|
| 5 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| 10 | 0.0 | 0.0 | 0.0 | 20.0 | 40.0 | 20.0 | 50.0 | 100.0 |
| 15 | 0.0 | 0.0 | 0.0 | 20.0 | 40.0 | 20.0 | 50.0 | 100.0 |
| 20 | 0.0 | 0.0 | 0.0 | 40.0 | 40.0 | 40.0 | 50.0 | 100.0 |
| 25 | 0.0 | 0.0 | 0.0 | 40.0 | 40.0 | 40.0 | 50.0 | 100.0 |
| 30 | 0.0 | 0.0 | 0.0 | 40.0 | 40.0 | 40.0 | 50.0 | 100.0 |
| 40 | 0.0 | 0.0 | 0.0 | 60.0 | 40.0 | 60.0 | 50.0 | 100.0 |
| 50 | 0.0 | 0.0 | 0.0 | 60.0 | 60.0 | 60.0 | 50.0 | 100.0 |
| 60 | 0.0 | 25.0 | 0.0 | 80.0 | 80.0 | 80.0 | 50.0 | 100.0 |
| 70 | 25.0 | 25.0 | 25.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |
| 80 | 50.0 | 50.0 | 50.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |
| 90 | 50.0 | 50.0 | 50.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |
| 100 | 50.0 | 50.0 | 50.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |

The Nwise sweep weighted by each workload's time in hold, half-selected and written column, over the strikes that land on cells not being written, in percent:

| Charge (fC) | march, single | march, double | regfile, single | regfile, double |
|---|---|---|---|---|
| 5 | 0.0 | 0.0 | 0.0 | 0.0 |
| 10 | 0.0 | 20.5 | 0.0 | 20.2 |
| 15 | 0.0 | 20.5 | 0.0 | 20.2 |
| 20 | 0.0 | 40.0 | 0.0 | 40.0 |
| 25 | 0.0 | 40.0 | 0.0 | 40.0 |
| 30 | 0.0 | 40.0 | 0.0 | 40.0 |
| 40 | 0.0 | 59.5 | 0.0 | 59.8 |
| 50 | 0.0 | 60.0 | 0.0 | 60.0 |
| 60 | 0.6 | 80.0 | 0.2 | 80.0 |
| 70 | 25.0 | 100.0 | 25.0 | 100.0 |
| 80 | 50.0 | 100.0 | 50.0 | 100.0 |
| 90 | 50.0 | 100.0 | 50.0 | 100.0 |
| 100 | 50.0 | 100.0 | 50.0 | 100.0 |

Lowest swept charge that upset a cell, stored 1 and stored 0, and the fraction of cells that it upset:

| Cell | Strike | Target | hold | half-selected | written column |
|---|---|---|---|---|---|
| Nwise | single | q | none / 65 fC, 100.0% | none / 60 fC, 100.0% | none / 65 fC, 100.0% |
| Nwise | single | qb | 65 fC, 100.0% / none | 60 fC, 100.0% / none | 65 fC, 100.0% / none |
| Nwise | single | p | none / 75 fC, 100.0% | none / 75 fC, 100.0% | none / 75 fC, 100.0% |
| Nwise | single | pb | 75 fC, 100.0% / none | 75 fC, 100.0% / none | 75 fC, 100.0% / none |
| Nwise | double | q-qb | 7 fC, 100.0% / 7 fC, 100.0% | 8 fC, 100.0% / 8 fC, 100.0% | 7 fC, 100.0% / 7 fC, 100.0% |
| Nwise | double | q-p | 17 fC, 100.0% / 68 fC, 100.0% | 10 fC, 100.0% / 62 fC, 100.0% | 17 fC, 100.0% / 68 fC, 100.0% |
| Nwise | double | qb-p | 52 fC, 100.0% / 35 fC, 100.0% | 48 fC, 100.0% / 55 fC, 100.0% | 52 fC, 100.0% / 35 fC, 100.0% |
| Nwise | double | qb-pb | 68 fC, 100.0% / 17 fC, 100.0% | 62 fC, 100.0% / 10 fC, 100.0% | 68 fC, 100.0% / 17 fC, 100.0% |
| Nwise | double | q-pb | 35 fC, 100.0% / 52 fC, 100.0% | 55 fC, 100.0% / 48 fC, 100.0% | 35 fC, 100.0% / 52 fC, 100.0% |
| 6T | single | q | 7 fC, 100.0% / 68 fC, 100.0% | as hold | as hold |
| 6T | single | qb | 68 fC, 100.0% / 7 fC, 100.0% | as hold | as hold |
| 6T | double | q-qb | 6 fC, 100.0% / 6 fC, 100.0% | as hold | as hold |

"none" means no upset up to 100 fC.

Random campaigns, totals over the runs of each workload. Strikes and upsets are given by the struck cell's activity as hold / half-selected / written column, and the strikes on cells being written are counted apart.

| Workload | Cell | Strike | Strikes | Strikes on written cells | Upsets | Bits wrong | Words wrong | Words with two or more bits wrong |
|---|---|---|---|---|---|---|---|---|
| standby | Nwise | single | 1280 / 0 / 0 | 0 | 11 (11 / 0 / 0) | 11 | 10 | 1 |
| standby | Nwise | double | 1280 / 0 / 0 | 0 | 358 (358 / 0 / 0) | 330 | 268 | 50 |
| standby | 6T | single | 1280 / 0 / 0 | 0 | 465 (465 / 0 / 0) | 419 | 320 | 86 |
| standby | 6T | double | 1280 / 0 / 0 | 0 | 961 (961 / 0 / 0) | 793 | 493 | 226 |
| march | Nwise | single | 1100 / 26 / 142 | 12 | 12 (9 / 1 / 2) | 12 | 11 | 1 |
| march | Nwise | double | 1100 / 26 / 142 | 12 | 358 (318 / 7 / 33) | 330 | 268 | 50 |
| march | 6T | single | 1100 / 26 / 142 | 12 | 461 (399 / 9 / 53) | 417 | 319 | 86 |
| march | 6T | double | 1100 / 26 / 142 | 12 | 953 (828 / 19 / 106) | 787 | 491 | 224 |
| regfile | Nwise | single | 1117 / 9 / 142 | 12 | 11 (9 / 0 / 2) | 11 | 10 | 1 |
| regfile | Nwise | double | 1117 / 9 / 142 | 12 | 358 (321 / 4 / 33) | 330 | 268 | 50 |
| regfile | 6T | single | 1117 / 9 / 142 | 12 | 461 (405 / 3 / 53) | 417 | 319 | 86 |
| regfile | 6T | double | 1117 / 9 / 142 | 12 | 953 (841 / 6 / 106) | 787 | 491 | 224 |

## Params file `model/params/sf.svh`

The file's header reads:

> Generated by lazel.model from block runs at corner sf. Run it again, never edit this file.

Fraction of cells upset at each swept charge, over every node (or pair) and both stored states, in percent. The 6T cell has its hold charges in every activity.

| Charge (fC) | Nwise single, hold | Nwise single, half-selected | Nwise single, written column | Nwise double, hold | Nwise double, half-selected | Nwise double, written column | 6T single, hold | 6T double, hold |
|---|---|---|---|---|---|---|---|---|
| 5 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| 10 | 0.0 | 0.0 | 0.0 | 20.0 | 40.0 | 20.0 | 50.0 | 100.0 |
| 15 | 0.0 | 0.0 | 0.0 | 20.0 | 40.0 | 30.0 | 50.0 | 100.0 |
| 20 | 0.0 | 0.0 | 0.0 | 40.0 | 40.0 | 40.0 | 50.0 | 100.0 |
| 25 | 0.0 | 0.0 | 0.0 | 60.0 | 40.0 | 60.0 | 50.0 | 100.0 |
| 30 | 0.0 | 0.0 | 0.0 | 60.0 | 40.0 | 60.0 | 50.0 | 100.0 |
| 40 | 0.0 | 0.0 | 0.0 | 60.0 | 40.0 | 60.0 | 50.0 | 100.0 |
| 50 | 0.0 | 0.0 | 0.0 | 80.0 | 60.0 | 80.0 | 50.0 | 100.0 |
| 60 | 0.0 | 0.0 | 0.0 | 80.0 | 80.0 | 80.0 | 50.0 | 100.0 |
| 70 | 25.0 | 25.0 | 25.0 | 80.0 | 80.0 | 80.0 | 50.0 | 100.0 |
| 80 | 50.0 | 50.0 | 50.0 | 100.0 | 100.0 | 100.0 | 50.0 | 100.0 |
| 90 | 50.0 | 50.0 | 50.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |
| 100 | 50.0 | 50.0 | 50.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |

The Nwise sweep weighted by each workload's time in hold, half-selected and written column, over the strikes that land on cells not being written, in percent:

| Charge (fC) | march, single | march, double | regfile, single | regfile, double |
|---|---|---|---|---|
| 5 | 0.0 | 0.0 | 0.0 | 0.0 |
| 10 | 0.0 | 20.5 | 0.0 | 20.2 |
| 15 | 0.0 | 21.7 | 0.0 | 21.3 |
| 20 | 0.0 | 40.0 | 0.0 | 40.0 |
| 25 | 0.0 | 59.5 | 0.0 | 59.8 |
| 30 | 0.0 | 59.5 | 0.0 | 59.8 |
| 40 | 0.0 | 59.5 | 0.0 | 59.8 |
| 50 | 0.0 | 79.5 | 0.0 | 79.8 |
| 60 | 0.0 | 80.0 | 0.0 | 80.0 |
| 70 | 25.0 | 80.0 | 25.0 | 80.0 |
| 80 | 50.0 | 100.0 | 50.0 | 100.0 |
| 90 | 50.0 | 100.0 | 50.0 | 100.0 |
| 100 | 50.0 | 100.0 | 50.0 | 100.0 |

Lowest swept charge that upset a cell, stored 1 and stored 0, and the fraction of cells that it upset:

| Cell | Strike | Target | hold | half-selected | written column |
|---|---|---|---|---|---|
| Nwise | single | q | none / 70 fC, 100.0% | none / 68 fC, 100.0% | none / 70 fC, 100.0% |
| Nwise | single | qb | 70 fC, 100.0% / none | 68 fC, 100.0% / none | 70 fC, 100.0% / none |
| Nwise | single | p | none / 76 fC, 100.0% | none / 77 fC, 100.0% | none / 76 fC, 100.0% |
| Nwise | single | pb | 76 fC, 100.0% / none | 77 fC, 100.0% / none | 76 fC, 100.0% / none |
| Nwise | double | q-qb | 8 fC, 100.0% / 8 fC, 100.0% | 8 fC, 100.0% / 8 fC, 100.0% | 8 fC, 100.0% / 8 fC, 100.0% |
| Nwise | double | q-p | 16 fC, 100.0% / 78 fC, 100.0% | 9 fC, 100.0% / 75 fC, 100.0% | 15 fC, 100.0% / 78 fC, 100.0% |
| Nwise | double | qb-p | 50 fC, 100.0% / 23 fC, 100.0% | 48 fC, 100.0% / 52 fC, 100.0% | 50 fC, 100.0% / 23 fC, 100.0% |
| Nwise | double | qb-pb | 78 fC, 100.0% / 16 fC, 100.0% | 75 fC, 100.0% / 9 fC, 100.0% | 78 fC, 100.0% / 16 fC, 100.0% |
| Nwise | double | q-pb | 23 fC, 100.0% / 50 fC, 100.0% | 52 fC, 100.0% / 48 fC, 100.0% | 22 fC, 100.0% / 50 fC, 100.0% |
| 6T | single | q | 9 fC, 100.0% / 81 fC, 100.0% | as hold | as hold |
| 6T | single | qb | 81 fC, 100.0% / 9 fC, 100.0% | as hold | as hold |
| 6T | double | q-qb | 7 fC, 100.0% / 7 fC, 100.0% | as hold | as hold |

"none" means no upset up to 100 fC.

Random campaigns, totals over the runs of each workload. Strikes and upsets are given by the struck cell's activity as hold / half-selected / written column, and the strikes on cells being written are counted apart.

| Workload | Cell | Strike | Strikes | Strikes on written cells | Upsets | Bits wrong | Words wrong | Words with two or more bits wrong |
|---|---|---|---|---|---|---|---|---|
| standby | Nwise | single | 1280 / 0 / 0 | 0 | 10 (10 / 0 / 0) | 10 | 9 | 1 |
| standby | Nwise | double | 1280 / 0 / 0 | 0 | 390 (390 / 0 / 0) | 356 | 289 | 57 |
| standby | 6T | single | 1280 / 0 / 0 | 0 | 405 (405 / 0 / 0) | 375 | 294 | 70 |
| standby | 6T | double | 1280 / 0 / 0 | 0 | 934 (934 / 0 / 0) | 768 | 483 | 216 |
| march | Nwise | single | 1100 / 26 / 142 | 12 | 10 (9 / 0 / 1) | 10 | 9 | 1 |
| march | Nwise | double | 1100 / 26 / 142 | 12 | 389 (343 / 7 / 39) | 355 | 289 | 57 |
| march | 6T | single | 1100 / 26 / 142 | 12 | 401 (348 / 9 / 44) | 373 | 293 | 70 |
| march | 6T | double | 1100 / 26 / 142 | 12 | 927 (807 / 18 / 102) | 763 | 480 | 215 |
| regfile | Nwise | single | 1117 / 9 / 142 | 12 | 10 (9 / 0 / 1) | 10 | 9 | 1 |
| regfile | Nwise | double | 1117 / 9 / 142 | 12 | 389 (346 / 4 / 39) | 355 | 289 | 57 |
| regfile | 6T | single | 1117 / 9 / 142 | 12 | 401 (354 / 3 / 44) | 373 | 293 | 70 |
| regfile | 6T | double | 1117 / 9 / 142 | 12 | 927 (819 / 6 / 102) | 763 | 480 | 215 |

## Params file `model/params/ss.svh`

The file's header reads:

> Generated by lazel.model from block runs at corner ss. Run it again, never edit this file.

Fraction of cells upset at each swept charge, over every node (or pair) and both stored states, in percent. The 6T cell has its hold charges in every activity.

| Charge (fC) | Nwise single, hold | Nwise single, half-selected | Nwise single, written column | Nwise double, hold | Nwise double, half-selected | Nwise double, written column | 6T single, hold | 6T double, hold |
|---|---|---|---|---|---|---|---|---|
| 5 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 100.0 |
| 10 | 0.0 | 0.0 | 0.0 | 20.0 | 40.0 | 20.0 | 50.0 | 100.0 |
| 15 | 0.0 | 0.0 | 0.0 | 40.0 | 40.0 | 40.0 | 50.0 | 100.0 |
| 20 | 0.0 | 0.0 | 0.0 | 40.0 | 40.0 | 40.0 | 50.0 | 100.0 |
| 25 | 0.0 | 0.0 | 0.0 | 40.0 | 40.0 | 40.0 | 50.0 | 100.0 |
| 30 | 0.0 | 25.0 | 0.0 | 60.0 | 60.0 | 60.0 | 50.0 | 100.0 |
| 40 | 0.0 | 25.0 | 0.0 | 60.0 | 60.0 | 60.0 | 50.0 | 100.0 |
| 50 | 0.0 | 25.0 | 0.0 | 80.0 | 80.0 | 80.0 | 50.0 | 100.0 |
| 60 | 25.0 | 50.0 | 25.0 | 80.0 | 100.0 | 80.0 | 50.0 | 100.0 |
| 70 | 50.0 | 75.0 | 50.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |
| 80 | 50.0 | 75.0 | 50.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |
| 90 | 50.0 | 75.0 | 50.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |
| 100 | 50.0 | 75.0 | 50.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |

The Nwise sweep weighted by each workload's time in hold, half-selected and written column, over the strikes that land on cells not being written, in percent:

| Charge (fC) | march, single | march, double | regfile, single | regfile, double |
|---|---|---|---|---|
| 5 | 0.0 | 0.0 | 0.0 | 0.0 |
| 10 | 0.0 | 20.5 | 0.0 | 20.2 |
| 15 | 0.0 | 40.0 | 0.0 | 40.0 |
| 20 | 0.0 | 40.0 | 0.0 | 40.0 |
| 25 | 0.0 | 40.0 | 0.0 | 40.0 |
| 30 | 0.6 | 60.0 | 0.2 | 60.0 |
| 40 | 0.6 | 60.0 | 0.2 | 60.0 |
| 50 | 0.6 | 80.0 | 0.2 | 80.0 |
| 60 | 25.6 | 80.5 | 25.2 | 80.2 |
| 70 | 50.6 | 100.0 | 50.2 | 100.0 |
| 80 | 50.6 | 100.0 | 50.2 | 100.0 |
| 90 | 50.6 | 100.0 | 50.2 | 100.0 |
| 100 | 50.6 | 100.0 | 50.2 | 100.0 |

Lowest swept charge that upset a cell, stored 1 and stored 0, and the fraction of cells that it upset:

| Cell | Strike | Target | hold | half-selected | written column |
|---|---|---|---|---|---|
| Nwise | single | q | none / 56 fC, 100.0% | 27 fC, 100.0% / 54 fC, 100.0% | none / 56 fC, 100.0% |
| Nwise | single | qb | 56 fC, 100.0% / none | 54 fC, 100.0% / 27 fC, 100.0% | 56 fC, 100.0% / none |
| Nwise | single | p | none / 62 fC, 100.0% | none / 62 fC, 100.0% | none / 62 fC, 100.0% |
| Nwise | single | pb | 62 fC, 100.0% / none | 62 fC, 100.0% / none | 62 fC, 100.0% / none |
| Nwise | double | q-qb | 6 fC, 100.0% / 6 fC, 100.0% | 6 fC, 100.0% / 6 fC, 100.0% | 6 fC, 100.0% / 6 fC, 100.0% |
| Nwise | double | q-p | 14 fC, 100.0% / 61 fC, 100.0% | 7 fC, 100.0% / 58 fC, 100.0% | 14 fC, 100.0% / 61 fC, 100.0% |
| Nwise | double | qb-p | 44 fC, 100.0% / 26 fC, 100.0% | 42 fC, 100.0% / 26 fC, 100.0% | 44 fC, 100.0% / 26 fC, 100.0% |
| Nwise | double | qb-pb | 61 fC, 100.0% / 14 fC, 100.0% | 58 fC, 100.0% / 7 fC, 100.0% | 61 fC, 100.0% / 15 fC, 100.0% |
| Nwise | double | q-pb | 26 fC, 100.0% / 44 fC, 100.0% | 26 fC, 100.0% / 42 fC, 100.0% | 26 fC, 100.0% / 44 fC, 100.0% |
| 6T | single | q | 7 fC, 100.0% / 62 fC, 100.0% | as hold | as hold |
| 6T | single | qb | 62 fC, 100.0% / 7 fC, 100.0% | as hold | as hold |
| 6T | double | q-qb | 5 fC, 100.0% / 5 fC, 100.0% | as hold | as hold |

"none" means no upset up to 100 fC.

Random campaigns, totals over the runs of each workload. Strikes and upsets are given by the struck cell's activity as hold / half-selected / written column, and the strikes on cells being written are counted apart.

| Workload | Cell | Strike | Strikes | Strikes on written cells | Upsets | Bits wrong | Words wrong | Words with two or more bits wrong |
|---|---|---|---|---|---|---|---|---|
| standby | Nwise | single | 1280 / 0 / 0 | 0 | 34 (34 / 0 / 0) | 34 | 33 | 1 |
| standby | Nwise | double | 1280 / 0 / 0 | 0 | 417 (417 / 0 / 0) | 375 | 298 | 64 |
| standby | 6T | single | 1280 / 0 / 0 | 0 | 481 (481 / 0 / 0) | 433 | 331 | 89 |
| standby | 6T | double | 1280 / 0 / 0 | 0 | 1007 (1007 / 0 / 0) | 823 | 502 | 236 |
| march | Nwise | single | 1100 / 26 / 142 | 12 | 37 (30 / 3 / 4) | 35 | 34 | 1 |
| march | Nwise | double | 1100 / 26 / 142 | 12 | 416 (368 / 7 / 41) | 374 | 298 | 64 |
| march | 6T | single | 1100 / 26 / 142 | 12 | 477 (413 / 10 / 54) | 431 | 330 | 89 |
| march | 6T | double | 1100 / 26 / 142 | 12 | 998 (870 / 20 / 108) | 818 | 502 | 233 |
| regfile | Nwise | single | 1117 / 9 / 142 | 12 | 35 (30 / 1 / 4) | 35 | 34 | 1 |
| regfile | Nwise | double | 1117 / 9 / 142 | 12 | 416 (371 / 4 / 41) | 374 | 298 | 64 |
| regfile | 6T | single | 1117 / 9 / 142 | 12 | 477 (420 / 3 / 54) | 431 | 330 | 89 |
| regfile | 6T | double | 1117 / 9 / 142 | 12 | 998 (884 / 6 / 108) | 818 | 502 | 233 |

## Params file `model/params/tt.svh`

The file's header reads:

> Generated by lazel.model from block runs at corner tt. Run it again, never edit this file.

Fraction of cells upset at each swept charge, over every node (or pair) and both stored states, in percent. The 6T cell has its hold charges in every activity.

| Charge (fC) | Nwise single, hold | Nwise single, half-selected | Nwise single, written column | Nwise double, hold | Nwise double, half-selected | Nwise double, written column | 6T single, hold | 6T double, hold |
|---|---|---|---|---|---|---|---|---|
| 5 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| 10 | 0.0 | 0.0 | 0.0 | 20.0 | 0.0 | 20.0 | 50.0 | 100.0 |
| 15 | 0.0 | 0.0 | 0.0 | 20.0 | 0.0 | 20.0 | 50.0 | 100.0 |
| 20 | 0.0 | 0.0 | 0.0 | 20.0 | 40.0 | 20.0 | 50.0 | 100.0 |
| 25 | 0.0 | 0.0 | 0.0 | 40.0 | 40.0 | 40.0 | 50.0 | 100.0 |
| 30 | 0.0 | 0.0 | 0.0 | 40.0 | 40.0 | 40.0 | 50.0 | 100.0 |
| 40 | 0.0 | 0.0 | 0.0 | 40.0 | 40.0 | 40.0 | 50.0 | 100.0 |
| 50 | 0.0 | 0.0 | 0.0 | 60.0 | 40.0 | 60.0 | 50.0 | 100.0 |
| 60 | 0.0 | 0.0 | 0.0 | 60.0 | 40.0 | 60.0 | 50.0 | 100.0 |
| 70 | 0.0 | 0.0 | 0.0 | 60.0 | 40.0 | 60.0 | 50.0 | 100.0 |
| 80 | 0.0 | 0.0 | 0.0 | 80.0 | 80.0 | 80.0 | 50.0 | 100.0 |
| 90 | 0.0 | 0.0 | 0.0 | 80.0 | 80.0 | 80.0 | 50.0 | 100.0 |
| 100 | 25.0 | 25.0 | 25.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |

The Nwise sweep weighted by each workload's time in hold, half-selected and written column, over the strikes that land on cells not being written, in percent:

| Charge (fC) | march, single | march, double | regfile, single | regfile, double |
|---|---|---|---|---|
| 5 | 0.0 | 0.0 | 0.0 | 0.0 |
| 10 | 0.0 | 19.5 | 0.0 | 19.8 |
| 15 | 0.0 | 19.5 | 0.0 | 19.8 |
| 20 | 0.0 | 20.5 | 0.0 | 20.2 |
| 25 | 0.0 | 40.0 | 0.0 | 40.0 |
| 30 | 0.0 | 40.0 | 0.0 | 40.0 |
| 40 | 0.0 | 40.0 | 0.0 | 40.0 |
| 50 | 0.0 | 59.5 | 0.0 | 59.8 |
| 60 | 0.0 | 59.5 | 0.0 | 59.8 |
| 70 | 0.0 | 59.5 | 0.0 | 59.8 |
| 80 | 0.0 | 80.0 | 0.0 | 80.0 |
| 90 | 0.0 | 80.0 | 0.0 | 80.0 |
| 100 | 25.0 | 100.0 | 25.0 | 100.0 |

Lowest swept charge that upset a cell, stored 1 and stored 0, and the fraction of cells that it upset:

| Cell | Strike | Target | hold | half-selected | written column |
|---|---|---|---|---|---|
| Nwise | single | q | none / 93 fC, 100.0% | none / 93 fC, 100.0% | none / 93 fC, 100.0% |
| Nwise | single | qb | 93 fC, 100.0% / none | 93 fC, 100.0% / none | 93 fC, 100.0% / none |
| Nwise | single | p | none / none | none / none | none / none |
| Nwise | single | pb | none / none | none / none | none / none |
| Nwise | double | q-qb | 9 fC, 100.0% / 9 fC, 100.0% | 16 fC, 100.0% / 16 fC, 100.0% | 9 fC, 100.0% / 9 fC, 100.0% |
| Nwise | double | q-p | 23 fC, 100.0% / 98 fC, 100.0% | 17 fC, 100.0% / 98 fC, 100.0% | 23 fC, 100.0% / 98 fC, 100.0% |
| Nwise | double | qb-p | 73 fC, 100.0% / 46 fC, 100.0% | 74 fC, 100.0% / 73 fC, 100.0% | 73 fC, 100.0% / 46 fC, 100.0% |
| Nwise | double | qb-pb | 98 fC, 100.0% / 23 fC, 100.0% | 98 fC, 100.0% / 17 fC, 100.0% | 98 fC, 100.0% / 23 fC, 100.0% |
| Nwise | double | q-pb | 46 fC, 100.0% / 73 fC, 100.0% | 73 fC, 100.0% / 74 fC, 100.0% | 45 fC, 100.0% / 73 fC, 100.0% |
| 6T | single | q | 10 fC, 100.0% / 100 fC, 100.0% | as hold | as hold |
| 6T | single | qb | 99 fC, 100.0% / 10 fC, 100.0% | as hold | as hold |
| 6T | double | q-qb | 8 fC, 100.0% / 8 fC, 100.0% | as hold | as hold |

"none" means no upset up to 100 fC.

Random campaigns, totals over the runs of each workload. Strikes and upsets are given by the struck cell's activity as hold / half-selected / written column, and the strikes on cells being written are counted apart.

| Workload | Cell | Strike | Strikes | Strikes on written cells | Upsets | Bits wrong | Words wrong | Words with two or more bits wrong |
|---|---|---|---|---|---|---|---|---|
| standby | Nwise | single | 1280 / 0 / 0 | 0 | 2 (2 / 0 / 0) | 2 | 2 | 0 |
| standby | Nwise | double | 1280 / 0 / 0 | 0 | 260 (260 / 0 / 0) | 248 | 212 | 31 |
| standby | 6T | single | 1280 / 0 / 0 | 0 | 394 (394 / 0 / 0) | 368 | 291 | 68 |
| standby | 6T | double | 1280 / 0 / 0 | 0 | 876 (876 / 0 / 0) | 732 | 468 | 200 |
| march | Nwise | single | 1100 / 26 / 142 | 12 | 2 (2 / 0 / 0) | 2 | 2 | 0 |
| march | Nwise | double | 1100 / 26 / 142 | 12 | 258 (227 / 4 / 27) | 246 | 210 | 31 |
| march | 6T | single | 1100 / 26 / 142 | 12 | 390 (340 / 9 / 41) | 366 | 290 | 68 |
| march | 6T | double | 1100 / 26 / 142 | 12 | 871 (758 / 17 / 96) | 729 | 467 | 199 |
| regfile | Nwise | single | 1117 / 9 / 142 | 12 | 2 (2 / 0 / 0) | 2 | 2 | 0 |
| regfile | Nwise | double | 1117 / 9 / 142 | 12 | 259 (229 / 3 / 27) | 247 | 211 | 31 |
| regfile | 6T | single | 1117 / 9 / 142 | 12 | 390 (346 / 3 / 41) | 366 | 290 | 68 |
| regfile | 6T | double | 1117 / 9 / 142 | 12 | 871 (769 / 6 / 96) | 729 | 467 | 199 |

A bit struck twice in one run can flip back, so a run may read fewer bits wrong than it had upsets.

![Fraction of cells upset against deposited charge](campaigns.png)
