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

## Results

RESULTS_TABLE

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

RUN_TIMES

## Documents

- `doc/design_review.rst`: the faults found in the plan, each with its fix and the test or run that covers it.
- `doc/design_notes.md`: each design failure met so far, with cause and fix.
- The cell is adapted from "Nwise and Pwise: 10T Radiation Hardened SRAM Cells for Space Applications With High Reliability Requirements" (A. Seyedi, S. Aunet, P. G. Kjeldsberg, IEEE Access, vol. 10, 2022), Section III. The published cell pulls P and PB up with NMOS devices, which cannot be written in bulk SG13G2 at 1.08 V; Lazel pulls them up with PMOS P4 (gate QB) and P3 (gate Q).
