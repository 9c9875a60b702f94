# ==============================================================================
# tables.py - model tables from block benches at one corner
# ==============================================================================
"""Each table is made by an ngspice run of a deck in bench/, built on
$SIGNOFF_HEADER and $SIGNOFF_NETLIST in the run folder. Nothing is cached.
A failed run, a missing vector or a table out of order raises TableError.
"""

import re
from pathlib import Path

import numpy as np

from gusring import measure, rawfile
from gusring.model import Curve, Position, Range, Ring, TableError
from gusring.tune import expand, run_deck, write_spiceinit

ROOT = Path(__file__).resolve().parent.parent

# IIN sink above the floor, in A. The grid spans the floor to beyond the
# converter's top at every corner.
RING_SINKS = (0.0, 1.5e-6, 4e-6, 8e-6, 13e-6, 20e-6, 29e-6, 40e-6, 53e-6, 68e-6, 86e-6, 106e-6)
RING_NODES = ("n1", "n2", "n3", "n4", "n5")

RING_STEP = """alter isink dc = {sink}
alter isinkc dc = {sink}
op
let iin_a  = @isink[dc] + @ifloor[dc]
let load_a = i(vmeter_l)
let psrc_a = i(vmeter_p)
let nsrc_a = i(vmeter_n)
let vbp_v  = v(vbpc)
let vbn_v  = v(vbnc)
write ring_op_{index}.raw iin_a load_a psrc_a nsrc_a vbp_v vbn_v
tran 5p {stop}
write ring_{index}.raw v(xdut.n1) v(n2) v(xdut.n3) v(n4) v(xdut.n5)
destroy all
"""
RANGES = (0, 1)
RING_START = 2e-9
PERIOD_TOLERANCE = 0.01


# ------------------------------------------------------------------------------
# Deck runs
# ------------------------------------------------------------------------------
def subckt_names(text):
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", text,
                                                   re.IGNORECASE | re.MULTILINE)}


def drop_subckts(text, names):
    """Remove the .subckt blocks of the given names, which the netlist supplies."""
    kept, skipping = [], False
    for line in text.splitlines():
        opening = re.match(r"\s*\.subckt\s+(\S+)", line, re.IGNORECASE)
        if opening and opening.group(1).lower() in names:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and re.match(r"\s*\.ends\b", line, re.IGNORECASE):
            skipping = False
    return "\n".join(kept)


class Simulator:
    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise TableError(f"{path} is missing")
        self.defined = subckt_names(self.netlist.read_text())
        self.folder.mkdir(parents=True, exist_ok=True)
        write_spiceinit(self.folder)

    def run(self, deck, name, params=None, edit=None):
        """Run bench/DECK as NAME.sp with its .param lines set and an edit."""
        source = ROOT / "bench" / deck
        body = drop_subckts(expand(source, source.read_text()), self.defined)
        for key, value in (params or {}).items():
            body, count = re.subn(rf"^\.param\s+{key}\s*=.*$", f".param {key} = {value}",
                                  body, count=1, flags=re.MULTILINE)
            if count != 1:
                raise TableError(f"{deck} has no .param {key}")
        if edit:
            body = edit(body)
        status, report, log = run_deck(self.folder, name, body, self.header, self.netlist)
        if status != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|Timestep too small"
                                    r"|no such vector|not found", report,
                                    re.MULTILINE | re.IGNORECASE):
            raise TableError(f"ngspice failed on {deck}, see {log}")
        return report

    def read(self, name, vectors):
        """{vector: values}. ngspice may write a vector derived from a current
        as i(NAME) or from a voltage as v(NAME), so those names are taken too."""
        path = self.folder / name
        try:
            listed = rawfile.names(path)
            wanted = []
            for vector in vectors:
                choices = [vector, f"i({vector})", f"v({vector})"]
                found = [choice for choice in choices if choice.lower() in listed]
                wanted.append(found[0] if found else vector)
            data = rawfile.read(path, wanted)
        except rawfile.RawFileError as error:
            raise TableError(str(error)) from error
        result = {"scale": np.real(data[listed[0]])}
        for vector, key in zip(vectors, wanted):
            result[vector] = data[key.lower()]
        return result


