"""Writes the macro testbenches (checkerboard, distinct, access, power, energy) from one access schedule each."""

import argparse
from pathlib import Path

PERIOD_NS = 10.0
RISE_NS = 5.0        # clk rises mid-cycle and falls at the cycle's end
EDGE_NS = 0.1
# Inputs ramp with the falling clock edge, 5 ns before the next rising edge. Sharing clk's two
# breakpoints leaves four a cycle instead of six, which saved 8% of the Newton iterations.
LAUNCH_NS = -EDGE_NS / 2
SAMPLE_NS = 4.8      # dout is read just before clk falls
# The supply current still settles from the clock edge 1.5 ns after it at ss, 125 C (31.6 uA there,
# -3.8 uA at 2 ns, 0.58 uA at 3 ns), so the standby current is averaged from 3 ns after the edge.
STANDBY_SETTLE_NS = 3.0
WORDS = 32
BITS = 8
HERE = Path(__file__).resolve().parent


# ADDRESS MAP

def row_of(word):
    return word >> 1


def column_of(word, bit):
    return 2 * bit + (word & 1)


def cell_net(row, column, node):
    """Name of a storage net of a cell in the macro instance xmem.

    The tile's storage nets are its own nets (xr3c3_q), so that one name reaches its schematic and its
    extraction; a quad's are inside each cell instance.
    """
    quad_row, quad_column = row // 4, column // 4
    cell = f"xr{row % 4}c{column % 4}"
    if (quad_row, quad_column) == (3, 3):
        return f"xmem.xarray.xtile.{cell}_{node}"
    return f"xmem.xarray.xq{quad_row}{quad_column}.{cell}.{node}"


def checkerboard(word):
    """Bit value of every bit of a word in the physical checkerboard of pattern 0."""
    return (row_of(word) + (word & 1)) % 2


def checkerboard_read_order():
    """0, 1, 3, 2, 4, 5, 7, 6 and so on, so that every read flips every bit of dout."""
    order = []
    for pair in range(0, WORDS, 4):
        order += [pair, pair + 1, pair + 3, pair + 2]
    return order


def distinct_bytes():
    """A byte for each word: all different, and no two bits follow the same sequence over the words."""
    data = [((word * 0x9D) ^ 0x5A) & 0xFF for word in range(WORDS)]
    sequences = {tuple((byte >> bit) & 1 for byte in data) for bit in range(BITS)}
    if len(set(data)) != WORDS or len(sequences) != BITS:
        raise SystemExit("distinct_bytes: the data does not separate words and bits")
    return data


# WAVEFORMS

def level(value, patterned=False):
    """Voltage text of a bit; a patterned bit is inverted by the deck parameter pattern."""
    if patterned:
        return f"{{vdd*abs({int(value)}-pattern)}}"
    return "{vdd}" if value else "0"


def pwl(values, name, patterned=False):
    """Piecewise-linear source text that takes values[k] from cycle k's launch instant."""
    points = [("0", level(values[0], patterned))]
    for cycle in range(1, len(values)):
        if values[cycle] != values[cycle - 1]:
            start = cycle * PERIOD_NS + LAUNCH_NS
            points += [(f"{start:g}n", level(values[cycle - 1], patterned)), (f"{start + EDGE_NS:g}n", level(values[cycle], patterned))]
    return wrap(f"{name} 0 pwl(", [f"{time} {value}" for time, value in points], ")")


def clock(cycles):
    points = ["0 0"]
    for cycle in range(cycles):
        rise = cycle * PERIOD_NS + RISE_NS
        fall = (cycle + 1) * PERIOD_NS
        points += [f"{rise - EDGE_NS / 2:g}n 0", f"{rise + EDGE_NS / 2:g}n {{vdd}}",
                   f"{fall - EDGE_NS / 2:g}n {{vdd}}", f"{fall + EDGE_NS / 2:g}n 0"]
    return wrap("vclk clk_s 0 pwl(", points, ")")


def wrap(head, words, tail):
    lines, line = [], head
    for word in words:
        if len(line) + len(word) > 100:
            lines.append(line)
            line = "+"
        line += " " + word
    return "\n".join(lines + [line + " " + tail])


# SCHEDULES
# An access is (kind, word, data): kind is "idle", "write" or "read"; data is the byte written or expected.

