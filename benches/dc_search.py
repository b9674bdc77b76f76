"""The trim search on the transistors at DC, bit by bit as weat_ctrl runs it, for the trim, temp and supply benches."""

import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import spice  # noqa: E402

BITS = 7
TEMPERATURES = [-40 + 15 * step for step in range(12)]


class BenchError(RuntimeError):
    pass


def environment():
    """Header, netlist and corner of a command bench, from signoff's variables."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]).read_text(),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]).read_text(),
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
    }


def circuit(netlist, injected=False):
    """weat_analog with EN, CAL, FILT, EQ (held low) and the trim code from bench sources through kit buffers, in place of the logic.

    With injected, a test current sunk from the buffer's LA adds a known offset, as a mismatch of the input
    pair would. Its source reaches LA by the node's flattened name.
    """
    wrappers = "\n".join((ROOT / "circuit" / name).read_text() for name in ("vtx.spice", "weat_analog.spice"))
    trims = " ".join(f"t{bit}" for bit in range(BITS))
    inputs = ["en", "cal", "filt", "eq", *(f"t{bit}" for bit in range(BITS))]
    lines = [netlist, wrappers,
             "vdda vdda 0 1.8", "vddd vddd 0 1.8", "ven en_source 0 1.8", "vcal cal_source 0 1.8",
             "vfilt filt_source 0 1.8", "veq eq_source 0 0",
             *[f"vt{bit} t{bit}_source 0 0" for bit in range(BITS)],
             *[f"x{name}_driver {name}_source 0 0 vddd vddd {name} sky130_fd_sc_hd__buf_1" for name in inputs],
             f"xanalog vdda vddd 0 en en cal filt eq {trims} vout sign weat_analog",
             *(["iinjected xanalog.la 0 dc 0"] if injected else []),
             "xload vout 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6"]
    text = "\n".join(lines) + "\n"
    return text + spice.kit_cells(text)


# a bench copy of a DAC unit on NDAC reads this run's unit current
UNIT_COPY = ["xunit_copy unit_drain xanalog.ndac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58",
             "vunit_copy unit_supply unit_drain 0", "vunit_supply unit_supply 0 0.6"]


def set_code(code, vdd):
    return [f"alter vt{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(BITS)]


def search_state(temp, vdd, code=0, filt=True):
    """Control lines that set the corner and hold the buffer in the search at code, the filter engaged or bypassed."""
    return [f"option temp={temp}", f"alter vdda dc={vdd}", f"alter vddd dc={vdd}", f"alter ven dc={vdd}",
            f"alter vcal dc={vdd}", f"alter vfilt dc={vdd if filt else 0}", *set_code(code, vdd)]


def point(index, temp, vdd, codes=(), injected=None):
    """Control lines of one search at temp and vdd, then the closed loop at the found code and at codes."""
    tag = f"p{index}"
    lines = [f"alter iinjected dc={injected}"] if injected is not None else []
    lines += search_state(temp, vdd)
    for bit in reversed(range(BITS)):
        lines += [f"alter vt{bit} dc={vdd}", "op",
                  f"if v(sign) < {vdd / 2}", f"alter vt{bit} dc=0", f"echo {tag}_b{bit} = 0",
                  "else", f"echo {tag}_b{bit} = 1", "end"]
    lines += ["alter vcal dc=0", "op", f"let {tag}_vout = v(vout)", f"let {tag}_vt = v(xanalog.vt)",
              f"print {tag}_vout", f"print {tag}_vt"]
    for code in codes:
        lines += [*set_code(code, vdd), "op", f"let {tag}_vout_{code} = v(vout) - v(xanalog.vt)", f"print {tag}_vout_{code}"]
    return lines


# Every operating point of the whole circuit failed its plain Newton start and fell back to gmin stepping,
# so the decks go straight to it, which takes a quarter off a temperature sweep with the same figures.
# KLU takes about a fifth more off with the same printed values.
OPTIONS = ".options klu noopiter"


def deck(header, netlist, points, codes=(), injected=None):
    control = []
    for index, (temp, vdd) in enumerate(points):
        control += point(index, temp, vdd, codes, None if injected is None else injected[index])
    return ("* weat trim search at dc\n" + header + "\n" + OPTIONS + "\n" + circuit(netlist, injected is not None)
            + ".control\n" + "\n".join(control) + "\n.endc\n.end\n")


def one_number(found, key, label=None):
    """The single finite value printed under key, or an error that names it as label."""
    values = found.get(key)
    if not values or len(values) != 1 or not math.isfinite(values[0]):
        raise BenchError(f"{label or key} printed {values!r}, not one number")
    return values[0]


def results(text, count, codes=()):
    """Per point: code, vout, vt and the closed-loop offsets at the extra codes. Anything missing is an error."""
    found = spice.values(text)
    out = []
    for index in range(count):
        tag = f"p{index}"

        def one(name):
            return one_number(found, f"{tag}_{name}", f"point {index}: {name}")

        bits = [one(f"b{bit}") for bit in range(BITS)]
        if any(bit not in (0, 1) for bit in bits):
            raise BenchError(f"point {index}: bits {bits} are not 0 or 1")
        out.append({"code": sum(int(bit) << position for position, bit in enumerate(bits)),
                    "vout": one("vout"), "vt": one("vt"),
                    **{f"offset_{code}": one(f"vout_{code}") for code in codes}})
    return out


def search(points, name, codes=(), env=None):
    env = env or environment()
    text = spice.run(deck(env["header"], env["netlist"], points, codes), env["folder"], name)
    return results(text, len(points), codes)


def fit_line(xs, ys):
    """Least-squares slope and intercept."""
    if len(xs) != len(ys) or len(xs) < 3:
        raise BenchError("a line needs three or more points, as many x as y")
    count = len(xs)
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise BenchError("all x are equal")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


def deviation_k(temps, volts):
    """Largest distance from the best-fit line, in kelvin by the fitted slope, and the slope in V/K."""
    slope, intercept = fit_line(temps, volts)
    if slope == 0:
        raise BenchError("the output does not move with temperature")
    worst = max(abs(v - (slope * t + intercept)) for t, v in zip(temps, volts))
    return worst / abs(slope), slope


def worst_magnitude(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise BenchError(f"no worst of {values!r}")
    return max(values, key=abs)


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(bench):
    try:
        report(bench())
    except (BenchError, spice.SimulationError, OSError) as error:
        sys.exit(f"{Path(sys.argv[0]).name}: {error}")
