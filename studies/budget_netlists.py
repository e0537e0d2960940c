"""Netlists of the offset, noise and cutoff budgets: copies of the schematic netlists or of the
extractions with the mismatch of every kit device outside one block switched off (the kit's
per-instance mm_ok=0).

    python3 studies/budget_netlists.py schematic build/netlist build/budget/schematic
    python3 studies/budget_netlists.py extracted build/extracted build/budget/extracted

writes OUT/VARIANT/{tia,filter_core,bias,dac}.spice for each variant below. In the schematic's
filter_core, VDBA1 (instance x1) takes its own copy of the vdba subcircuit, vdba1, so that its
devices can differ from those of VDBA2 and VDBA3, and the pair and mirror are found by instance
name. The extracted filter_core is flat: VDBA1's pair is found by its emitters on it1 and its
mirror by its gates on x1_g1 (M1, M2) and x1_vcp (the cascodes M3, M4)."""

import re
import sys
from pathlib import Path

CELLS = ("tia", "filter_core", "bias", "dac")
# kit subcircuits whose mismatch sections take mm_ok
KIT_DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos", "npn13g2", "rppd",
               "rhigh", "rsil", "cap_cmim"}
# unit npn13G2 a side of each VDBA's input pair
PAIR_UNITS = 24
PAIR = {f"xq{side}{k}" for side in "pn" for k in range(1, PAIR_UNITS + 1)}
MIRROR = {"xm1", "xm2", "xm3", "xm4"}
# the extraction's VDBA1: the pair's shared emitter node, and the mirror's and cascodes' gate nodes
PAIR_EMITTER = "it1"
MIRROR_GATES = {"x1_g1", "x1_vcp"}
SOURCES = ("schematic", "extracted")
# the dVBE/R core: 4 unit npn13G2 against 32, and R_B (three series stripes)
CORE = {f"xq1_{k}" for k in range(1, 5)} | {f"xq2_{k}" for k in range(1, 33)} | {"xrb1", "xrb2", "xrb3"}


# a device is (cell, subckt, instance, nodes, model), all lower case
def in_tia(cell, subckt, name, nodes, model):
    return cell == "tia"


def in_pair(cell, subckt, name, nodes, model):
    if subckt == "filter_core":
        return model == "npn13g2" and nodes[2] == PAIR_EMITTER
    return subckt == "vdba1" and name in PAIR


def in_mirror(cell, subckt, name, nodes, model):
    if subckt == "filter_core":
        return model == "sg13_hv_pmos" and nodes[1] in MIRROR_GATES
    return subckt == "vdba1" and name in MIRROR


def in_bias(cell, subckt, name, nodes, model):
    return cell == "bias"


def in_dac(cell, subckt, name, nodes, model):
    return cell == "dac"


def in_rest(*key):
    return not any(block(*key) for block in (in_tia, in_pair, in_mirror))


VARIANTS = {
    "all": ("every device", lambda *key: True),
    "none": ("no device", lambda *key: False),
    "tia": ("the TIA's devices", in_tia),
    "pair": (f"VDBA1's {2 * PAIR_UNITS} npn13G2 of the input pair", in_pair),
    "mirror": ("VDBA1's pmos mirror M1, M2 and its cascodes M3, M4", in_mirror),
    "rest": ("every device outside the TIA, VDBA1's pair and VDBA1's mirror", in_rest),
    "bias": ("the bias cell's devices", in_bias),
    "dac": ("the DAC's devices", in_dac),
}
# devices each variant must hold switched on, as a check that the netlists are the ones expected: the
# extraction draws M1 and M2 as four fingers each and M3 and M4 as two
EXPECTED = {"schematic": {"pair": 2 * PAIR_UNITS, "mirror": 4},
            "extracted": {"pair": 2 * PAIR_UNITS, "mirror": 12}}


class NetlistError(Exception):
    pass


def cards(text):
    """Lines of a netlist with continuation lines joined."""
    return re.sub(r"\n\+", " ", text).splitlines()


