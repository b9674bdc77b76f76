"""Supply rejection bench: both supplies moved together, AC at the trimmed closed loop."""

import math

import dc_search
import noise
import spice

FREQUENCIES = {"10k": 10e3, "100k": 100e3, "1m": 1e6, "10m": 10e6}


def control(temp, vdd):
    lines = noise.trimmed(temp, vdd)
    lines += ["alter @iinjected[acmag]=0", "alter @vdda[acmag]=1", "alter @vddd[acmag]=1", "ac dec 40 1k 100meg", "let ripple = abs(v(vout))"]
    for name, frequency in FREQUENCIES.items():
        lines.append(f"meas ac ripple_{name} find ripple at={frequency:g}")
    return lines + noise.slope_lines()


def figures(text):
    found = spice.values(text)
    kelvin, _ = noise.kelvin_per_volt(text)
    out = {}
    for name in FREQUENCIES:
        gain = dc_search.one_number(found, f"ripple_{name}")
        if gain <= 0:
            raise dc_search.BenchError(f"ripple at {name} is {gain!r}")
        out[f"ripple_{name}_db"] = 20 * math.log10(gain)
        out[f"ripple_{name}_k_per_mv"] = gain * 1e-3 * kelvin
    return out


def bench():
    env = dc_search.environment()
    text = spice.run(noise.deck(env, control(env["temp"], env["vdd"]), "weat supply rejection"), env["folder"], "ripple")
    return figures(text)


if __name__ == "__main__":
    dc_search.main(bench)
