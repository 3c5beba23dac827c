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

- P3/P4 2.0/0.13 um with N5/N6 at 0.8, 1.2 and 1.6 um: at 0.8 um the write completes and the Q-node charge is 9 to 12 fC; at 1.2 and 1.6 um the write fails at most corners and the Q-node charge rises only to 10 to 14 fC, because N5, now driven by the lifted PB, pulls P down against P4 during the strike.

No sizing of this topology was found that meets both. A fix needs more than sizes, for example a column write assist that weakens P4 while the column is written (a lowered cell supply for the selected column), which changes the array and must go through the design review first. The row stays on the pending list with its best figure.

The fix that went in separates the two conditions in time. N5 and N6 now take their sources from a column line `vsb`, which the `backup_assist` block grounds in hold and read and lifts to about vdd less an NMOS threshold while the column is written. The cell is sized for the strike alone: P3 and P4 at 0.40 um against N5 and N6 at 1.00 um. With the qcrit bench at both temperature ends of every corner (scratch `signoff sim` runs, schematic), the Q node storing 1 survives the full 100 fC everywhere, the lowest node is a main node storing 0 and struck up (QB in state 1, Q in state 0) at 55 to 99 fC, and the ratio is 7.7 to 10.0. The lowest ratio is at ss and sf, -40 C. A 100 fC strike at any node of either state upsets none of 15 neighbours on the same `vsb` line.

## Double-node strikes at half the lowest charge

With the lowest single-node charge at 55 to 99 fC, half of it on each of two nodes is 28 to 50 fC. The double-node stretch row now counts 3 or 4 upsets of the six strikes at every corner, where the first cut, at half of 7 to 14 fC, counted none. In the runs read, Q-QB upsets in both states and Q-P in state 1, and QB-P in state 0 at some corners. Q-QB at that charge writes the main pair outright. The backup nodes can then restore Q and QB only through P1 and P2, which are minimum loads with long gates and lose to N1 and N2. The same mechanism sets the lowest single node (QB struck up in state 1 turns N1 on). The row is a stretch row and gates nothing. Raising it needs stronger P1 and P2, which the write and the read stability pay for, so we leave it printed as missed.

## Checkerboard inverse read back as zero

The first tt run of the checkerboard gave 256 bits for pattern 0 and 0 bits for pattern 1. The generator inverted the presets and the expected data with `pattern` but wrote the pattern-0 data in both runs, so the inverse pattern was never written. The din sources of the checkerboard deck now carry `{vdd*abs(D-pattern)}`, and `tests/test_stimulus.py` checks the written levels of both patterns in ngspice.

## Write margin short at ss, -40 C

With the first-cut sizes (P3 and P4 at 0.9 um, access at 0.3 um) the write margin at ss, -40 C was 104 mV nominal, against a 100 mV limit at mean minus 4 sigma. P3 could not lift PB past N5's threshold against N6. Widening P3 and P4 alone levelled off near 200 mV, because P1 then held Q near 0.68 V. The fix was P3 and P4 at 2.0 um, the access devices at 0.40 um, P1 and P2 at 0.15/0.30 um, and N1 and N2 at 0.80 um to keep twice the access width. With 50 samples at ss the write margin's mean minus 4 sigma is 210 mV at -40 C and 305 mV at 125 C.

## Published cell

The published cell, with NMOS pull-ups on P and PB, was run through the same one-cell write (`benches/published`). At ss, 1.08 V, -40 C it does not write: after writing 0, Q is 0.005 V and QB 0.846 V, but P stays at 0.551 V and PB at 0.355 V, QB less a threshold, and the backup pair is left between states. Its P node also sags to 0.885 V in hold. At tt, with the present sizes, it writes in 4.81 ns of the 5 ns pulse, so the failure is at the slow, cold end rather than at every corner.

## Sense amplifier offset

The first sense amplifier had 21.6 mV of offset sigma at tt (20 samples). The input pair gives little gain before the latch fires, so the latch NMOS mismatch reached the input about doubled. The latch NMOS are now 3.0/0.30 um and the input pair 3.0/0.20 um, for 13.4 mV. With weak latch PMOS (0.8/0.20 um) the losing output rose to 806 mV at ff, -40 C, which the output latch could take as a set; the latch PMOS are now 2.0 um and the losing output peaks at 232 mV at ff, 125 C, 1.32 V.

## Offset bisection stalled at ss

A trial split within microvolts of the threshold held the latch near balance for about 0.9 ns, so the offset bench saw no clean decision. Sense enable is now held for 6 ns and the run is 5 ns long.

## Timestep too small in the sf checkerboard

In the first full run, the checkerboard at sf, pattern 0, stopped at 336 ns with "timestep too small" at the clock buffer's inner node, 1.3 ns after a rising edge. The other nine checkerboard runs passed. The run is deterministic: the same deck cut at 345 ns failed at the same instant after 37,094 iterations. With the same deck, a 0.5 ns `tstep` ran through in 483 s and 18,187 iterations, `reltol=5e-4` in 575 s, and trapezoidal integration in 345 s. The macro decks now use a 0.5 ns `tstep` with gear integration and `reltol=1e-3`.

## Sense bench timed the wrong cycle

With the sense amplifier's outputs swapped as a test case, the sense bench reported a delay of about 10 ns, because its measures found the edge of the next cycle. A broken amplifier then looked slow rather than wrong. Each measure of the sense bench is now limited to its own cycle, and the swapped case gives `dout_ok = 0` and no delay.

## Cellwrite settled between states

The first far-end cellwrite bench set its cells with `.nodeset` only. At tt the written cell settled at Q = QB = 0.44 V and P = PB = 0.62 V, and its crowbar current held vsb15 at 33 mV. Every cell of the column is now set with `.ic`. At ss, -40 C the operating point then failed in gmin and source stepping, which `.nodeset` on the buffered inputs cured. The write margin bench lost the stored state in 4 of 50 samples at ss, -40 C for the same reason and now uses `.ic` as well.

## Release enable never rose

In the first cellwrite run the backup pair was not written (PB stayed at 0.065 V). The new delay nets of `timing_control` were called e0 to e5, and e0 was already the inner net of the write-enable stack, so the release NAND never saw its window. The nets are now late0 to late5.

## Release window too long

Taking the end of the release from the existing delayed clock (`cd`) kept vsb high until 1.8 ns after clk, so P fell about 2.0 ns after clk and the cell's write took 1.48 ns from the wordline at tt against the 1.4 ns row. The release now has its own chain. With two stages (release ending 0.66 to 0.79 ns after clk) the write was lost at ss, -40 C, fs, 125 C and sf, -40 C with the 4-sigma shifts; with four stages it wrote at every point tried. Six stages are used, ending the release 1.35 to 1.62 ns after clk at ss, for margin. The threshold between two and four stages was not searched.

## Tile LVS and DRC

- LVS first reported a device that reached its net only through the substrate. Each row's two vss lines on Metal3 met only through the substrate taps. A Metal4 strap in every cell now joins them and the rows.
- DRC reported Act.d on the substrate tap (0.34 by 0.34 um, under the 0.122 um2 minimum area) and V1.c1 on the vdd via at the tile's edge. The tap is 0.34 by 0.40 um, and Metal1 ends 0.05 um past the via.
- The dummy rows share their bitline contacts with the neighbouring real cells, so a dummy with its wordline at vdd would have tied a real bitline to its Q. Each dummy is now two half-cells with the wordline at vss, Q at vss and P on its vsb line. It holds 0 from any power-up state and draws under 6 nA with vsb at 0 or 0.6 V (one-off deck at tt, ff and fs).

## Presets ignored on the extracted tile

The first access run with the extracted tile stopped with ".ic syntax error", after "IC on non-existent node" for every cell of the tile. The presets named xtile.xr0c0.q, a net inside the schematic's cell instance, while the extraction is flat and names it xr0c0_q. The tile's schematic now writes each cell as its two half-cells on tile-level nets with exactly the layout's label names, so one name reaches the schematic and the extraction, and the generator writes the tile's nets that way.

