"""The on-chip search rounds: offsets placed across a whole step, near the code boundaries, leave half a step at most."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import dc_search  # noqa: E402
import spice  # noqa: E402

CELLS = ["circuit/bias.spice", "circuit/vtx_core.spice", "circuit/buffer.spice", "circuit/trim_dac.spice"]
FINITE_GAIN_MV = 0.06


def test_offsets_across_a_step_round_to_nearest():
    header = spice.kit_header("tt", temp=27) + ".param vdd=1.8 vddd=1.8\n"
    netlist = "\n".join((ROOT / cell).read_text() for cell in CELLS)
    folder = ROOT / "build/tests/trim_rounding"

    reference, = dc_search.results(
        spice.run(dc_search.deck(header, netlist, [(27, 1.8)], codes=(63, 64), injected=[0.0]), folder, "step"),
        1, codes=(63, 64))
    step_mv = 1e3 * (reference["offset_64"] - reference["offset_63"])
    assert 0.15 < step_mv < 0.35

    # a test current sunk from LA acts as a pair offset; the unit current (about 10 nA) is half a step
    injected = [2.5e-9 * k for k in range(13)]
    points = [(27, 1.8)] * len(injected)
    found = dc_search.results(
        spice.run(dc_search.deck(header, netlist, points, injected=injected), folder, "sweep"), len(points))

    codes = {point["code"] for point in found}
    assert len(codes) >= 2, "the sweep crossed no code boundary"
    worst = max(abs(point["vout"] - point["vt"]) for point in found)
    assert 1e3 * worst <= step_mv / 2 + FINITE_GAIN_MV, f"residual {1e3 * worst:.3f} mV with a {step_mv:.3f} mV step"
