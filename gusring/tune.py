# ==============================================================================
# tune.py - Vctrl search for a target frequency, with swing, duty and power
# ==============================================================================
"""Command bench: python3 -m gusring.tune bench/tune.sp

Each point is one ngspice run of the tune deck at a new Vctrl, built on
$SIGNOFF_HEADER and $SIGNOFF_NETLIST. Prints vctrl_v and, where the target was
bracketed, swing_pct, duty_pct, power_uw and power_vddd_uw at the found Vctrl.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from gusring import measure, rawfile
from gusring.post import environment, settled
from gusring.search import bracketed_search

ROOT = Path(__file__).resolve().parent.parent
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def write_spiceinit(folder):
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in OSDI:
        if not (osdi / name).is_file():
            raise SystemExit(f"tune: {osdi / name} is missing")
        lines.append(f"osdi {osdi / name}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def expand(deck, text):
    """Inline the deck's relative .include lines, as signoff does for decks."""
    lines = []
    for line in text.splitlines():
        found = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if found:
            path = (deck.parent / found.group(1)).resolve()
            lines.append(f"* {line.strip()}")
            lines.append(expand(path, path.read_text()))
        else:
            lines.append(line)
    return "\n".join(lines)


def run_deck(folder, name, body, header, netlist):
    """Run BODY as NAME.sp in FOLDER after the header and netlist includes.
    Returns ngspice's exit status, its log text and the log's path."""
    lines = body.splitlines()
    deck = [lines[0], f".include {header}", f".include {netlist}"] + lines[1:]
    path = Path(folder) / f"{name}.sp"
    path.write_text("\n".join(deck) + "\n")
    log = Path(folder) / f"{name}.log"
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                                stdout=out, stderr=subprocess.STDOUT).returncode
    return status, log.read_text(), log


class Point:
    def __init__(self, deck, folder, rng):
        self.deck = deck
        self.folder = folder
        self.rng = rng
        self.body = expand(deck, deck.read_text())
        self.count = 0
        self.vdd = float(environment("VDD"))
        self.vddd = float(environment("VDDD"))
        self.results = {}

    def run(self, vctrl):
        self.count += 1
        name = f"point{self.count}"
        body = re.sub(r"^\.param vctrl\s*=.*$", f".param vctrl = {vctrl:.6f}", self.body,
                      count=1, flags=re.MULTILINE)
        body = re.sub(r"^\.param rng\s*=.*$", f".param rng   = {self.rng}", body,
                      count=1, flags=re.MULTILINE)
        body = body.replace("write run.raw", f"write {name}.raw")
        status, text, log = run_deck(self.folder, name, body,
                                     environment("HEADER"), environment("NETLIST"))
        if status != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|Timestep too small",
                                    text, re.MULTILINE | re.IGNORECASE):
            raise SystemExit(f"tune: ngspice failed at Vctrl {vctrl:.4f} V, see {log}")
        figures = self.measure(self.folder / f"{name}.raw")
        self.results[vctrl] = figures
        with open(self.folder / "tune.csv", "a") as out:
            out.write(f"{vctrl:.6f},{figures['f_hz'] / 1e9:.6f}\n")
        return figures["f_hz"]

    def measure(self, path):
        data = rawfile.read(path, ["v(ckout)", "i(vsupply)", "i(vdigital)"])
        time, clock, supply, digital = settled(data, ["v(ckout)", "i(vsupply)", "i(vdigital)"])
        level = self.vdd / 2
        return {
            "f_hz": measure.frequency(time, clock, level),
            "duty": measure.duty(time, clock, level),
            "swing": measure.swing(time, clock, level),
            # a source's current is positive into its plus node, so supply draw is -i
            "power": -measure.mean_over_cycles(time, supply, clock, level) * self.vdd,
            "power_vddd": -measure.mean_over_cycles(time, digital, clock, level) * self.vddd,
        }


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m gusring.tune DECK")
    deck = (ROOT / argv[1]).resolve()
    folder = Path(environment("DIR"))
    target = float(environment("FTARGET"))
    rng = int(float(environment("RNG")))
    write_spiceinit(folder)
    (folder / "tune.csv").write_text("vctrl_v,f_ghz\n")
    point = Point(deck, folder, rng)
    try:
        result = bracketed_search(point.run, target)
    except (rawfile.RawFileError, measure.MeasureError) as error:
        raise SystemExit(f"tune: {error}")

    print(f"vctrl_v = {result.vctrl:.5f}")
    print(f"search_points = {len(result.points)}")
    if not result.bracketed:
        print(f"tune: {target / 1e9:g} GHz is not between the frequencies at 0.3 and 0.8 V; "
              "Vctrl is extrapolated and no swing, duty or power is given", file=sys.stderr)
        return 0
    figures = point.results[result.vctrl]
    print(f"f_found_ghz = {figures['f_hz'] / 1e9:.5f}")
    print(f"swing_pct = {100 * figures['swing'] / point.vdd:.3f}")
    print(f"duty_pct = {100 * figures['duty']:.3f}")
    print(f"power_uw = {figures['power'] * 1e6:.2f}")
    print(f"power_vddd_uw = {figures['power_vddd'] * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
