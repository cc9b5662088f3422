"""Flow report reader"""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import rom_cal_flow  # noqa: E402

CASES = ROOT / "tests" / "cases"
SLACK = (CASES / "flow_slack.rpt").read_text()
POWER = (CASES / "flow_power.rpt").read_text()


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def sections(text):
    """The slack report split at each corner line, the comment dropped."""
    blocks = text.split("Corner: ")
    return ["Corner: " + block for block in blocks[1:]]


def test_slack_known_answer():
    print("setup worst at slow, hold worst at fast, typ left out")
    setup, hold = rom_cal_flow.worst_slack(CASES / "flow_slack.rpt")
    assert setup == pytest.approx(0.8411)
    assert hold == pytest.approx(0.1170)


def test_slack_worst_in_both_orders(tmp_path):
    print("fast sections first, then slow and fast swapped")
    blocks = sections(SLACK)
    reordered = write(tmp_path, "reordered.rpt", "".join(blocks[2:4] + blocks[0:2]))
    assert rom_cal_flow.worst_slack(reordered) == pytest.approx((0.8411, 0.1170))
    swapped = SLACK.replace("Corner: slow", "Corner: other").replace("Corner: fast", "Corner: slow")
    swapped = write(tmp_path, "swapped.rpt", swapped.replace("Corner: other", "Corner: fast"))
    assert rom_cal_flow.worst_slack(swapped) == pytest.approx((0.8411, 0.1170))


def test_slack_keeps_sign_and_takes_typ_only_when_asked(tmp_path):
    print("a negative hold slack at fast, and the typical corner on its own")
    negative = write(tmp_path, "negative.rpt", SLACK.replace("0.1170", "-0.0523"))
    assert rom_cal_flow.worst_slack(negative)[1] == pytest.approx(-0.0523)
    assert rom_cal_flow.worst_slack(negative, corners=("typ",)) == pytest.approx((1.0156, 0.2043))


@pytest.mark.parametrize("label, text", [
    ("missing fast corner", "".join(sections(SLACK)[0:2])),
    ("no slack under a check", SLACK.replace("clk                                     0.1170\n", "")
     .replace("asynchronous                            0.2029\n", "")),
    ("unknown slack", SLACK.replace("0.8411", "INF")),
    ("garbled number", SLACK.replace("0.8411", "0.84.11")),
    ("cut off", SLACK[:SLACK.index("Corner: fast")] + "Corner: fast\nCheck: set"),
    ("empty", ""),
])
def test_slack_report_that_cannot_be_read_fails(tmp_path, label, text):
    print(f"slack report: {label}")
    with pytest.raises(rom_cal_flow.ReportError):
        rom_cal_flow.worst_slack(write(tmp_path, "slack.rpt", text))


def test_power_known_answer():
    print("8.3141e-06 W is 8.3141 uW")
    assert rom_cal_flow.total_power_uw(CASES / "flow_power.rpt") == pytest.approx(8.3141)


@pytest.mark.parametrize("label, text", [
    ("no Total row", "\n".join(line for line in POWER.splitlines() if not line.startswith("Total"))),
    ("Total row cut off", POWER.replace(" 8.3141e-06 100.0%", "")),
    ("Total row that does not add up", POWER.replace("8.3141e-06", "4.1571e-06")),
    ("another corner", POWER.replace("Corner: typ", "Corner: slow")),
    ("no unit", POWER.replace("Power (Watts)", "Power")),
])
def test_power_report_that_cannot_be_read_fails(tmp_path, label, text):
    print(f"power report: {label}")
    with pytest.raises(rom_cal_flow.ReportError):
        rom_cal_flow.total_power_uw(write(tmp_path, "power.rpt", text))


def test_route_violations_add_drc_and_antenna():
    print("3 DRC errors and 1 antenna net")
    assert rom_cal_flow.route_violations(CASES / "flow_route.json") == 4


@pytest.mark.parametrize("label, change", [
    ("no DRC count", lambda metrics: metrics.pop("detailedroute__route__drc_errors")),
    ("no antenna count", lambda metrics: metrics.pop("detailedroute__antenna__violating__nets")),
    ("count as text", lambda metrics: metrics.update({"detailedroute__route__drc_errors": "0"})),
    ("negative count", lambda metrics: metrics.update({"detailedroute__route__drc_errors": -1})),
])
def test_route_metrics_that_cannot_be_read_fail(tmp_path, label, change):
    print(f"route metrics: {label}")
    metrics = json.loads((CASES / "flow_route.json").read_text())
    change(metrics)
    with pytest.raises(rom_cal_flow.ReportError):
        rom_cal_flow.route_violations(write(tmp_path, "route.json", json.dumps(metrics)))


def test_route_metrics_missing_or_not_json(tmp_path):
    print("route metrics: missing file and cut-off JSON")
    with pytest.raises(rom_cal_flow.ReportError):
        rom_cal_flow.route_violations(tmp_path / "absent.json")
    with pytest.raises(rom_cal_flow.ReportError):
        rom_cal_flow.route_violations(write(tmp_path, "route.json", '{"detailedroute__route__drc_errors": 0,'))


def test_netlist_gate_and_latch_count(tmp_path):
    print("one kit clock gate, one latch, a delay cell that is no latch")
    netlist = write(tmp_path, "final.v", "sg13g2_lgcp_1 clock_gate (.CLK(clk));\n"
                    "sg13g2_dlhq_1 held (.GATE(g));\nsg13g2_dlygate4sd3_1 hold1 (.A(x));\n")
    assert rom_cal_flow.clock_gate_cells(netlist) == (1, 1)


def test_bench_fails_without_reports(tmp_path, capsys):
    print("the bench on an empty work folder prints no figure")
    assert rom_cal_flow.main(["--reports-only", "--work", str(tmp_path)]) != 0
    assert " = " not in capsys.readouterr().out