def checkerboard_schedule():
    writes = [("write", word, 0xFF * checkerboard(word)) for word in range(WORDS)]
    reads = [("read", word, 0xFF * checkerboard(word)) for word in checkerboard_read_order()]
    return [("idle", 0, 0)] + writes + reads


def distinct_schedule():
    data = distinct_bytes()
    writes = [("write", word, data[word]) for word in range(WORDS)]
    reads = [("read", word, data[word]) for word in checkerboard_read_order()]
    return [("idle", 0, 0)] + writes + reads


def access_schedule():
    return [("idle", 0, 0), ("read", 30, 0x00), ("write", 31, 0xFF), ("read", 31, 0xFF),
            ("write", 31, 0x00), ("read", 31, 0x00), ("idle", 0, 0)]


def power_schedule():
    accesses = [("idle", 0, 0)]
    for cycle in range(12):
        word = (cycle * 7) % WORDS
        accesses.append(("write", word, 0x55 if cycle % 4 < 2 else 0xAA) if cycle % 2 == 0 else ("read", (word + 16) % WORDS, None))
    return accesses


ENERGY_WORDS = (3, 10, 17, 24, 31)  # five rows, both columns of a pair


def energy_schedule():
    data = [0x55 if index % 2 == 0 else 0xAA for index in range(len(ENERGY_WORDS))]
    writes = [("write", word, value) for word, value in zip(ENERGY_WORDS, data)]
    reads = [("read", word, value) for word, value in zip(ENERGY_WORDS, data)]
    return [("idle", 0, 0)] + writes + reads + [("idle", 0, 0)] * 3


def stored_before(schedule):
    """Byte of every word before the run: the inverse of its first write, so that every write flips all 8 cells."""
    stored = [0] * WORDS
    for kind, word, value in reversed(schedule):
        if kind == "write":
            stored[word] = value ^ 0xFF
    return stored


def block_window(schedule, kind):
    """Start and stop in ns of the last run of cycles of one kind, less its first cycle.

    A run's first cycle opens with the precharge after the access before the run, so it is left out.
    """
    cycles = [cycle for cycle, access in enumerate(schedule) if access[0] == kind]
    if not cycles:
        raise SystemExit(f"block_window: the schedule has no {kind} cycle")
    first = last = cycles[-1]
    while first > 0 and schedule[first - 1][0] == kind:
        first -= 1
    if first == last:
        raise SystemExit(f"block_window: the last {kind} run is one cycle long, which leaves nothing to average")
    return (first + 1) * PERIOD_NS, (last + 1) * PERIOD_NS


# DECK PARTS

def sources(schedule, patterned=False):
    cycles = len(schedule)
    active = [kind != "idle" for kind, _, _ in schedule]
    writing = [kind == "write" for kind, _, _ in schedule]
    lines = ["* CLOCK AND INPUTS, EACH THROUGH A KIT BUFFER", clock(cycles), "xbclk clk clk_s vdrv 0 sg13g2_buf_2",
             pwl([int(value) for value in active], "vcs cs_s"), "xbcs cs cs_s vdrv 0 sg13g2_buf_2",
             pwl([int(value) for value in writing], "vwe we_s"), "xbwe we we_s vdrv 0 sg13g2_buf_2"]
    for bit in range(5):
        lines += [pwl([(word >> bit) & 1 for _, word, _ in schedule], f"va{bit} addr{bit}_s"),
                  f"xba{bit} addr{bit} addr{bit}_s vdrv 0 sg13g2_buf_2"]
    held, data = 0, []
    for kind, _, value in schedule:
        held = value if kind == "write" else held
        data.append(held)
    for bit in range(BITS):
        lines += [pwl([(value >> bit) & 1 for value in data], f"vd{bit} din{bit}_s", patterned),
                  f"xbd{bit} din{bit} din{bit}_s vdrv 0 sg13g2_buf_2"]
    return lines


