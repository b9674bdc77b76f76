#!/usr/bin/env python3
"""Block benches at the specification's crossings of process, supply, temperature and passives."""

import argparse
import json
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("signoff/weat.toml")
OUT = Path("build/crossings")
BENCHES = ["bias", "dac", "vtx", "buffer", "startup", "loop", "preamp", "noise", "ripple"]

# a locked corner with the listed keys taken from the opposite extreme
OPPOSITE = {"slow": "fast", "fast": "slow"}
CROSSINGS = {
    "slow_1v98": ("slow", ["vdd"]),
    "fast_1v62": ("fast", ["vdd"]),
    "slow_rc_low": ("slow", ["res", "cap"]),
    "fast_rc_high": ("fast", ["res", "cap"]),
    "slow_hot": ("slow", ["temp"]),
    "fast_cold_1v62": ("fast", ["temp", "vdd"]),
}
ROW_KEYS = ["name", "figure", "min", "max", "unit", "stretch", "about"]


def merged(path):
    data = tomllib.loads((ROOT / path).read_text())
    includes = data.pop("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        for key, value in merged(Path(name)).items():
            if isinstance(value, list) and isinstance(data.get(key), list):
                data[key] = value + data[key]
            else:
                data.setdefault(key, value)
    return data


def crossing_corners(corners):
    by_name = {corner["name"]: corner for corner in corners}
    made = []
    for name, (base, keys) in CROSSINGS.items():
        corner = dict(by_name[base])
        other = by_name[OPPOSITE[base]]
        old_vdd = corner["vdd"]
        for key in keys:
            if key in other:
                corner[key] = other[key]
            else:
                corner.pop(key, None)
        # supply parameters that tracked vdd keep tracking it
        corner["params"] = {key: corner["vdd"] if value == old_vdd else value
                            for key, value in corner.get("params", {}).items()}
        corner["name"] = name
        made.append(corner)
    return made


def configuration(benches):
    # without the locked file the rows of these benches can only be plain copies, still judged by signoff
    whole = merged(CONFIG)
    rows = []
    for row in whole.get("spec", []):
        if row["figure"].split(".")[0] in benches:
            rows.append({key: row[key] for key in ROW_KEYS if key in row})
    spice = dict(whole.get("spice", {}))
    spice["init"] = list(spice.get("init", [])) + ["set num_threads=1"]
    # the library's stand-in bench judges logic and arcs, which no crossing run does
    library = {key: value for key, value in whole["library"].items() if key not in ("bench", "reason")}
    return {
        "kind": whole["kind"],
        "kit": whole["kit"],
        "name": "crossings",
        "models": whole.get("models", {}),
        "library": library,
        "spice": spice,
        "corner": crossing_corners(whole["corner"]),
        "cell": whole.get("cell", []),
        "bench": [bench for bench in whole["bench"] if bench["name"] in benches],
        "spec": rows,
    }


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise TypeError(f"no TOML form for {value!r}")


def toml_text(data):
    lines = [f"{key} = {toml_value(value)}" for key, value in data.items()
             if not isinstance(value, (dict, list)) or (isinstance(value, list) and not
                                                       any(isinstance(item, dict) for item in value))]
    for key, value in data.items():
        if isinstance(value, dict):
            lines += ["", f"[{key}]"] + [f"{name} = {toml_value(item)}" for name, item in value.items()]
    for key, value in data.items():
        if isinstance(value, list) and any(isinstance(item, dict) for item in value):
            for item in value:
                lines += ["", f"[[{key}]]"] + [f"{name} = {toml_value(field)}" for name, field in item.items()]
    return "\n".join(lines) + "\n"


def simulate(config, bench, crossing):
    command = ["signoff", "sim", str(config), bench, "--corner", crossing]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (ROOT / OUT / "logs" / f"{bench}.{crossing}.log").write_text(text)

    # signoff's summary line holds either every figure as name=value or the reason for none
    figures = {}
    error = ""
    summary = re.search(rf"^{re.escape(bench)} {re.escape(crossing)}: (.*)$", text, re.MULTILINE)
    if summary:
        pairs = [re.fullmatch(r"(\w+)=(\S+)", pair.strip()) for pair in summary.group(1).split(", ")]
        if all(pairs):
            figures = {pair.group(1): pair.group(2) for pair in pairs}
        else:
            error = summary.group(1)
    elif result.returncode:
        error = f"signoff exited with {result.returncode}"
    rows = {}
    for name, status in re.findall(r"^row (\w+), ([^:\n]*)", text, re.MULTILINE):
        rows[name] = status.strip()
    return {"bench": bench, "crossing": crossing, "figures": figures, "rows": rows, "error": error,
            "status": result.returncode, "log": str(OUT / "logs" / f"{bench}.{crossing}.log"),
            "finished": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())}


