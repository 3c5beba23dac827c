import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import stimulus  # noqa: E402

NGSPICE = shutil.which("ngspice")


def run_ngspice(folder, text):
    if NGSPICE is None:
        pytest.fail("ngspice is not on PATH")
    deck = folder / "standin.sp"
    deck.write_text(text)
    done = subprocess.run([NGSPICE, "-b", str(deck)], capture_output=True, text=True, cwd=folder, timeout=120)
    values = {}
    for line in done.stdout.splitlines():
        match = re.match(r"^(\w+)\s+=\s+(\S+)", line)
        if match:
            values[match[1].lower()] = float(match[2])
    return values, done.stdout + done.stderr


def standin(schedule, dout_of_read, extra_lines, sources=()):
    """A deck with no macro: dout and the sense nodes are ideal sources holding given levels per cycle."""
    lines = ["stand-in", ".param vdd=1.2 pattern=0"]
    for bit in range(stimulus.BITS):
        levels = []
        for cycle, (kind, word, value) in enumerate(schedule):
            levels.append(dout_of_read(cycle, word, value, bit) if kind == "read" else 0)
        lines.append(stimulus.pwl(levels, f"vdout{bit} dout{bit}"))
    lines += list(sources)
    lines += [f".tran 1n {len(schedule) * stimulus.PERIOD_NS:g}n"] + extra_lines + [".end"]
    return "\n".join(lines)


# ADDRESS MAP AND DATA

def test_read_order_flips_every_bit():
    order = stimulus.checkerboard_read_order()
    assert sorted(order) == list(range(32))
    values = [stimulus.checkerboard(word) for word in order]
    assert all(first != second for first, second in zip(values, values[1:]))


def test_word_31_holds_the_far_corner_cell():
    assert stimulus.row_of(31) == 15
    assert stimulus.column_of(31, 7) == 15
    assert stimulus.cell_net(15, 15, "q") == "xmem.xarray.xtile.xr3c3_q"
    assert stimulus.cell_net(12, 13, "pb") == "xmem.xarray.xtile.xr0c1_pb"
    assert stimulus.cell_net(0, 5, "qb") == "xmem.xarray.xq01.xr0c1.qb"
    assert stimulus.cell_net(11, 15, "p") == "xmem.xarray.xq23.xr3c3.p"


def test_distinct_bytes_separate_words_and_bits():
    data = stimulus.distinct_bytes()
    assert len(set(data)) == 32
    assert len({tuple((byte >> bit) & 1 for byte in data) for bit in range(8)}) == 8
    assert all(data[word] != data[word + 16] for word in range(16))


def test_committed_decks_are_current(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "benches/stimulus.py"), "--folder", str(tmp_path)], check=True)
    for name in stimulus.DECKS:
        assert (tmp_path / f"{name}.sp").read_text() == (ROOT / "benches" / f"{name}.sp").read_text(), name


def pwl_times(text):
    """Time points in ns of every PWL source in a block of deck text, by source name."""
    times = {}
    for name, body in re.findall(r"(?ms)^(v\w+) \S+ 0 pwl\((.*?)\)", text):
        words = body.replace("\n+", " ").split()
        times[name] = {round(float(word.rstrip("n")), 6) for word in words[0::2]}
    return times


@pytest.mark.parametrize("schedule", [stimulus.checkerboard_schedule(), stimulus.distinct_schedule(),
                                      stimulus.access_schedule(), stimulus.power_schedule(), stimulus.energy_schedule()])
def test_inputs_share_the_clock_breakpoints_and_meet_setup_and_hold(schedule):
    times = pwl_times("\n".join(stimulus.sources(schedule)))
    clock = times.pop("vclk")
    assert len(times) == 15
    assert any(len(points) > 1 for points in times.values())
    rises = [cycle * stimulus.PERIOD_NS + stimulus.RISE_NS for cycle in range(len(schedule))]
    for name, points in times.items():
        assert points <= clock, name
        assert all(not rise - 1.0 <= point <= rise + 0.3 for point in points for rise in rises), name


def test_energy_schedule_writes_then_reads_then_idles():
    schedule = stimulus.energy_schedule()
    assert [kind for kind, _, _ in schedule] == ["idle"] + ["write"] * 5 + ["read"] * 5 + ["idle"] * 3
    assert [word for kind, word, _ in schedule if kind == "write"] == [3, 10, 17, 24, 31]
    assert [word for kind, word, _ in schedule if kind == "read"] == [3, 10, 17, 24, 31]
    assert [value for kind, _, value in schedule if kind != "idle"] == [0x55, 0xAA, 0x55, 0xAA, 0x55] * 2


def test_energy_writes_flip_every_cell_and_reads_flip_every_bit():
    schedule = stimulus.energy_schedule()
    stored = stimulus.stored_before(schedule)
    writes = [(word, value) for kind, word, value in schedule if kind == "write"]
    assert all(stored[word] ^ value == 0xFF for word, value in writes)
    assert all(stored[word] == 0 for word in range(32) if word not in dict(writes))
    reads = [value for kind, _, value in schedule if kind == "read"]
    assert all(first ^ second == 0xFF for first, second in zip(reads, reads[1:]))
    din = [value for kind, _, value in schedule if kind == "write"]
    assert all(first ^ second == 0xFF for first, second in zip(din, din[1:]))