def common(title, schedule, presets, saved, tstep="0.5n", pattern=None, vntol="1e-4", options="", tmax=""):
    lines = [title, "* Generated by benches/stimulus.py. Edit the generator and run it again, never this file.",
             ".include ../spice/lazel_sram32x8.sp"]
    if pattern is not None:
        lines.append(f".param pattern={pattern}")
    lines += ["", "* SUPPLIES", "vdd vdd 0 {vdd}", "vdrv vdrv 0 {vdd}", ""]
    lines += sources(schedule, patterned=pattern is not None)
    lines += ["", "* MACRO AND DOUT LOADS",
              "xmem clk cs we addr0 addr1 addr2 addr3 addr4 din0 din1 din2 din3 din4 din5 din6 din7",
              "+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vdd 0 lazel_sram32x8"]
    for bit in range(BITS):
        lines += [f"xload{bit} sink{bit} dout{bit} vdrv 0 sg13g2_buf_1", f"cload{bit} dout{bit} 0 5f"]
    lines += ["", "* PRESET CELLS"] + presets
    lines += ["", "* PRESET PERIPHERY",
              "* The run starts from these values (uic) because the macro's operating point costs more than a",
              "* dozen cycles; precharged bitlines and low wordlines keep the presets intact while the rest settles.",
              ".ic " + " ".join(f"v(xmem.{line}{column})={{vdd}}" for line in ("bl", "blb") for column in range(16)),
              ".ic " + " ".join(f"v(xmem.wl{row})=0" for row in range(16)),
              ".ic " + " ".join(f"v(xmem.vsb{line}_{row})=0" for row in range(16) for line in (0, 1)),
              ".ic v(xmem.pc_n)=0 v(xmem.wlen)=0 v(xmem.sae)=0 v(xmem.wen)=0"]
    stop = len(schedule) * PERIOD_NS
    lines += ["", "* RUN",
              "* reltol=1e-3 takes half the Newton iterations of 1e-4 and moved read access by about 2% at tt.",
              "* vntol=1e-4 saved another 4% of the iterations and moved no figure by more than 0.1%; the",
              "* function decks take 1e-3 and a 2 ns largest step (benches/stimulus.py).",
              "* A 1 ns tstep stopped the sf checkerboard with 'timestep too small' at 336 ns; 0.5 ns runs through.",
              "* KLU gave the same figures as the default solver in 11% less time.",
              f".options reltol=1e-3 vntol={vntol} klu{options}", f".tran {tstep} {stop:g}n{tmax} uic",
              ".save " + " ".join(saved)]
    return lines


# The checkerboard at fs, pattern 1, stopped with 'timestep too small' at 386.6 ns under every step,
# tolerance, gmin and solver setting tried, and ran through with 1 Gohm from every node to ground.
# That draws at most about 1 nA a node, which the function decks' bits and split do not notice but the
# access deck's standby current and the power deck would, so only the function decks take it.
# cshunt adds 0.1 fF from every node to ground. The stops were runaway Newton iterates of the PSP 103
# devices (doc/design_notes.md), and the capacitance holds a small node near its last value between
# iterations: the fs, pattern 0 deck, which stopped at 646.3 ns in the CI runs of 13a8968 and 618f69e,
# ran through with it (scratch run), and the split moved by at most 0.4% (tt, ss and sf, pattern 0) with
# the same bits.
# vntol=1e-3 and a 2 ns largest step, which lets the quiet half-cycles pass in a few steps, took 5% off
# the access deck's iterations. Eight checkerboard runs kept their bits, and their splits moved by at
# most 1.4% (sf, pattern 0). The other decks keep vntol=1e-4 and the default step, because the larger
# step moved the standby current at tt by 8%.
FUNCTION_OPTIONS = " rshunt=1e9 cshunt=1e-16"
FUNCTION_VNTOL = "1e-3"
FUNCTION_TMAX = " 0 2n"


def preset_lines(value_of, expression):
    """.ic lines for every cell; value_of(row, column) is 0 or 1 and expression(value) its voltage text."""
    lines = []
    for row in range(16):
        for column in range(16):
            value = value_of(row, column)
            levels = {"q": expression(value), "p": expression(value), "qb": expression(1 - value), "pb": expression(1 - value)}
            lines.append(".ic " + " ".join(f"v({cell_net(row, column, node)})={level}" for node, level in levels.items()))
    return lines


def read_checks(schedule, expected_text):
    """Measures of dout at each read and the count of correct bits."""
    lines, words = ["", "* READ BACK"], []
    for cycle, (kind, word, value) in enumerate(schedule):
        if kind != "read":
            continue
        when = cycle * PERIOD_NS + RISE_NS + SAMPLE_NS
        terms = []
        for bit in range(BITS):
            name = f"r{cycle}b{bit}"
            lines.append(f".meas tran {name} find v(dout{bit}) at={when:g}n")
            terms.append(f"(1-abs(({name}>vdd/2)-{expected_text(word, bit, value)}))")
        lines.append(f".meas tran w{cycle} param='{' + '.join(terms)}'")
        words.append(f"w{cycle}")
    lines.append(f".meas tran bits_correct param='{' + '.join(words)}'")
    return lines