# ------------------------------------------------------------------------------
# Converter into the bank
# ------------------------------------------------------------------------------
def converter_tables(simulator):
    """{rng: (vctrl, iin, floor)} from the converter's DC transfer into the bank."""
    simulator.run("model_vtoi.sp", "model_vtoi")
    tables = {}
    for rng in RANGES:
        data = simulator.read(f"vtoi_{rng}.raw", ["iin_a", "floor_a"])
        vctrl = data["scale"]
        tables[rng] = (vctrl, np.real(data["iin_a"]), float(np.mean(np.real(data["floor_a"]))))
    return tables


# ------------------------------------------------------------------------------
# Ring delays, edges and stage currents against IIN
# ------------------------------------------------------------------------------
def propagate(time, nodes, levels, edge, start):
    """Crossing times of an edge that leaves nodes[0] at start and runs round."""
    times = [start]
    for node, level in zip(nodes[1:], levels[1:]):
        edge = "fall" if edge == "rise" else "rise"
        hits = measure.crossings(time, node, level, edge)
        later = hits[hits > times[-1]]
        if len(later) == 0:
            return None
        times.append(float(later[0]))
    return times


def slope_time(time, value, at, vdd):
    """Full-swing time of an edge, VDD over the slope at its mid-rail crossing."""
    slope = np.interp(at, time, np.gradient(value, time))
    if slope == 0:
        raise TableError(f"edge at {at:g} s has no slope")
    return vdd / abs(slope)


def swing_middles(time, nodes, steady):
    """Middle of each node's own swing after the time steady."""
    settled = time >= steady
    return [0.5 * (np.min(node[settled]) + np.max(node[settled])) for node in nodes]


def ring_edges(time, nodes, vdd, steady):
    """Per position (tpLH, tpHL, rise time, fall time).

    nodes holds n5 and n1 to n5, so position k is driven by nodes[k-1]. The
    edges taken are the last pair that leave node 5 after the time steady
    and go once round the ring.
    """
    # Each node is timed at the middle of its own swing. Node 5 swings to
    # about 0.7 V only near the floor at ff_lv_hot, and node 1 then falls
    # through mid-rail before node 5 rises through it.
    levels = swing_middles(time, nodes, steady)
    rounds = {}
    for edge in ("rise", "fall"):
        found = None
        for start in measure.crossings(time, nodes[0], levels[0], edge)[::-1]:
            if start < steady:
                break
            found = propagate(time, nodes, levels, edge, start)
            if found:
                break
        if not found:
            raise TableError(f"no {edge} of node 5 goes round the ring after {steady:g} s")
        rounds[edge] = found
    rows = []
    for index in range(1, 6):
        # node 5 falling makes the odd positions rise
        rising = rounds["fall" if index % 2 == 1 else "rise"]
        falling = rounds["rise" if index % 2 == 1 else "fall"]
        tplh = rising[index] - rising[index - 1]
        tphl = falling[index] - falling[index - 1]
        if tplh <= 0 or tphl <= 0:
            raise TableError(f"position {index} switches before its input")
        rows.append((tplh, tphl, slope_time(time, nodes[index], rising[index], vdd),
                     slope_time(time, nodes[index], falling[index], vdd)))

    # An edge taken a cycle late still gives positive delays, so the sum is
    # checked against the ring's own period.
    starts = measure.crossings(time, nodes[0], levels[0], "rise")
    period = float(np.mean(np.diff(starts[starts >= steady])))
    total = sum(row[0] + row[1] for row in rows)
    if abs(total / period - 1) > PERIOD_TOLERANCE:
        raise TableError(f"delays add up to {1e12 * total:.1f} ps against the ring's "
                         f"period of {1e12 * period:.1f} ps")
    return rows


def period_guess(iin, rng):
    """A period at least as long as the ring's, from the ring testbench's trend."""
    at_10ua = 3.6e-9 if rng == 0 else 1.9e-9
    return at_10ua * (10e-6 / iin) ** 0.8


