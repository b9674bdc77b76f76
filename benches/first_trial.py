"""First-trial bench: the whole wake-up with a test current on LA set a number of steps from the first trial's trip at DC."""

import os
import re
import shutil
from pathlib import Path

import dc_search
import spice

FIRST_CODE = 64
FULL_SCALE = 127

# the trip is bracketed by 1 uA either way, 34 steps at fast and 69 at slow, far beyond a nominal part's trip
BOUND = 1e-6
HALVINGS = 16

WAKE = dc_search.ROOT / "benches" / "wake.sp"
VT = "xtop.xanalog.vt"
GATES = ("xtop.xanalog.xbuf.inf", "xtop.xanalog.xbuf.inn")


def balance():
    """Steps from the trip toward keeping the MSB, from the row's parameter."""
    text = os.environ.get("SIGNOFF_BALANCE")
    if text is None:
        raise dc_search.BenchError("SIGNOFF_BALANCE unset: the row gives the balance in steps")
    try:
        return float(text)
    except ValueError as error:
        raise dc_search.BenchError(f"balance {text!r} is not a number") from error


def trip_control(temp, vdd):
    """The first trial held at DC (code 64, CAL high, FILT and EQ low), and the LA current at which the sign turns."""
    keep = f"let keep = v(sign) gt {vdd / 2}"
    lines = dc_search.search_state(temp, vdd, FIRST_CODE, filt=False)
    lines += [f"alter iinjected dc={-BOUND}", "op", keep, "set keep_below = $&keep",
              f"alter iinjected dc={BOUND}", "op", keep, "set keep_above = $&keep",
              f"set low = {-BOUND}", f"set high = {BOUND}"]
    lines += [f"repeat {HALVINGS}",
              "let middle = ($low + $high) / 2", "set middle = $&middle", "alter iinjected dc=$middle", "op", keep,
              "if keep = $keep_below", "set low = $middle", "else", "set high = $middle", "end",
              "end"]
    lines += ["let trip_current = ($low + $high) / 2", "let trip_width = $high - $low",
              "let keep_below = $keep_below", "let keep_above = $keep_above", "let unit_current = i(vunit_copy)",
              "print trip_current trip_width keep_below keep_above unit_current"]
    return lines


def trip_deck(env):
    circuit = dc_search.circuit(env["netlist"], injected=True) + "\n".join(dc_search.UNIT_COPY)
    return ("* weat first trial at dc\n" + env["header"] + "\n" + dc_search.OPTIONS + "\n" + circuit
            + "\n.control\n" + "\n".join(trip_control(env["temp"], env["vdd"])) + "\n.endc\n.end\n")


def trip(text):
    """Trip current, unit current and whether a current below the trip keeps the MSB."""
    found = spice.values(text)
    current = dc_search.one_number(found, "trip_current")
    width = dc_search.one_number(found, "trip_width")
    below = dc_search.one_number(found, "keep_below")
    above = dc_search.one_number(found, "keep_above")
    unit = dc_search.one_number(found, "unit_current")
    if {below, above} != {0.0, 1.0}:
        raise dc_search.BenchError(f"the bounds of {BOUND:g} A read keep {below:g} and {above:g}: no trip between them")
    if not unit > 0:
        raise dc_search.BenchError(f"unit current {unit!r} A is not positive")
    if not 0 < width < unit / 100:
        raise dc_search.BenchError(f"trip bracket of {width!r} A is not within a hundredth of a unit")
    return current, unit, below == 1.0


def test_current(trip_current, unit, keep_below, steps):
    """The LA current that many steps (two units each) from the trip, toward keeping the MSB."""
    toward_keep = -1 if keep_below else 1
    return trip_current + toward_keep * steps * 2 * unit


def run_files(text, folder):
    """text with each file that it names under $ROOT copied into the run folder and named from there.

    ngspice folds a deck to lower case, quoted paths included, so a path through a folder whose name holds a
    capital would not be found.
    """
    def copy(match):
        source = dc_search.ROOT / match[1]
        if not source.is_file():
            raise dc_search.BenchError(f"{source} is missing; make build writes it")
        target = Path(folder) / source.name.lower()
        shutil.copyfile(source, target)
        return f"./{target.name}"

    return re.sub(r"\$ROOT/([^\s\"\]]+)", copy, text)