def split_checks(schedule, word_of_interest, sae_rise_of_cycle, sign_text):
    """Bitline split at sense enable on every bit of the given word, signed so that a right read is positive."""
    lines, names = ["", "* SPLIT AT SENSE ENABLE"], []
    for cycle, (kind, word, value) in enumerate(schedule):
        if kind != "read" or word != word_of_interest:
            continue
        for bit in range(BITS):
            name = f"split{cycle}b{bit}"
            sign = sign_text(word, bit, value)
            for line in ("dl", "dlb"):
                lines.append(f".meas tran {name}{line} find v(xmem.{line}{bit}) when v(xmem.sae)='vdd/2' rise={sae_rise_of_cycle[cycle]}")
            lines.append(f".meas tran {name} param='{sign}*({name}dl-{name}dlb)'")
            names.append(name)
    lines.append(f".meas tran split_mv param='1000*{minimum(names)}'")
    return lines


def minimum(names):
    text = names[0]
    for name in names[1:]:
        text = f"min({text},{name})"
    return text


def sae_rises(schedule):
    count, rises = 0, {}
    for cycle, (kind, _, _) in enumerate(schedule):
        if kind == "read":
            count += 1
            rises[cycle] = count
    return rises


def sample_saved():
    return ["v(clk)", "v(xmem.sae)"] + [f"v(dout{bit})" for bit in range(BITS)] + \
           [f"v(xmem.dl{bit}) v(xmem.dlb{bit})" for bit in range(BITS)]


# DECKS

def checkerboard_deck():
    schedule = checkerboard_schedule()
    presets = preset_lines(lambda row, column: 1 - (row + column) % 2, lambda value: f"{{vdd*abs({value}-pattern)}}")
    lines = common("Lazel checkerboard and its inverse over the opposite data, all 32 words", schedule, presets,
                   sample_saved(), pattern=0, vntol=FUNCTION_VNTOL,
                   options=FUNCTION_OPTIONS, tmax=FUNCTION_TMAX)
    lines += read_checks(schedule, lambda word, bit, value: f"abs({checkerboard(word)}-pattern)")
    lines += split_checks(schedule, 31, sae_rises(schedule), lambda word, bit, value: f"(2*abs({checkerboard(word)}-pattern)-1)")
    return lines + [".end"]