## Tile critical-charge bench too slow

With the 6T cells in the same deck as the tile, each bisection step simulated 380 devices, and the bench took 4.5 minutes of one core at tt. The 6T cells now have their own small deck in the same session, and the tile's zero-charge check is made once a state, so the bench takes 97 s at tt.

## Macro deck cost

The ten checkerboard runs cost about 130 core-minutes in the first cut. Measured on a 6-cycle access deck with `.options acct`:
- Launching every input with the falling clock edge removed two breakpoints a cycle, and vntol=1e-4 saved another 4%; the sf checkerboard went from 553 to 481 iterations a cycle with the same bits and split.
- chgtol=1e-13 halved the time points but moved read access by 19% at tt, and trtol=14 by 5%. Looser gear tolerances (reltol 1.5e-3 and 2e-3) moved ss read access and write time by 2 to 3%. PWL inputs through B sources removed the breakpoints and stepped over the edges, losing a read. None of these is used.
- KLU gave the same figures in 11% less time on the access deck at ss, 125 C, and is used in every macro deck.
- Trapezoidal integration took 17% fewer iterations on the access deck and moved ss read access by 1 to 4%, which the checkerboard, judging only bits and the split, could bear. It stopped both checkerboard runs tried with "timestep too small" at the bench's clock buffer (`xbclk.net1`), at ss pattern 0 (306.8 ns) and sf pattern 1 (466.3 ns), each about 1.5 ns after a rising clock edge. Gear at reltol=2e-3 stopped the same way at ss pattern 1 (296.9 ns). The macro decks keep gear at reltol=1e-3, which ran both cases through (256 bits, 754 and 774 s of one core).
- The offset search changed its trial split with `alterparam` and `reset`, which rebuilds the circuit for every trial. It now alters the two DC sources directly, with the same offsets to the last digit over three samples in 20% less time, and searches +-100 mV in 10 steps (0.2 mV) where it searched +-200 mV in 12, since the offset sigma is 11 to 15 mV.

## Wire estimates short of the drawn cell

The wire estimates assumed a 4.0 um by 3.0 um cell. The drawn Nwise cell is 8.2 um by 4.4 um, with its taps in every cell and the storage diffusions kept apart, and its extraction (`signoff extract`, schematic names) gives 1.9 fF of wordline, 0.92 fF of bitline and 2.6 fF of `vsb` wire per cell. The quads, the critical-charge decks, cellwrite and the write margin bench now take their wire from those figures, so a `vsb` line carries about 65 fF with its cells instead of the 50 fF planned. The follower still lifts the far-end line to 516 mV at ss, -40 C (scratch cellwrite run), and its 90% time there is 0.40 ns, which the stretch row `vsb_rise` prints as missed against 0.2 ns.

## Noise margin runs stopped at their start

In the first CI run with the assisted cell, one of 50 samples of the RSNM bench at each temperature end of ss stopped with "timestep too small" at the wordline buffer's inner node, 0.4 to 5.7 ns into a trial (samples 48 and 49; with the same deck run again, samples 4 and 48). Each trial started from the preset nodes with `uic`, so every node without a preset, and the links on either side of the noise sources, started at 0 V against its neighbours. The trials now start from an operating point held at the presets, and all 100 samples at ss run through (mean 289.9 and 227.4 mV, sigma 6.8 and 6.3 mV at -40 and 125 C, scratch `signoff sim` run).

## Checkerboard stopped at fs, pattern 1

In the first CI run with the assisted cell and the extracted tile, the checkerboard at fs, pattern 1, stopped with "timestep too small" at 386.6 ns, 1.6 ns after a rising clock edge in a read, naming the bench's clock buffer (`xbclk.net1`); the other nine checkerboard runs passed. The stop is deterministic and did not move with itl4=40, a 0.25 ns tstep or gmin=1e-10 (each the same instant, scratch runs of the same deck). With `rshunt=1e9`, 1 Gohm from every node to ground, the run went through with 256 bits and a 702 mV split in 713 s of one core. The checkerboard and distinct decks take that option. It draws at most about 1 nA a node, which would show in the access deck's standby current and in the power deck, so those keep the plain options. The node that lost convergence was not found: a diagnostic run saving every node was started and ended before it reached the stop.

