# ==========================================================================
# test_flow.py    Report parsing of the flow script on made-up reports
# ==========================================================================
import importlib.util
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


# Markers of a made-up KLayout DRC report: rule, rule text and how many.
MARKERS = [("M1.b", "Min. Metal1 space or notch = 0.18", 2),
           ("Cnt.a", "Min. and max. Cont width = 0.16", 1),
           ("M2.j/k", "Global Metal2 density [%] = 35.00 .. 60.00", 1),
           ("AFil.g2/g3", "Activ coverage ratio for any 800 x 800 um2 chip area [%] = 25.00 .. 65.00", 1)]


def drc_report(markers=MARKERS):
    """A report database as the flow's KLayout DRC writes it, built here so
    that no layout output is committed."""
    categories = "".join(f"  <category>\n   <name>{rule}</name>\n   <description>{text}</description>\n"
                         "  </category>\n" for rule, text, _ in markers)
    items = "".join(f"  <item>\n   <category>'{rule}'</category>\n   <cell>sar_ctrl</cell>\n"
                    "   <multiplicity>1</multiplicity>\n   <values>\n"
                    f"    <value>polygon: (0,0;0,{index + 1}.5;1.5,{index + 1}.5;1.5,0)</value>\n"
                    "   </values>\n  </item>\n"
                    for rule, _, count in markers for index in range(count))
    return ('<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n'
            " <description>design rules: sg13g2_minimal | layout cell: sar_ctrl</description>\n"
            " <top-cell>sar_ctrl</top-cell>\n"
            f" <categories>\n{categories} </categories>\n"
            " <cells>\n  <cell>\n   <name>sar_ctrl</name>\n  </cell>\n </cells>\n"
            f" <items>\n{items} </items>\n</report-database>\n")


# --------------------------------------------------------------------------
# Violations
# --------------------------------------------------------------------------

def test_route_counts():
    assert flow.route_counts(case("flow_route_metrics.json")) == (3, 2)


@pytest.mark.parametrize("text", [case("flow_route_no_antenna.json"),
                                  case("flow_route_metrics.json")[:60],
                                  "[3, 2]",
                                  '{"detailedroute__route__drc_errors": "3", '
                                  '"detailedroute__antenna__violating__nets": 0}',
                                  '{"detailedroute__route__drc_errors": -1, '
                                  '"detailedroute__antenna__violating__nets": 0}'])
def test_bad_route_metrics_fail(text):
    with pytest.raises(flow.FlowError):
        flow.route_counts(text)


def test_drc_markers_leave_out_density_alone():
    assert flow.drc_markers(drc_report()) == (3, 2)


@pytest.mark.parametrize("text", [drc_report()[:900],
                                  "DRC not supported on this platform\n",
                                  "<report-database><categories/></report-database>",
                                  drc_report().replace("<name>Cnt.a</name>", "<name>Cnt.b</name>")])
def test_bad_drc_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.drc_markers(text)


def test_violations_add_up(tmp_path):
    shutil.copy(CASES / "flow_route_metrics.json", tmp_path / "5_2_route.json")
    (tmp_path / "6_drc.lyrdb").write_text(drc_report())
    assert flow.violations(tmp_path, tmp_path) == 8


def test_missing_drc_report_fails(tmp_path):
    shutil.copy(CASES / "flow_route_metrics.json", tmp_path / "5_2_route.json")
    with pytest.raises(flow.FlowError):
        flow.violations(tmp_path, tmp_path)


# --------------------------------------------------------------------------
# Slack
# --------------------------------------------------------------------------

@pytest.mark.parametrize("name, worst", [("flow_sta_hold_worse.txt", 0.4352),
                                         ("flow_sta_setup_worse.txt", -0.6120)])
def test_worse_of_setup_and_hold(name, worst):
    assert flow.timed_slack(case(name)) == pytest.approx(worst, abs=1e-6)


def test_untimed_names():
    assert flow.untimed_names(case("flow_sta_untimed.txt")) == ["cmp", "strobe", "rst_top$_DFF_NN1_/CLK"]


@pytest.mark.parametrize("name", ["flow_sta_untimed.txt", "flow_sta_miscounted.txt",
                                  "flow_sta_no_hold.txt", "flow_sta_nothing_timed.txt"])
def test_bad_timing_log_fails(name):
    with pytest.raises(flow.FlowError):
        flow.timed_slack(case(name))


def test_repeated_or_garbled_slack_fails():
    text = case("flow_sta_hold_worse.txt")
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text + "worst slack min 0.9000\n")
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text.replace("min 0.4352", "min 0.43.52"))


# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

def test_time_out_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="timed out"):
        flow.run_logged([sys.executable, "-c", "import time; time.sleep(30)"], tmp_path / "run.log", 0.01)


def test_failed_step_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="exited with 2"):
        flow.run_logged([sys.executable, "-c", "import sys; print('worst slack max 1.0'); sys.exit(2)"],
                        tmp_path / "run.log", 1)
