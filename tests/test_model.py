import functools
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from lazel import deck, model
from test_qcrit import FakeSession, inputs

ROOT = Path(__file__).parent.parent
MODEL = ROOT / "model" / "lazel_sram_model.sv"
READ_BENCH = ROOT / "model" / "lazel_model_read_tb.sv"
CASES = Path(__file__).parent / "cases"
FAULTS = Path(__file__).parent / "faults"

# Every critical charge differs, so a crossed or mirrored lookup lands on a wrong value.
PARAMS = {
    "T_CLK_SE_NS": 0.5, "T_SA_NS": 0.2, "T_OUT_NS": 0.1, "T_CLK_WL_NS": 0.2,
    "C_BL_FF": 40.0, "DV_SENSE_MV": 120.0, "I_READ_UA": 60.0,
    "T_SETUP_NS": 1.0, "T_HOLD_NS": 0.3,
    "QCRIT_Q_S1_FC": 31.0, "QCRIT_Q_S0_FC": 52.0, "QCRIT_QB_S1_FC": 33.0, "QCRIT_QB_S0_FC": 54.0,
    "QCRIT_P_S1_FC": 35.0, "QCRIT_P_S0_FC": 56.0, "QCRIT_PB_S1_FC": 57.0, "QCRIT_PB_S0_FC": 36.0,
    "QCRIT_QP_S1_FC": 21.0, "QCRIT_QP_S0_FC": 42.0, "QCRIT_QBP_S1_FC": 23.0, "QCRIT_QBP_S0_FC": 44.0,
    "QCRIT_QQB_S1_FC": 25.0, "QCRIT_QQB_S0_FC": 46.0, "QCRIT_QBPB_S1_FC": 43.0, "QCRIT_QBPB_S0_FC": 22.0,
    "QCRIT_QPB_S1_FC": 45.0, "QCRIT_QPB_S0_FC": 24.0,
    "QCRIT6_Q_S1_FC": 11.0, "QCRIT6_Q_S0_FC": 12.5, "QCRIT6_QB_S1_FC": 13.0, "QCRIT6_QB_S0_FC": 14.5,
    "QCRIT6_QQB_S1_FC": 7.0, "QCRIT6_QQB_S0_FC": 8.5,
    "QCRIT_RANGE_FC": 100.0,
}
# The write states: half-selected is the hold figure less 10 fC, column less 20 fC (both after the 0.5 fC
# that sets them apart from any hold figure).
NAMES = ("Q", "QB", "P", "PB", "QP", "QBP", "QQB", "QBPB", "QPB")
for activity, offset in (("HALF", 10.5), ("COLUMN", 20.5)):
    for name in NAMES:
        for state in (0, 1):
            PARAMS[f"QCRIT_{activity}_{name}_S{state}_FC"] = PARAMS[f"QCRIT_{name}_S{state}_FC"] - offset

# (hardened, pair, target, state) -> critical charge in hold, written out by hand
CRITICAL = {
    (1, 0, "q", 1): 31.0, (1, 0, "q", 0): 52.0,
    (1, 0, "qb", 1): 33.0, (1, 0, "qb", 0): 54.0,
    (1, 0, "p", 1): 35.0, (1, 0, "p", 0): 56.0,
    (1, 0, "pb", 1): 57.0, (1, 0, "pb", 0): 36.0,
    (1, 1, "q-p", 1): 21.0, (1, 1, "q-p", 0): 42.0,
    (1, 1, "qb-p", 1): 23.0, (1, 1, "qb-p", 0): 44.0,
    (1, 1, "q-qb", 1): 25.0, (1, 1, "q-qb", 0): 46.0,
    (1, 1, "qb-pb", 1): 43.0, (1, 1, "qb-pb", 0): 22.0,
    (1, 1, "q-pb", 1): 45.0, (1, 1, "q-pb", 0): 24.0,
    (0, 0, "q", 1): 11.0, (0, 0, "q", 0): 12.5,
    (0, 0, "qb", 1): 13.0, (0, 0, "qb", 0): 14.5,
    (0, 1, "q-qb", 1): 7.0, (0, 1, "q-qb", 0): 8.5,
}