The shunt did not cure it. In the next CI run (clean clone of 13a8968) fs, pattern 1, ran through, and fs, pattern 0, stopped the same way at 646.3 ns, 1.3 ns after the last rising clock edge, again naming `xbclk.net1`. Every stop seen so far (two CI runs, four scratch runs with other integration settings, and the first cut's stop at 336 ns with a 1 ns tstep) falls 1.3 to 1.9 ns after a rising clock edge at ss, sf or fs, where the delayed clock `cd` rises through its long-channel chain. The first cut ran all thirty of its CI checkerboard runs through with gear, reltol=1e-3, a 0.5 ns tstep and the default solver and vntol; every run that stopped since then had KLU, vntol=1e-4 and the inputs launched at the falling clock edge, and the array had its vsb lines and the extracted tile. Which of these matters has not been separated.

A run of the same fs, pattern 0 deck cut at 646.28 ns with every node saved (scratch, outside CI) shows what switches in the last 1.3 ns before the stop. In `timing_control` the delayed clock `cd` rises from -0.01 V to 0.50 V and the release window falls from 0.61 V to 0.01 V in the same 0.12 ns, each driving its gates with a sharp last stage, while the read's bitlines are still falling. The release edge is not the cause. With the release chain cut from six long stages to four (scratch run), which moves the release's end about 0.4 ns earlier, the same deck stopped at the same instant, 646.299 ns, now naming the chip-select buffer (`xbcs.net1`), while every cellwrite row still held at every corner, both 4-sigma runs included (worst write 0.76 ns, lowest vsb 492 mV). What remains at that instant is the rise of `cd`, which the first cut's stop also met. The next step is a run cut a few picoseconds before 646.299 ns with `.options acct` and the Newton iterations traced, to find the device or node that fails to converge, rather than another global option.

## The checkerboard's stops were runaway Newton iterates

The stops were traced with floating-point traps (scratch runs under gdb, with invalid operations trapped from the start and, in a second run, overflow and division by zero trapped from 70 s into the run, so that none of the set-up's benign ones counted). The first NaN of a stopped run is made inside the PSP 103 model's evaluation in `psp103.osdi`, a square root of a negative number, for the PMOS of `timing_control`'s `holdb` inverter at ss, pattern 0 (a run at reltol=3e-3 that stops at 81.3 ns, 1.3 ns after a falling clock edge), and for a read column-mux PMOS in the CI deck of fs, pattern 0 (646.299 ns). At that Newton iterate the inverter's drain and gate stood at 66 MV and 33 MV: the iterate had run away. PSP 103 through OSDI has no voltage limiting, and after the failed step ngspice starts every smaller step from that iterate, so the step falls to 6e-22 s and ngspice names the first node in its list (`xbclk.net1` is the first after the supplies and the clock source), not the node at fault. No overflow or division by zero came before the NaN. DC and transient sweeps of single devices over -6 to 6 V at every terminal gave no NaN, so the model fails only at such runaway iterates.

The iterate is made by the circuit's edge, the delayed clock `cd` switching the latch enables and the sense amplifier, so the stop falls at the same instant (646.299 ns) with KLU or the default solver, vntol of 1e-4 or 1e-6, abstol of 1e-11, a 0.25 ns step, or the release chain shortened. Looser integration makes runaways more likely: at reltol=3e-3, three of four checkerboard runs at ss, sf and fs stopped, and the one that ran through (tt) moved the split from 738 to 831 mV, so that setting is not used. A tighter tolerance takes smaller steps through the edge: the same fs, pattern 0 deck ran through at reltol=5e-4 (256 bits, 689.8 mV split, 915 s), at 7e-4 (256 bits, 693.2 mV, 811 s), and at reltol=1e-3 with 0.1 fF added to every node (256 bits, 702.0 mV, 717 s).

So the checkerboard and distinct decks now run through `lazel.macro`, a command bench that composes the deck with signoff's header and netlist (the drawn tile's extraction and the listed blocks) and the rest of the macro from `spice/`, runs it, and after a 'timestep too small' stop, and only then, runs it once more at reltol=5e-4 and prints a note with the first run's stop time. Any other ngspice error, a failed or missing measure, or a second stop fails the run. The figures come from one complete run of the same circuit. The distinct deck ran through this bench at tt with 256 bits (scratch `signoff sim`).

The CI run of 618f69e ran all ten checkerboard runs to 256 bits, fs, pattern 0, through the second run: its first run stopped at 646.299 ns as before, and the run at reltol=5e-4 gave a 689.8 mV split. That second run cost about 17 core-minutes, and the CI run took 202.5 core-minutes against the budget of 200. The function decks now also take `cshunt=1e-16`, 0.1 fF from every node to ground, which holds a small node near its last value between Newton iterations. With it the fs, pattern 0 deck ran through at reltol=1e-3 (256 bits, 702.0 mV), and against the CI run of 618f69e the split moved from 737.8 to 737.2 mV at tt, from 657.5 to 657.4 mV at ss and from 595.2 to 592.7 mV at sf (pattern 0, same bits, scratch runs of that run's decks), in the same time. The second run stays for any stop that remains.

## Critical-charge runs at 25 ps

The critical-charge decks held their largest time step at 10 ps, a fifth of the strike's rise time constant. At 25 ps every charge of the cells came out within one 0.1 fC step of the search of the 10 ps runs, at tt (identical), ss -40 C (Nwise 64.89 against 64.79 fC, 6T 8.45 fC both) and fs 125 C (64.31 against 64.40 fC, 6T 6.79 fC both), in 30 to 50% less CPU time (scratch runs of `lazel.qcrit` on the CI netlists of 13a8968). The first try at ss -40 C stopped the search: the check that a cell still holds at the strike's start interpolated between a point before the strike and one after it, where the struck node had already moved. The check now looks two steps before the strike, where both neighbouring time points lie before it, and a test holds that case.

## CI over its CPU budget

The CI run of 92205ac, with the strikes at 25 ps, the offset search at 100 ps and `cshunt` in the function decks, took 163.3 core-minutes and 29.9 minutes of wall time, with all ten checkerboard runs through at the first run (9 to 10 minutes each). The same decks' circuit had taken 13 to 15 minutes a run in the CI run of 13a8968, so much of the difference is the machine's speed on the day; the budget holds with about 35 core-minutes to spare on this run.

The write-margin bench was tried at a 100 ps and a 200 ps step instead of 50 ps (scratch runs of CI samples at ss): 100 ps moved four of five samples by 1 to 3 mV and 200 ps one sample by 2 mV, so it keeps 50 ps.

The CI run of 13a8968 took 232.4 core-minutes on 8 cores against a budget of 200, so a 2-core machine would need about two hours. The ten checkerboard runs took 145 core-minutes, 13 to 15 minutes each with eight runs in parallel against 12.6 to 12.9 minutes in scratch runs three at a time. The rest is mostly the critical-charge searches (20 core-minutes for the cells at both temperature ends of five corners, 13 for the drawn tile), the offset search (19) and the write margin (10). No saving of the size needed is in hand: KLU, the aligned launch and vntol together took about 20% off the checkerboard, and every looser integration setting tried either moved read access by more than 2% or stopped a checkerboard run.

## Model read access against the macro

The first model bench ran the macro's access deck as the function decks run it, at reltol=1e-3, and the model missed the transistors by 3.9% at tt (model 1.233 ns, macro 1.283 ns), over the target of 3%. Measures added to a scratch copy of that run's deck put the whole 50 ps in the delay from clk to sense enable (1.085 ns in the macro against 1.034 ns in the read-path block run), while the sense amplifier and output latch agreed within 5 ps. The same deck at reltol=1e-4 read 1.244 ns with 1.037 ns to sense enable, so the gap was the integration of the long-channel delay chain, not the model. Loading the block run's sense enable with eight real sense amplifiers and its inputs with real latches moved it by 2 ps only.

The model bench therefore runs the macro's access deck at reltol=3e-4: 1.257 ns in 135 s of one core at tt, against 1.244 ns in 182 s at 1e-4 and 1.263 ns in 115 s at 5e-4 (scratch runs of the tt deck). At 1e-4 all five corners agreed within 0.32% (`signoff sim ... model`, commit 76390e2 with the working tree), at 22.2 core-minutes for the five corners.

## CI over its CPU budget with the model bench

The CI run of a759fa8, the first with the model bench, the controller's benches and flow and the sense amplifier fault, passed both configurations in 40.4 minutes on 8 cores and took 219.7 core-minutes (218.6 user, 1.1 system) against the budget of 200. The ten checkerboard runs took 12.1 to 13.2 minutes each (125 core-minutes), against 9 to 10 minutes in the CI run of 92205ac with the same decks; the model bench took about 20 core-minutes (14 in ngspice, 12 of them in the macro's access deck at five corners, and 6 in its critical-charge searches); the distinct deck 12. The same tt checkerboard deck ran in 10.1 minutes beside four other runs (scratch), so the runs lose about a fifth of their speed when eight run at once on this host.

Two more settings were tried on the CI's checkerboard decks to cut their time, beside the reltol=3e-3 of an earlier note (scratch runs, five at once):
- trtol=10 took the tt deck from 603 s to 560 s but moved its split from 737.2 to 748.7 mV, and the fs, pattern 0 deck stopped with 'timestep too small' at 236.6 ns;
- a 1 ns tstep in place of 0.5 ns took the tt deck 612 s against 603 s, with the same bits and split within 0.02 mV.

Neither is taken. The budget stays unmet and is listed in `signoff/pending` with its figure.

The next CI run (clean clone of 13528b3, the same decks with at most six signoff runs at once, on the thought that eight at once slowed each run) passed both configurations with the same figures, but took 59.3 minutes of wall time and 267.9 core-minutes (266.5 user, 1.5 system). Its checkerboard runs took 13.2 to 15.7 minutes each with six at once, against 12.1 to 13.2 minutes with eight at once an hour earlier, so the host's speed moved far more between the runs than the number of runs at once could explain, and the default went back to one run a core. On this host the CI's CPU time is set mostly by the ten checkerboard runs and by the host's speed on the day: 163.3 core-minutes (92205ac), 219.7 (a759fa8) and 267.9 (13528b3) with nearly the same circuit.

## CI CPU time on a host whose speed drifts

The host's speed moves by a quarter within half an hour. The access deck at tt, 125 C took 94.3 s of user time alone and 92.7 to 107.5 s eight at once. In the series that followed, it took 91.9 s alone, 83 to 86 s eight at once, 74 to 79 s four at once, 72.1 s alone and 75 to 77 s eight at once (scratch runs, 2026-12-23, within about 25 minutes). Running eight at once costs 4 to 8% against one at a time, far less than the drift, so the CI's CPU time depends on when it runs. The settings below were judged by Newton iterations from `.options acct` on that deck (3334 iterations, 620 accepted and 147 rejected time points, 476 iterations a cycle), not by time.
- itl4 of 5 or 20 and maxord=3 gave the same iterations to the last one, so every rejected point is a truncation-error rejection and none a Newton failure. abstol=1e-10 saved 2%.
- chgtol of 2e-14, 3e-14 and 5e-14 saved 9 to 21% but moved read access by -5 to -16% and the split by +3 to +15%. trtol=3 took 4415 iterations against 5187 at reltol=3e-4 and read 1.4407 ns against 1.4327 ns there and 1.4195 ns at 1e-4, so the model bench keeps reltol=3e-4.
- vntol=1e-3 saved 3.7% and a 2 ns largest step 4%, together 5.1% (3165 iterations). Read access, write time and split moved by less than 0.01%, but the standby current moved by 0.4% at 125 C and, in the model bench's access run at tt, by 8% (0.233 to 0.252 uA) under the larger step.
- Trapezoidal integration now runs the checkerboard through at tt, ss, sf and fs in both patterns (eight scratch runs, 256 bits each), but moved the splits by +1.8 to +3.3% (ss, pattern 1: 657.3 to 679.2 mV) away from the tighter runs, whose split falls as reltol tightens. It is not used.

The function decks take vntol=1e-3 and the 2 ns largest step, and the access, power and energy decks keep vntol=1e-4 and the default step for their standby and supply currents. All ten checkerboard runs went through at their first run with 256 bits (scratch `signoff sim`), and the splits moved by -0.3 to +1.4% against the CI run of a6a916c, the most at sf, pattern 0 (592.7 to 601.2 mV).

The critical-charge searches now share their runs. The hold deck holds four independent cells, and each run used to strike one of them. Each cell now has a lane of searches taken in turn, and every run strikes each cell that still has a search, so the runs number the longest lane's trials. Each search makes the same trials as before. At tt the qcrit bench took 56.5 s of CPU time for its three temperatures against 111.2 s, with the same charges except two of the 6T cell at 27 C, one 0.1 fC step apart (9.23 to 9.33 fC and 99.07 to 98.97 fC), because the other cells' strikes add time points. The model bench's search took 51 runs in 26 s against 159 runs in 64 s, with the pair and 6T charges within 0.2 fC. The committed `model/params/` and the campaigns that read them are from the bench before this change.

The CI run of 0303966, with both changes, passed both configurations in 43.8 minutes and took 231.8 core-minutes (230.6 user, 1.2 system). All ten checkerboard runs went through at their first run, but took 12.5 to 14.0 minutes each, against 12.1 to 13.2 minutes in the run of a759fa8 with 5% more iterations, so the host was slower than in that run. The checkerboard alone took 137 core-minutes, and the rest 95, of which the model bench 18.5, the distinct deck 14.0, the offset search 13.9 and the write margin 8.0 (file times of the run folders). No setting found here cuts the checkerboard's iterations by the third that the budget would need on such a host without moving its split by several percent or stopping a run, so the budget stays in `signoff/pending` with its best figure, 216.7 core-minutes (a6a916c). The next CI run (clean clone of 8fc06f8, the same circuit and benches) gave the same figures in 42.3 minutes and 225.6 core-minutes, with checkerboard runs of 12.5 to 13.2 minutes. The run of 2552b8a after it, again the same circuit, took 41.5 minutes and 215.5 core-minutes, with checkerboard runs of 11.8 to 12.6 minutes, the best figure so far and still over the budget. The access deck's time points point to where a larger saving lies: its idle cycles, with `cs` low, took 73 and 83 accepted points against 83 to 96 for a read or a write, and most points fall in the 2.5 ns after each clock edge. The clocked periphery's delay and release chains, which switch every cycle whether or not the macro is selected, set the step count more than the array does, so fewer sequential stages in `timing_control` are the next thing to try. Gating the chains with `cs` would help only the idle cycles, and the checkerboard has none but its first. A scratch copy of the access deck at tt, 125 C with four stages taken out of each of the two long-channel chains (the delayed clock's and the release window's), which breaks the macro's timing and is no design, took 2782 Newton iterations against 3334, 17% fewer, so each long stage costs about 2% of the macro decks' time. The same delays from fewer, longer stages would keep the function and save about that much on every macro deck, but every timing row at every corner would have to be run again.

The commits 0303966, 8fc06f8 and 2552b8a named above were not kept in the history; their sources are those of commit c4b4c01.

## Sense enable half a nanosecond late, and the delay chain's stages

The same delays from fewer, longer stages did not save the time that the note above hoped for. A scratch `timing_control` with the delayed clock from three long-channel stages, each loaded by a gate pair of 1.9 times its own, and the release window from two, each loaded 3.1 times, matched the seven- and six-stage chains within 5% at tt, ss (both temperatures), ff, sf and fs (scratch deck of the block alone), and took 3328 Newton iterations on the access deck at tt, 125 C against 3334. The 17% of the earlier scratch run came from the shorter delays, which put the chains' edges closer to the rest of each clock edge's activity, and not from the number of stages.

The shorter delay is also the better design. Sense enable found 600 to 870 mV of split on the access deck (tt 125 C 850, ff -40 C 865, fs 125 C 712, ss 125 C 677, sf -40 C 611 mV), five to seven times the 120 mV that the amplifier needs, so each read waited 0.2 to 0.5 ns for nothing. The bitlines of a 16-row column fall fast: with three bare stages (0.35 ns at tt) the split was still 450 mV at tt, but only 122 to 130 mV at sf, -40 C, and with one stage sense enable came before the wordline had moved the bitlines at all (the reads were still right, because the bitlines split on while the amplifier resolved; not a design to keep). A chain whose delay rises only through NMOS pull-downs, to follow the cell's read current at sf, gave the same ratio of sf to tt delay (1.05) as the plain one, so it did not help.

The delayed clock now has three long-channel stages, each loaded by a gate pair of 0.8 times its own (0.50 ns at tt, 0.80 ns at ss, 125 C, 0.53 ns at sf, -40 C, against 0.78, 1.23 and 0.82 ns). On the access deck it gave splits of 720 mV at tt, 125 C, 562 mV at ss, 125 C, 736 mV at ff, 423 mV at sf and 610 mV at fs, with read access 0.20 to 0.47 ns shorter (ss, 125 C: 1.575 against 2.043 ns), the write times within 0.02 ns and 5 to 11% fewer Newton iterations. A load of 0.6 times left 312 to 357 mV at ss, -40 C and sf with no fewer iterations, so 0.8 keeps the margin. The release window keeps its six stages: with two, the access deck at tt, 125 C still read every bit right, but its write-time measure found a storage node of word 31 that never crossed half supply, so the release ended before the backup pair had flipped. The checkerboard at sf, pattern 1 took 28,792 iterations against 30,801 (-6.5%) and read 256 bits with 403.6 mV of split against 586.9 mV (pattern 0: 410.4 mV); the cell write bench held every row at every corner, both 4-sigma runs included, with the same figures within 1 ps and 1 mV (scratch `signoff sim` runs, 2026-12-24).

The offset search spent 45% of its time in operating points. Each of its twelve trials starts with one, and Newton's method failed from zero volts on the output latch, so gmin stepping took about 276 iterations each against 334 for the trial's transient. A `.nodeset` of the latch holding 0, the state that it settles to anyway, brings each to 38. Over the 150 samples at tt and its two temperatures, 146 offsets came out the same and 4 moved by 1 to 5 steps of the search's 0.2 mV, trials so close to the threshold that a small change in the starting point decides them; the sigma moved from 13.355 to 13.357 mV and the search took 5.6 against 7.3 minutes of CPU time (scratch `signoff sim`, 2026-12-24).

The access deck's standby current took in the tail of the clock edge. Its window began 1.5 ns after the last rising edge, when at ss, 125 C the supply still drew 31.6 uA with the old delayed clock and 16.4 uA with the new one, and swung to -3.8 and -2.9 uA half a nanosecond later, before settling near 0.5 uA from 3 ns on (scratch runs of the access deck with the supply current saved). So the figure moved from 0.685 to 0.265 uA with the delayed clock, while the supply current after settling was the same within 0.03 uA. The window now starts 3 ns after the edge and ends 0.5 ns before the next (68 to 69.5 ns), and a stand-in test with a 50 uA tail for 2.5 ns after the edge holds it to the settled current.

The CI run of 1970c71, with the shorter delayed clock, the offset search's starting guess and the settled standby window, passed both configurations in 39.5 minutes and took 211.8 core-minutes (211.0 user, 0.8 system), the best so far and still over the budget of 200. By the run folders' file times the checkerboard took 126.5 core-minutes, 12.0 to 12.4 minutes a run against 11.8 to 12.6 in the run of 2552b8a with 6.5% more iterations, so the host was again slower, and ss, pattern 1 stopped with 'timestep too small' at 96.8 ns and ran again at reltol=5e-4 (17.3 minutes, 544.9 mV, 256 bits), a new stop with the new timing. The offset search took 10.7 core-minutes against 16.3, the model bench 16.2 against 17.7 and the distinct deck 12.8 against 14.8. The budget stays in `signoff/pending` with 211.8 core-minutes as its best figure. The CI run of 8018894 an hour later, with the same circuit and benches and only documents and a comment changed, gave the same figures and took 256.1 core-minutes in 48.9 minutes, with checkerboard runs of 13.1 to 15.3 minutes against 12.0 to 12.4: the host's drift alone moved the total by a fifth. The run of 5007f0d after it, again only documents changed, took 274.7 core-minutes in 51.9 minutes with checkerboard runs of 15.0 to 16.4 minutes and the same figures.

Where the macro decks' time goes, from `.options acct` on the access deck at tt, 125 C (scratch, 2026-12-24): 91.2 of 98.5 s of analysis went to loading the devices, 3.3 s to factoring the matrix and 0.8 s to solving it, with 7.6 s more to expand the subcircuits before the run. That is 27 ms a Newton iteration for 3,552 PSP 103 devices, 7.7 us each, so only fewer device evaluations save time. `bypass=1` changed neither the iterations nor the figures, so the OSDI devices are evaluated at every iteration whatever their terminals did. The device count is set by the macro: 2,760 in the array (360 of them in the extracted tile with its dummy ring), 790 in the periphery, and the benches' kit buffers. The cycles are set by the specification: each checkerboard run writes and reads 32 words after one idle cycle. What is left is Newton iterations a cycle, about 440 after the changes above, and every setting that cut them further moved a figure or stopped a run. At 27 ms an iteration, ten checkerboard runs of 65 cycles cost about 130 core-minutes, so with the rest of CI at 85 core-minutes the budget of 200 is out of reach on this host without weakening what the benches check.

## A cell on a released column line was the weakest cell

The column design released one `vsb` line per column, down all 16 rows, for every write, and its benches struck cells only in hold. The design review's one-cell runs struck an unwritten cell on a released column (the column's footer, follower and 60 fF on the line, the release high from 0.8 to 2.5 ns, the strike at 1.3 ns). Q storing 1 upset at 4.0 to 4.6 fC and P storing 0 at 2.2 to 2.4 fC at tt, ss -40 C and fs 125 C, below the 6T cell's 6.5 to 9.3 fC and far below the same cell's 55 fC and more in hold. The cause is the assist itself: with `vsb` lifted to about vdd less a threshold, N6 sits near its threshold, so the weak P3 lifts PB after a small dip of Q, which is exactly how the write works. Each write exposed 128 cells for about 1.5 ns, so the macro's upset rate under a busy register file was set by those windows and not by the hold figures.

