import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
spec = importlib.util.spec_from_file_location("crossings", ROOT / "benches/crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| reads | at least 2 | 2 | reads | ff temp=125.0 vdd=1.08 | 2 | 2 | met on the schematic |
| delay | at most 0.5 | 0.61 | ns | ff temp=125.0 vdd=1.08 | 0.61 | 0.61 | missed on the schematic |
"""


def test_table_rows_are_read():
    rows = crossings.read_table(TABLE)
    assert [row["Row"] for row in rows] == ["reads", "delay"]
    assert rows[1]["Worst"] == "0.61" and rows[1]["Status"] == "missed on the schematic"


def test_report_keeps_a_miss():
    text = crossings.report([("sense amplifier", "sense", "slow, cold", crossings.read_table(TABLE))], "abc1234")
    assert "The runs were made at commit abc1234." in text
    assert "| sense amplifier | sense | slow, cold | delay | 0.61 ns | at most 0.5 | missed on the schematic |" in text


@pytest.mark.parametrize("text, message", [
    ("", "no rows"),
    ("\n".join(TABLE.splitlines()[:2]), "no rows"),
    (TABLE.replace("| Row |", "| Name |"), "header"),
    (TABLE.replace("| 2 | 2 | met", "| 2 | met"), "line 3 of the table has 7 cells"),
])
def test_garbled_table_fails(text, message):
    with pytest.raises(crossings.TableError, match=message):
        crossings.read_table(text)