def split(cell, text, kind):
    """The netlist of one cell as (subckt or None, line); in the schematic, filter_core's x1 is
    pointed at vdba1 and the vdba subcircuit is repeated under that name."""
    lines = cards(text)
    out = []
    subckt = None
    body = []
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            subckt = words[1].lower()
        if kind == "schematic" and cell == "filter_core" and subckt == "filter_core" and keyword == "x1":
            if words[-1].lower() != "vdba":
                raise NetlistError(f"filter_core: x1 is a {words[-1]}, not a vdba")
            line = " ".join(words[:-1] + ["vdba1"])
        out.append((subckt, line))
        if subckt == "vdba":
            body.append(line)
        if keyword == ".ends":
            subckt = None
    if kind == "schematic" and cell == "filter_core":
        if not body:
            raise NetlistError("filter_core: the netlist holds no vdba subcircuit")
        copy = [re.sub(r"(?i)^\.subckt\s+vdba\b", ".subckt vdba1", body[0])] + body[1:]
        out += [(None, "")] + [("vdba1", line) for line in copy]
    return out


def device(line):
    """(instance name, nodes, kit model) of a kit device line, else None."""
    words = line.split()
    if not words or not words[0].lower().startswith("x"):
        return None
    nodes = [w.lower() for w in words[1:] if "=" not in w]
    model = nodes[-1] if nodes else ""
    return (words[0].lower(), nodes[:-1], model) if model in KIT_DEVICES else None


def variant_text(cell, parts, source, name):
    about, chosen = VARIANTS[name]
    lines = [f"* generated by studies/budget_netlists.py from {source}: mismatch on in {about} only",
             "* (kit mm_ok=0 on every other device); do not edit"]
    on = []
    for subckt, line in parts:
        found = device(line)
        if found and subckt is None:
            raise NetlistError(f"{source}: device outside a subcircuit: {line}")
        if found:
            if re.search(r"(?i)\bmm_ok\s*=", line):
                raise NetlistError(f"{source}: {found[0]} already sets mm_ok")
            if chosen(cell, subckt, *found):
                on.append((cell, subckt, found[0]))
            else:
                line += " mm_ok=0"
        elif line.split() and line.split()[0].lower().startswith("x") and subckt is not None:
            model = [w for w in line.split()[1:] if "=" not in w][-1].lower()
            if model not in ("vdba", "vdba1", "cap_array"):
                raise NetlistError(f"{source}: {line.split()[0]} is neither a kit device nor a known cell")
        lines.append(line)
    return "\n".join(lines) + "\n", on


def main(argv):
    if len(argv) != 3 or argv[0] not in SOURCES:
        print("usage: python3 studies/budget_netlists.py {schematic,extracted} NETLIST_DIR OUT_DIR", file=sys.stderr)
        return 2
    kind, source, target = argv[0], Path(argv[1]), Path(argv[2])
    try:
        parts = {cell: split(cell, (source / f"{cell}.spice").read_text(), kind) for cell in CELLS}
        every = set()
        counts = {}
        for name in VARIANTS:
            folder = target / name
            folder.mkdir(parents=True, exist_ok=True)
            chosen = []
            for cell in CELLS:
                text, on = variant_text(cell, parts[cell], source / f"{cell}.spice", name)
                (folder / f"{cell}.spice").write_text(text)
                chosen += on
            counts[name] = chosen
            if name == "all":
                every = set(chosen)
        blocks = ("tia", "pair", "mirror", "rest")
        union = [key for name in blocks for key in counts[name]]
        if len(union) != len(set(union)) or set(union) != every:
            raise NetlistError("the blocks do not split the devices into parts that each hold a device once")
        if counts["none"]:
            raise NetlistError("the variant with no mismatch still has devices switched on")
        for name, count in EXPECTED[kind].items():
            if len(counts[name]) != count:
                raise NetlistError(f"{name}: {len(counts[name])} devices switched on, {count} expected")
        for name in ("bias", "dac"):
            if set(counts[name]) != {key for key in every if key[0] == name}:
                raise NetlistError(f"{name}: the devices switched on are not those of the cell {name}")
        # the extraction names its devices X0, X1 ...: only the schematic's core is checked by name
        core = {key[2] for key in counts["bias"]} & CORE
        if kind == "schematic" and core != CORE:
            raise NetlistError(f"bias: {len(core)} of the core's {len(CORE)} npn13G2 and R_B found")
        for name in VARIANTS:
            print(f"{name}: mismatch on in {len(counts[name])} of {len(every)} kit devices")
    except (OSError, NetlistError) as err:
        print(f"budget_netlists: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
