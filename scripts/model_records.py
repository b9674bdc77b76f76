"""Long records on the Verilog-A model, from the parameters that the model bench fitted at each corner."""

import argparse
import json
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import dc_search  # noqa: E402
import model  # noqa: E402
import spice  # noqa: E402

CORNERS = ("tt", "slow", "fast")
LINE = (-40, 125, 1)
SUPPLY = (1.62, 1.98, 0.01)
SUPPLY_TEMPERATURES = (-40, 27, 125)
OFFSETS = 2000
SEED = 1


class RecordError(RuntimeError):
    pass


def fitted(folder, corner):
    """Parameters and transistor points that the bench left for one corner, and what signoff printed.

    A run that printed its figures but whose row failed still fitted the model, so it is recorded, and its
    verdict goes into the record beside it.
    """
    status, log = folder / f"{corner}.status", folder / f"{corner}.log"
    if not status.is_file() or not log.is_file():
        raise RecordError(f"no run of the model bench at {corner} in {folder}")
    lines = [line for line in log.read_text().splitlines() if line.strip()]
    found = sorted((folder / corner).glob(f"**/{model.PARAMETERS}"))
    if len(found) != 1:
        raise RecordError(f"model bench at {corner} left no parameters: {lines[0] if lines else 'no output'}")
    verdict = [line for line in lines if line.startswith("row model_agreement")]
    return json.loads(found[0].read_text()), lines[0], verdict[0] if verdict else "no verdict printed"


def deck(parameters, vdd, temp, offsets):
    """The compiled model over temperature at vdd, over supply, and at each input offset at temp."""
    lines = ["* weat verilog-a model records", f"vdda vdda 0 {vdd}", f"ven en 0 {vdd}", "vcal cal 0 0",
             "nmodel vdda 0 en cal vout weat_model", "cload vout 0 2p", model.model_card(parameters),
             ".control", f"pre_osdi {model.OSDI}", "set num_threads=1",
             f"dc temp {LINE[0]} {LINE[1]} {LINE[2]}", "let line_vout = v(vout)", "print line_vout"]
    for index, supply_temp in enumerate(SUPPLY_TEMPERATURES):
        lines += [f"option temp={supply_temp}", f"dc vdda {SUPPLY[0]} {SUPPLY[1]} {SUPPLY[2]}",
                  f"let supply_vout_{index} = v(vout)", f"print supply_vout_{index}"]
    lines += [f"alter vdda dc={vdd}", f"option temp={temp}"]
    for index, offset in enumerate(offsets):
        lines += [f"alter @nmodel[offset]={offset:.9g}", "op", f"let r{index} = @nmodel[residual]", f"print r{index}"]
    return "\n".join(lines + [".endc", ".end", ""])


def records(run, folder):
    parameters, vdd, temp = run["parameters"], run["vdd"], run["temp"]
    step = model.evaluate([parameters[f"st{power}"] for power in range(3)], temp)
    systematic = model.evaluate([parameters[f"os{power}"] for power in range(3)], temp)
    offsets = numpy.random.default_rng(SEED).uniform(-63.5 * step, 63.5 * step, OFFSETS) - systematic
    text = spice.run(deck(parameters, vdd, temp, offsets), folder, "records")
    found = spice.values(text)

    line = model.table(text, "line_vout")
    temps = [t for t, _ in line]
    if temps != list(range(LINE[0], LINE[1] + 1, LINE[2])):
        raise RecordError(f"the model line printed {len(line)} temperatures")
    vouts = [v for _, v in line]
    expected = [model.model_vout(parameters, t, vdd)[0] for t in temps]
    if model.worst_error(vouts, expected) > 1e-6:
        raise RecordError("the compiled model's line disagrees with its equations")
    deviation, slope = dc_search.deviation_k(temps, vouts)
    intercept = numpy.mean(vouts) - slope * numpy.mean(temps)

    shifts = []
    for index in range(len(SUPPLY_TEMPERATURES)):
        rows = model.table(text, f"supply_vout_{index}")
        if len(rows) != round((SUPPLY[1] - SUPPLY[0]) / SUPPLY[2]) + 1:
            raise RecordError(f"the supply sweep printed {len(rows)} points")
        shifts.append((rows, (rows[-1][1] - rows[0][1]) / abs(slope)))

    residuals = [model.one(found, f"r{index}") for index in range(len(offsets))]
    return {"temps": temps, "vouts": vouts, "line": [slope * t + intercept for t in temps],
            "deviation_k": deviation, "slope": slope, "supply": shifts, "offsets": list(offsets),
            "residuals": residuals, "step": step, "within": sum(abs(r) <= step / 2 + 1e-9 for r in residuals)}


