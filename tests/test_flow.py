"""Report parsing of the logic's OpenROAD flow script."""
import importlib.util
import json
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("flow_run", Path(__file__).resolve().parent.parent / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow_run)
ReportError = flow_run.ReportError

DRC = """violation type: Short
\tsrcs: net12 net40
\tbbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1
violation type: EOL
\tsrcs: net7
\tbbox = ( 1.0, 2.0 ) - ( 1.1, 2.2 ) on Layer met2
"""

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 14.
[INFO DRT-0199]   Number of violations = {drc}.
[INFO ANT-0002] Found 5 net violations.
[INFO ANT-0001] Found 6 pin violations.
[INFO ANT-0002] Found {antennas} net violations.
[INFO ANT-0001] Found 1 pin violations.
"""

CHECKS = """unrouted {unrouted}
slow setup {slow_setup} u_dlf.fine[3]$_DFFE_NN0P_/D
slow hold 0.3111 u_mon_count.since_edge[3]$_DFFE_PN0P_/RESET_B
fast setup {fast_setup} reg_rdata[0]
fast hold {fast_hold} u_mon_count.since_edge[3]$_DFFE_PN0P_/RESET_B
"""

POWER_TABLE = """Corner: {corner}
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             8.94e-04   1.06e-04   7.43e-06   1.01e-03  35.0%
----------------------------------------------------------------
Total                  1.84e-03   1.03e-03   1.92e-05   {total} 100.0%
                          63.7%      35.6%       0.7%
"""

FINISH = """==========================================================================
finish report_checks -path_delay max
--------------------------------------------------------------------------
Corner: slow
Total                  9.99e-01   9.99e-01   9.99e-01   9.99e-01 100.0%

