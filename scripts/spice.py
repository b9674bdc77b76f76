"""Running ngspice from the project's scripts, and reading what it prints."""

import math
import os
import re
import subprocess
from pathlib import Path

COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationError(RuntimeError):
    pass


def kit_header(process="tt", res="nom", cap="nom", temp=27):
    """Model cards of one corner without the kit's .lib call, which is slow to parse."""
    folder = COMBINED / "continuous"
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
             f".include {folder}/parameters_fet_{process}.spice",
             f".include {folder}/parameters_res_{res}.spice",
             f".include {folder}/parameters_cap_{cap}.spice"]
    lines += [f".include {folder}/models_{part}.spice" for part in ("global", "fet", "resistors", "capacitors", "diodes")]
    lines += [f".include {COMBINED}/corners/{process}.spice", f".include {COMBINED}/corners/{process}/specialized_cells.spice"]

    # the fixed-width resistors (res_high_po_0p35) that Magic extracts are defined with the passives' corner
    passives = "res_typical__cap_typical" if (res, cap) == ("nom", "nom") else f"res_{res}__cap_{cap}"
    lines += [f".include {COMBINED}/rescap/{passives}.spice", f".include {COMBINED}/rescap/{passives}__lin.spice"]
    lines.append(f".temp {temp}")
    return "\n".join(lines) + "\n"


def run(deck_text, folder, name="run"):
    """Write the deck into folder, run ngspice in batch mode on one thread, and return its output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    bad = [line for line in text.splitlines()
           if re.match(r"\s*(Error|ERROR|Fatal|error:)", line) or "Timestep too small" in line or "aborted" in line]
    if done.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed on {deck}: {bad[:2] or done.returncode}")
    return text


def values(text):
    """Every 'name = number' line, by lower-case name, as a list of floats in printed order."""
    found = {}
    for line in text.splitlines():
        match = re.match(rf"\s*([A-Za-z_][\w.\[\]@:]*)\s*=\s*({NUMBER})\s*$", line)
        if match:
            found.setdefault(match[1].lower(), []).append(float(match[2]))
    return found


def last(text, name):
    """The last value printed under name. A missing or failed value is an error, never a zero."""
    found = values(text).get(name.lower())
    if not found or not math.isfinite(found[-1]):
        raise SimulationError(f"ngspice printed no value for {name}")
    return found[-1]


KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def kit_cells(text, path=KIT_CELLS):
    """Definitions of the kit logic cells that text instantiates and does not define itself."""
    used = set(re.findall(r"\b(sky130_fd_sc_hd__\w+)\s*$", text, re.MULTILINE | re.IGNORECASE))
    defined = set(re.findall(r"^\s*\.subckt\s+(sky130_fd_sc_hd__\w+)", text, re.MULTILINE | re.IGNORECASE))
    wanted = used - defined
    found, keep, block = {}, None, []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            keep, block = words[1] if words[1] in wanted else None, []
        if keep:
            block.append(line)
            if words and words[0].lower() == ".ends":
                found[keep] = "\n".join(block)
                keep = None
    missing = wanted - set(found)
    if missing:
        raise SimulationError(f"not cells of the kit: {', '.join(sorted(missing))}")
    return "\n".join(found[name] for name in sorted(found)) + "\n"
