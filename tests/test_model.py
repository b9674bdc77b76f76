import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import model  # noqa: E402
import spice  # noqa: E402

TEMPS = list(range(-40, 126, 5))
STEP = 0.25e-3

PARAMETERS = {"vnom": 1.8, "vt0": 0.525, "vt1": -0.9e-3, "vt2": 1e-6, "vt3": -2e-9, "vt4": 5e-12,
              "kv0": 4e-3, "kv1": 1e-5, "os0": 0.15e-3, "os1": -4e-6, "os2": 1e-9,
              "st0": STEP, "st1": 0.5e-6, "st2": 0.0, "tau": 0.1e-6, "cload": 2e-12}


def cubic(t):
    return 0.5 - 1e-3 * (t - 27) + 2e-6 * (t - 27) ** 2 - 3e-9 * (t - 27) ** 3


def test_fit_recovers_a_known_polynomial():
    coefficients = model.fit(TEMPS, [cubic(t) for t in TEMPS], 3)
    assert coefficients == pytest.approx([0.5, -1e-3, 2e-6, -3e-9], rel=1e-6, abs=1e-15)
    assert model.evaluate(coefficients, 100.0) == pytest.approx(cubic(100.0), abs=1e-12)


@pytest.mark.parametrize("xs, ys", [([1, 2, 3], [1, 2]), ([1, 2], [1, 2]), ([1, 2, 3], [1, float("nan"), 3])])
def test_fit_refuses_short_or_garbled_input(xs, ys):
    with pytest.raises(model.ModelError):
        model.fit(xs, ys, 2)


@pytest.mark.parametrize("offset, code, residual", [
    (0.1e-3, 63, -0.025e-3),
    (-0.1e-3, 64, 0.025e-3),
    (0.6e-3, 61, -0.025e-3),
    (-0.6e-3, 66, 0.025e-3),
    (20e-3, 0, 20e-3 - 63.5 * STEP),
    (-20e-3, 127, -20e-3 + 63.5 * STEP),
])
def test_search_code_rounds_to_nearest(offset, code, residual):
    found, left = model.search_code(offset, STEP)
    assert found == code
    assert left == pytest.approx(residual, abs=1e-12)


def test_search_residual_within_half_a_step():
    offsets = [k * 1e-6 for k in range(-15000, 15001, 7)]
    assert max(abs(model.search_code(offset, STEP)[1]) for offset in offsets) <= STEP / 2 + 1e-12


@pytest.mark.parametrize("step", [0.0, -STEP, float("nan")])
def test_search_refuses_a_step_that_is_not_positive(step):
    with pytest.raises(model.ModelError):
        model.search_code(0.0, step)


def test_time_constant_of_a_known_step():
    assert model.time_constant(1e-6, 0.5, 0.2e-3) == pytest.approx(1e-6 / math.log(2500))
    assert model.time_constant(1e-6, -0.5, 0.2e-3) == pytest.approx(1e-6 / math.log(2500))


@pytest.mark.parametrize("settle, swing", [(0.0, 0.5), (-1e-6, 0.5), (1e-6, 0.1e-3), (float("nan"), 0.5)])
def test_time_constant_refuses(settle, swing):
    with pytest.raises(model.ModelError):
        model.time_constant(settle, swing)


@pytest.mark.parametrize("model_values, transistors", [([0.5, 0.4, 0.3], [0.5001, 0.3997, 0.3002]),
                                                        ([0.5001, 0.3997, 0.3002], [0.5, 0.4, 0.3])])
def test_worst_error_either_order(model_values, transistors):
    assert model.worst_error(model_values, transistors) == pytest.approx(0.3e-3, rel=1e-6)
    assert model.worst_error(list(reversed(model_values)), list(reversed(transistors))) == pytest.approx(0.3e-3, rel=1e-6)


@pytest.mark.parametrize("model_values, transistors", [([0.5, 0.4], [0.5]), ([], []), ([0.5, float("nan")], [0.5, 0.4])])
def test_worst_error_refuses(model_values, transistors):
    with pytest.raises(model.ModelError):
        model.worst_error(model_values, transistors)


def sweep_text(supplies, value):
    lines = []
    for supply in supplies:
        name = f"vt_{int(supply * 100)}"
        lines += [f"Index   temp-sweep      {name}", "-" * 80]
        lines += [f"{index}\t{t:e}\t{value(t, supply):e}\t" for index, t in enumerate(TEMPS)]
        lines.append("")
    return "\n".join(lines)


