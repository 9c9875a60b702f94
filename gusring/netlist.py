# ==============================================================================
# netlist.py - routed gate netlist to a SPICE subcircuit
# ==============================================================================
"""Writes a routed flat gate netlist as a subcircuit of the kit's SPICE cells.

    python3 -m gusring.netlist NETLIST.v PARASITICS.spef OUT.sp --pins "ck rstb q"

Each routed net gets one cparasitic of its extracted total capacitance. Any
net, cell or pin that cannot be matched stops the script with an error.
"""

import argparse
import os
import re
import sys
from pathlib import Path

SUPPLIES = {"VDD": "vddd", "VSS": "vss"}
CELL_LIBRARY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CAP_UNITS_FF = {"FF": 1.0, "PF": 1e3, "NF": 1e6, "UF": 1e9}
GENERATOR = "python3 -m gusring.netlist"


class NetlistError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Gate netlist
# ------------------------------------------------------------------------------
def plain_name(name):
    """A Verilog or SPEF name without its escapes."""
    name = name.strip()
    if name.startswith("\\"):
        name = name[1:]
    return name.replace("\\", "")


def read_verilog(text):
    """Module name, ports and instances (cell, name, {pin: net}) of one flat module."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    modules = re.findall(r"\bmodule\b", text)
    if len(modules) != 1:
        raise NetlistError(f"expected one module, found {len(modules)}")

    # escaped names end at white space and may hold ; ( ) so they are swapped out first
    escaped = {}

    def hide(match):
        key = f"ESCAPED{len(escaped)}"
        escaped[key] = plain_name(match.group(0))
        return key

    text = re.sub(r"\\\S+\s", hide, text)
    unhide = lambda name: escaped.get(name, plain_name(name))

    header = re.search(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;", text, flags=re.S)
    if not header:
        raise NetlistError("module header not found")
    module = header.group(1)
    body = text[header.end():]
    end = body.find("endmodule")
    if end < 0:
        raise NetlistError("endmodule not found")

    ports = {}
    instances = []
    for statement in body[:end].split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        keyword = statement.split()[0]
        if keyword in ("input", "output", "inout"):
            if "[" in statement:
                raise NetlistError(f"bus ports are not handled: {statement}")
            for name in statement.split(None, 1)[1].split(","):
                ports[unhide(name)] = keyword
            continue
        if keyword == "wire":
            if "[" in statement:
                raise NetlistError(f"bus wires are not handled: {statement}")
            continue
        instance = re.fullmatch(r"(\w+)\s+(\w+)\s*\((.*)\)", statement)
        if not instance:
            raise NetlistError(f"statement not understood: {statement}")
        cell, name, connections = instance.groups()
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", connections):
            net = net.strip()
            if net and not re.fullmatch(r"\w+", net):
                raise NetlistError(f"{name}.{pin} is tied to {net!r}, which is not a net")
            pins[pin] = unhide(net) if net else None
        instances.append((cell, unhide(name), pins))

    declared = {unhide(name) for name in header.group(2).split(",") if name.strip()}
    if declared != set(ports):
        raise NetlistError(f"header ports {sorted(declared)} differ from declared {sorted(ports)}")
    if not instances:
        raise NetlistError("the module holds no cells")
    return module, ports, instances


# ------------------------------------------------------------------------------
# Parasitics
# ------------------------------------------------------------------------------
def read_spef(text):
    """Total capacitance of each net in fF."""
    unit = re.search(r"^\*C_UNIT\s+([0-9.eE+-]+)\s+(\w+)", text, flags=re.M)
    if not unit or unit.group(2).upper() not in CAP_UNITS_FF:
        raise NetlistError("SPEF has no capacitance unit")
    scale = float(unit.group(1)) * CAP_UNITS_FF[unit.group(2).upper()]

    names = {}
    section = re.search(r"^\*NAME_MAP\s*\n(.*?)(?=^\*(?!\d))", text, flags=re.M | re.S)
    if section:
        for line in section.group(1).splitlines():
            if line.strip():
                index, name = line.split(None, 1)
                names[index] = plain_name(name)

    loads = {}
    for net, total in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, flags=re.M):
        name = names.get(net, plain_name(net))
        try:
            loads[name] = float(total) * scale
        except ValueError:
            raise NetlistError(f"net {name} has capacitance {total!r}") from None
    if not loads:
        raise NetlistError("SPEF holds no nets")
    return loads


# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------
def read_cell_pins(text):
    """Pin order of each subcircuit in a SPICE library."""
    cells = {}
    for line in re.findall(r"^\.subckt\s+(.+)$", text, flags=re.M | re.I):
        fields = line.split()
        cells[fields[0]] = [field for field in fields[1:] if "=" not in field]
    return cells


# ------------------------------------------------------------------------------
# Subcircuit
# ------------------------------------------------------------------------------
def node(name):
    return re.sub(r"\W", "_", name).lower()


def subcircuit(module, ports, instances, loads, cell_pins, pins, source):
    if sorted(pins) != sorted(ports):
        raise NetlistError(f"pins {pins} differ from the module's ports {sorted(ports)}")

    nodes = {}

    def spice_node(net):
        name = node(net)
        if nodes.setdefault(name, net) != net:
            raise NetlistError(f"nets {nodes[name]} and {net} both become node {name}")
        return name

    cells = []
    used = set()
    for cell, name, connections in instances:
        if cell not in cell_pins:
            raise NetlistError(f"cell {cell} of {name} is not in the kit's SPICE library")
        unknown = set(connections) - set(cell_pins[cell])
        if unknown:
            raise NetlistError(f"{name} connects {sorted(unknown)}, which {cell} does not have")
        terminals = []
        for pin in cell_pins[cell]:
            if pin in SUPPLIES:
                terminals.append(SUPPLIES[pin])
            elif connections.get(pin):
                terminals.append(spice_node(connections[pin]))
                used.add(connections[pin])
            else:
                terminals.append(spice_node(f"{name}_{pin}_open"))
        cells.append((f"x{node(name)}", terminals, cell))

    missing = sorted(net for net in used if net not in loads)
    if missing:
        raise NetlistError(f"routed nets without parasitics: {missing}")
    unused = sorted(set(ports) - used)
    if unused:
        raise NetlistError(f"ports that reach no cell: {unused}")

    rule = "* " + "=" * 78
    thin = "* " + "-" * 78
    lines = [
        rule,
        f"* {module}.sp - routed divider, generated from the flow's netlist",
        rule,
        f"* Generated by {GENERATOR} from the routed netlist and parasitics",
        f"* of {source}. Edits are lost when it runs again.",
        "* The kit cells are supplied by name when simulated.",
        "",
        f".subckt {module} {' '.join(node(pin) for pin in pins)} {' '.join(SUPPLIES.values())}",
        "",
        thin,
        "* Cells",
        thin,
    ]
    width = max(len(name) for name, _, _ in cells)
    for name, terminals, cell in sorted(cells):
        lines.append(f"{name:<{width}}  {' '.join(terminals)}  {cell}")

    lines += ["", thin, "* Routed wire loads", thin]
    width = max(len(node(net)) for net in used)
    for net in sorted(used, key=node):
        lines.append(f"xcw_{node(net):<{width}}  {node(net):<{width}}  vss  cparasitic  c={loads[net]:.3f}f")
    lines += ["", f".ends {module}", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("verilog", type=Path)
    parser.add_argument("spef", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--pins", required=True, help="subcircuit pins ahead of the supplies")
    parser.add_argument("--source", default="bash flow/run.sh --update (make flow)",
                        help="the command that ran the flow, for the banner")
    parser.add_argument("--cells", type=Path, help="kit SPICE library (default: from PDK_ROOT)")
    arguments = parser.parse_args(argv)

    library = arguments.cells
    if library is None:
        if not os.environ.get("PDK_ROOT"):
            raise SystemExit("netlist: PDK_ROOT is not set")
        library = Path(os.environ["PDK_ROOT"]) / CELL_LIBRARY
    try:
        module, ports, instances = read_verilog(arguments.verilog.read_text())
        loads = read_spef(arguments.spef.read_text())
        cell_pins = read_cell_pins(library.read_text())
        text = subcircuit(module, ports, instances, loads, cell_pins,
                          arguments.pins.split(), arguments.source)
    except (OSError, NetlistError) as error:
        raise SystemExit(f"netlist: {error}")
    arguments.output.write_text(text)
    print(f"netlist: wrote {arguments.output}, {len(instances)} cells")


if __name__ == "__main__":
    sys.exit(main())
