import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
MODEL = ROOT / "model/lazel_sram_model.sv"
TYPICAL = ROOT / "model/params/tt.svh"

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")


# MODEL HOOK
def run_model_bench(directory, *defines):
    image = Path(directory) / "bit_coupling.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", *[f"-D{name}" for name in defines], "-o", str(image),
               str(TYPICAL), str(MODEL), str(CASES / "model_bit_coupling_tb.sv")]
    built = subprocess.run(command, capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    return subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)


def test_changing_the_aggressor_bit_flips_the_victim_bit(tmp_path):
    done = run_model_bench(tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    values = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    assert values == {
        "after_first_write": "00",
        "after_rise": "40",
        "after_same_value": "40",
        "after_fall": "00",
        "aggressor": "f7",
        "aggressor_after_victim_write": "f7",
        "other_bits_of_victim": "c1",
        "stuck_victim": "81",
        "cleared": "00",
    }


@pytest.mark.parametrize("define, message", [("SAME_WORD", "needs two words"), ("NO_BIT", "no bit 8")])
def test_impossible_coupling_stops_the_run(tmp_path, define, message):
    done = run_model_bench(tmp_path, define)
    assert message in done.stdout + done.stderr
    assert "after_first_write" not in done.stdout


# CONTROLLER BENCH
def copy_project(directory):
    for path in ("rtl/lazel_bist.sv", "rtl/tb/lazel_bist_tb.sv", "rtl/tb/lazel_bist_reset_tb.sv", "rtl/tb/run_bist.sh",
                 "model/lazel_sram_model.sv", "model/params/tt.svh"):
        (directory / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / path, directory / path)
    return directory


def run_bench(project):
    done = subprocess.run(["bash", str(project / "rtl/tb/run_bist.sh")], capture_output=True, text=True,
                          env={"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(project / "out")})
    assert done.returncode == 0, done.stdout + done.stderr
    log = (project / "out/bist_tb.log").read_text()
    return int(re.search(r"(?m)^failures = (\d+)$", done.stdout).group(1)), log


def test_bench_reports_the_coupled_bits_at_their_addresses(tmp_path):
    failures, log = run_bench(copy_project(tmp_path))
    assert failures == 0
    assert re.search(r"(?m)^bit_coupled_up +fail=1 addr=25 element=1 background=0 bits=20,", log)
    assert re.search(r"(?m)^bit_coupled_down +fail=1 addr=11 element=2 background=0 bits=40,", log)


def patch_model(project, old, new):
    model = project / "model/lazel_sram_model.sv"
    text = model.read_text()
    assert text.count(old) == 1
    model.write_text(text.replace(old, new))


def test_bench_fails_when_the_model_drops_the_coupling(tmp_path):
    project = copy_project(tmp_path)
    patch_model(project, "    flip_coupled(address, previous);\n", "")
    failures, log = run_bench(project)
    assert failures == 4
    assert "FAIL bit_coupled_up: fail is 0, expected 1" in log
    assert "FAIL bit_coupled_down: fail is 0, expected 1" in log


def test_bench_fails_when_every_write_flips_the_victim(tmp_path):
    project = copy_project(tmp_path)
    patch_model(project, "          && previous[aggressor_bit] != memory[address][aggressor_bit])",
                "          || previous[aggressor_bit] == memory[address][aggressor_bit])")
    failures, log = run_bench(project)
    assert failures >= 1
    assert "FAIL bit_coupled_down: first fail at addr 11 element 1" in log
