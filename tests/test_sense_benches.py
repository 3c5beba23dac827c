import os
import re
import subprocess
from pathlib import Path

import pytest

# These tests run the sense, saoffset and iread decks at tt, 1.2 V, 27 C with plain ngspice and the
# IHP SG13G2 kit, and fail without them.

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
VALUE = re.compile(r"^([a-z_]\w*)\s*=\s*(\S+)", re.I | re.M)


def kit():
    root = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
    assert (root / "libs.tech/ngspice/models/cornerMOSlv.lib").is_file(), f"no IHP SG13G2 kit under PDK_ROOT ({root})"
    return root


def run(tmp_path, bench, cells=None, edits=()):
    """Runs a bench deck at tt with the project's cells, or with stand-ins in place of some of them.

    cells maps a block file (spice/NAME.sp) to a test input that replaces it. The real block is then
    renamed NAME_real, so that a stand-in can wrap it. edits are (old, new) pairs that must each match once.
    """
    root = kit()
    text = (ROOT / "benches" / bench).read_text()
    for old, new in edits:
        assert text.count(old) == 1, f"{old!r} is not in {bench} exactly once"
        text = text.replace(old, new)

    lines = []
    for line in text.splitlines():
        include = re.match(r"\.include\s+\.\./(spice/(\w+)\.sp)\s*$", line)
        if include and include[1] in (cells or {}):
            real = (ROOT / include[1]).read_text()
            real = re.sub(rf"(?im)^(\.subckt\s+){include[2]}\b", rf"\g<1>{include[2]}_real", real)
            (tmp_path / f"{include[2]}_real.sp").write_text(real)
            lines += [f".include {tmp_path / (include[2] + '_real.sp')}", f".include {CASES / cells[include[1]]}"]
        elif include:
            lines.append(f".include {ROOT / include[1]}")
        else:
            lines.append(line.replace("$PDK_ROOT", str(root.parent)))
    header = [f".lib {root}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
              ".option seed=1 reltol=1e-4 method=gear", ".temp 27", ".param vdd=1.2"]
    deck = tmp_path / "run.sp"
    deck.write_text("\n".join(lines[:1] + header + lines[1:]) + "\n")

    osdi = sorted((root / "libs.tech/ngspice/osdi").glob("*.osdi"))
    (tmp_path / ".spiceinit").write_text("\n".join(["set num_threads=1", *(f"osdi {path}" for path in osdi)]) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (tmp_path / "run.log").write_text(output)
    values = {}
    for name, number in VALUE.findall(output):
        try:
            values[name.lower()] = float(number)
        except ValueError:
            pass
    return values, output


def failed(output):
    return bool(re.search(r"(?im)^\s*error|^error:", output))


# SENSE
def test_sense_reads_both_values_at_120_mv(tmp_path):
    values, output = run(tmp_path, "sense.sp")
    assert values["dout_ok"] == 2
    assert values["split_mv"] == pytest.approx(120, abs=3)
    assert values["sa_ns"] == max(values["sa1_ns"], values["sa0_ns"])
    assert 0.05 < values["sa_ns"] < 0.5


def test_sense_finds_swapped_outputs(tmp_path):
    values, output = run(tmp_path, "sense.sp", {"spice/sense_amp.sp": "sense_amp_swapped.sp"})
    assert values["dout_ok"] == 0
    assert "sa_ns" not in values


@pytest.mark.parametrize("latch, slow, fast", [("output_latch_slow_set.sp", "sa1_ns", "sa0_ns"),
                                               ("output_latch_slow_reset.sp", "sa0_ns", "sa1_ns")])
def test_sense_takes_the_slower_read(tmp_path, latch, slow, fast):
    values, output = run(tmp_path, "sense.sp", {"spice/output_latch.sp": latch})
    assert values["dout_ok"] == 2
    assert values[slow] > values[fast] + 0.02
    assert values["sa_ns"] == values[slow]


def test_sense_fails_without_the_output_latch(tmp_path):
    values, output = run(tmp_path, "sense.sp", edits=[(".include ../spice/output_latch.sp\n", "")])
    assert failed(output)
    assert "dout_ok" not in values and "sa_ns" not in values


# SAOFFSET
# A source in series with dl's input adds a known offset. With dl raised by 30 mV, the decision
# changes 30 mV lower, so the figure moves by minus the added voltage.
SKEW = ("vdl dlsrc 0 ", "vskew skew 0 {skew}\nvdl dlsrc skew ")


def skewed(volts):
    return [SKEW, (".param split=0\n", f".param split=0 skew={volts}\n")]


@pytest.fixture(scope="module")
def balanced(tmp_path_factory):
    values, output = run(tmp_path_factory.mktemp("balanced"), "saoffset.sp", edits=skewed(0))
    assert abs(values["offset_mv"]) < 5
    return values["offset_mv"]


@pytest.mark.parametrize("volts", [0.03, -0.03])
def test_saoffset_follows_an_added_offset(tmp_path, balanced, volts):
    values, output = run(tmp_path, "saoffset.sp", edits=skewed(volts))
    assert values["offset_mv"] - balanced == pytest.approx(-1000 * volts, abs=1)


def test_saoffset_fails_beyond_its_range(tmp_path):
    values, output = run(tmp_path, "saoffset.sp", edits=skewed(0.3))
    assert "reads 1" in output
    assert "offset_mv" not in values


def test_saoffset_fails_when_the_amplifier_never_fires(tmp_path):
    values, output = run(tmp_path, "saoffset.sp", edits=[("vsae saesrc 0 pulse(0 {vdd} 1n 100p 100p 6n 10n)", "vsae saesrc 0 0")])
    assert "no clean decision" in output
    assert "offset_mv" not in values


def test_saoffset_fails_without_the_amplifier(tmp_path):
    values, output = run(tmp_path, "saoffset.sp", edits=[(".include ../spice/sense_amp.sp\n", "")])
    assert failed(output)
    assert "offset_mv" not in values


# IREAD
def test_iread_of_a_known_read_path(tmp_path):
    values, output = run(tmp_path, "iread.sp", {"spice/nwise_cell.sp": "cell_resistor_read.sp"})
    assert values["iread_ua"] == pytest.approx(1.2 / 12001 * 1e6, rel=1e-3)


def test_iread_refuses_the_other_state(tmp_path):
    values, output = run(tmp_path, "iread.sp", {"spice/nwise_cell.sp": "cell_state_zero.sp"})
    assert "left state 1" in output
    assert "iread_ua" not in values


def test_iread_fails_without_the_cell(tmp_path):
    values, output = run(tmp_path, "iread.sp", edits=[(".include ../spice/nwise_cell.sp\n", "")])
    assert failed(output)
    assert "iread_ua" not in values