def ring_tables(simulator, rng, floor, vdd):
    """Rows of one range, one per IIN step, in ascending IIN."""
    params = {"rng": rng, "ifloor": f"{floor:.6e}"}
    steps, steady = [], {}
    for index, sink in enumerate(RING_SINKS):
        period = period_guess(sink + floor, rng)
        steady[index] = RING_START + 3 * period
        steps.append(RING_STEP.format(sink=f"{sink:.4e}", index=f"{rng}_{index}",
                                      stop=f"{RING_START + 6 * period:.4e}"))
    block = re.compile(r"^alter isink.*?^destroy all\n", re.MULTILINE | re.DOTALL)

    def repeat(body):
        body, count = block.subn(lambda match: "".join(steps), body, count=1)
        if count != 1:
            raise TableError("model_ring.sp has no IIN step to repeat")
        return body

    simulator.run("model_ring.sp", f"model_ring_{rng}", params=params, edit=repeat)
    rows = []
    for index in range(len(RING_SINKS)):
        data = simulator.read(f"ring_op_{rng}_{index}.raw",
                              ["iin_a", "load_a", "psrc_a", "nsrc_a", "vbp_v", "vbn_v"])
        bias = {name: float(np.real(data[name][0])) for name in data if name != "scale"}
        probes = ["v(xdut.n1)", "v(n2)", "v(xdut.n3)", "v(n4)", "v(xdut.n5)"]
        wave = simulator.read(f"ring_{rng}_{index}.raw", probes)
        nodes = [np.real(wave[probe]) for probe in probes[-1:] + probes]
        rows.append({"iin": bias["iin_a"], "load": bias["load_a"], "psource": bias["psrc_a"],
                     "nsource": bias["nsrc_a"], "vbp": bias["vbp_v"], "vbn": bias["vbn_v"],
                     "edges": ring_edges(wave["scale"], nodes, vdd, steady[index])})
    with open(simulator.folder / f"ring_{rng}.csv", "w") as out:
        out.write("iin_ua,load_ua,psource_ua,nsource_ua," + ",".join(
            f"tplh{k}_ps,tphl{k}_ps" for k in range(1, 6)) + "\n")
        for row in rows:
            delays = ",".join(f"{1e12 * edge[0]:.2f},{1e12 * edge[1]:.2f}" for edge in row["edges"])
            out.write(f"{1e6 * row['iin']:.3f},{1e6 * row['load']:.3f},"
                      f"{1e6 * row['psource']:.3f},{1e6 * row['nsource']:.3f},{delays}\n")
    return rows


# ------------------------------------------------------------------------------
# One range of the model
# ------------------------------------------------------------------------------
def build_range(converter, rows):
    vctrl, iin, _ = converter
    currents = {kind: np.array([row[kind] for row in rows]) for kind in ("load", "psource", "nsource")}
    iin_chain = np.array([row["iin"] for row in rows])
    ratios = {kind: Curve(iin_chain, currents[kind] / iin_chain, f"{kind} ratio")
              for kind in currents}
    positions = []
    for index in range(5):
        kind = "cs" if index % 2 == 0 else "csi"
        rise_on = "load" if kind == "cs" else "psource"
        fall_on = "load" if kind == "cs" else "nsource"
        edges = np.array([row["edges"][index] for row in rows])
        positions.append(Position.from_table(
            f"{kind.upper()}{index + 1}", rise_on, fall_on,
            currents[rise_on], edges[:, 0], edges[:, 2],
            currents[fall_on], edges[:, 1], edges[:, 3]))
    bias = {name: Curve(iin_chain, np.array([row[name] for row in rows]), name, shape="linear")
            for name in ("vbp", "vbn")}
    return Range(Curve(vctrl, iin, "converter", shape="linear"), ratios, Ring(positions), bias)


def make_model(simulator, vdd, wanted=RANGES):
    """{rng: Range} at the simulator's corner, for the ranges wanted."""
    converters = converter_tables(simulator)
    ranges = {}
    for rng in wanted:
        rows = ring_tables(simulator, rng, converters[rng][2], vdd)
        ranges[rng] = build_range(converters[rng], rows)
    return ranges
