import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import dc_search  # noqa: E402
import noise  # noqa: E402
import ripple  # noqa: E402

TEMPS = dc_search.TEMPERATURES
SLOPE = -0.9e-3
STEP = 0.25e-3
UNIT = 10e-9


def sweep(count=len(TEMPS)):
    rows = ["Index   temp-sweep      slope_vout      ", "-" * 80]
    rows += [f"{index}\t{temp:e}\t{0.55 + SLOPE * (temp - 27):e}\t" for index, temp in enumerate(TEMPS[:count])]
    return rows + ["Note: Simulation executed from .control section"]


def printed(values, count=len(TEMPS)):
    return "\n".join([f"{name} = {value:e}" for name, value in values.items()] + sweep(count))


def noise_values(**changes):
    values = {"vout_trimmed": 0.55, "vout_flipped": 0.55 + STEP, "unit_current": -UNIT,
              "full_out": 0.18e-3, "band_low_out": 0.05e-3, "band_mid_out": 0.07e-3, "band_high_out": 0.12e-3,
              "filter_corner": 1 / (2 * math.pi * 0.5e-6), "release_out": 0.2e-3, "preamp_in": 2.5e-9}
    values.update(changes)
    return values


def test_reading_in_kelvin_by_the_slope():
    figures = noise.figures(printed(noise_values()), release_s=3.5e-6)
    assert figures["slope_mv_per_k"] == pytest.approx(-0.9, rel=1e-6)
    assert figures["filter_tau_us"] == pytest.approx(0.5, rel=1e-6)
    residual = 0.2e-3 * math.exp(-7)
    assert figures["residual_uv"] == pytest.approx(1e6 * residual, rel=1e-6)
    assert figures["reading_k"] == pytest.approx(math.hypot(0.18e-3, residual) / 0.9e-3, rel=1e-6)
    assert figures["band_high_mv"] == pytest.approx(0.12)
    assert figures["step_mv"] == pytest.approx(0.25)


def test_release_close_to_ready_adds_its_sample():
    late = noise.figures(printed(noise_values()), release_s=0.5e-6)
    assert late["reading_mv"] == pytest.approx(1e3 * math.hypot(0.18e-3, 0.2e-3 * math.exp(-1)), rel=1e-6)
    early = noise.figures(printed(noise_values()), release_s=3.5e-6)
    assert late["reading_k"] > 1.05 * early["reading_k"]


def test_preamplifier_noise_referred_by_the_step():
    figures = noise.figures(printed(noise_values()), release_s=3.5e-6)
    assert figures["preamp_noise_uv"] == pytest.approx(2.5e-9 / UNIT * STEP * 1e6, rel=1e-6)
    assert figures["quarter_step_uv"] == pytest.approx(62.5)


def test_toggle_spread_limits():
    assert noise.toggle_spread(STEP, 1e-9) < 1e-3 * STEP
    # far more noise than a step: every part is a coin toss, half a step rms
    assert noise.toggle_spread(STEP, 1.0) == pytest.approx(STEP / 2, rel=1e-3)
    assert noise.toggle_spread(STEP, 60e-6) < noise.toggle_spread(STEP, 120e-6)
    with pytest.raises(dc_search.BenchError):
        noise.toggle_spread(STEP, 0)


@pytest.mark.parametrize("name", ["full_out", "filter_corner", "release_out", "preamp_in", "unit_current"])
def test_missing_value_fails(name):
    values = noise_values()
    del values[name]
    with pytest.raises(dc_search.BenchError):
        noise.figures(printed(values), release_s=3.5e-6)


def test_garbled_value_fails():
    text = printed(noise_values()).replace("full_out = 1.800000e-04", "full_out = nan")
    with pytest.raises(dc_search.BenchError):
        noise.figures(text, release_s=3.5e-6)


def test_short_sweep_fails():
    with pytest.raises(dc_search.BenchError):
        noise.figures(printed(noise_values(), count=len(TEMPS) - 1), release_s=3.5e-6)


def test_no_step_fails():
    with pytest.raises(dc_search.BenchError):
        noise.figures(printed(noise_values(vout_flipped=0.55)), release_s=3.5e-6)


def test_logic_params_need_the_release(tmp_path):
    path = tmp_path / "params.spice"
    path.write_text(".param clocks_per_bit=2\n.param release_ns=3500\n.param clock_ns=500\n")
    assert noise.logic_params(path) == {"clocks_per_bit": 2, "release_ns": 3500, "clock_ns": 500}
    path.write_text(".param clocks_per_bit=2\n")
    with pytest.raises(dc_search.BenchError):
        noise.logic_params(path)
    with pytest.raises(dc_search.BenchError):
        noise.logic_params(tmp_path / "absent.spice")


def test_decision_bandwidth():
    assert noise.decision_bandwidth(2, 500) == pytest.approx(500e3)
    assert noise.decision_bandwidth(1, 500) == pytest.approx(1e6)
    with pytest.raises(dc_search.BenchError):
        noise.decision_bandwidth(0, 500)


def ripple_values(gains):
    return {f"ripple_{name}": gain for name, gain in zip(ripple.FREQUENCIES, gains)}


def test_ripple_in_decibels_and_kelvin():
    figures = ripple.figures(printed(ripple_values([0.01, 0.1, 1.0, 0.2])))
    assert figures["ripple_10k_db"] == pytest.approx(-40)
    assert figures["ripple_1m_db"] == pytest.approx(0, abs=1e-9)
    assert figures["ripple_1m_k_per_mv"] == pytest.approx(1e-3 / 0.9e-3, rel=1e-6)
    assert figures["ripple_100k_k_per_mv"] == pytest.approx(0.1e-3 / 0.9e-3, rel=1e-6)


def test_ripple_missing_or_zero_fails():
    values = ripple_values([0.01, 0.1, 1.0, 0.2])
    del values["ripple_10m"]
    with pytest.raises(dc_search.BenchError):
        ripple.figures(printed(values))
    with pytest.raises(dc_search.BenchError):
        ripple.figures(printed(ripple_values([0.01, 0.0, 1.0, 0.2])))