Each row now has two lines, one a word, and the row's own `backup_assist` releases a line only while the row's wordline and that line's `rel0` or `rel1` are high. No cell outside the written word sits on a released line. The unwritten cells keep a grounded line: the row's other word sees an ordinary read disturb, and the cells of other rows on the written column see their bitline driven low with their access devices off.

## Release end timed from the wordline enable

The plan expected that gating the release by the wordline would leave the column design's release, which ended 0.64 ns after the far-end wordline at ss, -40 C, only about 0.1 ns long, and lose the write. The first run of the row assists with that release chain unchanged (six long-channel stages from the buffered clock, scratch cellwrite runs at five corners, both ends, with and without the 4-sigma shifts) wrote at every point, with 0.26 ns from the far-end cell's backup flip to the release's end at ff, -40 C and 0.30 to 0.61 ns elsewhere. The line starts to rise 0.19 ns after the far-end wordline at ss rather than 0.7 ns later, because the assist sits beside the wordline driver and takes the wordline at its near end.

The chain now starts from `wlen`, which adds the wordline enable's delay and its wire. With eight stages the margin grew to 0.51 to 1.18 ns, but the cell's write took 1.63 ns from the wordline at ss, 125 C against the `cell_write_time` row's 1.4 ns, because P falls only once the line is grounded again. Six stages from `wlen` give 0.36 to 0.84 ns of margin and 1.28 ns at ss, 125 C, with the shifts or without them.