def wake_circuit(netlist, folder):
    """benches/wake.sp up to its control lines, with the cells of netlist in place of their schematics."""
    text = WAKE.read_text()
    body, found, _ = text.partition("\n.control")
    if not found:
        raise dc_search.BenchError(f"{WAKE} has no control lines")
    defined = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", netlist, re.MULTILINE | re.IGNORECASE)}
    parts, lines = [netlist], []
    for line in body.splitlines()[1:]:
        include = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if not include:
            lines.append(line)
            continue
        path = (WAKE.parent / include[1]).resolve()
        try:
            included = path.read_text()
        except OSError as error:
            raise dc_search.BenchError(f"wake.sp includes {include[1]}: {error}") from error
        names = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", included, re.MULTILINE | re.IGNORECASE)}
        if not names or not names <= defined:
            parts.append(run_files(included, folder))
    text = "\n".join(parts + lines) + "\n"
    return text + spice.kit_cells(text)


def wake_control():
    """Run, then VT and the pair's gates at the first decision, the output against the extractor from READY on, and the code."""
    lines = ["run", "let t_end = time[length(time) - 1] - 1n",
             "meas tran logic_supply find v(vddd) at=1u", "let half = logic_supply / 2",
             "meas tran t_search when v(xtop.cal)=half rise=1",
             "meas tran t_decision when v(clk)=half rise=1 td=$&t_search",
             f"meas tran vt_final find v({VT}) at=$&t_end", f"meas tran vt_decision find v({VT}) at=$&t_decision",
             f"let gates = v({GATES[0]}) - v({GATES[1]})", "meas tran gates_decision find gates at=$&t_decision",
             "let vt_short_mv = (vt_final - vt_decision) * 1e3", "let gates_uv = gates_decision * 1e6",
             "print vt_short_mv gates_uv",
             "meas tran t_ready when v(ready)=half rise=1",
             f"let difference = abs(v(vout) - v({VT}))",
             "meas tran worst_error max difference from=$&t_ready to=$&t_end",
             "let vout_error_mv = worst_error * 1e3", "print vout_error_mv",
             "let code = 0"]
    for bit in range(dc_search.BITS):
        lines += [f"meas tran level_{bit} find v(xtop.t{bit}) at=$&t_end",
                  f"if level_{bit} gt half", f"let code = code + {2 ** bit}", "end"]
    return lines + ["print code"]


def wake_deck(env, offset_share):
    """EN 10 ns before a clock edge, the test current as a share of the full range, and 2 us past READY."""
    overrides = [".param en_before_edge=1", f".param offset_share={offset_share:.9g}",
                 ".param stop_at={edge_at + wake_length + 2u}", f".save v(xtop.cal) v(clk) {' '.join(f'v({gate})' for gate in GATES)}"]
    return ("* weat first trial in the wake-up\n" + env["header"] + "\n" + wake_circuit(env["netlist"], env["folder"])
            + "\n".join(overrides) + "\n.control\n" + "\n".join(wake_control()) + "\n.endc\n.end\n")


def decision(code, keep_expected):
    """1 where the MSB of the final code is the one that the balance asks for."""
    if not (0 <= code <= FULL_SCALE and code == int(code)):
        raise dc_search.BenchError(f"code {code!r} is not a 7-bit code")
    return int((code >= FIRST_CODE) == keep_expected)


def bench():
    env = dc_search.environment()
    steps = balance()
    if steps == 0:
        raise dc_search.BenchError("a balance of 0 steps asks for no particular decision")
    trip_current, unit, keep_below = trip(spice.run(trip_deck(env), env["folder"], "trip"))
    current = test_current(trip_current, unit, keep_below, steps)
    found = spice.values(spice.run(wake_deck(env, current / (FULL_SCALE * unit)), env["folder"], "wake"))
    code = dc_search.one_number(found, "code")
    return {"trip_na": 1e9 * trip_current, "step_na": 2e9 * unit, "test_na": 1e9 * current,
            "vt_short_mv": dc_search.one_number(found, "vt_short_mv"), "gates_uv": dc_search.one_number(found, "gates_uv"),
            "code": code, "first_decision_ok": decision(code, steps > 0),
            "vout_error_mv": dc_search.one_number(found, "vout_error_mv")}


if __name__ == "__main__":
    dc_search.main(bench)
