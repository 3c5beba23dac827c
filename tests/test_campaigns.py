import importlib.util
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("campaigns", ROOT / "model" / "campaigns.py")
campaigns = importlib.util.module_from_spec(spec)
spec.loader.exec_module(campaigns)

SWEEP = (CASES / "campaign_sweep_short.log").read_text()
RANDOM = (CASES / "campaign_random_short.log").read_text()
MARCH = {"hold": 0.8515625, "half": 0.0234375, "column": 0.1171875, "written": 0.0078125}


def short_campaign():
    campaign = campaigns.parse(SWEEP, "6t")
    campaigns.parse_random(RANDOM, campaign, "march", MARCH)
    return campaign


# KNOWN OUTPUT
def test_short_output_gives_its_fractions():
    campaign = campaigns.parse(SWEEP, "6t")
    assert campaign.range_fc == 2.0
    assert list(campaign.steps()) == [1, 2]
    assert campaign.fraction("hold", "single", 1) == 0.25
    assert campaign.fraction("hold", "single", 2) == 0.75
    assert campaign.fraction("hold", "double", 1) == 0.0
    assert campaign.fraction("hold", "double", 2) == 0.5
    assert campaign.fraction("half", "single", 1) == 0.0
    assert campaign.fraction("half", "single", 2) == 1.0
    assert campaign.fraction("column", "single", 1) == 0.25
    assert campaign.fraction("column", "double", 2) == 0.0


def test_short_output_gives_lowest_upsets_by_state():
    campaign = campaigns.parse(SWEEP, "6t")
    assert campaign.lowest_upset("hold", "single", "qb", 1) == (1.0, 1.0)
    assert campaign.lowest_upset("hold", "single", "q", 1) == (2.0, 1.0)
    assert campaign.lowest_upset("hold", "single", "qb", 0) is None
    assert campaign.lowest_upset("hold", "double", "q-qb", 1) == (2.0, 1.0)
    assert campaign.lowest_upset("hold", "double", "q-qb", 0) is None
    assert campaign.lowest_upset("half", "single", "qb", 0) == (2.0, 1.0)
    assert campaign.lowest_upset("column", "single", "q", 1) == (1.0, 1.0)


def test_short_output_gives_random_totals():
    campaign = short_campaign()
    single, double = campaign.random["march"]["single"], campaign.random["march"]["double"]
    assert single["upsets"] == 390
    assert (single["hold_upsets"], single["half_upsets"], single["column_upsets"]) == (340, 9, 41)
    assert double["words_multiple"] == 199
    assert double["written_strikes"] == 12
    campaigns.check_settings(campaign, campaigns.SETTINGS)


def test_weighted_fraction_takes_each_activity_at_its_share():
    campaign = short_campaign()
    # at 1 fC: hold 0.25, half 0, column 0.25, over the 99.21875% of strikes not on a written cell
    assert campaign.weighted("single", 1, MARCH) == pytest.approx((0.8515625 + 0.1171875) * 0.25 / 0.9921875)
    assert campaign.weighted("single", 2, MARCH) == pytest.approx(
        (0.8515625 * 0.75 + 0.0234375 * 1.0 + 0.1171875 * 0.25) / 0.9921875)
    assert campaign.weighted("single", 2, {"hold": 0, "half": 1, "column": 0, "written": 0}) == 1.0


# GARBLED OUTPUT
def test_garbled_field_fails():
    with pytest.raises(campaigns.CampaignError, match="garbled"):
        campaigns.parse(SWEEP.replace("upsets=256 read_wrong=256", "upsets=2S6 read_wrong=256", 1), "6t")


@pytest.mark.parametrize("old, new, message", [
    ("campaign done\n", "", "does not end"),
    ("campaign sweep activity=column kind=double target=q-qb state=0 charge_fc=2.000 cells=256 upsets=0 read_wrong=0\n",
     "", "missing"),
    ("campaign timing_violations", "lazel_campaign_tb.dut.access: setup violation\ncampaign timing_violations",
     "cannot parse"),
    ("count=0", "count=2", "timing violations"),
    ("upsets=256 read_wrong=256\ncampaign sweep activity=hold kind=double",
     "upsets=256 read_wrong=255\ncampaign sweep activity=hold kind=double", "read back wrong"),
    ("target=qb state=0 charge_fc=2.000", "target=p state=0 charge_fc=2.000", "no single target p"),
    ("charge_fc=2.000 cells=256 upsets=256 read_wrong=256\ncampaign sweep activity=hold kind=double",
     "charge_fc=2.500 cells=256 upsets=256 read_wrong=256\ncampaign sweep activity=hold kind=double", "grid"),
    ("activity=half kind=single target=q state=0 charge_fc=1.000", "activity=written kind=single target=q state=0 charge_fc=1.000",
     "no swept activity"),
    ("activity=half kind=single target=q state=0 charge_fc=1.000", "activity=hold kind=single target=q state=0 charge_fc=1.000",
     "repeated"),
    ("activity=hold kind=single target=q state=0", "kind=single activity=hold target=q state=0", "fields"),
    ("cell=6t", "cell=nwise", "does not open"),
])
def test_broken_sweep_fails(old, new, message):
    assert old in SWEEP
    with pytest.raises(campaigns.CampaignError, match=message):
        campaigns.parse(SWEEP.replace(old, new, 1), "6t")


