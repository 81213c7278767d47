# ------------------------------------------------------------------
# test_flow_figures.py: the flow's figures from its reports
# ------------------------------------------------------------------
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import figures  # noqa: E402

PATH = """Startpoint: a (rising edge-triggered flip-flop clocked by clk)
Endpoint: b (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: {delay}
Corner: {corner}

  Delay    Time   Description
---------------------------------------------------------
---------------------------------------------------------
           {slack:.4f}   slack ({verdict})

"""

SLACKS = {("setup", "slow"): [11.31, 8.8998], ("setup", "fast"): [13.9, 11.2592],
          ("hold", "slow"): [1.3257, 0.8119], ("hold", "fast"): [0.3543, -0.0891]}


POWER = """Annotated 606 pin activities.
vcd           606
unannotated     {unannotated}
"""

TOTALS = {"tt": 2.16e-05, "ss_100C_1v60": 1.82e-05, "ff_n40C_1v95": 2.48e-05, "ff_100C_1v95": 2.76e-05}


def power_report(totals, unannotated=0):
    text = POWER.format(unannotated=unannotated)
    for corner, total in totals.items():
        text += (f"corner {corner}\n"
                 "Group                  Internal  Switching    Leakage      Total\n"
                 f"Clock                  1.01e-05   6.32e-06   8.78e-11   1.64e-05  76.0%\n"
                 f"Total                  1.53e-05   6.32e-06   6.95e-10   {total:.2e} 100.0%\n")
    return text


def report(check, corner, slacks):
    delay = "max" if check == "setup" else "min"
    return "".join(PATH.format(delay=delay, corner=corner, slack=s, verdict="MET" if s >= 0 else "VIOLATED")
                   for s in slacks)


def flow_tree(root, drc=2, antennas=1):
    logs = root / "logs" / figures.DESIGN
    reports = root / "reports" / figures.DESIGN
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps({
        "detailedroute__route__drc_errors": drc,
        "detailedroute__antenna__violating__nets": antennas}))
    (reports / "5_route_drc.rpt").write_text("violation type: Short\n\tsrcs: a b\n" * drc)
    (reports / "drt_antennas.log").write_text("")
    for (check, corner), slacks in SLACKS.items():
        (reports / f"6_finish_{check}_{corner}.rpt").write_text(report(check, corner, slacks))
    (root / "power.log").write_text(power_report(TOTALS))
    return reports


def test_figures(tmp_path):
    flow_tree(tmp_path)
    values = figures.figures(tmp_path)
    assert values["route_violations"] == 2
    assert values["antenna_violations"] == 1
    assert values["setup_slack_slow_ns"] == pytest.approx(8.8998)
    assert values["setup_slack_fast_ns"] == pytest.approx(11.2592)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.8119)
    assert values["hold_slack_fast_ns"] == pytest.approx(-0.0891)


def test_missing_report_fails(tmp_path):
    reports = flow_tree(tmp_path)
    (reports / "6_finish_hold_fast.rpt").unlink()
    with pytest.raises(figures.FlowError, match="6_finish_hold_fast"):
        figures.figures(tmp_path)


def test_wrong_corner_fails(tmp_path):
    reports = flow_tree(tmp_path)
    (reports / "6_finish_setup_fast.rpt").write_text(report("setup", "slow", [8.8998]))
    with pytest.raises(figures.FlowError, match="not fast"):
        figures.figures(tmp_path)


def test_unread_slack_line_fails(tmp_path):
    reports = flow_tree(tmp_path)
    path = reports / "6_finish_setup_slow.rpt"
    path.write_text(path.read_text().replace("8.8998   slack (MET)", "8.8998   slack (UNKNOWN)"))
    with pytest.raises(figures.FlowError, match="unread slack"):
        figures.figures(tmp_path)


def test_empty_report_fails(tmp_path):
    reports = flow_tree(tmp_path)
    (reports / "6_finish_setup_slow.rpt").write_text("")
    with pytest.raises(figures.FlowError):
        figures.figures(tmp_path)


def test_drc_report_and_metric_disagree(tmp_path):
    reports = flow_tree(tmp_path, drc=3)
    (reports / "5_route_drc.rpt").write_text("")
    with pytest.raises(figures.FlowError, match="lists 0 violations"):
        figures.figures(tmp_path)


def test_missing_metric_fails(tmp_path):
    flow_tree(tmp_path)
    (tmp_path / "logs" / figures.DESIGN / "5_2_route.json").write_text("{}")
    with pytest.raises(figures.FlowError, match="drc_errors"):
        figures.figures(tmp_path)


def test_power_by_corner(tmp_path):
    flow_tree(tmp_path)
    values = figures.figures(tmp_path)
    assert values["p_on_tt_mw"] == pytest.approx(0.0216)
    assert values["p_on_ss_hot_mw"] == pytest.approx(0.0182)
    assert values["p_on_ff_cold_mw"] == pytest.approx(0.0248)
    assert values["p_on_ff_hot_mw"] == pytest.approx(0.0276)
    assert values["p_on_mw"] == pytest.approx(0.0276 * (1.98 / 1.95) ** 2)


def test_power_worst_in_either_order(tmp_path):
    flow_tree(tmp_path)
    swapped = dict(TOTALS, tt=3.1e-05)
    (tmp_path / "power.log").write_text(power_report(dict(reversed(list(swapped.items())))))
    assert figures.figures(tmp_path)["p_on_mw"] == pytest.approx(0.031 * (1.98 / 1.95) ** 2)


def test_power_missing_corner_fails(tmp_path):
    flow_tree(tmp_path)
    (tmp_path / "power.log").write_text(power_report({k: v for k, v in TOTALS.items() if k != "ff_100C_1v95"}))
    with pytest.raises(figures.FlowError, match="corners"):
        figures.figures(tmp_path)


def test_power_unannotated_pins_fail(tmp_path):
    flow_tree(tmp_path)
    (tmp_path / "power.log").write_text(power_report(TOTALS, unannotated=12))
    with pytest.raises(figures.FlowError, match="12 pins without activity"):
        figures.figures(tmp_path)


def test_power_garbled_total_fails(tmp_path):
    flow_tree(tmp_path)
    text = power_report(TOTALS).replace("2.76e-05 100.0%", "n/a")
    (tmp_path / "power.log").write_text(text)
    with pytest.raises(figures.FlowError, match="unread Total"):
        figures.figures(tmp_path)


def test_power_missing_report_fails(tmp_path):
    flow_tree(tmp_path)
    (tmp_path / "power.log").unlink()
    with pytest.raises(figures.FlowError, match="power.log"):
        figures.figures(tmp_path)
