"""Model bench: the Verilog-A model fitted from block runs at the corner, against the trimmed transistors."""

import json
import math
import os
from pathlib import Path

import numpy

import dc_search
import spice

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build/model/weat.osdi"
PARAMETERS = "model_parameters.json"

# The extractor's 5 K grid holds the twelve compared temperatures, and the buffer runs share -40 and
# 125 C with them. Both fit block quantities (VT alone, the closed-loop offset and step), never the
# trimmed output that the model is compared against.
REFERENCE_TEMP = 27.0
SUPPLIES = (1.62, 1.98)
SWEEP = (-40, 125, 5)
VTX_DEGREE = 4
BUFFER_TEMPERATURES = (-40, 0, 40, 85, 125)
BUFFER_DEGREE = 2
LOW_CODE, HIGH_CODE = 63, 64

SETTLE_CODE = 64
CAL_FALL = 0.2e-6
SETTLE_WINDOW = 4e-6
SETTLE_BAND = 0.2e-3
LOAD = 2e-12

# KLU, and gmin stepping without a plain Newton attempt first, speed up each operating point of the whole
# circuit and print the same values as the default solver
SOLVER = ".options klu noopiter\n"


class ModelError(dc_search.BenchError):
    pass


def fit(xs, ys, degree, about=REFERENCE_TEMP):
    """Least-squares polynomial in (x - about), lowest order first."""
    xs, ys = numpy.asarray(xs, float), numpy.asarray(ys, float)
    if xs.shape != ys.shape or xs.ndim != 1 or len(xs) <= degree:
        raise ModelError(f"{len(ys)} values at {len(xs)} points can't fit degree {degree}")
    if not (numpy.isfinite(xs).all() and numpy.isfinite(ys).all()):
        raise ModelError("a value to fit is not a number")
    return [float(c) for c in numpy.polynomial.polynomial.polyfit(xs - about, ys, degree)]


def evaluate(coefficients, x, about=REFERENCE_TEMP):
    return sum(c * (x - about) ** power for power, c in enumerate(coefficients))


def search_code(offset, step, codes=128):
    """The code that the rounding search ends on, and the residual that it leaves on the output."""
    if not step > 0:
        raise ModelError(f"dac step {step!r} V is not positive")
    code = min(max(math.floor((codes - 1) / 2 - offset / step + 0.5), 0), codes - 1)
    return code, offset + step * (code - (codes - 1) / 2)


def time_constant(settle_s, swing_v, band_v=SETTLE_BAND):
    """The one time constant that brings a step of swing_v within band_v in settle_s."""
    if not (settle_s > 0 and abs(swing_v) > band_v > 0):
        raise ModelError(f"no time constant from {settle_s!r} s, {swing_v!r} V and {band_v!r} V")
    return settle_s / math.log(abs(swing_v) / band_v)


def worst_error(model, transistors):
    """Largest |model - transistors|, point by point."""
    if len(model) != len(transistors) or not model:
        raise ModelError(f"{len(model)} model points against {len(transistors)} transistor points")
    errors = [a - b for a, b in zip(model, transistors)]
    if not all(math.isfinite(error) for error in errors):
        raise ModelError(f"an error is not a number: {errors!r}")
    return max(abs(error) for error in errors)


def one(found, name):
    values = found.get(name.lower())
    if not values or len(values) != 1 or not math.isfinite(values[0]):
        raise ModelError(f"{name} printed {values!r}, not one number")
    return values[0]


def table(text, column):
    """Rows of an ngspice print of one vector against its sweep, as (sweep, value) pairs."""
    rows, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "Index" and words[2].lower() == column.lower():
            inside = True
            continue
        if inside and len(words) == 3 and words[0].isdigit():
            rows.append((float(words[1]), float(words[2])))
        elif inside and words and not set(line.strip()) <= {"-"}:
            inside = False
    return rows


def supplies(vdd):
    return sorted({round(vdd, 3), *SUPPLIES})


# extractor

def vtx_deck(header, netlist, vdd):
    wrapper = (ROOT / "circuit/vtx.spice").read_text()
    body = "\n".join([netlist, wrapper, "vdda vdda 0 1.8", "vbench vbench 0 1.8", "ven en_source 0 1.8",
                      "xen_driver en_source 0 0 vbench vbench en sky130_fd_sc_hd__buf_1",
                      "xvtx vdda 0 en vt weat_vtx", "xload vt 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16"]) + "\n"
    body += spice.kit_cells(body)
    control = []
    for supply in supplies(vdd):
        control += [f"alter vdda dc={supply}", f"alter vbench dc={supply}", f"alter ven dc={supply}",
                    f"dc temp {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}", f"let vt_{int(supply * 100)} = v(vt)",
                    f"print vt_{int(supply * 100)}"]
    return "* weat extractor over temperature and supply\n" + header + SOLVER + body + \
        ".control\n" + "\n".join(control) + "\n.endc\n.end\n"


