import json
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import gmid  # noqa: E402
import logic_netlist  # noqa: E402
import logic_params  # noqa: E402


def sweep_rows(vgs, current, gm, gds, vth):
    return numpy.column_stack([vgs, current, vgs, gm, vgs, gds, vgs, vth])


def test_gmid_known_answer_for_a_pmos_sweep():
    rows = sweep_rows([-0.6, -0.8], [-1e-6, -4e-6], [2e-5, 5e-5], [1e-7, 1e-6], [-0.45, -0.45])
    table = gmid.table(rows, width=4.0)
    assert table[:, 0] == pytest.approx([0.6, 0.8])
    assert table[:, 1] == pytest.approx([0.25e-6, 1e-6])
    assert table[:, 2] == pytest.approx([20.0, 12.5])
    assert table[:, 3] == pytest.approx([200.0, 50.0])
    assert table[:, 4] == pytest.approx([0.45, 0.45])


def test_gmid_drops_points_without_current():
    rows = sweep_rows([0.0, 0.7], [0.0, 2e-6], [0.0, 2e-5], [1e-9, 1e-7], [0.5, 0.5])
    assert gmid.table(rows).shape == (1, 5)


@pytest.mark.parametrize("rows", [numpy.zeros((3, 6)), sweep_rows([0.1], [0.0], [0.0], [1e-9], [0.5])])
def test_gmid_refuses_garbled_sweeps(rows):
    with pytest.raises(ValueError):
        gmid.table(rows)


PINS = {"sky130_fd_sc_hd__inv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
        "sky130_fd_sc_hd__dfrtp_1": ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]}


def design(cells):
    return {"modules": {"top": {
        "ports": {"clk": {"direction": "input", "bits": [2]}, "en": {"direction": "input", "bits": [3]},
                  "q": {"direction": "output", "bits": [4, 5]}},
        "netnames": {"q": {"bits": [4, 5]}, "state": {"bits": [6], "hide_name": 0}},
        "cells": cells}}}


def flop(data, out):
    return {"type": "sky130_fd_sc_hd__dfrtp_1", "port_directions": {"CLK": "input", "D": "input", "RESET_B": "input", "Q": "output"},
            "connections": {"CLK": [2], "D": [data], "RESET_B": [3], "Q": [out]}}


def test_logic_netlist_orders_pins_as_the_kit_does():
    cells = {"a": {"type": "sky130_fd_sc_hd__inv_1", "port_directions": {"A": "input", "Y": "output"},
                   "connections": {"A": [4], "Y": [6]}},
             "b": flop(6, 4), "c": flop(4, 5)}
    order, lines = logic_netlist.netlist(design(cells), "top", PINS)
    assert order == ["clk", "en", "q0", "q1"]
    assert lines[0] == "x0 q0 VSS VSS VDDD VDDD state sky130_fd_sc_hd__inv_1"
    assert lines[1] == "x1 clk state en VSS VSS VDDD VDDD q0 sky130_fd_sc_hd__dfrtp_1"


@pytest.mark.parametrize("cell", [
    {"type": "sky130_fd_sc_hd__nosuch_1", "port_directions": {}, "connections": {}},
    {"type": "sky130_fd_sc_hd__inv_1", "port_directions": {"A": "input", "Y": "output"}, "connections": {"A": ["1"], "Y": [6]}},
    {"type": "sky130_fd_sc_hd__inv_1", "port_directions": {"A": "input", "Y": "output"}, "connections": {"Y": [6]}},
])
def test_logic_netlist_refuses_what_it_cannot_type_out(cell):
    with pytest.raises(ValueError):
        logic_netlist.netlist(design({"a": cell}), "top", PINS)


def test_logic_netlist_refuses_garbled_json(tmp_path):
    broken = tmp_path / "broken.json"
    broken.write_text(json.dumps({"modules": {}}))
    with pytest.raises(KeyError):
        logic_netlist.netlist(json.loads(broken.read_text()), "top", PINS)


def test_register_flops_counts_the_flops_of_one_register():
    one_flop = design({"b": flop(6, 4), "c": flop(4, 6)})
    assert logic_netlist.register_flops(one_flop, "top", "state") == 1
    assert logic_netlist.register_flops(one_flop, "top", "q") == 1
    two_flops = design({"b": flop(6, 4), "c": flop(4, 5)})
    assert logic_netlist.register_flops(two_flops, "top", "q") == 2