def test_energy_presets_hold_the_inverse_of_the_first_write():
    text = "\n".join(stimulus.energy_deck())
    # word 3 is row 1, odd columns; 0x55 is written, so bit 0 (column 1) starts at 0 and bit 1 (column 3) at 1
    assert f"v({stimulus.cell_net(1, 1, 'q')})={{vdd*0}} v({stimulus.cell_net(1, 1, 'p')})={{vdd*0}}" in text
    assert f"v({stimulus.cell_net(1, 3, 'q')})={{vdd*1}} v({stimulus.cell_net(1, 3, 'p')})={{vdd*1}}" in text
    assert f"v({stimulus.cell_net(1, 0, 'qb')})={{vdd*1}}" in text  # word 2, never written, holds 0


def test_energy_windows_cover_each_block_less_its_first_cycle():
    schedule = stimulus.energy_schedule()
    assert stimulus.block_window(schedule, "write") == (20, 60)
    assert stimulus.block_window(schedule, "read") == (70, 110)
    assert stimulus.block_window(schedule, "idle") == (120, 140)
    text = "\n".join(stimulus.energy_deck())
    assert ".meas tran write_supply avg i(vdd) from=20n to=60n" in text
    assert ".meas tran read_supply avg i(vdd) from=70n to=110n" in text
    assert ".meas tran idle_supply avg i(vdd) from=120n to=140n" in text
    assert ".tran 0.5n 140n uic" in text


@pytest.mark.parametrize("schedule, kind, message", [
    ([("idle", 0, 0), ("write", 1, 1), ("read", 1, 1), ("read", 2, 0)], "write", "one cycle long"),
    ([("idle", 0, 0), ("read", 1, 1), ("read", 2, 0)], "write", "no write cycle"),
])
def test_energy_window_needs_a_block_of_two(schedule, kind, message):
    with pytest.raises(SystemExit, match=message):
        stimulus.block_window(schedule, kind)