def vtx_sweeps(text, vdd):
    temps = list(range(SWEEP[0], SWEEP[1] + 1, SWEEP[2]))
    sweeps = {}
    for supply in supplies(vdd):
        rows = table(text, f"vt_{int(supply * 100)}")
        if [t for t, _ in rows] != temps:
            raise ModelError(f"extractor sweep at {supply} V printed {len(rows)} of {len(temps)} temperatures")
        sweeps[supply] = [v for _, v in rows]
    return temps, sweeps


def vtx_parameters(temps, sweeps, vdd):
    low, high = sweeps[min(SUPPLIES)], sweeps[max(SUPPLIES)]
    slopes = [(b - a) / (max(SUPPLIES) - min(SUPPLIES)) for a, b in zip(low, high)]
    polynomial = fit(temps, sweeps[round(vdd, 3)], VTX_DEGREE)
    supply_terms = fit(temps, slopes, 1)
    return {"vnom": vdd, **{f"vt{power}": c for power, c in enumerate(polynomial)},
            **{f"kv{power}": c for power, c in enumerate(supply_terms)}}


# buffer and dac

def buffer_deck(header, netlist, vdd, temp):
    control = [f"alter vdda dc={vdd}", f"alter vddd dc={vdd}", f"alter ven dc={vdd}", "alter vcal dc=0",
               f"alter vfilt dc={vdd}"]
    for index, fit_temp in enumerate(BUFFER_TEMPERATURES):
        control.append(f"option temp={fit_temp}")
        for code in (LOW_CODE, HIGH_CODE):
            control += [*dc_search.set_code(code, vdd), "op",
                        f"let b{index}_offset_{code} = v(vout) - v(xanalog.vt)", f"print b{index}_offset_{code}"]

    # closed-loop step onto the sample capacitor, from VSS, as CAL falls
    end = CAL_FALL + SETTLE_WINDOW
    control += [f"option temp={temp}", *dc_search.set_code(SETTLE_CODE, vdd),
                f"alter @vcal[pwl] = [ 0 {vdd} {CAL_FALL:.9g} {vdd} {CAL_FALL + 5e-9:.9g} 0 {end:.9g} 0 ]",
                f"tran 10n {end:.9g}",
                f"meas tran settle_final find v(vout) at={end:.9g}",
                "let settle_error = abs(v(vout) - settle_final)",
                f"meas tran settle_at when settle_error={SETTLE_BAND} cross=last",
                "let settle_s = settle_at - " + f"{CAL_FALL + 2.5e-9:.9g}",
                "print settle_s"]
    return ("* weat buffer offset, dac step and settling\n" + header + SOLVER + dc_search.circuit(netlist)
            + ".ic v(vout)=0\n.control\n" + "\n".join(control) + "\n.endc\n.end\n")


def buffer_parameters(text):
    """Offset at mid-scale and dac step over temperature, and the settling time constant."""
    found = spice.values(text)
    offsets, steps = [], []
    for index in range(len(BUFFER_TEMPERATURES)):
        low, high = (one(found, f"b{index}_offset_{code}") for code in (LOW_CODE, HIGH_CODE))
        offsets.append((low + high) / 2)
        steps.append((high - low) / (HIGH_CODE - LOW_CODE))
    if not all(step > 0 for step in steps):
        raise ModelError(f"dac steps {steps!r} V are not all positive")
    settle, final = one(found, "settle_s"), one(found, "settle_final")
    return {**{f"os{power}": c for power, c in enumerate(fit(BUFFER_TEMPERATURES, offsets, BUFFER_DEGREE))},
            **{f"st{power}": c for power, c in enumerate(fit(BUFFER_TEMPERATURES, steps, BUFFER_DEGREE))},
            "tau": time_constant(settle, final), "cload": LOAD}, {"settle_s": settle, "settle_final_v": final}


# model

def model_vout(parameters, temp, vdd, offset=0.0):
    """The model's equations in Python, to check the compiled model against."""
    dt = temp - REFERENCE_TEMP
    vt = evaluate([parameters[f"vt{power}"] for power in range(VTX_DEGREE + 1)], temp)
    vt += (vdd - parameters["vnom"]) * (parameters["kv0"] + parameters["kv1"] * dt)
    vos = evaluate([parameters[f"os{power}"] for power in range(BUFFER_DEGREE + 1)], temp) + offset
    step = evaluate([parameters[f"st{power}"] for power in range(BUFFER_DEGREE + 1)], temp)
    code, residual = search_code(vos, step)
    return vt + residual, code