def distinct_deck():
    schedule = distinct_schedule()
    data = distinct_bytes()
    presets = preset_lines(lambda row, column: 1 - ((data[2 * row + column % 2] >> (column // 2)) & 1), lambda value: f"{{vdd*{value}}}")
    lines = common("Lazel distinct bytes in all 32 words", schedule, presets, sample_saved(), vntol=FUNCTION_VNTOL,
                   options=FUNCTION_OPTIONS, tmax=FUNCTION_TMAX)
    lines += read_checks(schedule, lambda word, bit, value: str((value >> bit) & 1))
    return lines + [".end"]


def access_deck():
    schedule = access_schedule()
    presets = preset_lines(lambda row, column: 0, lambda value: f"{{vdd*{value}}}")
    cells = [f"v({cell_net(15, column_of(31, bit), node)})" for bit in range(BITS) for node in ("q", "qb", "p", "pb")]
    saved = sample_saved() + cells + ["i(vdd)"]
    lines = common("Lazel read access and write time on word 31", schedule, presets, saved)
    lines += read_checks(schedule, lambda word, bit, value: str((value >> bit) & 1))
    lines += split_checks(schedule, 31, sae_rises(schedule), lambda word, bit, value: "1" if (value >> bit) & 1 else "-1")
    lines += ["", "* READ ACCESS, CLK TO DOUT"]
    reads = []
    for cycle, (kind, word, value) in enumerate(schedule):
        if kind != "read" or word != 31:
            continue
        edge = "rise" if value else "fall"
        for bit in range(BITS):
            name = f"read{cycle}b{bit}"
            lines.append(f".meas tran {name} trig v(clk) val='vdd/2' rise={cycle + 1} targ v(dout{bit}) val='vdd/2' {edge}=1 td={cycle * PERIOD_NS + RISE_NS:g}n")
            reads.append(name)
    lines.append(f".meas tran read_ns param='1e9*{maximum(reads)}'")
    lines += ["", "* WRITE, CLK TO THE LAST OF FOUR STORAGE NODES"]
    writes = []
    for cycle, (kind, word, value) in enumerate(schedule):
        if kind != "write":
            continue
        for bit in range(BITS):
            for node, rises in (("q", value), ("p", value), ("qb", not value), ("pb", not value)):
                name = f"write{cycle}b{bit}{node}"
                lines.append(f".meas tran {name} trig v(clk) val='vdd/2' rise={cycle + 1} targ v({cell_net(15, column_of(31, bit), node)}) val='vdd/2' "
                             f"{'rise' if rises else 'fall'}=1 td={cycle * PERIOD_NS + LAUNCH_NS:g}n")
                writes.append(name)
    lines.append(f".meas tran write_ns param='1e9*{maximum(writes)}'")
    last = (len(schedule) - 1) * PERIOD_NS
    lines += ["", "* STANDBY CURRENT, CLK HIGH IN THE LAST, IDLE CYCLE",
              f".meas tran standby_ua avg i(vdd) from={last + RISE_NS + STANDBY_SETTLE_NS:g}n to={last + PERIOD_NS - 0.5:g}n",
              ".meas tran standby_current_ua param='-1e6*standby_ua'"]
    return lines + [".end"]


def maximum(names):
    text = names[0]
    for name in names[1:]:
        text = f"max({text},{name})"
    return text


def power_deck():
    schedule = power_schedule()
    presets = preset_lines(lambda row, column: (row + column) % 2, lambda value: f"{{vdd*{value}}}")
    lines = common("Lazel power at 100 MHz, alternating write and read", schedule, presets, ["v(clk)", "i(vdd)"])
    start, stop = (len(schedule) - 8) * PERIOD_NS, len(schedule) * PERIOD_NS
    lines += ["", "* AVERAGE OVER THE LAST 8 CYCLES",
              f".meas tran supply_ua avg i(vdd) from={start:g}n to={stop:g}n",
              ".meas tran power_mw param='-1000*supply_ua*vdd'"]
    return lines + [".end"]


def energy_deck():
    schedule = energy_schedule()
    stored = stored_before(schedule)
    presets = preset_lines(lambda row, column: (stored[2 * row + column % 2] >> (column // 2)) & 1, lambda value: f"{{vdd*{value}}}")
    saved = ["v(clk)", "i(vdd)"] + [f"v(dout{bit})" for bit in range(BITS)]
    lines = common("Lazel energy per read and per write, and supply current with the clock running and cs low",
                   schedule, presets, saved)
    lines += read_checks(schedule, lambda word, bit, value: str((value >> bit) & 1))
    lines += ["", "* ENERGY PER CYCLE OVER EACH BLOCK, LESS ITS FIRST CYCLE"]
    for kind in ("write", "read"):
        start, stop = block_window(schedule, kind)
        lines += [f".meas tran {kind}_supply avg i(vdd) from={start:g}n to={stop:g}n",
                  f".meas tran {kind}_energy_pj param='-1e12*vdd*{kind}_supply*{PERIOD_NS:g}e-9'"]
    start, stop = block_window(schedule, "idle")
    lines += ["", "* STANDBY CURRENT, CLOCK RUNNING AND CS LOW, AFTER THE WRITES AND READS",
              f".meas tran idle_supply avg i(vdd) from={start:g}n to={stop:g}n",
              ".meas tran standby_current_ua param='-1e6*idle_supply'"]
    return lines + [".end"]


DECKS = {"checkerboard": checkerboard_deck, "distinct": distinct_deck, "access": access_deck, "power": power_deck,
         "energy": energy_deck}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("names", nargs="*", default=list(DECKS), help="decks to write (default: all)")
    parser.add_argument("--folder", default=str(HERE), help="where to write them")
    arguments = parser.parse_args()
    for name in arguments.names:
        if name not in DECKS:
            parser.error(f"no deck {name}; choose from {', '.join(DECKS)}")
        Path(arguments.folder, f"{name}.sp").write_text("\n".join(DECKS[name]()) + "\n")


if __name__ == "__main__":
    main()
