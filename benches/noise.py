"""Noise bench: one reading's noise at VOUT, estimated from .noise at the trimmed closed loop."""

import math
import re
from pathlib import Path

import dc_search
import spice

LOWEST = 0.1
HIGHEST = 100e6
BANDS = {"band_low": (0.1, 1e3), "band_mid": (1e3, 100e3), "band_high": (100e3, 10e6)}
PARAMS = dc_search.ROOT / "build" / "logic" / "weat_ctrl_params.spice"
FILTERED = "xanalog.xbuf.lowpass"


def logic_params(path=PARAMS):
    """The logic's timing parameters as build/logic/weat_ctrl_params.spice gives them."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise dc_search.BenchError(f"no logic parameters: {error}") from error
    found = {name: int(value) for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*(\d+)\s*$", text, re.MULTILINE)}
    missing = [name for name in ("clocks_per_bit", "release_ns", "clock_ns") if name not in found]
    if missing:
        raise dc_search.BenchError(f"{path} gives no {', '.join(missing)}")
    return found


def decision_bandwidth(clocks_per_bit, clock_ns):
    """Noise bandwidth of a decision that integrates over one bit period."""
    if clocks_per_bit < 1 or clock_ns <= 0:
        raise dc_search.BenchError(f"a bit of {clocks_per_bit} clocks of {clock_ns} ns")
    return 1 / (2 * clocks_per_bit * clock_ns * 1e-9)


def noise_lines(name, output, source, start, stop):
    """A .noise run and its integrated output and input noise under name."""
    return [f"noise {output} {source} dec 20 {start:g} {stop:g}",
            f"let {name}_out = onoise_total", f"let {name}_in = inoise_total",
            f"print {name}_out", f"print {name}_in"]


def flip_bit0(vdd):
    return [f"if v(t0) > {vdd / 2}", "alter vt0 dc=0", "else", f"alter vt0 dc={vdd}", "end", "op"]


def trimmed(temp, vdd):
    """The search, then the step of bit 0 and the unit current at the found code, with the filter engaged."""
    lines = dc_search.point(0, temp, vdd)
    lines += ["let vout_trimmed = v(vout)", "print vout_trimmed"]
    lines += flip_bit0(vdd) + ["let vout_flipped = v(vout)", "print vout_flipped"]
    lines += flip_bit0(vdd) + ["let unit_current = i(vunit_copy)", "print unit_current"]
    return lines


def slope_lines():
    """A temperature sweep at the found code, for the corner's slope."""
    temps = dc_search.TEMPERATURES
    return [f"dc temp {temps[0]} {temps[-1]} {temps[1] - temps[0]}", "let slope_vout = v(vout)", "print slope_vout"]


def control(temp, vdd, fdecision):
    lines = trimmed(temp, vdd)

    # one reading and its bands
    lines += ["alter @vdda[acmag]=1"]
    lines += noise_lines("full", "v(vout)", "vdda", LOWEST, HIGHEST)
    lines += ["setplot previous", "wrdata vout_noise.txt onoise_spectrum"]
    for name, (start, stop) in BANDS.items():
        lines += noise_lines(name, "v(vout)", "vdda", start, stop)

    # filter corner, from the impedance that a test current into the filtered node sees
    lines += ["alter @iinjected[acmag]=0", "alter @vdda[acmag]=0", "alter @iprobe[acmag]=1", "ac dec 40 1k 100meg",
              f"let filter_impedance = abs(v({FILTERED}))", "let filter_share = filter_impedance / filter_impedance[0]",
              "meas ac filter_corner when filter_share=0.7071 fall=1",
              "alter @iprobe[acmag]=0", "alter @vdda[acmag]=1"]

    # what the bypassed filter holds at its release
    lines += ["alter vfilt dc=0", "op"]
    lines += noise_lines("release", f"v({FILTERED})", "vdda", LOWEST, HIGHEST)
    lines += [f"alter vfilt dc={vdd}"]

    # preamplifier in the search, referred to a current on LA
    lines += [f"alter vcal dc={vdd}", "op"]
    lines += noise_lines("preamp", "v(xanalog.la,xanalog.lb)", "iinjected", LOWEST, fdecision)

    lines += ["alter vcal dc=0", *slope_lines()]
    return lines


