import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "layout"))

import core  # noqa: E402
import dc_search  # noqa: E402
import vtx_core  # noqa: E402

TEMPS = core.TEMPERATURES
SLOPE = -0.9e-3


def line(bump=0.0, index=0):
    volts = [0.55 + SLOPE * (t - 27) for t in TEMPS]
    volts[index] += bump
    return volts


def printed(count=len(TEMPS), skip=None, garble=None):
    lines = []
    for index, volts in enumerate(line()[:count]):
        for name, value in (("vt", volts), ("vth", volts + 0.02), ("idd", 10.4e-6)):
            tag = f"p{index}_{name}"
            if tag == skip:
                continue
            lines.append(f"{tag} = {'nan' if tag == garble else f'{value:e}'}")
    return "\n".join(lines)


def test_figures_of_a_straight_line():
    figures = core.figures(TEMPS, line())
    assert figures["deviation_k"] < 1e-9
    assert figures["slope_mv_per_k"] == pytest.approx(-0.9, rel=1e-9)
    assert figures["vt_cold_v"] == pytest.approx(0.55 + SLOPE * (-40 - 27))
    assert figures["vt_hot_v"] == pytest.approx(0.55 + SLOPE * (125 - 27))


def test_figures_of_one_bump():
    bump, index = 0.9e-3, 5
    mean = sum(TEMPS) / len(TEMPS)
    spread = sum((t - mean) ** 2 for t in TEMPS)
    residual = bump * (1 - 1 / len(TEMPS) - (TEMPS[index] - mean) ** 2 / spread)
    slope = SLOPE + bump * (TEMPS[index] - mean) / spread
    figures = core.figures(TEMPS, line(bump, index))
    assert figures["deviation_k"] == pytest.approx(residual / abs(slope), rel=1e-6)
    assert figures["slope_mv_per_k"] == pytest.approx(1e3 * slope, rel=1e-6)


def test_readings_in_order():
    points = core.readings(printed(), len(TEMPS))
    assert [point["vt"] for point in points] == pytest.approx(line(), rel=1e-6)
    assert points[3]["vth"] == pytest.approx(line()[3] + 0.02, rel=1e-6)


@pytest.mark.parametrize("text", [printed(count=11), printed(skip="p4_vth"), printed(garble="p7_vt"),
                                  printed() + "\np2_vt = 0.5", ""])
def test_readings_refuse_missing_or_garbled(text):
    with pytest.raises(dc_search.BenchError):
        core.readings(text, len(TEMPS))


def test_state_accepts_the_started_extractor():
    core.check_state(TEMPS, core.readings(printed(), len(TEMPS)))


@pytest.mark.parametrize("change", [{"idd": 1e-9}, {"vt": 0.2}, {"vt": 0.7}])
def test_state_refuses_an_off_or_stuck_point(change):
    points = core.readings(printed(), len(TEMPS))
    points[6].update(change)
    with pytest.raises(dc_search.BenchError):
        core.check_state(TEMPS, points)


def test_deck_runs_every_temperature_enabled():
    deck = core.deck("* header", "* netlist", 1.62)
    for temp in TEMPS:
        assert f"option temp={temp}\n" in deck
    assert "ven en_source 0 1.62" in deck
    assert "@m.xvtx" not in deck


def schematic_devices():
    devices = []
    for line in (ROOT / "circuit" / "vtx_core.spice").read_text().splitlines():
        if line.startswith("x"):
            fields = line.split()
            sizes = dict(field.split("=") for field in fields if "=" in field)
            model = next(field for field in fields if field.startswith("sky130_fd_pr__"))
            nets = fields[1:fields.index(model)]
            devices.append({"nets": nets[:3], "model": model, **{key: float(value) for key, value in sizes.items()}})
    return devices


def drawn_units(nets):
    count = 0
    for _, band in vtx_core.floorplan():
        for item in band.items:
            row, rows = (item.row, item.rows) if isinstance(item, vtx_core.Well) else (item, 1)
            count += rows * sum(1 for unit in row.units if unit == nets)
    return count


def test_offset_generator_has_eight_units_per_stacked_unit():
    devices = schematic_devices()
    stacked = [device for device in devices if device["nets"] == ["H1", "H1", "V2"]]
    offset = [device for device in devices if device["nets"] == ["PG", "H1", "GON"]]
    assert len(stacked) == 16
    assert len(offset) == 8 * len(stacked)
    assert all(device["w"] == 0.5 and device["l"] == 2 for device in stacked + offset)
    assert drawn_units(("PG", "H1", "GON")) == len(offset)
    assert drawn_units(("H1", "H1", "V2")) == len(stacked)


def test_strips_and_amplifier_fingers_as_drawn():
    devices = schematic_devices()
    strips = [device for device in devices if device["model"].startswith("sky130_fd_pr__res_high_po")]
    assert len(strips) == vtx_core.RES_STRIPS
    assert all(device["l"] == vtx_core.RES_LENGTH for device in strips)
    for nets in (["X", "H1", "TAIL"], ["XD", "FB", "TAIL"], ["XD", "XD", "VDDA"], ["X", "XD", "VDDA"]):
        fingers = [device for device in devices if device["nets"] == nets]
        assert len(fingers) == drawn_units(tuple(nets))
        assert all(device["w"] == 1 and device["l"] == 2 for device in fingers)
