"""tools/lead_summary.py on small values.csv files with known answers (inputs in tests/cases/)."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import lead_summary  # noqa: E402

HEAD = "row,where,value,unit,netlist\n"


def case(name, body):
    p = CASES / f"lead_{name}.csv"
    p.write_text(HEAD + body)
    return p


def test_known_counts_and_worst():
    p = case("known", "margin,ss_cold sample 1,75.5,mV,schematic\n"
                      "margin,ss_cold sample 2,59.0,mV,schematic\n"
                      "margin,ss_cold sample 3,120,mV,schematic\n"
                      "margin,ff_hot sample 1,300,mV,schematic\n"
                      "margin_decisions,ss_cold sample 1,0,wrong match bits,schematic\n"
                      "margin_decisions,ss_cold sample 2,2,wrong match bits,schematic\n"
                      "search_delay,tt,5.1,ns,schematic\n")
    rows = lead_summary.summary(lead_summary.read(p))
    assert rows == [("margin", "ff_hot", 1, 0, 300.0, 1), ("margin", "ss_cold", 3, 1, 59.0, 2),
                    ("margin_decisions", "ss_cold", 2, 1, 2.0, 2)]


@pytest.mark.parametrize("order", ["low first", "low last"])
def test_worst_in_both_orders(order):
    lines = ["margin,ff_hot sample 1,61,mV,schematic\n", "margin,ff_hot sample 2,900,mV,schematic\n"]
    p = case("order", "".join(lines if order == "low first" else lines[::-1]))
    (_, _, n, bad, worst, s), = lead_summary.summary(lead_summary.read(p))
    assert (n, bad, worst, s) == (2, 0, 61.0, 1)


def test_main_prints_a_table(capsys):
    p = case("main", "margin,ss_cold sample 7,40,mV,schematic\n")
    assert lead_summary.main(["x", str(p)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[-1] == "| margin | ss_cold | 1 | 1 | 40 | 7 |"


@pytest.mark.parametrize("name,body", [
    ("no_rows", "search_delay,tt,5.1,ns,schematic\n"),
    ("garbled_value", "margin,ss_cold sample 1,7O,mV,schematic\n"),
    ("garbled_where", "margin,ss_cold,75,mV,schematic\n"),
    ("truncated", "margin,ss_cold sample 1\n"),
])
def test_bad_input_fails(name, body, capsys):
    p = case(f"bad_{name}", body)
    assert lead_summary.main(["x", str(p)]) == 1
    assert capsys.readouterr().out == ""


def test_missing_file_fails(capsys):
    assert lead_summary.main(["x", str(CASES / "lead_no_such_file.csv")]) == 1
    assert "no such file" in capsys.readouterr().err
