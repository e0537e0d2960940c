"""Write the kit PCells that one block's layout script places: python pcells.py LIST OUT.gds.

LIST has a line a cell: the name the script places, the kit PCell, and its parameters as key=value.
The kit's PCell library writes fixed files in the temporary folder when it loads, so run this with
TMPDIR set to a folder of the block's own."""

import os
import sys

kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [kit, kit + "/pycell4klayout-api/source/python"]
import pya
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library


def read_list(path):
    devices = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split("#", 1)[0].split()
            if not words:
                continue
            if len(words) < 2 or not all("=" in w for w in words[2:]):
                sys.exit(f"{path}:{number}: expected NAME PCELL KEY=VALUE ...")
            devices[words[0]] = (words[1], dict(w.split("=", 1) for w in words[2:]))
    return devices


# one pcell at a time, each flattened into a plain cell of its own name
pcells = pya.Layout()
out = pya.Layout()
out.dbu = pcells.dbu
for name, (pcell, params) in read_list(sys.argv[1]).items():
    cell = pcells.create_cell(pcell, "SG13_dev", params)
    if cell is None:
        sys.exit(f"pcell {pcell} {params} not built")
    target = out.create_cell(name)
    target.copy_tree(cell)
    target.flatten(True)
out.write(sys.argv[2])
