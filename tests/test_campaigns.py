import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("campaigns", ROOT / "model" / "campaigns.py")
campaigns = importlib.util.module_from_spec(spec)
spec.loader.exec_module(campaigns)

SHORT = (CASES / "campaign_short.log").read_text()


# KNOWN OUTPUT
def test_short_output_gives_its_fractions():
    campaign = campaigns.parse(SHORT, "6t")
    assert campaign.range_fc == 2.0
    assert list(campaign.steps()) == [1, 2]
    assert campaign.fraction("single", 1) == 0.25
    assert campaign.fraction("single", 2) == 0.75
    assert campaign.fraction("double", 1) == 0.0
    assert campaign.fraction("double", 2) == 0.5


def test_short_output_gives_lowest_upsets_by_state():
    campaign = campaigns.parse(SHORT, "6t")
    assert campaign.lowest_upset("single", "qb", 1) == (1.0, 1.0)
    assert campaign.lowest_upset("single", "q", 1) == (2.0, 1.0)
    assert campaign.lowest_upset("single", "qb", 0) is None
    assert campaign.lowest_upset("double", "q-qb", 1) == (2.0, 1.0)
    assert campaign.lowest_upset("double", "q-qb", 0) is None


def test_short_output_gives_random_totals():
    campaign = campaigns.parse(SHORT, "6t")
    assert campaign.random["single"]["upsets"] == 710
    assert campaign.random["double"]["words_multiple"] == 200
    campaigns.check_settings(campaign, campaigns.SETTINGS)


# GARBLED OUTPUT
def test_garbled_field_fails():
    with pytest.raises(campaigns.CampaignError, match="garbled"):
        campaigns.parse((CASES / "campaign_garbled.log").read_text(), "6t")


@pytest.mark.parametrize("old, new, message", [
    ("campaign done\n", "", "does not end"),
    ("campaign sweep kind=double target=q-qb state=0 charge_fc=2.000 cells=256 upsets=0 read_wrong=0\n", "",
     "missing"),
    ("campaign timing_violations", "lazel_campaign_tb.dut.access: setup violation\ncampaign timing_violations",
     "cannot parse"),
    ("count=0", "count=2", "timing violations"),
    ("upsets=256 read_wrong=256\ncampaign sweep kind=double", "upsets=256 read_wrong=255\ncampaign sweep kind=double",
     "read back wrong"),
    ("target=qb state=0 charge_fc=2.000", "target=p state=0 charge_fc=2.000", "no single target p"),
    ("charge_fc=2.000 cells=256 upsets=256 read_wrong=256\ncampaign sweep kind=double",
     "charge_fc=2.500 cells=256 upsets=256 read_wrong=256\ncampaign sweep kind=double", "grid"),
    ("campaign random kind=double", "campaign random kind=single", "repeated"),
    ("upsets=710 bits_wrong=634", "bits_wrong=634 upsets=710", "fields"),
    ("cell=6t", "cell=nwise", "does not open"),
])
def test_broken_output_fails(old, new, message):
    assert old in SHORT
    with pytest.raises(campaigns.CampaignError, match=message):
        campaigns.parse(SHORT.replace(old, new, 1), "6t")


def test_empty_output_fails():
    with pytest.raises(campaigns.CampaignError, match="nothing"):
        campaigns.parse("", "6t")


def test_settings_other_than_asked_fail():
    campaign = campaigns.parse(SHORT.replace("seed=1 ", "seed=7 "), "6t")
    with pytest.raises(campaigns.CampaignError, match="seed"):
        campaigns.check_settings(campaign, campaigns.SETTINGS)


# PARAMS FILES AND TOOLS
def test_params_header_is_returned(tmp_path):
    path = tmp_path / "tt.svh"
    path.write_text("// first\n// second\n`define LAZEL_MODEL_PARAMS .T_SA_NS(0.2)\n")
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


def test_missing_params_file_fails(tmp_path, capsys):
    assert campaigns.main(["--params", str(tmp_path / "ff.svh"), "--doc", str(tmp_path)]) == 1
    assert "missing params file" in capsys.readouterr().err
    assert not (tmp_path / "campaigns.md").exists()


def test_missing_tool_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert campaigns.main(["--doc", str(tmp_path)]) == 1
    assert "missing tool: iverilog" in capsys.readouterr().err
