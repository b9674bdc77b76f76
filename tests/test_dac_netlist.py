import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import dac_netlist  # noqa: E402
import dc_search  # noqa: E402
import trim  # noqa: E402


def test_typed_netlist_is_the_committed_one():
    assert (ROOT / "circuit/trim_dac.spice").read_text() == dac_netlist.netlist()


def test_known_codes():
    parts = dac_netlist.check(dac_netlist.netlist())
    assert len(parts["units"]) == 128
    assert dac_netlist.differential_units(parts, 0) == -127
    assert dac_netlist.differential_units(parts, 63) == -1
    assert dac_netlist.differential_units(parts, 64) == 1
    assert dac_netlist.differential_units(parts, 127) == 127
    assert dac_netlist.differential_units(parts, 64, cal=True) == 0


@pytest.mark.parametrize("code", [0, 7, 8, 37, 64, 119, 120, 127])
def test_thermometer_count(code):
    parts = dac_netlist.parse(dac_netlist.netlist())
    inputs = {f"T{bit}": bool(code >> bit & 1) for bit in range(7)}
    levels = dac_netlist.levels(parts, {**inputs, "CAL": False})
    on = sum(levels["T6"] if segment == 8 else levels[f"S{segment}"] for segment in range(1, 16))
    assert on == code >> 3


def garbled(old, new):
    text = dac_netlist.netlist()
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("text", [
    garbled("xus15_7 DS15 NDAC VSS VSS", "* xus15_7 DS15 NDAC VSS VSS"),
    garbled("S2 sky130_fd_sc_hd__or3_1", "S2 sky130_fd_sc_hd__and3_1"),
    garbled("xsbs3 LB SB3 CS3", "xsbs3 LB S3 CS3"),
    garbled("xsr LB CAL CR", "xsr LA CAL CR"),
    garbled("xcs7 CS7 VCAS DS7", "xcs7 CS7 VCAS DS8"),
    garbled("xc1 C1 VCAS D1", "xc1 C1 NDAC D1"),
    garbled("xinvs5 S5 VSS", "xinvs5 SB5 VSS"),
    garbled("\n.ends weat_dac", "\ncw_ds9 DS9 VSS 8f\n.ends weat_dac"),
    garbled("xdec1 T6 T5 T4 T3", "xdec1 T6 T5 T4 TB0"),
    garbled("ad=0.58 as=0.58 pd=4.58 ps=4.58", "ad=0.58 as=0.58 pd=4.58"),
    dac_netlist.netlist().replace(".ends weat_dac", ""),
    "",
])
def test_garbled_netlists_fail(text):
    with pytest.raises(dac_netlist.NetlistError):
        dac_netlist.check(text)


def test_step_pairs_cover_binary_carries_and_segment_carries():
    pairs = trim.step_pairs()
    assert pairs[:3] == [(0, 1), (1, 2), (3, 4)]
    assert pairs[3:] == [(8 * segment - 1, 8 * segment) for segment in range(1, 16)]


def offsets(step_mv=0.25, wide=(64, 1.4), narrow=(8, 0.6)):
    """Offsets of a DAC with one wide and one narrow step, the span adjusted to stay 127 nominal steps."""
    sizes = {code: 1.0 for code in range(1, 128)}
    sizes[wide[0]], sizes[narrow[0]] = wide[1], narrow[1]
    scale = 127 / sum(sizes.values())
    values, level = {0: -16e-3}, -16e-3
    for code in range(1, 128):
        level += sizes[code] * scale * step_mv * 1e-3
        values[code] = level
    return values, scale


def test_step_ratios_known_answer():
    values, scale = offsets()
    low, high = trim.step_ratios(values, trim.step_pairs())
    assert low == pytest.approx(0.6 * scale, rel=1e-9)
    assert high == pytest.approx(1.4 * scale, rel=1e-9)


def test_step_ratios_in_both_orders():
    first, _ = offsets(wide=(16, 1.3), narrow=(120, 0.7))
    second, _ = offsets(wide=(120, 1.3), narrow=(16, 0.7))
    assert trim.step_ratios(first, trim.step_pairs()) == pytest.approx(trim.step_ratios(second, trim.step_pairs()))


def test_reversed_span_fails():
    values, _ = offsets()
    values[0], values[127] = values[127], values[0]
    with pytest.raises(dc_search.BenchError):
        trim.step_ratios(values, trim.step_pairs())


def test_missing_offset_fails():
    text = "code_offset_0 = -1.2e-2\ncode_offset_127 = 1.4e-2\n"
    with pytest.raises(dc_search.BenchError):
        trim.offsets_from(text, [0, 1, 127])


def test_bench_figures(monkeypatch, tmp_path):
    values, scale = offsets(wide=(40, 1.3), narrow=(64, 0.8))
    bits = [0, 1, 1, 0, 0, 0, 1]
    log = [f"p0_b{bit} = {level}" for bit, level in enumerate(bits)]
    log += ["p0_vout = 5.5005e-01", "p0_vt = 5.5020e-01"]
    log += [f"code_offset_{code}       =  {value:.9e}" for code, value in values.items()]
    monkeypatch.setattr(dc_search, "environment",
                        lambda: {"vdd": 1.8, "temp": 27.0, "header": "", "netlist": "", "folder": tmp_path})
    monkeypatch.setattr(dc_search, "circuit", lambda netlist: "")
    monkeypatch.setattr(trim.spice, "run", lambda deck, folder, name: "\n".join(log))
    figures = trim.bench()
    assert figures["code"] == 70
    assert figures["residual_mv"] == pytest.approx(0.15)
    assert figures["step_mv"] == pytest.approx(0.8 * scale * 0.25)
    assert figures["untrimmed_mv"] == pytest.approx(1e3 * (values[63] + values[64]) / 2)
    assert figures["step_min"] == pytest.approx(0.8 * scale)
    assert figures["step_max"] == pytest.approx(1.3 * scale)
