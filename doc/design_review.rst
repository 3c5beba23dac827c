Design review
=============

The plan was reviewed before design work began, and a second reading of the plan and the specification added cases 13 and 14. The backup write assist, which moved the backup pair's sources onto a column line ``vsb``, was reviewed the same way before it was designed and added cases 15 to 19. Each row gives the failing case, its severity, what we changed, and the test or run that covers it now. Where the part is not built yet, the case stands on ``signoff/pending``.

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
