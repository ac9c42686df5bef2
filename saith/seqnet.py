"""Yosys JSON netlist of saith_seq -> SPICE netlist of the kit's standard cells.

    python3 -m saith.seqnet JSON OUT [--kit SPICE]

Each cell is instantiated by its kit name with its pins in the order of the
kit's own .subckt line (sky130_fd_sc_hd.spice, found under $PDK_ROOT unless
--kit names it); VPWR and VPB go to VDD, VGND and VNB to VSS. No kit subcircuit
is copied: the simulator's deck supplies the kit's cells. Any cell the kit
lacks, pin that cannot be mapped, unconnected input, undriven or multiply
driven net, or leftover constant stops the run with a message and exit 1.
"""
import argparse
import json
import os
import re
import sys

TOP = "saith_seq"
# The .subckt pin order that spice/saith.spice instantiates.
INPUTS = ["CLK", "EN", "TRIP", "TFORCE", "WTRIP"]
OUTPUTS = ["READY", "FLAG", "HYST", "WARN", "WHYST"]
PINS = ["VDD", "VSS"] + INPUTS + OUTPUTS
SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PREFIX = "sky130_fd_sc_hd__"


class NetlistError(Exception):
    pass


def kit_pins(path):
    """Pin order of every .subckt in the kit's SPICE file (continuation lines joined)."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise NetlistError(f"cannot read the kit's cell SPICE {path}: {e.strerror}")
    text = re.sub(r"\n\+", " ", text)
    pins = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = [w for w in words[2:] if "=" not in w]
    if not pins:
        raise NetlistError(f"no .subckt in {path}")
    return pins


def top_module(path):
    """The top module and the cell library (Yosys writes the Liberty's cells as black boxes)."""
    try:
        with open(path) as f:
            design = json.load(f)
    except (OSError, ValueError) as e:
        raise NetlistError(f"cannot read Yosys JSON {path}: {e}")
    modules = design.get("modules", {})
    if TOP not in modules:
        raise NetlistError(f"{path} has no module {TOP}")
    return design.get("creator", "unknown tool"), modules[TOP], modules


def port_nets(module):
    """Bit number -> pin name for the module's ports; checks them against PINS."""
    want = {p.lower(): "input" for p in INPUTS} | {p.lower(): "output" for p in OUTPUTS}
    ports = module.get("ports", {})
    if set(ports) != set(want):
        raise NetlistError(f"ports {sorted(ports)} are not {sorted(want)}")
    names = {}
    for name, port in ports.items():
        if port["direction"] != want[name]:
            raise NetlistError(f"port {name} is an {port['direction']}, expected {want[name]}")
        if len(port["bits"]) != 1:
            raise NetlistError(f"port {name} is {len(port['bits'])} bits wide, expected 1")
        bit = port["bits"][0]
        if not isinstance(bit, int):
            raise NetlistError(f"port {name} is tied to constant {bit!r}: no cell drives it")
        if bit in names:
            raise NetlistError(f"ports {names[bit]} and {name.upper()} are one net: buffer one of them")
        names[bit] = name.upper()
    return names


def net_names(module, ports):
    """Bit number -> SPICE node: port name, else the RTL name, else n<bit>. Unique without case."""
    names = dict(ports)
    used = {n.lower() for n in names.values()} | {"0", "vdd", "vss"}
    for name, net in sorted(module.get("netnames", {}).items()):
        if net.get("hide_name"):
            continue
        for i, bit in enumerate(net["bits"]):
            if not isinstance(bit, int) or bit in names:
                continue
            node = re.sub(r"\W", "_", name) + (f"_{i}" if len(net["bits"]) > 1 else "")
            if node.lower() in used or re.fullmatch(r"n\d+", node.lower()):  # n<bit> is for unnamed nets
                node = f"{node}_n{bit}"
            names[bit] = node
            used.add(node.lower())
    return names


def node(names, bit, where):
    if not isinstance(bit, int):
        raise NetlistError(f"{where} is tied to constant {bit!r}: map constants to the kit's tie cell")
    return names.get(bit, f"n{bit}")


def pin_directions(ctype, cname, kit, library):
    """Signal pins of a kit cell with their directions; the Liberty and the kit's SPICE must agree."""
    if not ctype.startswith(PREFIX) or ctype not in kit:
        raise NetlistError(f"cell {cname} is a {ctype}, which the kit's cell SPICE lacks")
    lib = library.get(ctype, {}).get("ports")
    if lib is None:
        raise NetlistError(f"{ctype} (cell {cname}) has no pin directions: read the Liberty before the RTL")
    spice_pins = {p for p in kit[ctype] if p not in SUPPLIES}
    if spice_pins != set(lib):
        raise NetlistError(f"{ctype}: Liberty pins {sorted(lib)} do not map onto SPICE pins {sorted(spice_pins)}")
    return {pin: port["direction"] for pin, port in lib.items()}


def instances(module, kit, library, names):
    """One (instance, cell, nodes, directions) per Yosys cell, pins in the kit's order."""
    out = []
    for k, (cname, cell) in enumerate(module.get("cells", {}).items()):
        ctype, conns = cell["type"], cell["connections"]
        dirs = pin_directions(ctype, cname, kit, library)
        for pin in conns:
            if pin not in dirs:
                raise NetlistError(f"{ctype} has no signal pin {pin} (cell {cname})")
        inst = "x" + (re.sub(r"\W", "_", cname) if not cell.get("hide_name") else f"{k}")
        nodes = []
        for pin in kit[ctype]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in conns:
                if len(conns[pin]) != 1:
                    raise NetlistError(f"{ctype} pin {pin} is {len(conns[pin])} bits wide (cell {cname})")
                nodes.append(node(names, conns[pin][0], f"{ctype} pin {pin} (cell {cname})"))
            elif dirs[pin] == "output":
                nodes.append(f"{inst}_{pin.lower()}_nc")  # output left open (the tie cell's unused sense)
            else:
                raise NetlistError(f"input {pin} of {ctype} (cell {cname}) is not connected")
        out.append((inst, ctype, nodes, dirs))
    if len({i[0].lower() for i in out}) != len(out):
        raise NetlistError("two instances get one SPICE name")
    return out


def check_drivers(module, insts, names):
    """Every net read by a cell or an output port has exactly one driver."""
    drivers, readers = {}, {}
    for name, port in module["ports"].items():
        side = drivers if port["direction"] == "input" else readers
        side.setdefault(port["bits"][0], []).append(f"port {name}")
    for (inst, ctype, _, dirs), cell in zip(insts, module["cells"].values()):
        for pin, bits in cell["connections"].items():
            side = drivers if dirs[pin] == "output" else readers
            side.setdefault(bits[0], []).append(f"{inst} ({ctype}) {pin}")
    for bit, who in readers.items():
        if bit not in drivers:
            raise NetlistError(f"net {names.get(bit, f'n{bit}')} has no driver (read by {', '.join(who)})")
    for bit, who in drivers.items():
        if len(who) > 1:
            raise NetlistError(f"net {names.get(bit, f'n{bit}')} has {len(who)} drivers: {', '.join(who)}")


def sources(module):
    files = {a.split(":")[0] for a in [module.get("attributes", {}).get("src", "")] if a}
    for cell in module["cells"].values():
        src = cell.get("attributes", {}).get("src", "")
        files.update(s.split(":")[0] for s in src.split("|") if s)
    return sorted(files) or ["unknown"]


def spice(argv, json_path, creator, module, insts):
    cells = sorted({c for _, c, _, _ in insts})
    count = ", ".join(f"{c[len(PREFIX):]} x{sum(1 for i in insts if i[1] == c)}" for c in cells)
    lines = [
        f"* {TOP}: the SAITH wake-up sequencer in the kit's standard cells (sky130_fd_sc_hd).",
        "* Generated, do not edit: python3 -m saith.seqnet " + " ".join(argv),
        f"* from {json_path}, written by {creator} from {' '.join(sources(module))}.",
        "* kit cells: " + " ".join(cells),
        f"* {len(insts)} instances: {count}",
        "* The kit's cell subcircuits are not included here: the deck supplies them.",
        f".subckt {TOP} " + " ".join(PINS),
    ]
    lines += [f"{inst} {' '.join(nodes)} {ctype}" for inst, ctype, nodes, _ in insts]
    lines.append(f".ends {TOP}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    ap = argparse.ArgumentParser(prog="python3 -m saith.seqnet", description=__doc__.splitlines()[0])
    ap.add_argument("json")
    ap.add_argument("out")
    ap.add_argument("--kit", help="the kit's cell SPICE (default: $PDK_ROOT/" + KIT_SPICE + ")")
    args = ap.parse_args(argv)
    try:
        kit_path = args.kit
        if kit_path is None:
            if not os.environ.get("PDK_ROOT"):
                raise NetlistError("PDK_ROOT is not set and --kit is not given")
            kit_path = os.path.join(os.environ["PDK_ROOT"], KIT_SPICE)
        kit = kit_pins(kit_path)
        creator, module, library = top_module(args.json)
        names = net_names(module, port_nets(module))
        insts = instances(module, kit, library, names)
        check_drivers(module, insts, names)
        text = spice(argv, args.json, creator, module, insts)
    except NetlistError as e:
        print(f"saith.seqnet: error: {e}", file=sys.stderr)
        return 1
    tmp = args.out + ".tmp"
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
