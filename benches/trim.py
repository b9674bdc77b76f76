"""Trim bench: offset before and after the search at the corner's own temperature and supply."""

import dc_search


def bench():
    env = dc_search.environment()
    result, = dc_search.search([(env["temp"], env["vdd"])], "trim", codes=(63, 64), env=env)
    step = result["offset_64"] - result["offset_63"]
    return {"untrimmed_mv": 1e3 * (result["offset_63"] + result["offset_64"]) / 2,
            "residual_mv": 1e3 * abs(result["vout"] - result["vt"]),
            "step_mv": 1e3 * step,
            "code": result["code"]}


if __name__ == "__main__":
    dc_search.main(bench)