## Gating of the row assists

The plan offered two forms of each line's release logic: (a) a NAND2 of the wordline and `rel` on the footer's gate and an inverter on the follower's gate, 16 devices a row, and (b) two parallel footers gated by the row NAND's output and by `rel` inverted, with two followers in series gated by the wordline and by `rel`, 8 devices a row with no logic gates. Both were run on the access deck at tt, 27 C with `.options acct`, the tile as its schematic and the same `timing_control` (scratch runs, 2026-12-24), with (b)'s followers at 12 um and its `rel` and `reln` drivers sized for 16 rows so that it lifts a line about as fast as (a).

| Access deck, tt, 27 C | (a) NAND2 and inverter | (b) parallel footers, series followers |
|---|---|---|
| MOSFETs in the macro | 3742 | 3626 |
| Newton iterations | 3504 | 3425 |
| accepted / rejected time points | 706 / 163 | 706 / 166 |
| clk to the far-end wordline | 0.514 ns | 0.679 ns |
| split at sense enable | 631.7 mV | 215.1 mV |
| supply charge of a write cycle | 1.79 pC | 2.62 pC |

Over five runs (tt at two tolerances, ss at both ends, sf -40 C) form (b) took -2.3% to +3.8% of form (a)'s iterations, so neither form adds iterations that the other saves. Form (b) hangs about 20 fF of follower gate on each wordline and 30 fF of footer gate on the row NAND's output, which delays the wordline by 0.17 ns at tt and 0.26 ns at ss, -40 C. Sense enable is timed from the clock, so the split fell to 3 to 9 mV at ss and sf, -40 C against the 120 mV row, and doubling the row NAND won back only half of it at tt. Its global `rel` and `reln` lines switch about 620 fF each write against 100 fF, 0.99 pJ more a write. Form (a) is used.

## Strikes during a write

The first write deck held the written row's wordline high for 2 ns around the strike. In the macro it stays high for the whole high phase, and with the wordline held to 5 ns the half-selected cell's Q storing 1 fell from 94.7 to 86.5 fC at ss, -40 C, while the lowest node (QB storing 0, 63.2 fC) did not move (scratch `signoff sim` runs). The deck now holds the wordline and keeps the bitlines floating for 4 ns, and releases the other word's line for 2 ns, longer than the macro's 0.7 to 1.2 ns.

With the wordline held for 2 ns the half-selected cell was weaker than in hold at ss, 125 C (45.95 fC against 55.42 fC, QB storing 0), because the strike lands while the bitline on its 0 side is still high and works with the read disturb. With the wordline held for the whole phase the CI run of 1463a56 found Q storing 1 of the half-selected cell upset at 26.3 fC there (81.7 fC at ss, -40 C, and at least 100 fC at every other corner and end): struck down while the wordline stays high, Q is not restored by the precharged bitline, and the access device on the QB side lifts QB from its floating bitline. The ratio to the 6T cell's hold charge is 3.99 there, which meets the row's 1.5 and misses the design target of 5. Not yet mended: a shorter wordline pulse for writes, or a stronger pull-down against the access device on the half-selected word, are the candidates, and each moves the write and read rows. The figure depends on the strike's instant: at fs, 125 C strikes at 1.2, 1.3, 1.5, 2.0 and 2.6 ns gave 63.2, 59.2, 61.0, 78.1 and 78.8 fC, so the 1.5 ns strike of the bench is within about 2 fC of the lowest of those instants. The earliest of them starts 0.2 ns after the wordline's edge at its driver's input. A strike while the wordline rises upsets the half-selected Q storing 1 at far lower charge, and no bench strikes that instant.

