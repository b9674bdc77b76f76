"""Extractor core bench: VT of weat_vtx, enabled, at twelve temperatures, and its distance from a straight line."""

import dc_search
import spice

TEMPERATURES = dc_search.TEMPERATURES
REFERENCE_DRAIN = 0.61
STATE_WINDOW = 0.06
MINIMUM_CURRENT = 0.5e-6


def circuit(netlist, vdd):
    wrapper = (dc_search.ROOT / "circuit" / "vtx.spice").read_text()
    lines = [netlist, wrapper,
             "* extractor enabled through a kit buffer on the bench supply",
             f"vdda vdda 0 {vdd}", f"vbench vbench 0 {vdd}", f"ven en_source 0 {vdd}",
             "xen_driver en_source 0 0 vbench vbench en sky130_fd_sc_hd__buf_2",
             "xvtx vdda 0 en vt weat_vtx",
             "xload vt 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16",
             "",
             "* reference device copy",
             "* It stands beside the core, off and at the reference diode's drain voltage, because the devices of",
             "* an extracted core are renumbered and can't be probed. Its threshold tells the wanted state apart.",
             "xreference reference_drain 0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58",
             f"vreference reference_drain 0 {REFERENCE_DRAIN}"]
    text = "\n".join(lines) + "\n"
    return text + spice.kit_cells(text)


def control(temps):
    lines = []
    for index, temp in enumerate(temps):
        tag = f"p{index}"
        lines += [f"option temp={temp}", "op",
                  f"let {tag}_vt = v(vt)",
                  f"let {tag}_vth = @m.xreference.msky130_fd_pr__nfet_01v8[vth]",
                  f"let {tag}_idd = -i(vdda)",
                  f"print {tag}_vt {tag}_vth {tag}_idd"]
    return lines


def deck(header, netlist, vdd, temps=TEMPERATURES):
    return ("* weat extractor core over temperature\n" + header + "\n.options klu\n" + circuit(netlist, vdd)
            + ".control\n" + "\n".join(control(temps)) + "\n.endc\n.end\n")


def readings(text, count):
    """VT, the reference copy's threshold and the supply current at each point. Anything missing is an error."""
    found = spice.values(text)
    out = []
    for index in range(count):
        point = {}
        for name in ("vt", "vth", "idd"):
            point[name] = dc_search.one_number(found, f"p{index}_{name}", f"point {index}: {name}")
        out.append(point)
    return out


def check_state(temps, points):
    """Refuse a point that is not the enabled, started extractor: no current, or VT far from the threshold."""
    for temp, point in zip(temps, points):
        if point["idd"] < MINIMUM_CURRENT:
            raise dc_search.BenchError(f"{temp} C: supply current {point['idd']:.3g} A, the extractor is off")
        if abs(point["vth"] - point["vt"]) > STATE_WINDOW:
            raise dc_search.BenchError(f"{temp} C: VT {point['vt']:.4f} V is not near the threshold {point['vth']:.4f} V")


def figures(temps, vts):
    deviation, slope = dc_search.deviation_k(temps, vts)
    return {"deviation_k": deviation, "slope_mv_per_k": 1e3 * slope, "vt_cold_v": vts[0], "vt_hot_v": vts[-1]}


def bench():
    env = dc_search.environment()
    text = spice.run(deck(env["header"], env["netlist"], env["vdd"]), env["folder"], "core")
    points = readings(text, len(TEMPERATURES))
    check_state(TEMPERATURES, points)
    return figures(TEMPERATURES, [point["vt"] for point in points])


if __name__ == "__main__":
    dc_search.main(bench)