def model_card(parameters):
    return ".model weat_model weat " + " ".join(f"{name}={value:.12g}" for name, value in sorted(parameters.items()))


def model_deck(parameters, temps, vdd, settle_temp=REFERENCE_TEMP, osdi=OSDI):
    """The compiled model at each temperature, then its step onto the sample capacitor as CAL falls."""
    if not Path(osdi).is_file():
        raise ModelError(f"{osdi} is missing; make model builds it")
    end = CAL_FALL + SETTLE_WINDOW
    control = [f"pre_osdi {osdi}", "set num_threads=1"]
    for index, temp in enumerate(temps):
        control += [f"option temp={temp}", "op", f"let m{index}_vout = v(vout)", f"let m{index}_code = @nmodel[code]",
                    f"print m{index}_vout m{index}_code"]
    control += [f"option temp={settle_temp}",
                f"alter @vcal[pwl] = [ 0 {vdd} {CAL_FALL:.9g} {vdd} {CAL_FALL + 5e-9:.9g} 0 {end:.9g} 0 ]",
                f"tran 10n {end:.9g}", f"meas tran model_final find v(vout) at={end:.9g}",
                "let model_error = abs(v(vout) - model_final)",
                f"meas tran model_settle_at when model_error={SETTLE_BAND} cross=last",
                f"let model_settle_s = model_settle_at - {CAL_FALL + 2.5e-9:.9g}", "print model_settle_s"]
    return "\n".join(["* weat verilog-a model", f"vdda vdda 0 {vdd}", f"ven en 0 {vdd}", "vcal cal 0 0",
                      "nmodel vdda 0 en cal vout weat_model", "cload vout 0 2p", ".ic v(vout)=0",
                      model_card(parameters), ".control", *control, ".endc", ".end", ""])


def model_results(text, count):
    found = spice.values(text)
    return ([one(found, f"m{index}_vout") for index in range(count)],
            [int(one(found, f"m{index}_code")) for index in range(count)], one(found, "model_settle_s"))


def bench():
    env = dc_search.environment()
    header, netlist, folder, vdd, temp = env["header"], env["netlist"], env["folder"], env["vdd"], env["temp"]
    if not OSDI.is_file():
        raise ModelError(f"{OSDI} is missing; make model builds it")

    # block runs that fit the model
    temps, sweeps = vtx_sweeps(spice.run(vtx_deck(header, netlist, vdd), folder, "vtx"), vdd)
    parameters = vtx_parameters(temps, sweeps, vdd)
    buffer, settling = buffer_parameters(spice.run(buffer_deck(header, netlist, vdd, temp), folder, "buffer"))
    parameters.update(buffer)

    # the trimmed transistors
    compared = dc_search.TEMPERATURES
    points = dc_search.results(spice.run(dc_search.deck(header + SOLVER, netlist, [(t, vdd) for t in compared]),
                                         folder, "transistors"), len(compared))

    # the model
    vouts, codes, model_settle = model_results(
        spice.run(model_deck(parameters, compared, vdd, temp), folder, "model"), len(compared))
    predicted = [model_vout(parameters, t, vdd) for t in compared]
    if worst_error([v for v, _ in predicted], vouts) > 1e-6 or [c for _, c in predicted] != codes:
        raise ModelError("the compiled model disagrees with its own equations")

    transistors = [point["vout"] for point in points]
    vt_model = [evaluate([parameters[f"vt{power}"] for power in range(VTX_DEGREE + 1)], t) for t in compared]
    (folder / PARAMETERS).write_text(json.dumps({
        "corner": os.environ.get("SIGNOFF_CORNER"), "vdd": vdd, "temp": temp,
        "parameters": parameters, "settling": settling,
        "temperatures": compared, "transistors": transistors, "codes": [point["code"] for point in points],
        "vt": [point["vt"] for point in points], "model": vouts, "model_codes": codes}, indent=1) + "\n")

    return {"vout_error_mv": 1e3 * worst_error(vouts, transistors),
            "vt_error_mv": 1e3 * worst_error(vt_model, [point["vt"] for point in points]),
            "code_misses": sum(a != point["code"] for a, point in zip(codes, points)),
            "model_slope_mv_per_k": 1e3 * parameters["vt1"],
            "model_supply_mv_per_v": 1e3 * parameters["kv0"],
            "model_offset_mv": 1e3 * parameters["os0"],
            "model_step_mv": 1e3 * parameters["st0"],
            "model_tau_us": 1e6 * parameters["tau"],
            "settle_us": 1e6 * settling["settle_s"],
            "model_settle_us": 1e6 * model_settle}


if __name__ == "__main__":
    dc_search.main(bench)
