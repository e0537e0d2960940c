"""The IP's xschem symbol netlists as the SPICE level: its pins in the .subckt's order."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
XSCHEMRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"


def subckt_ports(text, name):
    match = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*)$", text)
    assert match, f"no .subckt {name}"
    return [w for w in match.group(1).split() if "=" not in w]


def test_channel_symbol_netlists_as_the_spice_level(tmp_path):
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    case = ROOT / "tests" / "cases" / "channel_symbol.sch"
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC),
                    "--tcl", f"set undo_type memory; append XSCHEM_LIBRARY_PATH :{ROOT / 'xschem'}",
                    "-o", str(tmp_path), str(case)],
                   check=True, env={**os.environ, "HOME": str(home), "PDK": "ihp-sg13g2"},
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, timeout=120)
    netlist = (tmp_path / "channel_symbol.spice").read_text()
    instance = re.search(r"(?im)^xip\s+(.*)$", netlist)
    assert instance, "the symbol's instance is missing from the netlist"
    nodes = instance.group(1).split()
    assert nodes[-1] == "channel"
    # the test schematic names each pin's net after its role
    roles = {"vdd": "vdd", "vss": "vss", "iin": "pd", "vref": "ref", "out": "adc",
             "trim0": "code0", "trim1": "code1", "trim2": "code2", "trim3": "code3"}
    ports = subckt_ports((ROOT / "spice" / "channel.spice").read_text(), "channel")
    assert nodes[:-1] == [roles[p] for p in ports]
    include = re.search(r"(?im)^\.include\s+(\S+)$", netlist)
    assert include and Path(include.group(1)).resolve() == (ROOT / "spice" / "channel.spice").resolve()