@pytest.mark.parametrize("old, new, message", [
    ("hold_strikes=1100 half_strikes=26", "hold_strikes=1101 half_strikes=26", "strikes by activity"),
    ("hold_upsets=340", "hold_upsets=341", "do not add up"),
    ("half_strikes=26 column_strikes=142 written_strikes=12 hold_upsets=340 half_upsets=9",
     "half_strikes=8 column_strikes=142 written_strikes=30 hold_upsets=340 half_upsets=9", "more upsets than strikes"),
    ("half=0.023437500", "half=0.023400000", "not march"),
    ("name=march", "name=regfile", "not march"),
    ("campaign random workload=march kind=double", "campaign random workload=march kind=single", "repeated"),
    ("words_wrong=290 words_multiple=68", "words_wrong=60 words_multiple=68", "out of order"),
    ("campaign workload name=march hold=0.851562500 half=0.023437500 column=0.117187500 written=0.007812500\n", "",
     "does not state its workload"),
])
def test_broken_random_output_fails(old, new, message):
    assert old in RANDOM
    campaign = campaigns.parse(SWEEP, "6t")
    with pytest.raises(campaigns.CampaignError, match=message):
        campaigns.parse_random(RANDOM.replace(old, new, 1), campaign, "march", MARCH)


def test_strikes_in_an_activity_without_time_fail():
    campaign = campaigns.parse(SWEEP, "6t")
    shares = {"hold": 0.875, "half": 0.0, "column": 0.1171875, "written": 0.0078125}
    text = RANDOM.replace("half=0.023437500", "half=0.000000000").replace("hold=0.851562500", "hold=0.875000000")
    with pytest.raises(campaigns.CampaignError, match="half took strikes with no time"):
        campaigns.parse_random(text, campaign, "march", shares)


def test_empty_output_fails():
    with pytest.raises(campaigns.CampaignError, match="nothing"):
        campaigns.parse("", "6t")


def test_settings_other_than_asked_fail():
    campaign = campaigns.parse(SWEEP, "6t")
    campaigns.parse_random(RANDOM.replace("seed=1 ", "seed=7 "), campaign, "march", MARCH)
    with pytest.raises(campaigns.CampaignError, match="seed"):
        campaigns.check_settings(campaign, campaigns.SETTINGS)


# WORKLOADS
def test_cell_activities_of_a_write_and_a_read():
    # word 5 sits in row 2, odd columns
    assert campaigns.cell_activity("write", 5, 2, 3) == "written"
    assert campaigns.cell_activity("write", 5, 2, 2) == "half"
    assert campaigns.cell_activity("write", 5, 7, 3) == "column"
    assert campaigns.cell_activity("write", 5, 5, 2) == "hold"
    assert campaigns.cell_activity("read", 5, 2, 3) == "half"
    assert campaigns.cell_activity("read", 5, 2, 2) == "half"
    assert campaigns.cell_activity("read", 5, 7, 3) == "hold"
    assert campaigns.cell_activity("idle", 5, 2, 3) == "hold"


def shares(cycles, selected=campaigns.SELECTED):
    return campaigns.fractions(campaigns.Workload("test", "test", tuple(cycles)), selected)


@pytest.mark.parametrize("cycles, expected", [
    ([("idle", 0)], {"hold": 1.0, "half": 0.0, "column": 0.0, "written": 0.0}),
    ([("write", word) for word in range(32)], {"hold": 1 - 0.5 * 17 / 32, "half": 0.5 / 32, "column": 0.5 * 15 / 32,
                                              "written": 0.5 / 32}),
    ([("read", word) for word in range(32)], {"hold": 1 - 0.5 / 16, "half": 0.5 / 16, "column": 0.0, "written": 0.0}),
])
def test_fractions_of_plain_workloads(cycles, expected):
    assert shares(cycles) == pytest.approx(expected, abs=1e-12)


