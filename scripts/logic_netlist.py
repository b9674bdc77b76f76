"""Type out the synthesised weat_ctrl (Yosys JSON) as SPICE: kit-cell transistors, or a d_cosim view."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

KIT_SPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SUPPLIES = {"VGND": "VSS", "VNB": "VSS", "VPB": "VDDD", "VPWR": "VDDD"}


def kit_pins(path=KIT_SPICE):
    """Port order of every kit cell, from the kit's own netlist."""
    pins = {}
    for line in Path(path).read_text().splitlines():
        if line.lower().startswith(".subckt"):
            words = line.split()
            pins[words[1]] = words[2:]
    return pins


def node(name):
    """A SPICE-safe node name: trim[3] becomes trim3."""
    return re.sub(r"\[(\d+)\]", r"\1", name).replace(".", "_")


def netlist(design, top, pins):
    module = design["modules"][top]
    names = {}
    ports = []
    for port, entry in module["ports"].items():
        bits = entry["bits"]
        for index, bit in enumerate(bits):
            name = node(port if len(bits) == 1 else f"{port}[{index}]")
            if bit in names:
                raise ValueError(f"ports {names[bit]} and {name} are one net; buffer one of them")
            names[bit] = name
            ports.append((name, entry["direction"]))
    for name, entry in module["netnames"].items():
        if not entry.get("hide_name"):
            for index, bit in enumerate(entry["bits"]):
                if isinstance(bit, int):
                    names.setdefault(bit, node(name if len(entry["bits"]) == 1 else f"{name}[{index}]"))

    lines = []
    for count, (instance, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in pins:
            raise ValueError(f"{instance} is a {kind}, which is not a cell of the kit")
        nodes = []
        for pin in pins[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in cell["connections"]:
                bit = cell["connections"][pin][0]
                if not isinstance(bit, int):
                    raise ValueError(f"{instance}.{pin} is tied to constant {bit}; map constants to tie cells")
                nodes.append(names.setdefault(bit, f"n{bit}"))
            elif cell.get("port_directions", {}).get(pin, "output") == "output":
                nodes.append(f"open{count}_{pin.lower()}")
            else:
                raise ValueError(f"input {instance}.{pin} is not connected")
        lines.append(f"x{count} {' '.join(nodes)} {kind}")

    order = [name for name, direction in ports]
    return order, lines


def port_directions(design, top):
    """Bit-level ports in the module's order, as (name, direction)."""
    out = []
    for port, entry in design["modules"][top]["ports"].items():
        bits = entry["bits"]
        out += [(node(port if len(bits) == 1 else f"{port}[{index}]"), entry["direction"]) for index in range(len(bits))]
    return out


def register_flops(design, top, register):
    """Flops whose Q drives a bit of the named register."""
    module = design["modules"][top]
    bits = {bit for name, entry in module["netnames"].items()
            if re.fullmatch(rf"{re.escape(register)}(\[\d+\])?", name) for bit in entry["bits"]}
    if not bits:
        raise ValueError(f"the netlist has no register named {register}")
    return sum(1 for cell in module["cells"].values()
               if "df" in cell["type"] and any(bit in bits for bit in cell["connections"].get("Q", [])))


def split_ports(design, top):
    ports = port_directions(design, top)
    inputs = [name for name, direction in ports if direction == "input"]
    outputs = [name for name, direction in ports if direction == "output"]
    if len(inputs) + len(outputs) != len(ports):
        raise ValueError("only inputs and outputs can cross into d_cosim")
    return ports, inputs, outputs


def cosim(design, top, vvp, setting=None):
    """A subcircuit running the gate-level netlist in Icarus through d_cosim, with bridges at VDDD's levels.

    The adc bridge has one threshold at half of VDDD: a band between two levels turns an edge that a time
    step lands in into an unknown, and a clock that passes through x gives two rising edges.
    With setting, the compiled netlist is the wrapper of two settings, and the deck parameter of that name
    (0 or 1) drives its last input.
    """
    ports, inputs, outputs = split_ports(design, top)
    level = []
    if setting:
        inputs = [*inputs, f"{setting}_level"]
        level = [f"v{setting} {setting}_level VSS {{vddd*{setting}}}"]
    digital_in = [f"d_{name}" for name in inputs]
    digital_out = [f"d_{name}" for name in outputs]
    return [f".subckt {top} VDDD VSS {' '.join(name for name, _ in ports)}", *level,
            f"ain [{' '.join(inputs)}] [{' '.join(digital_in)}] to_logic",
            f"alogic [{' '.join(digital_in)}] [{' '.join(digital_out)}] logic",
            f"aout [{' '.join(digital_out)}] [{' '.join(outputs)}] from_logic",
            ".model to_logic adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}",
            ".model from_logic dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p",
            f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"]',
            f".ends {top}", ""]


def wrapper(design, top, other, setting):
    """Verilog of a module that runs both synthesised settings side by side and passes on the one selected."""
    ports, inputs, outputs = split_ports(design, top)
    names = [*inputs, setting, *outputs]
    lines = [f"module {top}_settings ({', '.join(names)});",
             *[f"  input {name};" for name in [*inputs, setting]],
             *[f"  output {name};" for name in outputs],
             *[f"  wire {name}_default, {name}_{setting};" for name in outputs]]
    for module, suffix in ((top, "default"), (other, setting)):
        connections = [f".{verilog_port(design, top, name)}({name})" for name in inputs]
        connections += [f".{verilog_port(design, top, name)}({name}_{suffix})" for name in outputs]
        lines.append(f"  {module} {suffix}_netlist ({', '.join(connections)});")
    lines += [f"  assign {name} = {setting} ? {name}_{setting} : {name}_default;" for name in outputs]
    return "\n".join([*lines, "endmodule", ""])


def verilog_port(design, top, name):
    """The netlist's own name of a bit-level port, escaped where Yosys split a bus (trim3 is \\trim[3] )."""
    for port in design["modules"][top]["ports"]:
        if node(port) == name:
            return port if re.fullmatch(r"[A-Za-z_]\w*", port) else f"\\{port} "
    raise ValueError(f"{name} is not a port of {top}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json")
    parser.add_argument("spice")
    parser.add_argument("--top", default="weat_ctrl")
    parser.add_argument("--kit", default=str(KIT_SPICE))
    parser.add_argument("--cosim", metavar="VVP", help="write the d_cosim view running this compiled netlist")
    parser.add_argument("--setting", metavar="PARAMETER", help="the deck parameter that selects the wrapped netlist")
    parser.add_argument("--wrapper", metavar="MODULE", help="write the Verilog wrapper of the top and this module")
    parser.add_argument("--flops", metavar="REGISTER=COUNT", action="append", default=[],
                        help="fail unless the register is held in exactly COUNT flops")
    args = parser.parse_args()
    design = json.loads(Path(args.json).read_text())
    for wanted in args.flops:
        register, count = wanted.split("=")
        found = register_flops(design, args.top, register)
        if found != int(count):
            raise ValueError(f"{register} is held in {found} flops, not {count}; synthesis re-encoded it")
    title = f"* generated by scripts/logic_netlist.py from {args.json}; do not edit"
    if args.wrapper:
        if not args.setting:
            raise ValueError("a wrapper needs --setting")
        Path(args.spice).write_text(f"// {title[2:]}\n" + wrapper(design, args.top, args.wrapper, args.setting))
        print(f"{args.spice}: {args.top} and {args.wrapper}, chosen by {args.setting}")
        return
    if args.cosim:
        Path(args.spice).write_text("\n".join([title, *cosim(design, args.top, args.cosim, args.setting)]))
        print(f"{args.spice}: d_cosim view of {args.cosim}")
        return
    order, lines = netlist(design, args.top, kit_pins(args.kit))
    text = [title, f".subckt {args.top} VDDD VSS {' '.join(order)}", *lines, f".ends {args.top}", ""]
    Path(args.spice).write_text("\n".join(text))
    print(f"{args.spice}: {len(lines)} cells, ports VDDD VSS {' '.join(order)}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, OSError) as error:
        sys.exit(f"logic_netlist: {error}")