A second ngspice session in one Python process that loads the OSDI models again reports them unknown ("Unknown model type pspnqs103va"), so the kit tests of the critical-charge search share one session.

## Tile drawn with two lines a row

The column design's cell shared its backup pair's source diffusion and contacts with the mirrored row above or below. With lines per row that sharing would have joined every row's line of one parity in a column into one net. Each row's backup sources now sit on their own diffusion, 0.255 um in from the cell's edge, so the diffusions of neighbouring rows are 0.21 um apart, and the cell grew from 4.4 to 4.87 um in height. LVS of the tile shows the eight lines as separate nets, each with its two cells' N5 and N6, and the dummies' backup sources and P tie to vss.

- The first draw put the lines' centres at computed midpoints off the 5 nm grid, and DRC flagged the lines and their vias. Centres are now rounded to 5 nm and widths to 10 nm.
- Lines filling the whole 0.69 um gap beside the vss line came within 0.24 um of the wordline, and the wordline's wire in the tile rose from 15.6 to 25.1 fF (9.4 fF of it coupling to each line). The lines are 0.45 um wide against the vss lines: 25.7 ohm over a 131 um row (0.196 ohm/um, typical) against 67 ohm for minimum Metal3.
- The four row assists raised the tile's critical-charge search from 75.6 to 83.9 s at tt. Each state-0 search of Q and QB now starts within 0.5 fC of its mirror's state-1 threshold and bisects on from whichever side that bracket misses, which saves about five runs a search with every result within 0.1 fC (70.3 s).
- `signoff run --only` empties the run folder first, so it wiped a finished full run of the tile's configuration.

The extraction gave 3.05 fF of wordline, 1.0 fF of bitline and 3.84 fF of each row line a cell (wire and risers), and about 4 fF a cell on the line from its transistors in hold, so a row line carries about 93 fF. The quads' wire estimates and the benches' loads take these figures in place of the column line's.

## CI with the row lines

The CI run of 1463a56 passed both configurations in 53.0 minutes of wall time and took 277.7 core-minutes (276.3 user, 1.4 system). Its checkerboard runs took 15.3 minutes each against 12.0 to 12.4 in the run of 1970c71: the macro has 5% more devices (16 row assists of 16 devices against 8 column assists of 8) and the host ran slower, as in the runs of 8018894 and 5007f0d. The new benches took about 20 core-minutes more on this host, over the 10 allowed them: the cells' critical-charge search 12.8 against 5.8 core-minutes (the write search and the row-line check), the cell write bench 9.2 against 5.1 (the 4-sigma writes at every corner and both ends), and the tile's search 16.1 against 6.9 (six more runs for the other temperature ends). Two savings went in before the run: the tile's search bisects only the lowest node and its mirror and tries the others once at the lowest charge found (46 runs against 56 a corner), and the half-selected cell's state 0 takes state 1's charges mirrored. The budget of 200 core-minutes stays in `signoff/pending` as out of reach, and the new benches' share is written there with it.

## Input hold of 0.36 ns against 0.3 ns

The first run of the input-window bench (`python3 -m lazel.window`, schematic, tt) gave a hold of 0.363 ns for the data bit and 0.340 ns for the address pair, against the 0.3 ns that the datasheet, the model and the flow's constraints carried, and the latches closed 0.43 ns after the clock pin. At ss the same latches closed about 0.55 ns after the pin. `hold` and `holdb` came from the NOR of the buffered clock and its delayed copy through two more inverters, so the pass gates turned off four and five stages after the pin.

Attempts, each a `signoff sim` run of the window bench on the schematic:
- `holdb` as a NOR of the clock pin and the delayed clock `cd`, with `hold` its inverse: hold 0.004 to 0.020 ns and setup 0.15 to 0.25 ns at tt and ss -40 C, but the NOR's gate on `cd` made the delayed clock 37 ps later at ss, -40 C, and read access 43 to 49 ps slower at ss (`access`, 1.473 and 1.652 ns against 1.424 and 1.609 ns).
- The same NOR taking `pc_n` in place of `cd`, which reopens the latches when precharge starts, as before, and leaves the delayed clock unloaded: the NOR's 1.0 um NMOS and 0.6 um PMOS on the clock pin make the pin 7 ps slower and the far-end wordline 10 ps later at ss, -40 C. Read access is 1.439 and 1.617 ns at ss, -40 C and 125 C, write 2.008 and 2.144 ns. Over the ten corner and temperature points the hold is 0.027 to 0.059 ns and the setup 0.117 to 0.271 ns. This went in.

## Input-window bench cost

Each trial of the window bench is one write cycle of about 420 devices, and the first version took 4 s a trial, 3.2 s of it outside the transient. Every `reset` re-read the kit's standard-cell netlist (55,000 lines, about 1 s), and the operating point took about 340 Newton iterations of gmin stepping. The bench now takes only the kit cells that the deck uses from the kit's netlist, alters the two moved sources' points between trials in place of `alterparam` and `reset`, and runs at reltol=1e-3, which moved the tt setup and hold by 11 and 12 ps against 1e-4, within one step of the search. The address and data searches share their runs, and the setup searches' first trial is the settled reference. A corner point takes 18 trials and 29 to 50 s of one core. At sf, -40 C the operating point's gmin stepping failed and ngspice fell back on source stepping, which the bench counts as a failed run; node hints on the clock, latch enables and fixed inputs let it converge.

## Failing-point bench: offsets one digit off, and its cost

The failing-point bench measures the sense amplifier's offset over the 50 seeds of the `saoffset` rows itself, because a command bench runs once a corner. Its first search placed each trial's split in Python, rounded to six digits, and 5 of 12 samples at tt came out 5e-5 mV from signoff's `saoffset` runs: ngspice reads the deck's midpoints with its own number reader, which rounds ties differently. The bench now lets ngspice work out every midpoint and source level with the deck's own commands, and all 50 offsets at tt equal those of `signoff sim ... saoffset --corner tt --samples 50` (mean 0.344 mV, sigma 13.357 mV). The ss offsets were not compared.

One read trial first cost 13.6 s: a re-read of the deck on every `reset`, and an operating point of 342 iterations of gmin stepping. The sense edge and the offset source are now altered in place, the node hints come from one operating point (which then takes 4 iterations), and the idle rows' assists are left out (240 devices, no change in the failing point at tt). A trial costs about 4.3 s. The three runs take 385 s of one core against the 4 core-minutes planned for them, 60% of it in the 50 offset searches. Looser reltol (3e-4) saved 10 s a corner but moved t_wl by 3.9 ps and the error by 0.65 points, and was not kept.

The model's rule is conservative by 3.9 to 4.4%: on transistors the amplifier keeps taking in split after its enable, so the far-end read still comes out right with 0 to 1 mV of split at sense enable's 50%, 20 to 35 ps before the model's failing point.

## Model faults and campaigns in Icarus

The single-bit coupling hook first named its locals `cell` and `before`, both SystemVerilog keywords, and Icarus stopped on them. Icarus also refuses a variable bit-select of a packed struct member and `inout` arguments on functions, and `$value$plusargs` into an element of an unpacked array, so the bench reads the bit from its own word, `draw_uniform` is a task, and the workload fractions go through scalars. The first coupling hook scanned all 256 victims for every changed bit and slowed the controller bench from 0.5 s to 9 s; it now skips aggressor bits with no victims.

The params files committed before the write-state charges lack 42 parameters. The model now defaults every critical charge to -1 and stops on a strike that needs an unset one, and `model/campaigns.py` refuses such a file before it writes anything, rather than striking with a made-up default.

A half-selected 6T cell, struck with the write deck's timing in a one-off run, upset at 30.5 fC at tt, 27 C and at 4.7 fC at ss, 125 C, against 9.3 and 6.6 fC in hold. The precharged bitline holds Q up at tt, and the read disturb weakens it at ss. The 6T hold charges are therefore no bound for its cells during a write, and the campaigns say so.

