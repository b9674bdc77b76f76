import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import dc_search  # noqa: E402
import spice  # noqa: E402
import supply  # noqa: E402
import temp  # noqa: E402
import trim  # noqa: E402

TEMPS = dc_search.TEMPERATURES


def line(slope=-1.06e-3, offset=0.6):
    return [offset + slope * t for t in TEMPS]


def test_fit_line_known_answer():
    slope, intercept = dc_search.fit_line(TEMPS, line())
    assert slope == pytest.approx(-1.06e-3, rel=1e-9)
    assert intercept == pytest.approx(0.6, rel=1e-9)


def test_deviation_of_one_bump():
    bump, index = 1e-3, 3
    volts = line()
    volts[index] += bump
    mean = sum(TEMPS) / len(TEMPS)
    spread = sum((t - mean) ** 2 for t in TEMPS)
    expected = bump * (1 - 1 / len(TEMPS) - (TEMPS[index] - mean) ** 2 / spread) / 1.06e-3
    deviation, slope = dc_search.deviation_k(TEMPS, volts)
    assert deviation == pytest.approx(expected, rel=0.02)
    assert slope < 0


def test_deviation_of_straight_line_is_zero():
    deviation, _ = dc_search.deviation_k(TEMPS, line())
    assert deviation < 1e-9


@pytest.mark.parametrize("values", [[0.1, -0.3, 0.2], [0.2, -0.3, 0.1], [-0.3, 0.25]])
def test_worst_magnitude_either_order(values):
    assert dc_search.worst_magnitude(values) == -0.3
    assert dc_search.worst_magnitude(reversed(values)) == -0.3


@pytest.mark.parametrize("bad", [[], [float("nan"), 1.0]])
def test_worst_magnitude_refuses(bad):
    with pytest.raises(dc_search.BenchError):
        dc_search.worst_magnitude(bad)


def test_flat_or_short_input_refused():
    with pytest.raises(dc_search.BenchError):
        dc_search.deviation_k(TEMPS, [0.5] * len(TEMPS))
    with pytest.raises(dc_search.BenchError):
        dc_search.fit_line([1, 2], [1, 2])


def printed(code=87, vout=0.5512, vt=0.5510, extra=()):
    lines = [f"p0_b{bit} = {code >> bit & 1}" for bit in range(7)]
    lines += [f"p0_vout = {vout:e}", f"p0_vt = {vt:e}"]
    lines += [f"p0_vout_{code_} = {value:e}" for code_, value in extra]
    return "\n".join(lines)


def test_results_read_code_and_values():
    result, = dc_search.results(printed(), 1)
    assert result["code"] == 87
    assert result["vout"] == pytest.approx(0.5512)
    assert result["vt"] == pytest.approx(0.5510)


@pytest.mark.parametrize("text", [
    printed().replace("p0_b3 = 0", ""),
    printed().replace("p0_b3 = 0", "p0_b3 = 2"),
    printed().replace("p0_vt = 5.510000e-01", "p0_vt = nan"),
    printed() + "\np0_vout = 0.6",
    "",
])
def test_results_refuse_garbled_output(text):
    with pytest.raises(dc_search.BenchError):
        dc_search.results(text, 1)


def test_analog_instance_follows_its_ports():
    ports = next(line for line in (ROOT / "circuit/weat_analog.spice").read_text().splitlines()
                 if line.startswith(".subckt weat_analog")).split()[2:]
    instance = next(line for line in dc_search.circuit("").splitlines() if line.startswith("xanalog ")).split()
    assert len(instance) == len(ports) + 2
    assert instance[ports.index("FILT") + 1] == "filt"


def test_filter_engaged_at_every_point():
    lines = dc_search.point(0, 27, 1.62)
    assert lines.index("alter vfilt dc=1.62") < lines.index("op")


def test_environment_refused_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(dc_search.BenchError):
        dc_search.environment()


def fake_environment(monkeypatch, vdd=1.8, temperature=27.0):
    monkeypatch.setattr(dc_search, "environment", lambda: {"vdd": vdd, "temp": temperature})


def test_trim_figures(monkeypatch, tmp_path):
    monkeypatch.setattr(dc_search, "environment",
                        lambda: {"vdd": 1.8, "temp": 27.0, "header": "", "netlist": "", "folder": tmp_path})
    monkeypatch.setattr(dc_search, "circuit", lambda netlist: "")
    codes = sorted({0, 127, 63, 64, *(code for pair in trim.step_pairs() for code in pair)})
    offset = {code: -16e-3 + 0.25e-3 * code for code in codes}
    offset[63], offset[64] = -2.1e-3, -1.85e-3
    text = printed(code=70, vout=0.55005, vt=0.55020) + "\n" + "\n".join(
        f"code_offset_{code} = {value:e}" for code, value in offset.items())
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: text)
    figures = trim.bench()
    assert figures["residual_mv"] == pytest.approx(0.15)
    assert figures["untrimmed_mv"] == pytest.approx(-1.975)
    assert figures["step_mv"] == pytest.approx(0.25)
    assert figures["code"] == 70
    assert figures["step_max"] == pytest.approx(1.0, abs=1e-6)


def test_temp_figures(monkeypatch):
    fake_environment(monkeypatch)
    volts = line()
    volts[5] += 0.5e-3
    found = [{"code": 64, "vout": v, "vt": v} for v in volts]
    monkeypatch.setattr(dc_search, "search", lambda *args, **kwargs: found)
    figures = temp.bench()
    assert figures["slope_mv_per_k"] == pytest.approx(-1.06, rel=1e-3)
    assert 0.3 < figures["deviation_k"] < 0.5


def test_supply_shift_worst_temperature(monkeypatch):
    fake_environment(monkeypatch)
    low = line()
    high = [v + 1e-3 * (i == 7) - 0.5e-3 * (i == 2) for i, v in enumerate(low)]
    found = [{"code": 64, "vout": v, "vt": v - 1e-4} for v in low + high]
    monkeypatch.setattr(dc_search, "search", lambda *args, **kwargs: found)
    figures = supply.bench()
    assert figures["shift_k"] == pytest.approx(1e-3 / 1.06e-3, rel=0.01)
    assert figures["buffer_shift_k"] == pytest.approx(0, abs=1e-9)


def test_values_and_last():
    text = "a = 1.5\nnoise line\nb = -2e-3\nb = 4\n"
    assert spice.last(text, "b") == 4
    with pytest.raises(spice.SimulationError):
        spice.last(text, "c")
    with pytest.raises(spice.SimulationError):
        spice.last("c = nan", "c")


def test_kit_cells_refuses_unknown_cell():
    with pytest.raises(spice.SimulationError):
        spice.kit_cells("x1 a b sky130_fd_sc_hd__nosuchcell_1\n")
    assert ".subckt sky130_fd_sc_hd__inv_1" in spice.kit_cells("x1 a 0 0 v v y sky130_fd_sc_hd__inv_1\n")
