Design review
=============

The plan was reviewed before design work began, and a second reading of the plan and the specification added cases 13 and 14. The backup write assist, which moved the backup pair's sources onto a column line ``vsb``, was reviewed the same way before it was designed and added cases 15 to 19. The review of the landed macro added cases 20 to 28, and its reading of the fix for case 20, two ``vsb`` lines a row, added cases 29 to 34 before that fix was built. Each row gives the failing case, its severity, what we changed, and the test or run that covers it now. Where the part is not built yet, the case stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The published cell pulls P and PB up through NMOS followers. Writing a 0, QB reaches only vdd minus a threshold, PB cannot rise past N5's threshold against N6, and the backup pair keeps the old data at every corner.
     - critical
     - P is pulled up by the PMOS P4 (gate QB) and PB by P3 (gate Q) from the first cut.
     - ``cellwrite`` at every corner and both temperature ends; rows ``function`` and ``write_time``. The published cell's run in ``benches/published`` fails at ss, -40 C but writes at tt in 4.81 ns of the 5 ns pulse, so the case holds at the slow, cold end rather than at every corner (design note).
   * - 2
     - Pull-up gates read in the wrong order (P4 gated by Q) leave the cell with no stable state.
     - critical
     - The gates are named in ``spice/nwise_cell.sp``: P4 pulls P with gate QB, P3 pulls PB with gate Q.
     - ``cellwrite`` prints ``hold_ok`` on all four nodes at every corner; the planted fault ``tests/faults/p4_gate_q.patch`` must fail it
   * - 3
     - At fs and 125 C a PMOS of the same size as N6 leaves PB below N5's threshold and the write deadlocks.
     - major
     - The first cut widened P3 and P4 to 2.0 um against 0.4 um for N5 and N6, which cost the critical charge. The cell is now sized for the strike (P3 and P4 at 0.40 um, N5 and N6 at 1.00 um) and the write is helped by releasing the column's ``vsb`` (cases 15 to 17).
     - ``cellwrite`` at every corner and both ends, and its 4-sigma run at fs, 125 C; ``qcrit`` at both ends of every corner
   * - 4
     - A model that takes the slower of sense timing and bitline timing misses the transistors by 15 to 45% at ss.
     - major
     - Read access is t_se + t_sa + t_out; a read fails when t_wl + C_bl dV_s / I_read exceeds t_se.
     - row ``model_agreement`` at every corner (the ``model`` bench), and the read-fail tests of ``tests/test_model.py``
   * - 5
     - A naive macro deck spends 600 to 1,000 Newton iterations a cycle and the checkerboard run can pass signoff's time-out.
     - major
     - Iterations were measured first. The decks start from preset nodes (``uic``), use ``reltol=1e-3``, ``vntol=1e-4``, KLU, a 0.5 ns ``tstep``, inputs launched with the falling clock edge and few saved nodes.
     - Measured iterations and run times in the README; ``minutes`` on the checkerboard and distinct benches
   * - 6
     - With the kit's mismatch, RSNM sigma is 20 to 25 mV, so a 150 mV mean leaves mean minus 4 sigma at the 60 mV limit.
     - major
     - RSNM mean is aimed at 180 mV at ss.
     - ``rsnm`` rows and the two RSNM goals, 50 samples at -40 C and 125 C
   * - 7
     - A DC write margin gives the backup pair unlimited time and passes a cell that cannot flip in one wordline pulse.
     - major
     - The write margin is a transient bisection on the BL level with one 5 ns wordline pulse, judged on all four nodes.
     - ``wm`` rows and the two write-margin goals
   * - 8
     - A plain delay chain also delays the fall of sense enable into precharge, and a latch enabled by sense enable takes the precharge level.
     - major
     - Sense enable is clk AND its delayed copy, the amplifier precharges only while sense enable is low, and the output is a set-reset latch.
     - ``checkerboard`` (every word), ``access``
   * - 9
     - Read in address order, half of the checkerboard reads expect the data already on dout, so a dead read path scores 256.
     - major
     - Words are read in the order 0, 1, 3, 2, 4, 5, 7, 6 and so on, so every read flips all eight bits.
     - rows ``function_typical`` and ``function``
   * - 10
     - The self-test controller launches addresses inside the macro's 0.3 ns hold window at ff.
     - major
     - The controller launches its macro-facing outputs from falling-edge registers, half a cycle from either rising edge. The flow's SDC carries output delays of 1.0 ns and -0.3 ns on them, and the model makes a word unknown on a window violation.
     - rows ``flow_slack_fast`` and ``flow_slack_slow``; the ``bist`` bench's cases with the controller's outputs 0.5 ns before and 0.1 ns after the edge, which the controller reports as fails
   * - 11
     - Under a layout fault signoff probes only nets labelled in the tile's top cell, so benches that read the corner cell's nodes crash.
     - major
     - Every storage net of the tile's 16 cells is labelled in the tile's top cell by the layout script.
     - ``signoff/nwise_tile.toml``: LVS of the tile and its ``qcrit`` bench, which strikes the labelled nets of cell xr3c3; the planted layout fault
   * - 12
     - The 120 mV split at sense enable is printed only at ss, so cross corners where the delay chain outruns the cell are never seen.
     - minor
     - The checkerboard prints the split on every bit of word 31 at every corner.
     - project row ``split`` (at least 120 mV) at every corner
   * - 13
     - A predecoder slip that opens row r and r+8 together, or crossed din bits, still passes the checkerboard because its words are 0x00 or 0xFF.
     - major
     - A typical-corner bench writes a different byte to every word, with no two bits following the same sequence, and reads all 32 back.
     - ``distinct`` bench, project row ``function_distinct``
   * - 14
     - Sense amplifier offset is never simulated. A 4-sigma offset near 160 mV would misread a bit that the 120 mV split row passes.
     - major
     - The amplifier's offset and the cell's read current are drawn from the kit's mismatch.
     - ``saoffset`` and ``iread`` rows with 50 samples at tt, ss at both ends, ff, sf and fs, and the ``read_margin_*_mv`` goals, which hold the split scaled to a mean minus 4 sigma cell above the amplifier's mean plus 4 sigma offset
   * - 15
     - The release was to last for the first nanosecond of the write. At ss the far-end wordline is at 0.6 ns and Q falls after about 1.1 ns, so ``vsb`` is grounded again before P3 lifts PB, and the backup pair is never written.
     - critical
     - The release rises with the column's write select and ends on its own delayed edge, after the far-end cell's backup flip at ss and fs, 125 C.
     - ``cellwrite`` drives the far-end cell from the real ``row_decoder``, ``write_driver``, ``column_mux``, ``timing_control`` and ``backup_assist`` at every corner and both ends (rows ``cell_write`` and ``cell_write_time``), and with 4-sigma shifts against the write at fs, 125 C (row ``cell_write_4sigma``); ``write_time``; ``function``
   * - 16
     - A released ``vsb`` had no source. Only the written cell's weak P3 would lift the line's 50 fF, and a diode clamp only sinks current.
     - major
     - An NMOS follower from vdd lifts the released line to about vdd less a threshold, so the written N6 sits near its threshold at every corner and supply with no reference.
     - ``cellwrite`` prints the released level and its 90% time at every corner (rows ``vsb_level`` and ``vsb_rise``)
   * - 17
     - With ``vsb`` at a fixed 0.4 V the written N6 keeps about 0.23 V of overdrive, its threshold dominates the write margin's spread, and a 4-sigma cell does not write.
     - major
     - N6 is driven to near its threshold by the follower, and N5 and N6 are 1.00 um wide to cut their mismatch.
     - ``wm`` rows and the two write-margin goals, 50 samples at ss at both ends; ``cell_write_4sigma``
   * - 18
     - If the dummy ring tied ``vsb`` to ``vss`` in the dummy rows, columns 12 to 15 of the extracted tile would never be released and word 31 would be written with ``vsb`` grounded.
     - minor
     - Only the dummy columns tie their ``vsb``. The four column lines run through the dummy rows to tile ports, and the dummies there are held in state 0 so that a released line draws no current through them.
     - LVS of the tile in ``signoff/nwise_tile.toml``; ``checkerboard``, ``distinct``, ``access`` and ``power`` with the extracted tile
   * - 19
     - A write-margin search with the whole column as transistors, and strike searches beside 15 neighbours in every step, would add 35 to 65 core-minutes to CI.
     - minor
     - The searches load ``vsb`` with a lumped 50 fF. The neighbour check runs once for each struck node and state at 100 fC with the whole column as transistors.
     - ``qcrit`` prints ``neighbour_upsets`` (row ``neighbour_upsets``); CI's CPU time in the README
   * - 20
     - A cell on a released column line is the weakest cell in the macro. Struck during a write, an unwritten cell on the released column upset at 2.2 to 4.6 fC (Q storing 1, P storing 0) at tt, ss -40 C and fs 125 C, below the 6T cell in hold, and every write released 128 cells for about 1.5 ns.
     - critical
     - Each row has two ``vsb`` lines, one a word, and its own ``backup_assist`` beside the wordline driver releases a line only while the row's wordline and ``rel0`` or ``rel1`` are high, so no cell outside the written word is ever released.
     - ``qcrit`` searches the unwritten cells during a write (row ``qcrit_ratio_write`` at every corner and both ends); ``cellwrite`` counts the unwritten cells that changed (rows ``unwritten_flips`` and ``unwritten_flips_4sigma``)
   * - 21
     - The input window (1.0 ns setup, 0.3 ns hold) was never measured. The input latches close on ``holdb`` about 0.55 ns after ``clk`` at ss, so an input that moves 0.3 ns after the edge is still taken.
     - major
     - ``holdb`` is now a NOR of the clock pin and ``pc_n``, so the latches close one stage after the edge. The window bench (``python3 -m lazel.window``) moves an address pair and a data bit against the edge on the real latches, ``timing_control``, row decoder and kit buffers, and bisects the setup and hold of a write to word 31. The model bench runs it at its corner for the model's setup and hold, and the flow's macro-port delays come from its figures through ``doc/characterisation.csv``.
     - rows ``input_setup`` (at most 1.0 ns) and ``input_hold`` (at most 0.3 ns) at every corner and both ends; ``read_access`` and ``write_time`` were run again
   * - 22
     - The time from the far-end cell's backup flip to the end of the release was never printed, and the 4-sigma rows ran only at fs and ss, 125 C.
     - major
     - ``cellwrite`` prints ``release_margin_ns`` and runs with and without the 4-sigma shifts at every corner and both ends.
     - rows ``release_margin``, ``release_margin_4sigma`` and ``cell_write_4sigma``
   * - 23
     - ``cellwrite`` saved only the written cell, so that the other cells of a released line hold rested on the checkerboard alone.
     - major
     - ``cellwrite`` holds the written word's other seven cells, the row's other word and cells of two other rows on the written column as transistors, and counts the unwritten cells that changed.
     - rows ``unwritten_flips`` and ``unwritten_flips_4sigma`` at every corner and both ends
   * - 24
     - The periphery's control lines (``pc_n``, ``sae``, ``wen``, the column selects, ``rel0``, ``rel1``, ``hold``, ``holdb``, ``wlen``) each span about 131 um and carried no wire load.
     - major
     - Each has 26 fF (131 um at 0.2 fF/um) beside it in ``spice/lazel_sram32x8.sp`` and in ``cellwrite``, and the timing rows were run again.
     - rows ``read_access``, ``write_time``, ``split``, ``release_margin``
   * - 25
     - The layout script printed only Q-P and Q-QB, while Q-PB and QB-P, a double-node pair of the specification, are 2.73 um apart.
     - major
     - The script measures and prints every pair of storage diffusions from the drawn shapes.
     - stretch rows of the five spacings in ``signoff/nwise_tile.toml``; the README says why Q-PB and QB-P cannot move further apart
   * - 26
     - The tile's locked critical-charge row strikes ss only at 125 C, while the schematic's ratio is lowest at ss, -40 C.
     - major
     - A project row judges the tile's ratio at both temperature ends of every corner.
     - row ``qcrit_ratio_tile_ends`` in ``signoff/nwise_tile.toml``
   * - 27
     - The model's read access agrees with the transistors largely by construction, and its read-failure equation was never compared with a failing read on transistors.
     - major
     - The failing-point bench (``python3 -m lazel.failpoint``) moves sense enable, driven through a kit buffer, earlier on the far-end column's read path until the read of the far-end cell fails, with the amplifier's offset of mean plus 4 sigma over the ``saoffset`` seeds set against the read, and bisects the model's own T_CLK_SE_NS in Icarus to its failing point. The model's ΔV_s is now that offset at its corner, not 120 mV.
     - rows ``fail_point_error`` (tt) and ``fail_point_error_slow`` (ss at both ends), at most 10%
   * - 28
     - The flow's constraints say ``mem_dout`` moves no earlier than 1.0 ns, while the ff read is 0.655 ns at -40 C, and both corners are timed with typical parasitics.
     - major
     - ``flow/constraints.py`` (``make constraints``) writes the macro-port delays from the input window and the reads at ff and ss, both ends, in ``doc/characterisation.csv``. The platform gives one set of parasitics (one ``setRC.tcl``, an RCX rules file with one extraction corner), so both corners are timed with the one extracted SPEF, and ``lazel.flow`` prints so for each corner.
     - rows ``flow_slack_slow`` and ``flow_slack_fast``; the test that the committed SDC is what the generator makes from the characterisation it names
   * - 29
     - Gated by the wordline, the release would start later at ss, and with the column design's end the far-end backup pair would not be written.
     - critical
     - The release window is timed from ``wlen`` in ``timing_control``. The first run with the old end still wrote everywhere, because the assist takes the wordline at its near end (design note); six stages from ``wlen`` give 0.36 ns of margin at the tightest point.
     - rows ``release_margin`` and ``release_margin_4sigma`` at every corner and both ends; ``cell_write``; the ``wm`` bench takes the new edges (write-margin goals)
   * - 30
     - The drawn cell shared its backup pair's source diffusion and contacts with the mirrored row above or below, which with row lines would join every row's line of one parity in a column into one net.
     - critical
     - The backup sources of neighbouring rows are drawn apart, and the tile's eight lines are separate nets in LVS.
     - LVS of the tile in ``signoff/nwise_tile.toml``; the macro benches with the extracted tile
   * - 31
     - A row line carries about 85 to 90 fF with its cells' sources, not 35 fF, so a narrow follower would lift it slowly.
     - major
     - The follower stays at 6 um, and ``cellwrite`` loads both lines of the written row as distributed lines of 16 segments.
     - rows ``vsb_level`` and ``vsb_rise`` (stretch)
   * - 32
     - A row line of minimum Metal3 is about 67 ohm, which with the footer lifts the far end by about 50 mV during a 100 fC strike in column 14 or 15.
     - major
     - The strike benches load the line as a distributed line, and the line is drawn wide.
     - row ``neighbour_upsets``; the critical-charge rows
   * - 33
     - Sixteen assists of about 16 devices add about 5% to every macro deck's Newton iteration.
     - minor
     - The gating was chosen by the Newton iterations each form adds to the access deck (design note).
     - CI's CPU time in the README
   * - 34
     - A strike on an assist's footer gate or follower gate releases a line in hold for a few hundred picoseconds.
     - minor
     - The neighbour check strikes both gates with 100 fC and counts every cell of the line that changed.
     - row ``neighbour_upsets``
   * - 35
     - The drawn cell's write margin missed 100 mV at ss, since its wired backup nodes flipped too slowly.
     - major
     - A PMOS pulls the released line to vdd, replacing the follower of cases 16 and 31.
     - ``signoff/nwise_cell.toml`` goals; row ``release_window``
   * - 36
     - A half-selected Q storing 1 struck as the wordline rises upsets far below the documented figures, which come from strikes 0.5 ns later.
     - minor
     - The documents limit them to that strike time.
     - None; no bench strikes that instant.
