import os
import sys

kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [kit, kit + "/pycell4klayout-api/source/python"]
import pya
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

# cell name read by filter_core.tcl: (pcell, parameters)
devices = {
    "nhv_4_045": ("nmosHV", {"w": "4u", "l": "0.45u", "ng": "1"}),
    "nhv_2_045": ("nmosHV", {"w": "2u", "l": "0.45u", "ng": "1"}),
    "nhv_100_045_20": ("nmosHV", {"w": "100u", "l": "0.45u", "ng": "20"}),
    "nhv_4_1_2": ("nmosHV", {"w": "4u", "l": "1u", "ng": "2"}),
    "nhv_32_1_16": ("nmosHV", {"w": "32u", "l": "1u", "ng": "16"}),
    "nhv_05_1": ("nmosHV", {"w": "0.5u", "l": "1u", "ng": "1"}),
    "phv_4_1": ("pmosHV", {"w": "4u", "l": "1u", "ng": "1"}),
    "phv_10_04_2": ("pmosHV", {"w": "10u", "l": "0.4u", "ng": "2"}),
    "phv_20_08_4": ("pmosHV", {"w": "20u", "l": "0.8u", "ng": "4"}),
    "phv_2_1": ("pmosHV", {"w": "2u", "l": "1u", "ng": "1"}),
    "rppd_05_65_b1": ("rppd", {"w": "0.5u", "l": "65u", "b": "1"}),
    "cmim_25": ("cmim", {"w": "25u", "l": "25u"}),
    "isolbox_22_10": ("isolbox", {"l": "22u", "w": "10u", "cont_ring": "O"}),
}

# one pcell at a time, each flattened into a plain cell of its own name
pcells = pya.Layout()
out = pya.Layout()
out.dbu = pcells.dbu
for name, (pcell, params) in devices.items():
    cell = pcells.create_cell(pcell, "SG13_dev", params)
    if cell is None:
        sys.exit(f"pcell {pcell} {params} not built")
    target = out.create_cell(name)
    target.copy_tree(cell)
    target.flatten(True)
out.write(sys.argv[1])