## CI with the input window and the failing point

The CI run of 6b48a3c passed both configurations in 59.2 minutes of wall time and took 340.0 core-minutes (338.4 user, 1.6 system). The ten checkerboard runs took 17.4 minutes each against 15.3 in the run of 1463a56 with the same decks, so the host ran slower again, and `make campaigns` shared it for the first ten minutes. The model bench grew from 20.0 to 43.7 core-minutes, because at each corner it now runs the input window (about 40 s), the amplifier's offset over the 50 seeds of the `saoffset` rows (about 75 s) and the searches of the half-selected and written-column cells with PB (about 100 s), each for a term of the model at that corner. The two new benches took 15.2 core-minutes against the 10 allowed them: the window 8.1 and the failing point 7.1, after the savings written in their own notes. The wall time is within 0.8 minutes of the bound of 60, so the next bench must come with a saving. The cheapest ones left are the written-column pair searches in the model bench, which came out within 0.5 fC of the hold charges at tt and ss, and a read search in the failing-point bench that interpolates in place of bisecting.

## Controller bench's window cases outside the measured window

With the model's parameters regenerated, the controller bench failed five of its checks: its cases moved the controller's outputs to 0.5 ns before and 0.1 ns after the edge, inside the typed 1.0 ns setup and 0.3 ns hold, but outside the measured 0.164 ns setup and 0.031 ns hold at tt, so the model took both accesses. The cases now place the outputs at half the model's own setup before the edge and half its hold after it, read from the model instance, and the bench checks that the window is not empty.

The CI run of b5fd56c, alone on the host, took 55.0 minutes of wall time and 315.9 core-minutes with every figure the same as in the run of 6b48a3c: checkerboard runs of 16.1 minutes each, the model bench 38.5 core-minutes, and the two new benches 13.2 (window 6.4, failing point 6.8) against their 10.

## Column slice: the write driver carries dl and dlb

The slice stacks precharge, mux, write driver, amplifier and output latch, so `dl` and `dlb` pass through the write driver's leaf on their way from the mux to the amplifier. A leaf's wires are its own nets in the extraction, so `write_driver` now has the ports `dl` and `dlb`, which join nothing inside, and every instance passes the mux's pair through it. A scratch check first showed that LVS accepts such a feedthrough port on both sides. The input-window bench holds bit 7's driver without a mux and ties the two ports to `vdd`, where the precharge leaves them.

## Column slice: the first amplifier was not common-centroid

The first drawing placed the right half of the amplifier's core row as the mirror image of the left with outa and outb swapped. The left half is itself its own mirror with the two sides swapped, so that right half was a translated copy: IA's fingers sat at 5.41 and 10.41 um and IB's at 5.99 and 10.99 um, 0.58 um apart in centroid, and no net crossed anything. Checking the gate positions by hand showed it. The row is now the mirror image of the left half with every net kept, so each device has its fingers at mirrored places and both devices of a pair share the slice centre as centroid.

## Column slice: the drawn amplifier resolved late

On the first extraction the amplifier took 0.417 to 0.455 ns at ss against the 0.3 ns of `sense_resolve` (0.205 to 0.209 ns on the schematic). Each latch node carried 15 to 19 fF of wire from four full-width tracks a net, side risers running the leaf's height, and 5.9 fF between outa and outb. The common-centroid row with the tails at the outer ends and tracks only as long as their pieces gave 0.355 ns; a tail of 3.0 um in place of 2.0 gave 0.332 ns; outa's riser placed in the gap between the outa and outb diffusions, with outa's precharge device on it, gave 0.299 ns in the amplifier's own configuration and 0.294 to 0.299 ns in the macro's sense bench, whose output latch is drawn too. The tail went to 4.0 and then 5.0 um (0.289 to 0.291 ns there), and the shield lines of the next note added 2.7 fF a latch node and gave 0.308 ns. The output inverters' PMOS at 2.0 um in place of 1.2, which drive so and sob and about 19 um of wire down to the latch, brought it to 0.279 to 0.283 ns. The tail's gates load sae with 40 um in place of 16, so the cell-write bench's lumped stand-in for the amplifiers went from 40 to 62 fF and the window bench's tail load from 16 to 32 um.

## Column slice: systematic offset from the amplifier's wiring