def run_bench(config, bench, crossings):
    results = []
    for crossing in crossings:
        result = simulate(config, bench, crossing)
        print(f"{bench} {crossing}: {len(result['figures'])} figures, exit {result['status']}", flush=True)
        results.append(result)
    return results


def table(corners, results, benches, crossings):
    lines = ["# Crossings", "", "| Crossing | Process | Supply | Temperature | Passives |", "|---|---|---|---|---|"]
    for corner in corners:
        if corner["name"] in crossings:
            passives = corner.get("res", "typical")
            lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} V | {corner['temp']} C "
                         f"| {passives} |")
    for bench in benches:
        mine = {result["crossing"]: result for result in results if result["bench"] == bench}
        if set(mine) != set(crossings):
            continue
        names = []
        for crossing in crossings:
            for name in mine[crossing]["figures"]:
                if name not in names:
                    names.append(name)
        rows = []
        for crossing in crossings:
            for name in mine[crossing]["rows"]:
                if name not in rows:
                    rows.append(name)
        finished = sorted(result["finished"] for result in mine.values())
        lines += ["", f"## {bench}", "", f"Runs finished {finished[0]} to {finished[-1]}.", "",
                  "| Figure | " + " | ".join(crossings) + " |",
                  "|---|" + "---|" * len(crossings)]
        for name in names:
            cells = [mine[crossing]["figures"].get(name, "none") for crossing in crossings]
            lines.append(f"| {name} | " + " | ".join(cells) + " |")
        for name in rows:
            cells = [mine[crossing]["rows"].get(name, "none") for crossing in crossings]
            lines.append(f"| row {name} | " + " | ".join(cells) + " |")
        for crossing in crossings:
            if not mine[crossing]["figures"]:
                lines += ["", f"No figures at {crossing}: {mine[crossing].get('error') or 'none printed'}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--bench", action="append", choices=BENCHES, help="one bench (repeatable)")
    parser.add_argument("--crossing", action="append", choices=list(CROSSINGS), help="one crossing (repeatable)")
    parser.add_argument("--jobs", type=int, default=1, choices=[1, 2],
                        help="benches simulated at once; the crossings of one bench always run in turn")
    options = parser.parse_args()
    benches = options.bench or BENCHES
    crossings = options.crossing or list(CROSSINGS)

    (ROOT / OUT / "logs").mkdir(parents=True, exist_ok=True)
    data = configuration(BENCHES)
    config = OUT / "crossings.toml"
    (ROOT / config).write_text(toml_text(data))

    # the crossings of one bench share signoff's run folder, so they never overlap
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        batches = list(pool.map(lambda bench: run_bench(config, bench, crossings), benches))
    results = [result for batch in batches for result in batch]

    # a partial run keeps the stored results of the benches and crossings that it left out
    stored = ROOT / OUT / "results.json"
    if (options.bench or options.crossing) and stored.exists():
        fresh = {(result["bench"], result["crossing"]) for result in results}
        results = [result for result in json.loads(stored.read_text())
                   if (result["bench"], result["crossing"]) not in fresh] + results
    results.sort(key=lambda result: (BENCHES.index(result["bench"]), list(CROSSINGS).index(result["crossing"])))

    text = table(data["corner"], results, BENCHES, list(CROSSINGS))
    (ROOT / OUT / "table.md").write_text(text)
    stored.write_text(json.dumps(results, indent=1) + "\n")
    print(text)

    missing = [f"{r['bench']}.{r['crossing']}" for r in results if not r["figures"]]
    unmet = [f"{r['bench']}.{r['crossing']}.{name}" for r in results
             for name, status in r["rows"].items() if not status.startswith("met")]
    if missing:
        print("no figures: " + ", ".join(missing))
    if unmet:
        print("rows not met: " + ", ".join(unmet))
    return 1 if missing or unmet else 0


if __name__ == "__main__":
    sys.exit(main())