# BUILD AND RUN
def write_params(directory, **changes):
    unknown = set(changes) - set(PARAMS)
    assert not unknown, unknown
    values = {**PARAMS, **changes}
    path = Path(directory) / "params.svh"
    text = ", ".join(f".{name}({value!r})" for name, value in values.items())
    path.write_text(f"// fixed test figures\n`define LAZEL_MODEL_PARAMS {text}\n")
    return path


def compile_top(directory, bench, params, model=MODEL, hardened=None):
    image = Path(directory) / f"{Path(bench).stem}_{hardened}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-o", str(image)]
    if hardened is not None:
        command.append(f"-P{Path(bench).stem}.HARDENED={hardened}")
    result = subprocess.run(command + [str(params), str(model), str(bench)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stderr == "", result.stderr
    return image


def simulate(image, *plusargs, fails=False):
    result = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True)
    output = result.stdout + result.stderr
    if fails:
        assert result.returncode != 0, output
    else:
        assert result.returncode == 0, output
    return output


def figures(output):
    values = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = value
    return values


def read_figures(directory, model=MODEL, **changes):
    image = compile_top(directory, READ_BENCH, write_params(directory, **changes), model)
    return figures(simulate(image))


def patched_model(directory, fault):
    copy = Path(directory) / "patched"
    (copy / "model").mkdir(parents=True)
    shutil.copy(MODEL, copy / "model")
    result = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", str(FAULTS / fault)],
                            cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return copy / "model" / MODEL.name


# READ ACCESS
def test_read_time_is_the_sum_of_its_three_terms(tmp_path):
    values = read_figures(tmp_path)
    assert values["model_read_ns"] == "0.8000"
    assert values["model_read_fail"] == "0"
    assert values["model_timing_violations"] == "0"


def test_read_time_with_unequal_terms(tmp_path):
    values = read_figures(tmp_path, T_CLK_SE_NS=0.9, T_SA_NS=0.15, T_OUT_NS=0.08, T_CLK_WL_NS=0.35)
    assert values["model_read_ns"] == "1.1300"
    assert values["model_read_fail"] == "0"


def test_read_bench_prints_only_its_three_figures(tmp_path):
    image = compile_top(tmp_path, READ_BENCH, write_params(tmp_path))
    lines = [line for line in simulate(image).splitlines() if line.startswith("model_")]
    assert [line.split(" = ")[0] for line in lines] == ["model_read_ns", "model_read_fail", "model_timing_violations"]


# t_wl + C_bl dV / I_read against t_se = 1.0 ns, with a split of 0.08 ns at 40 fF, 120 mV and 60 uA
@pytest.mark.parametrize("changes, fails", [
    ({"T_CLK_WL_NS": 0.91}, False),
    ({"T_CLK_WL_NS": 0.93}, True),
    ({"T_CLK_WL_NS": 0.5, "I_READ_UA": 9.7}, False),
    ({"T_CLK_WL_NS": 0.5, "I_READ_UA": 9.5}, True),
    ({"T_CLK_WL_NS": 0.5, "C_BL_FF": 80.0, "I_READ_UA": 19.5}, False),
    ({"T_CLK_WL_NS": 0.5, "C_BL_FF": 80.0, "I_READ_UA": 19.0}, True),
])
def test_read_fails_when_the_split_is_later_than_sense_enable(tmp_path, changes, fails):
    values = read_figures(tmp_path, T_CLK_SE_NS=1.0, **changes)
    assert values["model_read_fail"] == ("1" if fails else "0")
    # A failed read leaves dout unknown from power-up, so dout never moves and there is no read time.
    assert values["model_read_ns"] == ("nan" if fails else "1.3000")


def test_dropped_read_term_is_caught(tmp_path):
    values = read_figures(tmp_path, model=patched_model(tmp_path, "model_read_term_dropped.patch"))
    assert values["model_read_ns"] != "0.8000"


def test_missing_params_file_fails_to_compile(tmp_path):
    result = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "read.vvp"), str(MODEL), str(READ_BENCH)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "LAZEL_MODEL_PARAMS" in result.stderr


