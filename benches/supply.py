"""Supply bench: output at 1.62 and 1.98 V over temperature, the trim found afresh at each."""

import dc_search

SUPPLIES = (1.62, 1.98)


def bench():
    env = dc_search.environment()
    temps = dc_search.TEMPERATURES
    low, high = ([(temp, vdd) for temp in temps] for vdd in SUPPLIES)
    points = dc_search.search(low + high, "supply", env=env)
    low, high = points[:len(temps)], points[len(temps):]
    _, slope = dc_search.deviation_k(temps, [(a["vout"] + b["vout"]) / 2 for a, b in zip(low, high)])
    kelvin = 1 / abs(slope)
    shift = dc_search.worst_magnitude(b["vout"] - a["vout"] for a, b in zip(low, high))
    vtx_shift = dc_search.worst_magnitude(b["vt"] - a["vt"] for a, b in zip(low, high))
    buffer_shift = dc_search.worst_magnitude((b["vout"] - b["vt"]) - (a["vout"] - a["vt"]) for a, b in zip(low, high))
    return {"shift_k": abs(shift) * kelvin, "vtx_shift_k": abs(vtx_shift) * kelvin,
            "buffer_shift_k": abs(buffer_shift) * kelvin}


if __name__ == "__main__":
    dc_search.main(bench)