def extractor(t, supply):
    return cubic(t) + (supply - 1.8) * (5e-3 + 2e-5 * (t - 27))


def test_extractor_fit_from_printed_sweeps():
    temps, sweeps = model.vtx_sweeps(sweep_text((1.62, 1.8, 1.98), extractor), 1.8)
    parameters = model.vtx_parameters(temps, sweeps, 1.8)
    assert parameters["vt1"] == pytest.approx(-1e-3, rel=1e-5)
    assert parameters["vt4"] == pytest.approx(0.0, abs=1e-13)
    assert parameters["kv0"] == pytest.approx(5e-3, rel=1e-5)
    assert parameters["kv1"] == pytest.approx(2e-5, rel=1e-5)


def test_extractor_sweep_refused_when_cut_short():
    text = sweep_text((1.62, 1.8, 1.98), extractor)
    with pytest.raises(model.ModelError):
        model.vtx_sweeps(text.replace(f"33\t{125:e}", "33\tnan"), 1.8)
    with pytest.raises(model.ModelError):
        model.vtx_sweeps(sweep_text((1.62, 1.98), extractor), 1.8)


def buffer_text(step=lambda t: STEP + 1e-6 * (t - 27), offset=lambda t: 0.2e-3 - 3e-6 * (t - 27)):
    lines = []
    for index, t in enumerate(model.BUFFER_TEMPERATURES):
        lines += [f"b{index}_offset_63 = {offset(t) - step(t) / 2:e}", f"b{index}_offset_64 = {offset(t) + step(t) / 2:e}"]
    return "\n".join(lines + ["settle_s = 1.0e-06", "settle_final        =  5.0e-01"])


def test_buffer_fit_from_printed_offsets():
    parameters, settling = model.buffer_parameters(buffer_text())
    assert parameters["os0"] == pytest.approx(0.2e-3, rel=1e-4)
    assert parameters["os1"] == pytest.approx(-3e-6, rel=1e-4)
    assert parameters["st0"] == pytest.approx(STEP, rel=1e-4)
    assert parameters["st1"] == pytest.approx(1e-6, rel=1e-4)
    assert parameters["tau"] == pytest.approx(1e-6 / math.log(2500))
    assert settling["settle_final_v"] == pytest.approx(0.5)


def test_buffer_fit_refuses_a_reversed_step_or_a_missing_line():
    with pytest.raises(model.ModelError):
        model.buffer_parameters(buffer_text(step=lambda t: -STEP))
    with pytest.raises(model.ModelError):
        model.buffer_parameters(buffer_text().replace("b2_offset_64", "b2_offset"))
    with pytest.raises(model.ModelError):
        model.buffer_parameters(buffer_text() + "\nsettle_s = 2.0e-06")


def test_model_equations_at_the_reference_point():
    vout, code = model.model_vout(PARAMETERS, 27.0, 1.8)
    assert code == 63
    assert vout == pytest.approx(0.525 + 0.15e-3 - 0.5 * STEP, abs=1e-12)
    higher, _ = model.model_vout(PARAMETERS, 27.0, 1.98)
    assert higher - vout == pytest.approx(0.18 * 4e-3, rel=1e-9)


def test_model_deck_refuses_a_missing_library(tmp_path):
    with pytest.raises(model.ModelError):
        model.model_deck(PARAMETERS, [27.0], 1.8, osdi=tmp_path / "weat.osdi")


def test_compiled_model_follows_its_equations(tmp_path):
    temps = [-40.0, 27.0, 125.0]
    text = spice.run(model.model_deck(PARAMETERS, temps, 1.8, settle_temp=125.0), tmp_path, "model")
    vouts, codes, settle = model.model_results(text, len(temps))
    for temp, vout, code in zip(temps, vouts, codes):
        expected, expected_code = model.model_vout(PARAMETERS, temp, 1.8)
        assert vout == pytest.approx(expected, abs=1e-7)
        assert code == expected_code
    swing = model.model_vout(PARAMETERS, 125.0, 1.8)[0]
    assert settle == pytest.approx(PARAMETERS["tau"] * math.log(swing / model.SETTLE_BAND), rel=0.03)