With the devices matched, the drawn amplifier still showed a systematic offset: over the 50 seeds of `saoffset` at tt its mean moved between -25 and +54 mV with the order of its tracks, against 0.1 to 0.3 mV on the schematic. The offset did not follow the total capacitance of the latch nodes (16% apart with a 10.7 mV mean, 0.5% apart with -25 mV). It followed what couples into one side more than the other at the moment the amplifier fires: sae and tail, which swing the full supply, and the common fall of outa and outb, which kicks back into dl and dlb through their tracks. An input track beside outb's PMOS track gave 1.25 fF of dlb to outb against 0.59 fF of dl to outa and a 54 mV mean; a tail track beside outb's track gave 1.15 against 0.16 fF to outa. The tracks now lie in pairs with a vss line on each outer flank (outa and outb with x, tail and xb between them under the row; the latch nodes' gate tracks, the input pair and the PMOS tracks over it), and each track of a pair is drawn as the mirror image of its partner's. The mean is then 5.7 mV with a sigma of 14.6 mV (SA extracted alone, schematic output latch; the schematic gives -0.3 and 14.8 mV on the same seeds). The remaining spread of coupling is below 0.3 fF for every pair, and `slicecap` prints the wiring figures.

## Column slice: faults and leaf benches

The planted fault `sense_tail_length` patched only `spice/sense_amp.sp`. With the amplifier drawn, every macro bench simulates its extraction, so the patch would no longer reach the simulated circuit; it now changes the tail's length in the layout script and the schematic alike, as a slipped decimal in the design would, and LVS still matches so that `sense_resolve` is the check that catches it. The new layout fault `sense_input_finger` leaves out one input finger of the amplifier and is caught by LVS of the leaf.

The first bitline-pull bench raised the far-end wordline 0.5 ns before the write enable; the cell's read then discharged the other line to about 17 mV and both far ends ended low. The wordline, `wen` and the column select now rise together. In the precharge bench, vectors made with `let` did not survive `reset`, so the two starting states are unrolled and the first one's figures carried in variables, and the check of the starting swing moved from `pc_n` at 50% to 95% because the edge couples about 20 mV into both lines by its midpoint. The loaded column of the pull bench is the mux's odd one, as the far-end column 15 is.

The mux's `dl` track is longer than `dlb`'s (the outer pieces of the read devices sit on `dl`), so `dl` carries about 1.6 fF more wire than `dlb` over the slice (`slicecap`), against about 40 fF of bitline. It was left as drawn.

## CI with five more configurations

The five leaf configurations take about a minute each, mostly DRC on one thread, and CI's wall time was within five minutes of the bound before them. `.ci/run` now runs the tests first and then all configurations side by side (`make -j --output-sync=target signoff`), so the small ones and the tile's run share the cores with the macro's long benches.

The first CI run with the configurations side by side (62bb05d) failed two items of the macro's configuration. The flow bench stopped in the stock flow's makefile ("no rule to make target 2_1_floorplan.sdc"): `make -j signoff` passes its job server to every child through MAKEFLAGS, so the flow's own make ran in parallel, which its makefile does not allow. `lazel.flow` now runs the flow without the parent's MAKEFLAGS, and `make -j4 flow` then gave the same slack as before. The planted fault `sense_tail_length` no longer applied, because the line after the tail's size in the layout script had changed since the patch was written; it was written again against the script and checked on a copy (`sense_resolve` 0.591 ns at ss, 125 C, against 0.3).

The CI run of a4b7325, with both fixed, passed all seven configurations in 54.2 minutes of wall time and 322.4 core-minutes, every figure the same as in the run of 62bb05d. The checkerboard runs took 18.0 minutes each against 16.1 with the schematic periphery: each drawn amplifier simulates 24 devices against 15, and the extracted leaves add their wiring to every net of the slice. The leaf configurations took under a minute each beside the macro's. With the drawn slice the read access at ss is 1.66 to 1.84 ns (1.44 to 1.62 before), the power at tt 0.273 mW (0.240), the standby current at tt 0.985 uA (0.278), and the model's read-failing point lies 6.0 to 9.1% from the transistors' (3.7 to 4.5%), still within 10% and on the safe side. The model's rule ends the split at sense enable, and the larger gap suggests that the drawn amplifier, with its larger tail, takes in split for longer after its enable; that was not measured. The last CI run, of 4e523ec with the same circuits and decks, took 58.1 minutes and 346.5 core-minutes on a slower host, 1.9 minutes under the bound of 60: the next bench must bring a saving with it.

## Write margin of the drawn cell

The `wm` rows simulate the schematic cell, and the drawn cell was simulated only in the critical-charge search of the tile and in the macro decks, whose writes pull the bitline to ground. Its own configuration, `signoff/nwise_cell.toml`, now runs the same deck on the extraction of the drawn cell over the same 50 samples at ss, 1.08 V. On the circuit of 47df479 the drawn cell missed both goals: mean 75.2 and sigma 40.1 mV at -40 C (mean minus 4 sigma -85.4 mV), and 174.7 and 35.6 mV at 125 C (32.4 mV), against 247.7 and 16.5 mV and 359.9 and 12.5 mV on the schematic.

The drawn cell carries about 3.5 fF of wiring on each backup node: 0.99 fF from P to QB and from PB to Q, 0.60 fF from P to PB, and the rest to the rails, the bitlines, the wordline and `vsb`. With the released line at about vdd less a threshold, N6 stays near its threshold and fights the weak P3, so PB rises slowly, and while QB sits near 0.5 V P4 holds P at vdd. The backup pair does not flip during the release. It is decided in a race when the line is grounded again: N6, whose gate P stands at vdd or above, pulls PB down while N5, whose gate is PB, pulls P down. With the bitline raised, at -40 C, PB has not risen far enough by the end of the release and the cell returns to its old value. In the deck with the drawn cell's nominal devices at ss, -40 C (scratch runs), taking all wiring off P and PB gave 276 mV against 103 mV, halving it 196 mV, and grounding only the couplings from P to QB and from PB to Q 77 mV, so it is the load on the backup nodes and not one coupling that slows them.

The deck's release is the shortest that the macro gives at ss. The far-end cell in a scratch copy of `cellwrite`, with the drawn cell, its bitline held at the trial level and the other seven cells of its word written with the data that they already hold, gave 100 to 150 mV at ss, -40 C, where the deck gives 103 mV. With those seven cells flipping, their backup nodes discharge into the line and lift it early, and the far cell's margin came out at 200 to 250 mV, so the deck stands for the write that changes one bit of a word.

Three ways to a larger margin were tried on the drawn cell's nominal devices in the deck at ss, -40 C (scratch runs, 2026-12-25), against 103 mV:
- A longer release: 192 mV with 0.2 ns more and 215 mV with 0.3 ns more. P crosses half supply only after the line is grounded, so the release's end sets the cell's write time, which at ss, 125 C was 1.246 ns against the 1.4 ns of `cell_write_time`. The release could grow by about 0.15 ns, not enough.
- Sizes: P3 and P4 at 0.5 and 0.6 um gave 193 and 227 mV, N5 and N6 at 0.8 and 0.6 um 160 and 199 mV, and at 1.2 um 41 mV; access devices at 0.5 and 0.6 um gave 73 and 49 mV, because QB then rises less against N2. Every size that helps moves the ratio of P3 to N6 that the strike at Q rests on.
- Less wiring on P and PB: halving it gave 196 mV. The backup nodes' wires are already short, between the storage diffusions that the cell keeps apart.

The assist now pulls the released line to vdd with a 6 um PMOS, gated by the footer's gate, in place of the NMOS follower and the inverter that drove it. N6 is then off while the line is released, whatever P does, so P3 lifts PB alone and PB stands near vdd when the line is grounded again. The race at the end then goes the right way with the bitline well above ground. With the drawn cell over the 50 samples the goals came out at 167.1 mV at -40 C (mean 228.2, sigma 15.3 mV) and 240.9 mV at 125 C (304.5 and 15.9 mV), and the schematic's at 281.0 mV (320.0 and 9.7 mV) and 359.0 mV (405.1 and 11.5 mV), from `signoff sim` on the working tree and the same in the CI runs of 9388c51 and 9345712. The spread fell with the mean because the flip no longer waits on N6's threshold. In hold the pull-up is off and the footer holds the line, as before. The cell write bench held every row at every corner and both temperature ends, both 4-sigma runs included: the release margin grew (0.364 ns at worst, ff, -40 C), the write time at ss, 125 C rose from 1.246 to 1.296 ns because the line now falls from vdd, and the line's 90% time, a stretch row, from 0.255 to 0.266 ns. The critical-charge searches gave the same hold charges, and the half-selected cell's lowest moved from 26.32 to 26.22 fC at ss, 125 C (ratio 3.978). A 100 fC strike on the gate of the footer and pull-up, now one net, took it down to 0.53 V at worst and upset no cell of the line. A 4 um pull-up wrote as well but took 0.305 ns to bring the line to 90%.

In the CI run of 9345712 the checkerboard at fs, pattern 0 stopped with 'timestep too small' at 162.2 ns and ran through at reltol=5e-4 on its second run, with 256 bits and a split of 441.3 mV against 433.7 mV in the run of a4b7325 with the follower; the other nine ran through at their first run.

The cell write bench now prints the release window, the far-end wordline at 50% to the footer's gate back at 50%: 0.908 ns at ss, -40 C and 1.170 ns at 125 C. The write margin deck gives its cell 0.88 ns, and the row `release_window` holds the macro's to at least 0.89 ns at ss, so that the deck never has a longer release than the macro.

## Two ngspice threads a run

`ngspice -b` on one of the write margin deck's run folders from the CI run of 9388c51 started a second thread that ran at 100% beside the first: 9.9 s of user time in 5.3 s of wall time, against 5.8 s in 5.9 s with `set num_threads=1`, the same margin to the last digit. signoff runs eight decks at once for each configuration, and CI runs the eight configurations side by side, so a second thread only takes a core from another deck. `benches/wm.sp` now sets one thread, and the drawn cell's whole configuration, DRC and extraction included, took 13.2 minutes of user time and 1.8 minutes of wall time alone on the host, with the same figures over all 102 runs. The run folders' file times in CI (32.2 minutes for those 102 runs in the run of 9388c51, 48.0 in that of 9345712 on one thread and a slower host) are wall times on shared cores and overstate core time. The other signoff decks do not set one thread and were not changed here.

## CI over 60 minutes

The CI runs of 9345712 and 567fb41 took 81.4 and 81.3 minutes of wall time, against 59.0 for 9388c51 with the same circuits and the same checkerboard decks. In both, the checkerboard's first eight runs took 27.8 to 30.2 minutes (about 20 in the run of 9388c51), the two fs runs started only when they ended, and fs, pattern 0 stopped with 'timestep too small' at 162.2 ns and ran again at reltol=5e-4, so the checkerboard held the macro's configuration for about 66 minutes. The unchanged tests took 9.7 and 8.4 minutes against 6.9, so the host was slower, but why the checkerboard runs took about 45% longer was not found. The CI run of fc80eb8, with the same decks and figures, took 63.0 minutes, with first runs of 23.6 to 25.6 minutes and the tests in 5.7 minutes. fs, pattern 0 stopped at 162.2 ns again and held the checkerboard for 52.6 minutes. The run of 8ebf799 took 60.3 minutes, with first runs of 19.7 to 21.5 minutes and the same stop, 49.1 minutes of checkerboard. So the stop repeats from run to run, and the host's speed sets the rest. The cut to try next is the fs, pattern 0 stop, which puts a second run on the critical path.