# SETUP AND HOLD
# Word 5 holds 5a and word 6 holds 66 before an access to word 5 (write c3, or read), launched at the falling
# edge, in which one input moves by offset_ns from the rising edge (din to 3c, addr to 6).
@pytest.mark.parametrize("write, signal, offset, dout, word5, word6, violations", [
    (1, "din", -0.9, "xx", "xx", "66", 1),
    (1, "din", -1.1, "xx", "3c", "66", 0),
    (1, "din", 0.2, "xx", "xx", "66", 1),
    (1, "din", 0.4, "xx", "c3", "66", 0),
    (1, "addr", -0.9, "xx", "xx", "xx", 1),
    (1, "addr", -1.1, "xx", "5a", "c3", 0),
    (1, "addr", 0.2, "xx", "xx", "xx", 1),
    (1, "addr", 0.4, "xx", "c3", "66", 0),
    (0, "addr", -0.9, "xx", "5a", "66", 1),
    (0, "addr", -1.1, "66", "5a", "66", 0),
    (0, "addr", 0.2, "xx", "5a", "66", 1),
    (0, "addr", 0.4, "5a", "5a", "66", 0),
    (1, "cs", -0.9, "xx", "xx", "66", 1),
    (0, "we", 0.2, "xx", "xx", "66", 1),
])
def test_setup_and_hold_window(window_bench, write, signal, offset, dout, word5, word6, violations):
    output = simulate(window_bench, f"+write={write}", f"+signal={signal}", f"+offset_ns={offset}")
    values = figures(output)
    assert values["dout"] == dout
    assert values["word5"] == word5
    assert values["word6"] == word6
    assert values["word9"] == "99"
    assert values["violations"] == str(violations)
    assert output.count(" violation at the clk edge") == violations


def test_unselected_edge_ignores_moving_inputs(window_bench):
    values = figures(simulate(window_bench, "+select=0", "+signal=din", "+offset_ns=0.2"))
    assert values["violations"] == "0"
    assert values["word5"] == "5a"


@pytest.fixture(scope="module")
def window_bench(tmp_path_factory):
    directory = tmp_path_factory.mktemp("window")
    return compile_top(directory, CASES / "model_window_tb.sv", write_params(directory))


# STRIKES
@pytest.fixture(scope="module")
def strike_benches(tmp_path_factory):
    directory = tmp_path_factory.mktemp("strike")
    params = write_params(directory)
    return {hardened: compile_top(directory, CASES / "model_strike_tb.sv", params, hardened=hardened)
            for hardened in (0, 1)}


def strike(image, target, state, charge, pair=0, fails=False, *plusargs):
    output = simulate(image, f"+target={target}", f"+state={state}", f"+charge_fc={charge}", f"+pair={pair}",
                      *plusargs, fails=fails)
    return output if fails else figures(output)


def threshold_misses(benches):
    """Strikes every node and pair 0.1 fC below and at its critical charge in both stored states."""
    misses = []
    for (hardened, pair, target, state), critical in CRITICAL.items():
        stored, flipped = ("ff", "f7") if state else ("00", "08")
        below = strike(benches[hardened], target, state, round(critical - 0.1, 3), pair)
        at = strike(benches[hardened], target, state, critical, pair)
        if (below["upset"], below["word"], at["upset"], at["word"]) != ("0", stored, "1", flipped):
            misses.append((hardened, target, state, below, at))
    return misses


def test_strike_thresholds_of_every_node_and_pair_in_both_states(strike_benches):
    assert threshold_misses(strike_benches) == []


def test_node_storing_one_and_node_storing_zero(strike_benches):
    # q storing 1 goes at 31 fC and q storing 0 only at 52 fC
    assert strike(strike_benches[1], "q", 1, 31.0)["upset"] == "1"
    assert strike(strike_benches[1], "q", 0, 31.0)["upset"] == "0"
    assert strike(strike_benches[1], "q", 0, 52.0)["upset"] == "1"


