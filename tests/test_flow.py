import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402

REPORT = """\
violation type: Short
\tsrcs: net:count\\[1\\] net:clknet_1_0__leaf_clk
\tbbox = (22.2400, 20.1600) - (22.3800, 20.3100) on Layer met1
violation type: Short
\tsrcs: net:_092_ net:bit_index\\[2\\]
\tbbox = (31.9000, 36.4850) - (32.0400, 36.6250) on Layer met1
violation type: Metal Spacing
\tsrcs: net:_062_ net:_079_
\tbbox = (12.5800, 39.8800) - (12.7200, 40.0200) on Layer met1
"""


def route_log(*counts):
    return "".join(f"[INFO DRT-0199]   Number of violations = {count}.\n" for count in counts)


def slack_output(setup, hold):
    return f"Design area 1520 um^2 49% utilization.\nsetup_slack_ns {setup}\nhold_slack_ns {hold}\n"


# route violations

def test_route_report_counted():
    assert flow.route_violations(REPORT, route_log(42, 3)) == 3


def test_clean_route_is_empty_report():
    assert flow.route_violations("", route_log(26, 0)) == 0


def test_route_count_must_match_log():
    with pytest.raises(flow.FlowError):
        flow.route_violations(REPORT, route_log(3, 0))
    with pytest.raises(flow.FlowError):
        flow.route_violations("", route_log(0, 2))


def test_route_log_without_count_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations("", "[INFO DRT-0198] Complete detail routing.\n")


def test_garbled_route_report_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations(REPORT + "violation tpye: Short\n", route_log(3))
    with pytest.raises(flow.FlowError):
        flow.route_violations("no violations here\n", route_log(0))
    with pytest.raises(flow.FlowError):
        flow.route_violations(REPORT, route_log("3x"))


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_report(tmp_path / "5_route_drc.rpt")


# derate

def test_derate_read_back():
    sdc = "create_clock -name clk -period 500.0000 [get_ports {clk}]\n" \
          "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
    assert flow.derate_percent(sdc) == pytest.approx(5.0)


def test_derate_takes_smaller_side_in_both_orders():
    assert flow.derate_percent("set_timing_derate -early 0.9700\nset_timing_derate -late 1.1000\n") == pytest.approx(3.0)
    assert flow.derate_percent("set_timing_derate -early 0.9000\nset_timing_derate -late 1.0200\n") == pytest.approx(2.0)


def test_derate_by_kind_and_instance():
    sdc = ("set_timing_derate -cell_delay -early 0.9500\nset_timing_derate -net_delay -early 0.9000\n"
           "set_timing_derate -late 1.1000\nset_timing_derate -cell_delay -late 1.0400 [get_cells {_197_}]\n")
    assert flow.derate_percent(sdc) == pytest.approx(4.0)


def test_partial_derate_fails():
    with pytest.raises(flow.FlowError):
        flow.derate_percent("set_timing_derate -late 1.0500\n")
    with pytest.raises(flow.FlowError):
        flow.derate_percent("set_timing_derate -cell_delay -early 0.9500\nset_timing_derate -cell_delay -late 1.0500\n")
    with pytest.raises(flow.FlowError):
        flow.derate_percent("")


def test_garbled_derate_fails():
    with pytest.raises(flow.FlowError):
        flow.derate_percent("set_timing_derate -early 0.95x\nset_timing_derate -late 1.0500\n")


# slack

def test_worst_of_setup_and_hold_in_both_orders():
    assert flow.corner_slack(slack_output("48.5633", "0.5916")) == pytest.approx(0.5916)
    assert flow.corner_slack(slack_output("-0.2500", "3.0000")) == pytest.approx(-0.25)


def test_missing_or_garbled_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_slack("setup_slack_ns 48.5633\n")
    with pytest.raises(flow.FlowError):
        flow.corner_slack(slack_output("48.5633", "0.59.16"))
    with pytest.raises(flow.FlowError):
        flow.corner_slack(slack_output("48.5633", "1.0000e+30"))
    with pytest.raises(flow.FlowError):
        flow.corner_slack(slack_output("48.5633", "0.5916") + "hold_slack_ns 0.7000\n")


def test_unconstrained_input_fails():
    with pytest.raises(flow.FlowError):
        flow.check_setup_clean("Warning: There is 1 input port missing set_input_delay.\n  en\n")
    flow.check_setup_clean(slack_output("48.5633", "0.5916"))


# runs

def test_failed_and_hung_commands_fail(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.run(["false"], tmp_path / "false.log", 10)
    with pytest.raises(flow.FlowError):
        flow.run(["sleep", "30"], tmp_path / "sleep.log", 0.5)


def test_script_without_run_folder_exits_nonzero():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "flow.py")], env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "=" not in result.stdout
