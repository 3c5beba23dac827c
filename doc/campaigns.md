# Strike campaigns on the model

The campaigns strike every cell of the real-number model `lazel_sram_model`, for the Nwise macro (HARDENED 1) and for the 6T baseline (HARDENED 0). Every figure in this note comes from the model, with the params file named in its section, and not from the schematic or a layout. The model gives every cell the same critical charges, so the spread between cells is not in these figures.

## Run

- `make campaigns` (`model/campaigns.py`) on commit 87eb34b, with a clean working tree, with Icarus Verilog version 13.0 (stable) (v13_0).
- Sweep: each of the 256 cells struck once at every node and every characterised pair, in both stored states (every word written 0x00 or 0xFF through the port), at 1 fC steps up to the params file's QCRIT_RANGE_FC. The upsets that the model reported were checked against the bits read back wrong through the port, and agreed.
- Random: 20 runs of 64 strikes each on a physical checkerboard, with no scrubbing inside a run and every word read back at its end. Cell and node (or pair) are uniform, and the charge is exponential with a mean of 20 fC, drawn again above QCRIT_RANGE_FC. The seed is 1.

Note that a node whose critical charge equals QCRIT_RANGE_FC survived the whole critical-charge search, so the model holds it up to that charge, and a larger charge on it stops the run with an error.

## Params file `model/params/tt.svh`

The file's header reads:

> Placeholder with hand-estimated figures for the typical corner, until the model bench (python3 -m lazel.model) regenerates it from block simulations.

Fraction of cells upset, over every node (or pair) and both stored states, in percent:

| Charge (fC) | Nwise single node | Nwise double node | 6T single node | 6T double node |
|---|---|---|---|---|
| 5 | 0.0 | 0.0 | 0.0 | 0.0 |
| 10 | 0.0 | 0.0 | 0.0 | 100.0 |
| 15 | 0.0 | 0.0 | 100.0 | 100.0 |
| 20 | 0.0 | 20.0 | 100.0 | 100.0 |
| 25 | 0.0 | 40.0 | 100.0 | 100.0 |
| 30 | 0.0 | 60.0 | 100.0 | 100.0 |
| 40 | 0.0 | 80.0 | 100.0 | 100.0 |
| 50 | 0.0 | 100.0 | 100.0 | 100.0 |
| 60 | 0.0 | 100.0 | 100.0 | 100.0 |
| 70 | 25.0 | 100.0 | 100.0 | 100.0 |
| 80 | 50.0 | 100.0 | 100.0 | 100.0 |
| 90 | 50.0 | 100.0 | 100.0 | 100.0 |
| 100 | 50.0 | 100.0 | 100.0 | 100.0 |

Lowest swept charge that upset a cell, and the fraction of cells that it upset:

| Cell | Strike | Target | Stored 1 | Stored 0 |
|---|---|---|---|---|
| Nwise | single | q | none up to 100 fC | 65 fC, 100.0% |
| Nwise | single | qb | 65 fC, 100.0% | none up to 100 fC |
| Nwise | single | p | none up to 100 fC | 80 fC, 100.0% |
| Nwise | single | pb | 80 fC, 100.0% | none up to 100 fC |
| Nwise | double | q-qb | 20 fC, 100.0% | 20 fC, 100.0% |
| Nwise | double | q-p | 40 fC, 100.0% | 30 fC, 100.0% |
| Nwise | double | qb-p | 25 fC, 100.0% | 50 fC, 100.0% |
| Nwise | double | qb-pb | 30 fC, 100.0% | 40 fC, 100.0% |
| Nwise | double | q-pb | 50 fC, 100.0% | 25 fC, 100.0% |
| 6T | single | q | 12 fC, 100.0% | 11 fC, 100.0% |
| 6T | single | qb | 11 fC, 100.0% | 12 fC, 100.0% |
| 6T | double | q-qb | 8 fC, 100.0% | 8 fC, 100.0% |

Random campaign, totals over the runs:

| Cell | Strike | Strikes | Upsets | Bits wrong | Words wrong | Words with more than one bit wrong |
|---|---|---|---|---|---|---|
| Nwise | single | 1280 | 18 | 18 | 18 | 0 |
| Nwise | double | 1280 | 282 | 264 | 221 | 41 |
| 6T | single | 1280 | 710 | 634 | 421 | 164 |
| 6T | double | 1280 | 839 | 727 | 465 | 200 |

A bit struck twice in one run can flip back, so a run may read fewer bits wrong than it had upsets.

![Fraction of cells upset against deposited charge](campaigns.png)