def test_swapped_state_is_caught(tmp_path):
    model = patched_model(tmp_path, "model_state_swapped.patch")
    params = write_params(tmp_path)
    benches = {hardened: compile_top(tmp_path, CASES / "model_strike_tb.sv", params, model, hardened)
               for hardened in (0, 1)}
    missed = {(hardened, target, state) for hardened, target, state, *_ in threshold_misses(benches)}
    assert missed == {(1, "q", 0), (1, "q", 1)}


def test_unknown_bit_stays_unknown(strike_benches):
    values = strike(strike_benches[1], "q", "x", 90.0)
    assert values == {"upset": "0", "word": "xx"}


def test_node_at_the_range_holds_to_the_range_and_fails_beyond(tmp_path):
    params = write_params(tmp_path, QCRIT_Q_S1_FC=100.0)
    image = compile_top(tmp_path, CASES / "model_strike_tb.sv", params, hardened=1)
    assert strike(image, "q", 1, 100.0)["upset"] == "0"
    output = strike(image, "q", 1, 100.1, fails=True)
    assert "beyond the 100.0 fC range" in output


def test_charge_above_the_range_upsets_a_node_below_it(strike_benches):
    assert strike(strike_benches[1], "q", 1, 100.5)["upset"] == "1"


@pytest.mark.parametrize("target, pair", [("p", 0), ("pb", 0), ("q-p", 1), ("qb-pb", 1)])
def test_six_transistor_cell_has_no_backup_nodes(strike_benches, target, pair):
    output = strike(strike_benches[0], target, 1, 50.0, pair, fails=True)
    assert "in the 6T cell" in output


@pytest.mark.parametrize("target, pair", [("p-pb", 1), ("pb-p", 1), ("n", 0)])
def test_uncharacterised_target_fails(strike_benches, target, pair):
    output = strike(strike_benches[1], target, 1, 50.0, pair, fails=True)
    assert "in the Nwise cell" in output


def test_negative_charge_fails(strike_benches):
    assert "negative charge" in strike(strike_benches[1], "q", 1, -1.0, fails=True)


# STRIKES BY ACTIVITY
OFFSETS = {"half": 10.5, "column": 20.5}


@pytest.fixture(scope="module")
def activity_benches(tmp_path_factory):
    directory = tmp_path_factory.mktemp("activity")
    params = write_params(directory)
    return {hardened: compile_top(directory, CASES / "model_strike_tb.sv", params, hardened=hardened)
            for hardened in (0, 1)}


def strike_during(image, activity, target, state, charge, pair=0, fails=False):
    return strike(image, target, state, charge, pair, fails, f"+activity={activity}")


def test_every_node_and_pair_in_each_write_activity(activity_benches):
    misses = []
    for activity, offset in OFFSETS.items():
        for (hardened, pair, target, state), held in CRITICAL.items():
            # the 6T cell keeps its hold charges
            critical = held - offset if hardened else held
            stored, flipped = ("ff", "f7") if state else ("00", "08")
            below = strike_during(activity_benches[hardened], activity, target, state, round(critical - 0.1, 3), pair)
            at = strike_during(activity_benches[hardened], activity, target, state, critical, pair)
            if (below["upset"], below["word"], at["upset"], at["word"]) != ("0", stored, "1", flipped):
                misses.append((activity, hardened, target, state, below, at))
    assert misses == []


def test_hold_activity_is_the_plain_strike(activity_benches):
    assert strike_during(activity_benches[1], "hold", "pb", 0, 35.9)["upset"] == "0"
    assert strike_during(activity_benches[1], "hold", "pb", 0, 36.0)["upset"] == "1"
    # q storing 1 goes at 31 fC in hold, 20.5 fC in half and 10.5 fC on a written column
    assert [strike_during(activity_benches[1], activity, "q", 1, 15.0)["upset"]
            for activity in ("hold", "half", "column")] == ["0", "0", "1"]


@pytest.mark.parametrize("activity", ["written", "Hold", ""])
def test_unknown_activity_fails(activity_benches, activity):
    assert "no activity" in strike_during(activity_benches[1], activity, "q", 1, 50.0, fails=True)