def finish(figure, axes, path):
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def plots(results, runs, folder):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    colours = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
    figure, axes = pyplot.subplots(figsize=(5.5, 3.6), dpi=90)
    for corner, result in results.items():
        axes.plot(result["temps"], result["vouts"], color=colours[corner], label=f"{corner} model")
        axes.plot(runs[corner]["temperatures"], runs[corner]["transistors"], "o", color=colours[corner],
                  markersize=4, label=f"{corner} transistors")
    axes.set(xlabel="temperature (C)", ylabel="VOUT (V)")
    finish(figure, axes, folder / "vout_vs_temperature.png")

    figure, axes = pyplot.subplots(figsize=(5.5, 3.4), dpi=90)
    for corner, result in results.items():
        error = [(v - line) / abs(result["slope"]) for v, line in zip(result["vouts"], result["line"])]
        axes.plot(result["temps"], error, color=colours[corner], label=corner)
    axes.set(xlabel="temperature (C)", ylabel="deviation from line (K)")
    finish(figure, axes, folder / "deviation_from_line.png")

    figure, axes = pyplot.subplots(figsize=(5.5, 3.4), dpi=90)
    for corner, result in results.items():
        axes.hist(1e3 * numpy.array(result["residuals"]), bins=40, histtype="step", color=colours[corner],
                  label=f"{corner}, half step {0.5e3 * result['step']:.3f} mV")
    axes.set(xlabel=f"residual after trim (mV), {OFFSETS} input offsets", ylabel="count")
    finish(figure, axes, folder / "trim_residual.png")
    pyplot.close("all")


def document(results, runs, heads, verdicts, failures):
    lines = ["# Model records", "",
             "These records come from the Verilog-A model (model/weat.va) in ngspice, with the parameters that the "
             "model bench fitted from block runs of the extracted core and the schematic blocks at each corner "
             "(`signoff sim signoff/weat.toml model --corner C`). `make model-records` runs the bench at tt, slow and "
             "fast and then scripts/model_records.py. The points of the temperature plot are the trimmed transistors "
             "of the same bench run, with the trim found afresh at each temperature.", ""]
    for corner in CORNERS:
        lines += [f"## {corner}", ""]
        if corner in failures:
            lines += [f"No record: {failures[corner]}", ""]
            continue
        result, run = results[corner], runs[corner]
        worst = max(result["supply"], key=lambda item: abs(item[1]))[1]
        lines += [f"Fitted by the model bench at {corner} ({run['vdd']:g} V, {run['temp']:g} C), which printed: "
                  f"{heads[corner]}", "", f"Its verdict on the agreement row: {verdicts[corner]}", "",
                  "| Record | Figure |", "|---|---|",
                  f"| Deviation from the best-fit line, -40 to 125 C at 1 K steps | {result['deviation_k']:.3f} K |",
                  f"| Slope of that line | {1e3 * result['slope']:.4f} mV/K |",
                  f"| Largest output shift from 1.62 to 1.98 V at -40, 27 and 125 C | {worst:.3f} K |",
                  f"| Trim residual over {OFFSETS} input offsets across the trim range, largest magnitude "
                  f"| {1e3 * max(abs(r) for r in result['residuals']):.4f} mV |",
                  f"| Half the DAC step at {run['temp']:g} C | {0.5e3 * result['step']:.4f} mV |",
                  f"| Offsets left within half a step | {result['within']} of {OFFSETS} |", ""]
    lines += ["The model holds neither mismatch nor the supply dependence of the buffer offset. The input offsets "
              f"are drawn uniformly (seed {SEED}) so that, with the fitted offset at the corner's temperature, they "
              "cover the range that the DAC can trim there.",
              "", "![VOUT against temperature](vout_vs_temperature.png)", "",
              "![Deviation from the best-fit line](deviation_from_line.png)", "",
              "![Trim residual against input offset](trim_residual.png)", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=Path, help="folder with each corner's model bench run")
    parser.add_argument("doc", type=Path, help="folder for the records and plots")
    arguments = parser.parse_args()

    results, runs, heads, verdicts, failures = {}, {}, {}, {}, {}
    for corner in CORNERS:
        try:
            runs[corner], heads[corner], verdicts[corner] = fitted(arguments.runs, corner)
            results[corner] = records(runs[corner], arguments.runs / f"{corner}_records")
        except (RecordError, model.ModelError, dc_search.BenchError, spice.SimulationError, OSError,
                ValueError, KeyError) as error:
            failures[corner] = str(error)
    (arguments.doc / "model_records.md").write_text(document(results, runs, heads, verdicts, failures))
    if results:
        plots(results, runs, arguments.doc)
    if failures:
        sys.exit(f"model records failed at {', '.join(failures)}")


if __name__ == "__main__":
    main()