def test_fractions_of_the_stated_workloads():
    found = {item.name: campaigns.fractions(item) for item in campaigns.WORKLOADS}
    assert found["standby"]["hold"] == 1.0
    assert found["march"] == pytest.approx(MARCH, abs=1e-12)
    assert found["regfile"] == pytest.approx({"hold": 0.8671875, "half": 0.0078125, "column": 0.1171875,
                                              "written": 0.0078125}, abs=1e-12)


def test_march_c_minus_cycles():
    cycles = campaigns.march_c_minus()
    assert len(cycles) == 640
    assert cycles[:2] == (("write", 0), ("write", 1))
    assert cycles[32:35] == (("read", 0), ("write", 0), ("read", 1))
    # the first down element starts at the top word
    assert cycles[32 + 128:32 + 130] == (("read", 31), ("write", 31))


def test_whole_cycle_selected_doubles_the_write_shares():
    found = shares([("write", word) for word in range(32)], 1.0)
    assert found["column"] == pytest.approx(15 / 32)
    assert found["hold"] == pytest.approx(15 / 32)


@pytest.mark.parametrize("cycles, message", [
    ([("write", 0)], "unequally"),
    ([], "no cycles"),
    ([("erase", 0)], "no operation"),
    ([("write", 32)], "outside the array"),
])
def test_bad_workload_fails(cycles, message):
    with pytest.raises(campaigns.CampaignError, match=message):
        shares(cycles)


# PARAMS FILES AND TOOLS
def params_text(comments=("first", "second"), range_fc=2.0, **changes):
    values = {name: range_fc for name in campaigns.CHARGES}
    values.update(changes)
    values["QCRIT_RANGE_FC"] = range_fc
    body = ", ".join(f".{name}({value})" for name, value in values.items())
    return "".join(f"// {comment}\n" for comment in comments) + f"`define LAZEL_MODEL_PARAMS .T_SA_NS(0.2), {body}\n"


def test_params_header_is_returned(tmp_path):
    path = tmp_path / "tt.svh"
    path.write_text(params_text())
    assert campaigns.read_params(path) == ["first", "second"]


@pytest.mark.parametrize("text", [
    "// header\n",
    "`define LAZEL_MODEL_PARAMS .T_SA_NS(0.2)\n`define LAZEL_MODEL_PARAMS .T_SA_NS(0.3)\n",
    "// header\n`define LAZEL_MODEL_PARAMS .T_SA_NS(0.2)\n// trailer\n",
    "`define OTHER .T_SA_NS(0.2)\n",
])
def test_malformed_params_file_fails(tmp_path, text):
    path = tmp_path / "tt.svh"
    path.write_text(text)
    with pytest.raises(campaigns.CampaignError, match="LAZEL_MODEL_PARAMS"):
        campaigns.read_params(path)


@pytest.mark.parametrize("old, new, message", [
    (".QCRIT_HALF_QB_S0_FC(2.0), ", "", "sets no QCRIT_HALF_QB_S0_FC"),
    (".QCRIT_COLUMN_Q_S1_FC(2.0)", ".QCRIT_COLUMN_Q_S1_FC(2.O)", "not a number"),
    (".QCRIT_PB_S0_FC(2.0)", ".QCRIT_PB_S0_FC(2.5)", "outside 0 to 2"),
    (".QCRIT6_Q_S1_FC(2.0)", ".QCRIT6_Q_S1_FC(-0.5)", "outside 0 to 2"),
    (".QCRIT_QP_S1_FC(2.0)", ".QCRIT_QP_S1_FC 2.0", "garbled"),
    (".QCRIT_QP_S1_FC(2.0)", ".QCRIT_QP_S0_FC(2.0)", "repeated"),
])
def test_missing_or_garbled_charge_fails(tmp_path, old, new, message):
    text = params_text()
    assert old in text
    path = tmp_path / "tt.svh"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(campaigns.CampaignError, match=message):
        campaigns.read_params(path)


def test_params_before_the_write_charges_fail(tmp_path, capsys):
    path = tmp_path / "old.svh"
    path.write_text("// old\n`define LAZEL_MODEL_PARAMS .QCRIT_Q_S1_FC(100), .QCRIT_Q_S0_FC(92.3)\n")
    assert campaigns.main(["--params", str(path), "--doc", str(tmp_path)]) == 1
    assert "run make model-params" in capsys.readouterr().err
    assert not (tmp_path / "campaigns.md").exists()


def test_model_bench_params_are_named_by_their_corner():
    assert campaigns.short_name(Path("model/params/ss.svh")) == "ss"
    assert campaigns.short_name(Path("build/signoff/run/spec/model/ss/lazel_model_params.svh")) == "ss_lazel_model_params"


