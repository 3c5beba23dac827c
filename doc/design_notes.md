# Design notes

Each entry is a failure met while designing, with its cause and the fix that went in. Figures are from the schematic unless stated.

## Macro operating point took two minutes

The first access deck (6 cycles at tt) ran for 344 s. With `.options acct`, 120 s of it went to the initial operating point: direct Newton failed, dynamic gmin stepping took about 310 iterations, and each of them cost about 0.38 s of matrix load against 21 ms for a transient iteration. The bistable latches of the periphery and the preset cells make the DC solution hard to find.

The macro decks now start the transient from preset nodes (`uic`): every storage node of the array, both lines of every bitline at vdd, every wordline and the enables low. The first, idle cycle lets the periphery settle before any access. With `reltol=1e-3` and a 1 ns `tstep` the same deck runs in 78 s (526 iterations a cycle). Read access moved from 1.310 ns to 1.339 ns and write time from 0.649 ns to 0.638 ns against the run at `reltol=1e-4`.

## Split measure lost its vector

`meas ... find par('v(dl)-v(dlb)')` failed with "no such vector as v(pa_00)". ngspice turns `par()` into a hidden B source whose vector is dropped by the deck's `.save` list. The benches now find `v(dl)` and `v(dlb)` separately at the sense enable edge and subtract them in a `param` measure.

## Dummy cells drew 3.6 mA

The first power run at tt gave 4.97 mW against the 0.4 mW limit, and an idle cycle drew 3.5 mA. The tile's 20 dummy cells had their wordlines low and both bitlines at vdd, and started from 0 V. Each settled with Q and QB near 0.29 V and P and PB near 1.02 V. In that state P3 and P4 are fully on against N5 and N6, so every dummy drew about 180 uA through its backup pair. The dummies are now written and held in state 1 through their own access devices (wordline high, BL at vdd, BLB at vss), and an idle cycle draws 39 nA. Power at tt came to 0.18 mW with a bring-up sense amplifier.

The same state matters for the real array at power-up. A cell that powers up in it stays there until it is written, and draws crowbar current through P4 and N5 until then.

## Critical charge ratio at about 1.1

The qcrit bench gives a ratio of 1.08 to 1.14 at the five corners against the 1.5 limit, with the sizes that the margins need (P3 and P4 at 2.0 um). The Nwise cell's weakest node is Q storing 1, struck low, at 7.3 to 13.8 fC. The 6T cell's weakest node is the same, at 6.6 to 12.8 fC.

The cause is the pull-up of PB. P3 takes its gate from Q, so a falling strike at Q turns P3 on against N6. When P3 is the stronger of the two, PB rises past vdd less a PMOS threshold and turns off P1, which is Q's only pull-up. The cell is then left with Q and QB low and P and PB high, and it stays there. The published cell pulls PB up with an NMOS gated by QB, which a strike at Q does not touch.

The write needs the same divider to go the other way. During a write of 0, P3 (gate Q, low) fights N6 (gate P, still high), and the level it reaches on PB must turn on N5 enough to beat P4, whose gate QB reaches only vdd less an NMOS threshold through N8. Both conditions are set by the ratio of P3 to N6 at full drive, and the skewed corners move that ratio in opposite directions: at sf a strong P3 lifts PB too far for the strike, and at fs a weak P3 leaves N5 off for the write.

Attempts, each run on the schematic with a one-cell deck (scratch runs at tt, sf -40 C, fs -40 C and 125 C, ss -40 C):
- P3/P4 0.9/0.13 um, N5/N6 0.4 um: the write completes at every corner, Q-node charge 7.2 to 10 fC, about the 6T value.
- P3/P4 2.0/0.13 um, N5/N6 0.4 um (the sizes that meet the write margin goals): the write completes, ratio 1.08 to 1.14 from the qcrit bench at all five corners.
- P3/P4 0.5/0.13 um and 0.3/0.13 um, N5/N6 0.6 um: the Q-node charge rises to 26 to 33 fC and to the 100 fC bound at most corners, but the backup pair is never written, so the cell fails the write at every corner run.

No sizing of this topology was found that meets both. A fix needs more than sizes, for example a column write assist that weakens P4 while the column is written (a lowered cell supply for the selected column), which changes the array and must go through the design review first. The row stays on the pending list with its best figure.