def test_unknown_deck_is_refused(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches/stimulus.py"), "--folder", str(tmp_path), "nodeck"],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "no deck nodeck" in done.stderr


# MEASURES, EVALUATED BY NGSPICE ON STAND-IN WAVEFORMS

def test_bits_correct_counts_right_and_wrong_bits(tmp_path):
    schedule = stimulus.distinct_schedule()
    checks = stimulus.read_checks(schedule, lambda word, bit, value: str((value >> bit) & 1))
    right = standin(schedule, lambda cycle, word, value, bit: (value >> bit) & 1, checks)
    values, log = run_ngspice(tmp_path, right)
    assert values.get("bits_correct") == 256, log

    flipped = (3, 0)  # third read, bit 0
    reads = [cycle for cycle, access in enumerate(schedule) if access[0] == "read"]
    wrong = standin(schedule, lambda cycle, word, value, bit: ((value >> bit) & 1) ^ ((cycle, bit) == (reads[flipped[0]], flipped[1])), checks)
    values, log = run_ngspice(tmp_path, wrong)
    assert values.get("bits_correct") == 255, log


def test_checkerboard_expectation_follows_the_pattern(tmp_path):
    schedule = stimulus.checkerboard_schedule()
    checks = stimulus.read_checks(schedule, lambda word, bit, value: f"abs({stimulus.checkerboard(word)}-pattern)")
    inverse = standin(schedule, lambda cycle, word, value, bit: 1 - stimulus.checkerboard(word), checks)
    values, log = run_ngspice(tmp_path, inverse)
    assert values.get("bits_correct") == 0, log
    values, log = run_ngspice(tmp_path, inverse.replace("pattern=0", "pattern=1"))
    assert values.get("bits_correct") == 256, log


def test_split_is_signed_by_the_data_and_takes_the_worst_bit(tmp_path):
    schedule = stimulus.access_schedule()
    checks = stimulus.split_checks(schedule, 31, stimulus.sae_rises(schedule), lambda word, bit, value: "1" if (value >> bit) & 1 else "-1")
    sae = stimulus.pwl([1 if access[0] == "read" else 0 for access in schedule], "vsae xmem.sae")
    # dl - dlb is 0.3 V on every bit, 0.2 V on bit 5; the second read of word 31 expects 0x00.
    sources = [sae] + [f"vdl{bit} xmem.dl{bit} 0 {0.5 if bit == 5 else 0.6}" for bit in range(8)] + \
              [f"vdlb{bit} xmem.dlb{bit} 0 0.3" for bit in range(8)]
    values, log = run_ngspice(tmp_path, standin(schedule, lambda *_: 0, checks, sources))
    assert values.get("split_mv") == pytest.approx(-300, abs=1), log  # the 0x00 read sees the wrong sign

    sources = [sae] + [f"vdl{bit} xmem.dl{bit} 0 0.3" for bit in range(8)] + [f"vdlb{bit} xmem.dlb{bit} 0 0.3" for bit in range(8)]
    values, log = run_ngspice(tmp_path, standin(schedule, lambda *_: 0, checks, sources))
    assert values.get("split_mv") == pytest.approx(0, abs=1), log


def test_power_measure_scales_a_known_current(tmp_path):
    schedule = stimulus.power_schedule()
    lines = stimulus.power_deck()
    measures = [line for line in lines if line.startswith(".meas")]
    deck = "\n".join(["stand-in", ".param vdd=1.2", "vdd vdd 0 1.2", "rload vdd 0 12k", ".tran 1n 130n"] + measures + [".end"])
    values, log = run_ngspice(tmp_path, deck)
    assert len(schedule) == 13
    assert values.get("power_mw") == pytest.approx(0.12, rel=1e-3), log  # 1.2 V across 12 kOhm


def test_checkerboard_writes_follow_the_pattern(tmp_path):
    schedule = stimulus.checkerboard_schedule()
    writes = [cycle for cycle, access in enumerate(schedule) if access[0] == "write"][:4]
    text = "\n".join(stimulus.sources(schedule, patterned=True))
    source = re.search(r"(?ms)^vd0 .*?(?=^x)", text)[0]
    probes = [f".meas tran d{cycle} find v(din0_s) at={cycle * stimulus.PERIOD_NS + stimulus.RISE_NS:g}n" for cycle in writes]
    for pattern in (0, 1):
        deck = "\n".join(["stand-in", f".param vdd=1.2 pattern={pattern}", source, f".tran 1n {len(schedule) * 10}n"] + probes + [".end"])
        values, log = run_ngspice(tmp_path, deck)
        expected = [abs(stimulus.checkerboard(schedule[cycle][1]) - pattern) * 1.2 for cycle in writes]
        assert [values.get(f"d{cycle}") for cycle in writes] == pytest.approx(expected, abs=1e-6), log


def energy_standin(levels_ua):
    """A supply drawing a given current in each cycle of the energy schedule, with 1 ps steps at the cycle edges."""
    points = [f"0 {levels_ua[0]}u"]
    for cycle in range(1, len(levels_ua)):
        edge = cycle * stimulus.PERIOD_NS
        points += [f"{edge - 0.0005:.4f}n {levels_ua[cycle - 1]}u", f"{edge + 0.0005:.4f}n {levels_ua[cycle]}u"]
    measures = [line for line in stimulus.energy_deck() if line.startswith(".meas") and ("supply" in line or "current" in line or "_pj" in line)]
    return "\n".join(["stand-in", ".param vdd=1.2", "vdd vdd 0 1.2", "idraw vdd 0 pwl(" + " ".join(points) + ")",
                      ".tran 0.1n 140n"] + measures + [".end"])


def test_energy_measures_average_the_right_cycles(tmp_path):
    schedule = stimulus.energy_schedule()
    # first cycle of every block draws 1 mA, so that a window one cycle early or late is far off
    levels, previous = [], None
    for kind, _, _ in schedule:
        steady = {"idle": 2, "write": 300, "read": 100}[kind]
        levels.append(1000 if kind != previous else steady)
        previous = kind
    values, log = run_ngspice(tmp_path, energy_standin(levels))
    assert values.get("write_energy_pj") == pytest.approx(300e-6 * 1.2 * 10e-9 * 1e12, rel=1e-3), log  # 3.6 pJ
    assert values.get("read_energy_pj") == pytest.approx(100e-6 * 1.2 * 10e-9 * 1e12, rel=1e-3), log  # 1.2 pJ
    assert values.get("standby_current_ua") == pytest.approx(2, rel=5e-3), log


def test_access_standby_waits_for_the_edge_to_settle(tmp_path):
    # The supply draws 50 uA for 2.5 ns after the last rising edge and -4 uA just after, as an edge's
    # settling does, then 0.5 uA; the standby current must be the 0.5 uA alone.
    schedule = stimulus.access_schedule()
    rise = (len(schedule) - 1) * stimulus.PERIOD_NS + stimulus.RISE_NS
    points = ["0 0.5u", f"{rise:g}n 0.5u", f"{rise + 0.001:g}n 50u", f"{rise + 2.5:g}n 50u", f"{rise + 2.501:g}n -4u",
              f"{rise + 2.9:g}n -4u", f"{rise + 2.901:g}n 0.5u"]
    measures = [line for line in stimulus.access_deck() if line.startswith(".meas") and "standby" in line]
    deck = "\n".join(["stand-in", ".param vdd=1.2", "vdd vdd 0 1.2", "idraw vdd 0 pwl(" + " ".join(points) + ")",
                      f".tran 0.01n {len(schedule) * stimulus.PERIOD_NS:g}n"] + measures + [".end"])
    values, log = run_ngspice(tmp_path, deck)
    assert len(measures) == 2, measures
    assert values.get("standby_current_ua") == pytest.approx(0.5, rel=1e-3), log