def test_register_flops_refuses_an_unknown_register():
    with pytest.raises(ValueError):
        logic_netlist.register_flops(design({"b": flop(6, 4)}), "top", "phase")


def test_cosim_view_keeps_inputs_then_outputs_in_port_order():
    lines = logic_netlist.cosim(design({}), "top", "$ROOT/top.vvp")
    assert lines[0] == ".subckt top VDDD VSS clk en q0 q1"
    assert lines[1] == "ain [clk en] [d_clk d_en] to_logic"
    assert lines[2] == "alogic [d_clk d_en] [d_q0 d_q1] logic"
    assert lines[3] == "aout [d_q0 d_q1] [q0 q1] from_logic"
    assert 'sim_args=["$ROOT/top.vvp"]' in lines[6]


def test_cosim_view_drives_the_setting_input_from_its_parameter():
    lines = logic_netlist.cosim(design({}), "top", "$ROOT/top.vvp", "two_clock")
    assert lines[1] == "vtwo_clock two_clock_level VSS {vddd*two_clock}"
    assert lines[2] == "ain [clk en two_clock_level] [d_clk d_en d_two_clock_level] to_logic"
    assert lines[3] == "alogic [d_clk d_en d_two_clock_level] [d_q0 d_q1] logic"


def split_design():
    return {"modules": {"top": {"ports": {
        "clk": {"direction": "input", "bits": [2]},
        "q[0]": {"direction": "output", "bits": [4]}, "q[1]": {"direction": "output", "bits": [5]}},
        "cells": {}, "netnames": {}}}}


def test_wrapper_escapes_split_ports_and_selects_by_the_setting():
    text = logic_netlist.wrapper(split_design(), "top", "top_two_clock", "two_clock")
    assert "module top_settings (clk, two_clock, q0, q1);" in text
    assert "  top default_netlist (.clk(clk), .\\q[0] (q0_default), .\\q[1] (q1_default));" in text
    assert "  top_two_clock two_clock_netlist (.clk(clk), .\\q[0] (q0_two_clock), .\\q[1] (q1_two_clock));" in text
    assert "  assign q1 = two_clock ? q1_two_clock : q1_default;" in text


def test_wrapper_refuses_an_unknown_port():
    with pytest.raises(ValueError):
        logic_netlist.verilog_port(split_design(), "top", "r0")


def test_logic_params_reads_the_defaults():
    text = """module m #(
    parameter int CLOCKS_PER_BIT = 1,
    parameter int WAIT_CLOCKS = 4,
    parameter int SETTLE_CLOCKS = 12
) ();"""
    assert logic_params.defaults(text) == {"CLOCKS_PER_BIT": 1, "WAIT_CLOCKS": 4, "SETTLE_CLOCKS": 12}


@pytest.mark.parametrize("text", ["parameter int CLOCKS_PER_BIT = 2, parameter int WAIT_CLOCKS = 8",
                                  "parameter int CLOCKS_PER_BIT = 2 parameter int CLOCKS_PER_BIT = 1 "
                                  "parameter int WAIT_CLOCKS = 8 parameter int SETTLE_CLOCKS = 6", ""])
def test_logic_params_refuses_missing_or_repeated_parameters(text):
    with pytest.raises(ValueError):
        logic_params.defaults(text)


def test_logic_params_time_the_earliest_phase():
    one_clock = {"CLOCKS_PER_BIT": 1, "WAIT_CLOCKS": 4, "SETTLE_CLOCKS": 4}
    assert logic_params.timing_lines(one_clock, 500) == [
        ".param clock_ns=500", ".param first_trial_ns=2500", ".param search_ns=3500", ".param wake_ns=8000"]
    two_clock = logic_params.overrides(["CLOCKS_PER_BIT=2", "WAIT_CLOCKS=8", "SETTLE_CLOCKS=6"], one_clock)
    assert logic_params.timing_lines(two_clock, 500, "two_clock_") == [
        ".param two_clock_first_trial_ns=4500", ".param two_clock_search_ns=7000", ".param two_clock_wake_ns=14500"]


@pytest.mark.parametrize("pair", ["CLOCKS=2", "CLOCKS_PER_BIT=two", "WAIT_CLOCKS"])
def test_logic_params_refuse_unknown_overrides(pair):
    with pytest.raises(ValueError):
        logic_params.overrides([pair], {"CLOCKS_PER_BIT": 1, "WAIT_CLOCKS": 4, "SETTLE_CLOCKS": 4})