def deck(env, control_lines, title):
    circuit = dc_search.circuit(env["netlist"], injected=True).replace("iinjected xanalog.la 0 dc 0",
                                                                       "iinjected xanalog.la 0 dc 0 ac 1")
    circuit += f"iprobe 0 {FILTERED} dc 0 ac 0\n"
    if "ac 1" not in circuit:
        raise dc_search.BenchError("the circuit has no injected current on LA")
    return (f"* {title}\n" + env["header"] + "\n" + circuit + "\n".join(dc_search.UNIT_COPY)
            + "\n.control\n" + "\n".join(control_lines) + "\n.endc\n.end\n")


def step_and_unit(found):
    unit = abs(dc_search.one_number(found, "unit_current"))
    step = abs(dc_search.one_number(found, "vout_flipped") - dc_search.one_number(found, "vout_trimmed"))
    if unit <= 0 or step <= 0:
        raise dc_search.BenchError(f"unit current {unit!r} A or step {step!r} V is not positive")
    return step, unit


def kelvin_per_volt(text):
    slope, _ = dc_search.fit_line(dc_search.TEMPERATURES, slope_values(text, len(dc_search.TEMPERATURES)))
    return 1 / abs(slope), slope


def figures(text, release_s):
    found = spice.values(text)
    full = dc_search.one_number(found, "full_out")
    bands = {name: dc_search.one_number(found, f"{name}_out") for name in BANDS}
    step, unit = step_and_unit(found)
    kelvin, slope = kelvin_per_volt(text)

    # noise held on the filter at its release, decayed by ready
    tau = 1 / (2 * math.pi * dc_search.one_number(found, "filter_corner"))
    released = dc_search.one_number(found, "release_out")
    residual = released * math.exp(-release_s / tau)

    # preamplifier noise as an offset at the input, by the step that one unit makes
    preamp = dc_search.one_number(found, "preamp_in") / unit * step
    reading = math.hypot(full, residual)
    toggle = step / 2 * kelvin
    spread = toggle_spread(step, preamp) * kelvin
    return {"reading_mv": 1e3 * reading, "reading_k": reading * kelvin, "stationary_mv": 1e3 * full,
            **{f"{name}_mv": 1e3 * value for name, value in bands.items()},
            "filter_tau_us": 1e6 * tau, "release_mv": 1e3 * released, "residual_uv": 1e6 * residual,
            "slope_mv_per_k": 1e3 * slope, "step_mv": 1e3 * step,
            "preamp_noise_uv": 1e6 * preamp, "quarter_step_uv": 1e6 * step / 4,
            "toggle_k": toggle, "toggle_rms_k": spread, "repeat_k": math.hypot(reading * kelvin, spread),
            "lowest_hz": LOWEST}


def toggle_spread(step, sigma, points=400):
    """Rms change of the reading from one wake-up to the next, over parts spread evenly between two boundaries.

    A part whose offset lies a distance d from a rounding boundary ends a step off with the chance Q(d / sigma).
    """
    if sigma <= 0:
        raise dc_search.BenchError(f"preamplifier noise {sigma!r} V is not positive")
    total = 0.0
    for index in range(points):
        distance = (index + 0.5) / points * step / 2
        chance = 0.5 * math.erfc(distance / sigma / math.sqrt(2))
        total += chance * (1 - chance) * step ** 2
    return math.sqrt(total / points)


def slope_values(text, count):
    """The values of slope_vout, printed as a table of index and value after the temperature sweep."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if re.match(r"\s*Index\s+temp-sweep\s+slope_vout", line, re.IGNORECASE):
            rows = []
            for row in lines[index + 1:]:
                words = row.split()
                if len(words) == 3 and words[0].isdigit():
                    rows.append(float(words[2]))
                elif rows and not row.startswith("-"):
                    break
            if len(rows) != count:
                raise dc_search.BenchError(f"slope_vout has {len(rows)} points, not {count}")
            return rows
    raise dc_search.BenchError("no slope_vout table in the output")


def bench():
    env = dc_search.environment()
    params = logic_params()
    lines = control(env["temp"], env["vdd"], decision_bandwidth(params["clocks_per_bit"], params["clock_ns"]))
    text = spice.run(deck(env, lines, "weat noise of one reading"), env["folder"], "noise")
    return figures(text, 1e-9 * params["release_ns"])


if __name__ == "__main__":
    print(f"estimate from .noise at the trimmed closed loop, {LOWEST} Hz to {HIGHEST / 1e6:g} MHz")
    dc_search.main(bench)