def test_charge_missing_from_the_params_file_fails(tmp_path):
    values = {name: value for name, value in PARAMS.items() if name != "QCRIT_HALF_QB_S0_FC"}
    path = tmp_path / "params.svh"
    path.write_text("`define LAZEL_MODEL_PARAMS " + ", ".join(f".{name}({value!r})" for name, value in values.items()) + "\n")
    image = compile_top(tmp_path, CASES / "model_strike_tb.sv", path, hardened=1)
    assert strike_during(image, "half", "qb", 1, 50.0)["upset"] == "1"
    output = strike_during(image, "half", "qb", 0, 1.0, fails=True)
    assert "sets no critical charge for qb in half" in output


# CHARGES FROM THE SEARCHES
class SearchSession(FakeSession):
    """The qcrit fake, with the hold deck's Nwise cells struck at PB as well."""

    def load(self, path):
        super().load(path)
        self.instances = [replace(instance, struck=instance.storage) if instance in deck.INSTANCES else instance
                          for instance in self.instances]


def test_critical_charges_in_each_activity(tmp_path):
    thresholds = {("xn1", "q"): 30.0, ("xn1", "pb"): 47.0, ("xn0", "pb"): 41.0, ("xs1", "q"): 10.0,
                  ("xhalf1", "q"): 45.0, ("xhalf1", "pb"): 61.5, ("xother0", "p"): 61.4, ("xother1", "qb"): 55.4}
    session = functools.partial(SearchSession, thresholds=thresholds, pair=52.0)
    found, notes, runs = model.critical_charges(inputs(tmp_path), session)
    names = {f"{prefix}_{name}_S{state}_FC" for prefix in ("QCRIT", "QCRIT_HALF", "QCRIT_COLUMN")
             for name in ("Q", "QB", "P", "PB", "QP", "QBP", "QQB", "QBPB", "QPB") for state in (0, 1)}
    names |= {f"QCRIT6_{name}_S{state}_FC" for name in ("Q", "QB", "QQB") for state in (0, 1)}
    assert set(found) == names
    expected = {
        "QCRIT_Q_S1_FC": 30.0, "QCRIT_PB_S1_FC": 47.0, "QCRIT_PB_S0_FC": 41.0, "QCRIT_P_S0_FC": 100.0,
        "QCRIT6_Q_S1_FC": 10.0, "QCRIT_QQB_S0_FC": 26.0, "QCRIT_QBPB_S1_FC": 26.0,
        # the half-selected cell's state 0 is state 1 with q and qb, and p and pb, swapped
        "QCRIT_HALF_Q_S1_FC": 45.0, "QCRIT_HALF_QB_S0_FC": 45.0, "QCRIT_HALF_P_S0_FC": 61.5,
        "QCRIT_HALF_PB_S1_FC": 61.5, "QCRIT_HALF_Q_S0_FC": 100.0, "QCRIT_HALF_QPB_S0_FC": 26.0,
        "QCRIT_COLUMN_P_S0_FC": 61.4, "QCRIT_COLUMN_P_S1_FC": 100.0, "QCRIT_COLUMN_QB_S1_FC": 55.4,
        "QCRIT_COLUMN_QB_S0_FC": 100.0,
    }
    assert {name: found[name] for name in expected} == pytest.approx(expected, abs=0.05)
    assert "QCRIT_HALF_Q_S0_FC: q survives 100 fC, kept as the top of the range" in notes
    assert any(note.startswith("critical-charge search CPU time: hold ") for note in notes)
    assert runs > 0


# FAULT INJECTION
def test_stuck_bits_and_coupled_words(tmp_path):
    image = compile_top(tmp_path, CASES / "model_faults_tb.sv", write_params(tmp_path))
    values = figures(simulate(image))
    assert values == {
        "stuck_zeros": "04",
        "stuck_ones": "df",
        "stuck_upset": "0",
        "victim": "3c",
        "aggressor": "3c",
        "aggressor_after_victim_write": "3c",
        "cleared_stuck": "00",
        "cleared_victim": "55",
    }

