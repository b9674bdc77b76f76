"""gm/ID tables of the kit devices that WEAT uses, from ngspice DC sweeps.

Writes build/gmid/DEVICE_L.csv (vgs, id_per_um, gm_id, gm_gds, vth) for |VDS| = 0.9 V
at 27 C typical, plus the same at the slow and fast corners' temperatures.
"""

import argparse
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

DEVICES = {
    "nfet_01v8": (1, [0.5, 1, 2, 4]),
    "pfet_01v8": (-1, [0.5, 1, 2, 4]),
    "pfet_01v8_lvt": (-1, [0.5, 1, 2, 4]),
}
WIDTH = 4.0
CORNERS = {"tt": ("tt", 27), "ss": ("ss", -40), "ff": ("ff", 125)}


def sweep(device, length, polarity, process, temp, folder):
    model = f"sky130_fd_pr__{device}"
    inner = f"@m.xm1.m{model}"
    deck = f"""* gm/ID sweep of {device} L={length}
{spice.kit_header(process, temp=temp)}
vd d 0 {0.9 * polarity}
vg g 0 0
xm1 d g 0 0 {model} w={WIDTH} l={length} nf=1 ad={WIDTH * 0.29} as={WIDTH * 0.29} pd={2 * WIDTH + 0.58} ps={2 * WIDTH + 0.58}
.control
save {inner}[id] {inner}[gm] {inner}[gds] {inner}[vth]
dc vg 0 {1.8 * polarity} {0.01 * polarity}
wrdata table.dat {inner}[id] {inner}[gm] {inner}[gds] {inner}[vth]
.endc
.end
"""
    spice.run(deck, folder, f"{device}_{length}")
    return table(numpy.loadtxt(folder / "table.dat"))


def table(data, width=WIDTH):
    """Rows of |vgs|, id per um, gm/id, gm/gds and |vth| from wrdata's columns (each vector after its sweep)."""
    data = numpy.atleast_2d(data)
    if data.shape[1] != 8:
        raise ValueError(f"expected 8 columns from wrdata, got {data.shape[1]}")
    data = data[numpy.abs(data[:, 1]) > 1e-12]
    if not len(data):
        raise ValueError("the sweep carried no current")
    vgs, current, gm, gds, vth = data[:, 0], numpy.abs(data[:, 1]), data[:, 3], data[:, 5], data[:, 7]
    return numpy.column_stack([numpy.abs(vgs), current / width, gm / current, gm / gds, numpy.abs(vth)])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    args = parser.parse_args()
    out = Path(args.out)
    for corner, (process, temp) in CORNERS.items():
        for device, (polarity, lengths) in DEVICES.items():
            for length in lengths:
                table = sweep(device, length, polarity, process, temp, out / "runs")
                path = out / f"{device}_L{length}_{corner}.csv"
                numpy.savetxt(path, table, delimiter=",", fmt="%.6g",
                              header="vgs_v,id_per_um_a,gm_id_per_v,gm_gds,vth_v", comments="")
                print(path)


if __name__ == "__main__":
    main()