==========================================================================
finish report_power
--------------------------------------------------------------------------
{tables}
==========================================================================
finish report_design_area
"""


def finish(slow="2.88e-03", fast="4.16e-03"):
    tables = POWER_TABLE.format(corner="slow", total=slow) + POWER_TABLE.format(corner="fast", total=fast)
    return FINISH.format(tables=tables)


def metrics():
    return {
        "finish__design__instance__count__class:fill_cell": 5540,
        "finish__design__instance__area__class:fill_cell": 30435.4,
        "finish__design__instance__count__class:tap_cell": 846,
        "finish__design__instance__area__class:tap_cell": 1058.5,
        "finish__design__instance__count__class:antenna_cell": 1,
        "finish__design__instance__area__class:antenna_cell": 2.5,
        "finish__design__instance__count__class:sequential_cell": 400,
        "finish__design__instance__area__class:sequential_cell": 10000.0,
        "finish__design__instance__count__class:multi_input_combinational_cell": 2000,
        "finish__design__instance__area__class:multi_input_combinational_cell": 16000.0,
        "finish__design__instance__count__stdcell": 3247,
        "finish__design__instance__area__stdcell": 27061.0,
    }


def write_run(home, slow_setup="-1.3927", fast_setup="2.5214", fast_hold="0.1021", unrouted=0,
              slow_power="2.88e-03", fast_power="4.16e-03"):
    reports = home / "reports" / flow_run.DESIGN
    logs = home / "logs" / flow_run.DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_final_checks.rpt").write_text(CHECKS.format(
        unrouted=unrouted, slow_setup=slow_setup, fast_setup=fast_setup, fast_hold=fast_hold))
    (reports / "5_route_drc.rpt").write_text(DRC)
    (reports / "6_finish.rpt").write_text(finish(slow_power, fast_power))
    (logs / "5_2_route.log").write_text(ROUTE_LOG.format(drc=2, antennas=3))
    (logs / "6_report.json").write_text(json.dumps(metrics()))
    return home


# DRC and antennas

def test_drc_counts_violations_and_agrees_with_log():
    assert flow_run.drc_violations(DRC, ROUTE_LOG.format(drc=2, antennas=0)) == 2


def test_empty_drc_report_is_clean_when_the_log_says_so():
    assert flow_run.drc_violations("", ROUTE_LOG.format(drc=0, antennas=0)) == 0


def test_drc_report_that_disagrees_with_the_log_fails():
    with pytest.raises(ReportError):
        flow_run.drc_violations("", ROUTE_LOG.format(drc=3, antennas=0))


def test_garbled_drc_report_fails():
    with pytest.raises(ReportError):
        flow_run.drc_violations(DRC + "something else\n", ROUTE_LOG.format(drc=2, antennas=0))
    with pytest.raises(ReportError):
        flow_run.drc_violations("\tsrcs: net1\n", ROUTE_LOG.format(drc=0, antennas=0))


def test_route_log_without_a_count_fails():
    with pytest.raises(ReportError):
        flow_run.drc_violations("", "")
    with pytest.raises(ReportError):
        flow_run.antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")


def test_last_antenna_check_wins_in_either_order():
    assert flow_run.antenna_violations(ROUTE_LOG.format(drc=0, antennas=0)) == 0
    swapped = ROUTE_LOG.format(drc=0, antennas=7).replace("Found 5 net", "Found 0 net")
    assert flow_run.antenna_violations(swapped) == 7


# final checks

def test_final_checks_read_known_values():
    unrouted, slacks = flow_run.final_checks(CHECKS.format(
        unrouted=2, slow_setup="-1.3927", fast_setup="2.5214", fast_hold="0.1021"))
    assert unrouted == 2
    assert slacks["slow", "setup"] == pytest.approx(-1.3927)
    assert slacks["fast", "setup"] == pytest.approx(2.5214)
    assert slacks["slow", "hold"] == pytest.approx(0.3111)
    assert slacks["fast", "hold"] == pytest.approx(0.1021)


@pytest.mark.parametrize("text", [
    CHECKS.format(unrouted=0, slow_setup="abc", fast_setup="1", fast_hold="1"),
    CHECKS.format(unrouted=0, slow_setup="none", fast_setup="1", fast_hold="1"),
    CHECKS.format(unrouted=0, slow_setup="1", fast_setup="1", fast_hold="1").replace("unrouted 0\n", ""),
    "\n".join(CHECKS.format(unrouted=0, slow_setup="1", fast_setup="1", fast_hold="1").splitlines()[:-1]),
    CHECKS.format(unrouted=0, slow_setup="1", fast_setup="1", fast_hold="1") + "fast hold 0.5\n",
    "",
])
def test_garbled_or_short_final_checks_fail(text):
    with pytest.raises(ReportError):
        flow_run.final_checks(text)


# power and cells

def test_power_is_read_from_the_power_section_in_milliwatts():
    power = flow_run.power_mw(finish("2.88e-03", "4.16e-03"))
    assert power == {"slow": pytest.approx(2.88), "fast": pytest.approx(4.16)}


def test_missing_or_garbled_power_fails():
    with pytest.raises(ReportError):
        flow_run.power_mw(finish().replace("finish report_power", "finish report_area"))
    with pytest.raises(ReportError):
        flow_run.power_mw(finish(fast="n/a"))
    with pytest.raises(ReportError):
        flow_run.power_mw(finish().replace("Corner: fast", "Corner: typical"))


def test_logic_cells_leave_out_physical_cells():
    cells, area = flow_run.logic_cells(metrics())
    assert cells == 2400
    assert area == pytest.approx(26000.0)


def test_rounded_class_areas_agree_with_the_total():
    rounded = dict(metrics(), **{"finish__design__instance__area__stdcell": 27061.1})
    assert flow_run.logic_cells(rounded)[1] == pytest.approx(26000.0)


def test_cell_classes_that_disagree_with_the_total_fail():
    wrong = dict(metrics(), **{"finish__design__instance__count__stdcell": 3000})
    with pytest.raises(ReportError):
        flow_run.logic_cells(wrong)
    wrong = dict(metrics(), **{"finish__design__instance__area__stdcell": 27100.0})
    with pytest.raises(ReportError):
        flow_run.logic_cells(wrong)
    garbled = dict(metrics(), **{"finish__design__instance__area__class:sequential_cell": "many"})
    with pytest.raises(ReportError):
        flow_run.logic_cells(garbled)
    with pytest.raises(ReportError):
        flow_run.logic_cells({})


# whole run folder

def test_figures_of_a_run_folder(tmp_path):
    values = flow_run.figures(write_run(tmp_path))
    assert values["violations"] == 2 + 3
    assert values["setup_slack_ns"] == pytest.approx(-1.3927)
    assert values["hold_slack_ns"] == pytest.approx(0.1021)
    assert values["cells"] == 2400
    assert values["power_mw"] == pytest.approx(4.16)


def test_worst_corner_is_picked_in_either_order(tmp_path):
    values = flow_run.figures(write_run(tmp_path / "a", slow_setup="0.5", fast_setup="0.2", fast_hold="0.4",
                                        slow_power="3.0e-03", fast_power="1.0e-03"))
    assert values["setup_slack_ns"] == pytest.approx(0.2)
    assert values["hold_slack_ns"] == pytest.approx(0.3111)
    assert values["power_mw"] == pytest.approx(3.0)
    values = flow_run.figures(write_run(tmp_path / "b", slow_setup="0.2", fast_setup="0.5", fast_hold="0.2",
                                        slow_power="1.0e-03", fast_power="3.0e-03"))
    assert values["setup_slack_ns"] == pytest.approx(0.2)
    assert values["hold_slack_ns"] == pytest.approx(0.2)
    assert values["power_mw"] == pytest.approx(3.0)


def test_unrouted_nets_count_as_violations(tmp_path):
    assert flow_run.figures(write_run(tmp_path, unrouted=4))["violations"] == 2 + 3 + 4


@pytest.mark.parametrize("missing", ["reports/{d}/6_final_checks.rpt", "reports/{d}/5_route_drc.rpt",
                                     "reports/{d}/6_finish.rpt", "logs/{d}/5_2_route.log",
                                     "logs/{d}/6_report.json"])
def test_missing_report_fails(tmp_path, missing):
    write_run(tmp_path)
    (tmp_path / missing.format(d=flow_run.DESIGN)).unlink()
    with pytest.raises(ReportError):
        flow_run.figures(tmp_path)


def test_garbled_metrics_fail(tmp_path):
    write_run(tmp_path)
    (tmp_path / "logs" / flow_run.DESIGN / "6_report.json").write_text("{not json")
    with pytest.raises(ReportError):
        flow_run.figures(tmp_path)


def test_no_flow_gives_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nothing"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow_run.main() != 0
    assert " = " not in capsys.readouterr().out
