"""Temperature bench: output at twelve temperatures, the trim found afresh at each."""

import dc_search


def bench():
    env = dc_search.environment()
    temps = dc_search.TEMPERATURES
    points = dc_search.search([(temp, env["vdd"]) for temp in temps], "temp", env=env)
    deviation, slope = dc_search.deviation_k(temps, [point["vout"] for point in points])
    vtx_deviation, _ = dc_search.deviation_k(temps, [point["vt"] for point in points])
    return {"deviation_k": deviation, "slope_mv_per_k": 1e3 * slope, "vtx_deviation_k": vtx_deviation,
            "vout_cold_v": points[0]["vout"], "vout_hot_v": points[-1]["vout"]}


if __name__ == "__main__":
    dc_search.main(bench)
