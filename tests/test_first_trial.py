import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import dc_search  # noqa: E402
import first_trial  # noqa: E402

UNIT = 7.29e-9


def printed(trip=-26.7e-9, width=3e-11, below=1, above=0, unit=UNIT):
    return (f"trip_current = {trip:e}\ntrip_width = {width:e}\nkeep_below = {below:e}\n"
            f"keep_above = {above:e}\nunit_current = {unit:e}\n")


def test_trip_known_values():
    current, unit, keep_below = first_trial.trip(printed())
    assert current == pytest.approx(-26.7e-9)
    assert unit == pytest.approx(UNIT)
    assert keep_below is True
    assert first_trial.trip(printed(below=0, above=1))[2] is False


@pytest.mark.parametrize("text", [printed(below=1, above=1), printed(below=0, above=0), printed(unit=0),
                                  printed(width=UNIT), printed(width=0),
                                  printed().replace("keep_above", "kept"), "", "trip_current = nan\n"])
def test_trip_refuses(text):
    with pytest.raises(dc_search.BenchError):
        first_trial.trip(text)


def test_test_current_either_side():
    assert first_trial.test_current(-26.7e-9, UNIT, True, 3) == pytest.approx(-26.7e-9 - 6 * UNIT)
    assert first_trial.test_current(-26.7e-9, UNIT, False, 3) == pytest.approx(-26.7e-9 + 6 * UNIT)
    assert first_trial.test_current(-26.7e-9, UNIT, True, -0.25) == pytest.approx(-26.7e-9 + 0.5 * UNIT)
    assert first_trial.test_current(-26.7e-9, UNIT, False, -0.25) == pytest.approx(-26.7e-9 - 0.5 * UNIT)


@pytest.mark.parametrize("code, keep, ok", [(64, True, 1), (63, True, 0), (63, False, 1), (64, False, 0),
                                            (127, True, 1), (0, True, 0)])
def test_decision(code, keep, ok):
    assert first_trial.decision(code, keep) == ok


@pytest.mark.parametrize("code", [128, -1, 63.5, float("nan")])
def test_decision_refuses_a_garbled_code(code):
    with pytest.raises(dc_search.BenchError):
        first_trial.decision(code, True)


def test_balance_from_the_row(monkeypatch):
    monkeypatch.setenv("SIGNOFF_BALANCE", "-0.25")
    assert first_trial.balance() == -0.25
    monkeypatch.setenv("SIGNOFF_BALANCE", "a quarter")
    with pytest.raises(dc_search.BenchError):
        first_trial.balance()
    monkeypatch.delenv("SIGNOFF_BALANCE")
    with pytest.raises(dc_search.BenchError):
        first_trial.balance()


def test_trip_control_bisects_the_first_trial():
    lines = first_trial.trip_control(-40, 1.62)
    assert "alter vt6 dc=1.62" in lines and "alter vt5 dc=0" in lines
    assert "alter vcal dc=1.62" in lines and "alter vfilt dc=0" in lines
    assert lines.count("op") == 3
    assert f"repeat {first_trial.HALVINGS}" in lines


NETLIST = "\n".join(f".subckt {name} a b\n.ends {name}" for name in ("weat_bias", "weat_vtx_core", "weat_buf", "weat_dac"))


def test_wake_circuit_takes_the_drawn_cells_from_the_netlist(tmp_path):
    text = first_trial.wake_circuit(NETLIST, tmp_path)
    for name in ("weat_top", "weat_analog", "weat_vtx", "weat_ctrl"):
        assert f".subckt {name} " in text.lower()
    assert "xmincal" not in text.lower()
    assert ".control" not in text and ".include" not in text.lower()
    assert ".subckt sky130_fd_sc_hd__buf_2" in text


def test_run_files_are_copied_under_lower_case_names(tmp_path):
    folder = tmp_path / "Run"
    folder.mkdir()
    text = first_trial.run_files('sim_args=["$ROOT/build/logic/weat_ctrl.vvp"]', folder)
    assert text == 'sim_args=["./weat_ctrl.vvp"]'
    assert (folder / "weat_ctrl.vvp").read_bytes() == (ROOT / "build" / "logic" / "weat_ctrl.vvp").read_bytes()
    with pytest.raises(dc_search.BenchError):
        first_trial.run_files("$ROOT/build/no_such_file.vvp", folder)


def test_wake_deck_overrides_come_after_the_bench_own(tmp_path):
    env = {"header": "* header", "netlist": NETLIST, "folder": tmp_path}
    text = first_trial.wake_deck(env, 0.0123)
    assert text.rindex(".param offset_share=0.0123") > text.index(".param offset_share=0\n")
    assert text.rindex(".param en_before_edge=1") > text.index(".param en_before_edge=0\n")
    assert text.rindex(".param stop_at=") > text.index(".param stop_at=")
