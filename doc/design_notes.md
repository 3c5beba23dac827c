# Design notes

Each entry is a failure met while designing, with its cause and the fix that went in. Figures are from the schematic unless stated.

## Macro operating point took two minutes

The first access deck (6 cycles at tt) ran for 344 s. With `.options acct`, 120 s of it went to the initial operating point: direct Newton failed, dynamic gmin stepping took about 310 iterations, and each of them cost about 0.38 s of matrix load against 21 ms for a transient iteration. The bistable latches of the periphery and the preset cells make the DC solution hard to find.

The macro decks now start the transient from preset nodes (`uic`): every storage node of the array, both lines of every bitline at vdd, every wordline and the enables low. The first, idle cycle lets the periphery settle before any access. With `reltol=1e-3` and a 1 ns `tstep` the same deck runs in 78 s (526 iterations a cycle). Read access moved from 1.310 ns to 1.339 ns and write time from 0.649 ns to 0.638 ns against the run at `reltol=1e-4`.

## Split measure lost its vector

`meas ... find par('v(dl)-v(dlb)')` failed with "no such vector as v(pa_00)". ngspice turns `par()` into a hidden B source whose vector is dropped by the deck's `.save` list. The benches now find `v(dl)` and `v(dlb)` separately at the sense enable edge and subtract them in a `param` measure.
