"""Logic bench: the self-checking testbench of weat_ctrl at two timing settings, and the reset test on its gate-level netlist."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

SETTINGS = {
    "default": {},
    "two_clock": {"CLOCKS_PER_BIT": 2, "WAIT_CLOCKS": 8, "SETTLE_CLOCKS": 6},
}
RESET_SITES = 2

# Icarus runs end on their own simulated-time watchdogs; these only catch a hung tool
RUN_TIMEOUT = 600
SHOWN_LINES = 20

OUTPUT_FIELDS = ("en_analog", "cal", "filt", "eq", "trim", "ready")


class BenchError(RuntimeError):
    pass


def summary(text, name):
    """The one count printed as 'name = N'. A missing, repeated or garbled line is an error."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\s*=", line)]
    if len(lines) != 1:
        raise BenchError(f"{len(lines)} '{name} =' lines, expected one")
    found = re.fullmatch(rf"{name}\s*=\s*(\d+)", lines[0])
    if not found:
        raise BenchError(f"garbled summary: {lines[0]!r}")
    return int(found.group(1))


def unknown_bits(line):
    """Output bits other than 0 and 1 in one UNKNOWN line of the reset test."""
    bits = 0
    for field in OUTPUT_FIELDS:
        found = re.search(rf"\b{field} ([01xzXZ]+)\b", line)
        if not found:
            raise BenchError(f"no {field} in {line.strip()!r}")
        bits += sum(1 for bit in found.group(1) if bit not in "01")
    return bits


def bench_failures(text):
    """Failed checks of the self-checking testbench, agreeing with its FAIL lines."""
    if summary(text, "checks") == 0:
        raise BenchError("the testbench ran no checks")
    failures = summary(text, "failures")
    listed = sum(1 for line in text.splitlines() if line.startswith("FAIL"))
    if (failures == 0) != (listed == 0):
        raise BenchError(f"failures = {failures} beside {listed} FAIL lines")
    return failures


def reset_unknowns(text):
    """Unknown output bits of the reset test, agreeing with its UNKNOWN lines, once every site reached READY."""
    unknowns = summary(text, "reset_unknowns")
    listed = sum(unknown_bits(line) for line in text.splitlines() if line.startswith("UNKNOWN"))
    if listed != unknowns:
        raise BenchError(f"reset_unknowns = {unknowns} beside {listed} unknown bits listed")
    if any(line.startswith("FAIL") for line in text.splitlines()):
        raise BenchError("the reset test did not run its course")
    sites = summary(text, "sites_ready")
    if sites != RESET_SITES:
        raise BenchError(f"{sites} of {RESET_SITES} sites reached READY")
    return unknowns


def run(command, folder, what, environment=None):
    """Run one tool; a missing tool, a non-zero exit or a hang is an error."""
    if shutil.which(command[0]) is None:
        raise BenchError(f"{command[0]} not found")
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=RUN_TIMEOUT,
                                env=environment)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} still running after {RUN_TIMEOUT} s") from None
    log = result.stdout + result.stderr
    (Path(folder) / f"{what}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{what} exited with {result.returncode}:\n{log[-2000:]}")
    return result.stdout


def show(text, prefix):
    lines = [line for line in text.splitlines() if line.startswith(prefix)]
    for line in lines[:SHOWN_LINES]:
        print(line)
    if len(lines) > SHOWN_LINES:
        print(f"... and {len(lines) - SHOWN_LINES} more {prefix} lines")


def testbench(root, folder, setting, parameters):
    image = folder / f"tb_{setting}"
    overrides = [f"-Pweat_ctrl_tb.{name}={value}" for name, value in parameters.items()]
    run(["iverilog", "-g2012", *overrides, "-o", str(image), str(root / "rtl/weat_ctrl.sv"),
         str(root / "tests/logic/weat_ctrl_tb.sv")], folder, f"compile_{setting}")
    text = run(["vvp", "-n", str(image)], folder, f"tb_{setting}")
    failures = bench_failures(text)
    show(text, "FAIL")
    print(f"{setting} setting: {failures} failed checks")
    return failures


def local_script(text):
    """The synthesis script with its build/logic/ and rtl/ paths made local to the run's folder."""
    return re.sub(r"(?<![\w/.])(build/logic|rtl)/", "", text)


def synthesise(root, folder):
    """The gate-level netlist from the folder's own RTL, by the project's synthesis script with its paths moved here."""
    folder.mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT unset")
    shutil.copy(Path(pdk) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib", folder / "cells.lib")
    shutil.copy(root / "rtl/weat_ctrl.sv", folder / "weat_ctrl.sv")
    (folder / "synth.ys").write_text(local_script((root / "scripts/synth.ys").read_text()))
    netlist = folder / "weat_ctrl.v"
    netlist.unlink(missing_ok=True)
    run(["yosys", "-q", "-l", "synth.log", "-s", "synth.ys"], folder, "synth", {**os.environ, "TMPDIR": "/tmp"})
    if not netlist.is_file():
        raise BenchError("yosys wrote no weat_ctrl.v")
    return netlist


def reset_test(root, folder, netlist):
    cells = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    timescale = folder / "timescale.v"
    timescale.write_text("`timescale 1ns/1ps\n")
    image = folder / "reset_tb"
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "weat_ctrl_reset_tb", "-o", str(image),
         str(timescale), str(cells / "primitives.v"), str(cells / "sky130_fd_sc_hd.v"), str(netlist),
         str(root / "tests/logic/weat_ctrl_reset_tb.sv")], folder, "compile_reset")
    text = run(["vvp", "-n", str(image)], folder, "reset_tb")
    unknowns = reset_unknowns(text)
    show(text, "UNKNOWN")
    return unknowns


def main():
    root = Path.cwd()
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("SIGNOFF_DIR unset")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    failures = sum(testbench(root, folder, setting, parameters) for setting, parameters in SETTINGS.items())
    netlist = synthesise(root, folder / "synth")
    unknowns = reset_test(root, folder, netlist)

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        sys.exit(f"logic bench: {error}")
