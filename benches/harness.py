"""Plumbing of the command benches: signoff's environment, decks, ngspice runs and netlists."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BIAS_WINDOW_UA = (4.0, 20.0)

# supply and host reference through their source impedances, photodiode with 2 pF and its
# junction, the ADC's
# 2 pF, trim pins through 1 kOhm and a replica of the bias core's R_B
FIXTURE = """
vsup vsup 0 {supply}
rsup vsup vdd 1
vrefs vrefs 0 {reference}
rref vrefs vref 100
ipd iin 0 {light}
cpd iin 0 2p
dpd 0 iin photodiode
.model photodiode d(is=1e-15 cjo=0)
cadc out 0 2p
vt0 t0s 0 0
vt1 t1s 0 0
vt2 t2s 0 0
vt3 t3s 0 0
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
rt3 t3s t3 1k
xdut vdd 0 iin vref out t0 t1 t2 t3 channel
irep 0 rrep 10u
xrrep rrep 0 0 rppd w=1u l=21.15u b=0 m=1
"""


class BenchError(Exception):
    pass


class Environment:
    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, OSError, ValueError) as err:
            raise BenchError(f"signoff environment incomplete: {err}") from None
        pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
        lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
        lines += [f"osdi {pdk / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    def deck(self, title, circuit, control, temp=None):
        header = self.header
        if temp is not None:
            header = re.sub(r"(?im)^\.temp\s+\S+", f".temp {temp}", header)
        return "\n".join([title, header, self.netlist, levels_above(), circuit,
                          ".control", "set filetype=ascii", *control, ".endc", ".end", ""])

    def run(self, name, text):
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        log = self.folder / f"{name}.log"
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=1500)
        output = log.read_text()
        if result.returncode != 0 or re.search(r"(?im)^\s*error|simulation\(s\) aborted|no such vector", output):
            raise BenchError(f"ngspice failed on {name}.sp; see {log}")
        return output


def levels_above():
    return "\n".join((ROOT / "spice" / name).read_text() for name in ("filter_core.spice", "channel.spice"))


def fixture(supply="{vdd}", reference="1.2", light="dc 75u"):
    return FIXTURE.format(supply=supply, reference=reference, light=light)


def printed(output, name):
    match = re.search(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", output)
    if not match:
        raise BenchError(f"ngspice printed no {name}")
    try:
        return float(match.group(1))
    except ValueError:
        raise BenchError(f"{name} is not a number: {match.group(1)}") from None


def bias_in_window(*values):
    low, high = BIAS_WINDOW_UA
    return all(low <= v <= high for v in values)


def main_guard(name, body):
    try:
        return body()
    except BenchError as err:
        print(f"{name}: {err}", file=sys.stderr)
        return 1


# netlists: subcircuits and their instances, for walking the hierarchy
def subcircuits(text, base=None):
    """Every .subckt in a netlist text, following .include lines: name -> (ports, instances)."""
    found = {}
    current = None
    lines = re.sub(r"\n\+", " ", text).splitlines()
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".include":
            path = Path(words[1].strip("\"'"))
            if not path.is_absolute() and base is not None:
                path = base / path
            found.update(subcircuits(path.read_text(), path.parent))
        elif keyword == ".subckt":
            current = (words[1].lower(), [w.lower() for w in words[2:] if "=" not in w], [])
            found[current[0]] = current[1:]
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            nodes = [w.lower() for w in words[1:] if "=" not in w]
            current[2].append((keyword, nodes[-1], nodes[:-1]))
    return found


def devices(library, cell, top, instance, connections):
    """(hierarchical name, nets) of every instance of cell below an instance of top; nets are
    ngspice node names as seen from the bench."""
    found = []

    def walk(subckt, path, outer):
        ports, instances = library[subckt]
        mapping = dict(zip(ports, outer))
        for name, model, nodes in instances:
            nets = [n if n == "0" else mapping.get(n, f"{path}.{n}") for n in nodes]
            if model == cell:
                found.append((f"{path}.{name}", nets))
            elif model in library:
                walk(model, f"{path}.{name}", nets)

    walk(top, instance, connections)
    return found
