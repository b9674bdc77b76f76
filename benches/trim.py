"""Trim bench: offset before and after the search at the corner's own temperature and supply, and the DAC's code steps."""

import dc_search
import dac_netlist
import spice

FULL_SCALE = dac_netlist.CODES - 1
VT = "xanalog.vt"

# Each closed-loop operating point of the whole circuit costs about a thousand Newton iterations, because
# ngspice starts every op afresh. A transient that steps the code carries the solution from one code to the
# next, so the code steps are read from one transient. Windows of 0.5 us moved no step ratio by more than
# 0.005 from windows of 1 us in a sample at the slow corner.
WINDOW = 0.5e-6
EDGE = 10e-9
MAX_STEP = "50n"


def step_pairs(binary_bits=dac_netlist.BINARY_BITS, segments=dac_netlist.SEGMENTS):
    """Code pairs of every distinct step: each carry inside the binary part, then each segment carry."""
    pairs = [(2 ** bit - 1, 2 ** bit) for bit in range(binary_bits)]
    pairs += [(segment * 2 ** binary_bits - 1, segment * 2 ** binary_bits) for segment in range(1, segments + 1)]
    return pairs


def step_ratios(offsets, pairs):
    """Smallest and largest step as a ratio of the nominal step, the full-scale span over 127 codes."""
    nominal = (offsets[FULL_SCALE] - offsets[0]) / FULL_SCALE
    if not nominal > 0:
        raise dc_search.BenchError(f"full-scale span {nominal * FULL_SCALE!r} V is not positive")
    ratios = [(offsets[high] - offsets[low]) / nominal for low, high in pairs]
    return min(ratios), max(ratios)


def code_sweep(codes, vdd):
    """Control lines of a closed-loop transient that holds each code for one window and prints the offset at its end."""
    lines = []
    for bit in range(dc_search.BITS):
        levels = [vdd if code >> bit & 1 else 0 for code in codes]
        points = [0, levels[0]]
        for index in range(1, len(codes)):
            if levels[index] != levels[index - 1]:
                points += [index * WINDOW, levels[index - 1], index * WINDOW + EDGE, levels[index]]
        points += [len(codes) * WINDOW, levels[-1]]
        lines.append(f"alter @vt{bit}[pwl] = [ {' '.join(f'{value:.9g}' for value in points)} ]")
    lines += ["alter vcal dc=0", f"tran {MAX_STEP} {len(codes) * WINDOW:.9g}", f"let offset = v(vout) - v({VT})"]
    lines += [f"meas tran code_offset_{code} find offset at={(index + 1) * WINDOW - EDGE:.9g}"
              for index, code in enumerate(codes)]
    return lines


def offsets_from(text, codes):
    found = spice.values(text)
    offsets = {}
    for code in codes:
        offsets[code] = dc_search.one_number(found, f"code_offset_{code}", f"offset at code {code}")
    return offsets


def bench():
    env = dc_search.environment()
    pairs = step_pairs()
    codes = sorted({0, FULL_SCALE, 63, 64, *(code for pair in pairs for code in pair)})
    control = dc_search.point(0, env["temp"], env["vdd"]) + code_sweep(codes, env["vdd"])
    deck = ("* weat trim search and dac code steps\n" + env["header"] + "\n.options klu\n" + dc_search.circuit(env["netlist"])
            + ".control\n" + "\n".join(control) + "\n.endc\n.end\n")
    text = spice.run(deck, env["folder"], "trim")
    result, = dc_search.results(text, 1)
    offsets = offsets_from(text, codes)
    step_min, step_max = step_ratios(offsets, pairs)
    return {"untrimmed_mv": 1e3 * (offsets[63] + offsets[64]) / 2,
            "residual_mv": 1e3 * abs(result["vout"] - result["vt"]),
            "step_mv": 1e3 * (offsets[64] - offsets[63]),
            "step_min": step_min,
            "step_max": step_max,
            "code": result["code"]}


if __name__ == "__main__":
    dc_search.main(bench)