def test_missing_params_file_fails(tmp_path, capsys):
    assert campaigns.main(["--params", str(tmp_path / "ff.svh"), "--doc", str(tmp_path)]) == 1
    assert "missing params file" in capsys.readouterr().err
    assert not (tmp_path / "campaigns.md").exists()


def test_missing_tool_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert campaigns.main(["--doc", str(tmp_path)]) == 1
    assert "missing tool: iverilog" in capsys.readouterr().err


# CAMPAIGN BENCH
# A 2 fC range keeps the sweep short. Every hold and column charge sits at the range, so those cells never
# upset, and every half-selected charge is 0, so a half-selected strike always upsets.
WEIGHTING = {f"QCRIT_HALF_{name}_S{state}_FC": 0.0 for name in campaigns.NWISE_NAMES for state in (0, 1)}


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    directory = tmp_path_factory.mktemp("campaign")
    params = directory / "weighting.svh"
    params.write_text(params_text(**WEIGHTING))
    image = directory / "campaign.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-Plazel_campaign_tb.HARDENED=1", "-o", str(image),
                             str(params), str(campaigns.MODEL), str(campaigns.BENCH)], capture_output=True, text=True)
    assert result.returncode == 0 and result.stderr == "", result.stderr
    return image


def random_run(image, hold, half, column, written, seed=1, fails=False):
    arguments = ["vvp", "-n", str(image), "+mode=random", "+workload=test", f"+hold={hold}", f"+half={half}",
                 f"+column={column}", f"+written={written}", f"+seed={seed}", "+runs=4", "+strikes=64"]
    result = subprocess.run(arguments, capture_output=True, text=True)
    if fails:
        assert result.returncode != 0
        return result.stdout + result.stderr
    assert result.returncode == 0, result.stdout + result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith("campaign random")]
    return {campaigns.parse_line(line)[1]["kind"]: campaigns.parse_line(line)[1] for line in lines}


def test_activity_without_time_is_never_struck(bench):
    for row in random_run(bench, 0.75, 0.0, 0.25, 0.0).values():
        assert row["half_strikes"] == "0"
        assert row["written_strikes"] == "0"
        assert row["upsets"] == "0"


def test_every_half_selected_strike_upsets_and_the_draw_is_seeded(bench):
    found = random_run(bench, 0.5, 0.5, 0.0, 0.0)
    for row in found.values():
        assert int(row["hold_strikes"]) + int(row["half_strikes"]) == 256
        assert row["half_upsets"] == row["half_strikes"] == row["upsets"]
        assert row["hold_upsets"] == "0"
    # seed 1 gives these counts, and the same seed gives them again
    assert (found["single"]["half_strikes"], found["double"]["half_strikes"]) == ("126", "126")
    assert random_run(bench, 0.5, 0.5, 0.0, 0.0) == found
    assert random_run(bench, 0.5, 0.5, 0.0, 0.0, seed=2) != found


def test_strikes_on_written_cells_are_counted_and_not_applied(bench):
    for row in random_run(bench, 0.0, 0.0, 0.0, 1.0).values():
        assert row["written_strikes"] == "256"
        assert (row["upsets"], row["bits_wrong"]) == ("0", "0")


@pytest.mark.parametrize("fractions, message", [
    (("0.5", "0.5", "0.5", "0.0"), "add up"),
    (("1.5", "-0.5", "0.0", "0.0"), "fraction of"),
])
def test_bench_refuses_bad_fractions(bench, fractions, message):
    assert message in random_run(bench, *fractions, fails=True)


def test_bench_refuses_a_missing_fraction_or_mode(bench):
    result = subprocess.run(["vvp", "-n", str(bench), "+mode=random", "+workload=test", "+hold=1.0"],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "needs +hold, +half, +column and +written" in result.stdout + result.stderr
    result = subprocess.run(["vvp", "-n", str(bench)], capture_output=True, text=True)
    assert result.returncode != 0 and "not sweep or random" in result.stdout + result.stderr


def test_campaigns_write_the_report(tmp_path):
    params = tmp_path / "small.svh"
    params.write_text(params_text(comments=("from a test",), **WEIGHTING))
    assert campaigns.main(["--params", str(params), "--doc", str(tmp_path), "--build", str(tmp_path / "build")]) == 0
    report = (tmp_path / "campaigns.md").read_text()
    assert "Charges above QCRIT_RANGE_FC (100 fC) are drawn again" in report
    assert "> from a test" in report
    assert "| march: the self-test controller's March C-" in report
    assert (tmp_path / "campaigns.png").stat().st_size > 0
