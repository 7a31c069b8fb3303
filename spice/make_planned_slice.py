#!/usr/bin/env python3
"""Copies the column slice's schematics to build/planned/ with the pitched floorplan's wire estimates."""

import argparse
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "kimtrimsram.toml"

# PER-LENGTH CAPACITANCE
# fF/um, from probe lines of two lengths added to the drawn slice of commit 0505daf and extracted
PER_UM = {
    "m4_rows": 0.133,    # metal 4 over device rows, VSS metal 4 0.9 um away on one side
    "m4_shield": 0.029,  # that VSS line's share, which the rebuilt rows leave out
    "m4_mim": 0.163,     # metal 4 between the MIM columns
    "m2_plate": 0.155,   # metal 2 under the VSS plates of the MIM block
    "m2_line": 0.213,    # metal 2 with metal 2 neighbours 0.46 um away
}
STACK_FF = 0.28          # vias from metal 2 to metal 4 with their pads
STRAP_UM = 2.04          # metal 4 from a unit's top-plate via to the via column in the middle

# ESTIMATES
# (subcircuit, net): (reason, parts). A part is (fF, "rows") for the wiring that the planned rows,
# rebuilt with the drawing's row generator and extracted alone, carry; (count, "units") for a unit's
# strap and via stack; (count, "stacks"); or (um, key of PER_UM).
ESTIMATES = {
    ("column_slice", "sn"): ("isolation to bank rows, 10.5 um past the decision rows, 3.5 um between SN strips",
                             [(12.9, "rows"), (14.3, "m4_shield"), (10.5, "m4_rows"), (3.5, "m2_plate"), (1, "stacks")]),
    ("column_slice", "snb"): ("as SN, and the five fixed units' straps and their 5.3 um line",
                              [(12.9, "rows"), (14.3, "m4_shield"), (10.5, "m4_rows"), (3.5, "m2_plate"), (1, "stacks"),
                               (5, "units"), (5.3, "m2_line")]),
    ("column_slice", "bl"): ("driver, precharge and isolation rows and the metal 3 line from the array",
                             [(5.0, "rows")]),
    ("column_slice", "blb"): ("mirror of BL", [(5.0, "rows")]),
    ("column_slice", "half_sn_x"): ("bank row, 2.2 um line and the upper unit's strap",
                                    [(0.6, "rows"), (2.2, "m2_line"), (1, "units")]),
    ("column_slice", "half_snb_x"): ("bank row and the 2.2 um line that mirrors SN's half unit",
                                     [(0.6, "rows"), (2.2, "m2_line")]),
    ("column_slice", "half_sn_y"): ("middle plate of the series pair, the lower unit's strap and the tie",
                                    [(0.3, "rows"), (1, "units"), (2.5, "m2_line")]),
    ("vlsa", "sae"): ("row buses over the isolation and sense rows, drop to the tail delay", [(5.3, "rows")]),
    ("vlsa", "sae_b"): ("first tail delay stage to the second and to the kick driver", [(0.8, "rows")]),
    ("vlsa", "kick_g"): ("kick driver output to both kick gates, two drops past the isolation row",
                         [(6.4, "rows")]),
    ("vlsa", "tail"): ("latch row between the two pairs and the tail device", [(4.2, "rows")]),
    ("trim_bank", "x0"): ("bank row, one unit, 15.3 um line in the via column", [(0.7, "rows"), (1, "units"), (15.3, "m2_line")]),
    ("trim_bank", "x1"): ("bank row, two units, 10 um line", [(0.6, "rows"), (2, "units"), (10.0, "m2_line")]),
    ("trim_bank", "x2"): ("bank row, four units, 12.5 um line", [(0.5, "rows"), (4, "units"), (12.5, "m2_line")]),
    ("trim_bank", "x3"): ("bank row, eight units, 17.5 um line", [(1.6, "rows"), (8, "units"), (17.5, "m2_line")]),
    ("trim_reference", "x0"): ("mirror of the bank's switched node without its unit", [(0.7, "rows"), (15.3, "m2_line")]),
    ("trim_reference", "x1"): ("mirror of the bank's switched node without its units", [(0.6, "rows"), (10.0, "m2_line")]),
    ("trim_reference", "x2"): ("mirror of the bank's switched node without its units", [(0.5, "rows"), (12.5, "m2_line")]),
    ("trim_reference", "x3"): ("mirror of the bank's switched node without its units", [(1.6, "rows"), (17.5, "m2_line")]),
}


# BALANCE
# The pitched drawing's SNB wiring differs from the present drawing's, so its fixed units on SNB differ
# too: this size puts the zero crossing near code 8 without mismatch at tt with the estimates above.
BALANCE_UNIT = ("xfix_snb_", "w=1.12 l=1.12")


def rebalanced(text):
    """The slice's text with every fixed unit on SNB drawn at the pitched drawing's size."""
    prefix, size = BALANCE_UNIT
    lines, found = [], 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith(prefix):
            if len(words) < 4 or words[3] != "sky130_fd_pr__cap_mim_m3_1":
                raise ValueError(f"{words[0]} is not a MIM unit")
            line = " ".join(words[:4]) + f" {size}"
            found += 1
        lines.append(line)
    if not found:
        raise ValueError(f"no instance named {prefix}* to rebalance")
    return "\n".join(lines) + "\n"


def estimate(parts):
    """Sum of the parts in fF."""
    unit_ff = STRAP_UM * PER_UM["m4_mim"] + STACK_FF
    total = 0.0
    for amount, kind in parts:
        if kind == "rows":
            total += amount
        elif kind == "units":
            total += amount * unit_ff
        elif kind == "stacks":
            total += amount * STACK_FF
        else:
            total += amount * PER_UM[kind]
    return total


def slice_files(config):
    """Names of the column slice's schematic files, as the models configuration lists them."""
    with open(config, "rb") as handle:
        cells = tomllib.load(handle).get("cell", [])
    for cell in cells:
        if cell.get("name") == "column_slice":
            return [Path(path).name for path in cell["schematic"]]
    raise SystemExit(f"{config}: no column_slice cell")


def logical_lines(text):
    """(first physical line index, joined line) with continuation lines folded in."""
    lines, joined = [], None
    for index, line in enumerate(text.splitlines()):
        if line.startswith("+") and joined is not None:
            joined = (joined[0], joined[1] + " " + line[1:])
            lines[-1] = joined
            continue
        joined = (index, line)
        lines.append(joined)
    return lines


def element_nodes(line):
    """Nodes of an instance, capacitor or resistor line; the rest have none that matter here."""
    words = line.split("$")[0].split()
    if not words:
        return []
    kind = words[0][0].lower()
    if kind == "x":
        plain = [word for word in words[1:] if "=" not in word]
        return plain[:-1]
    if kind in "crld":
        return words[1:3]
    if kind == "m":
        return words[1:5]
    return []


def subcircuits(text):
    """{name: (ports and nodes, index of the .ends line)} of every subcircuit in the text."""
    found, current = {}, None
    for index, line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = (words[1], set(words[2:]))
        elif keyword == ".ends":
            if current is None:
                raise ValueError(f"line {index + 1}: .ends without .subckt")
            found[current[0]] = (current[1], index)
            current = None
        elif current is not None:
            current[1].update(element_nodes(line))
    if current is not None:
        raise ValueError(f"subcircuit {current[0]} has no .ends")
    return found


def capacitor(net, value, reason):
    return f"cw_{net} {net} vss {value:.2f}f $ floorplan estimate: {reason}"


def planned(texts, estimates):
    """The texts with each estimate's capacitor placed before its subcircuit's .ends."""
    where = {}
    for name, text in texts.items():
        for subcircuit, (nodes, ends) in subcircuits(text).items():
            if subcircuit in where:
                raise ValueError(f"subcircuit {subcircuit} is in {where[subcircuit][0]} and in {name}")
            where[subcircuit] = (name, nodes, ends)
    additions = {}
    for (subcircuit, net), (reason, parts) in estimates.items():
        if subcircuit not in where:
            raise ValueError(f"no subcircuit {subcircuit} in {', '.join(texts)}")
        name, nodes, ends = where[subcircuit]
        for needed in (net, "vss"):
            if needed not in nodes:
                raise ValueError(f"{subcircuit} in {name} has no net {needed}")
        if f"cw_{net}" in {line.split()[0] for _, line in logical_lines(texts[name]) if line.split()}:
            raise ValueError(f"{subcircuit} in {name} already has cw_{net}")
        additions.setdefault(name, {}).setdefault(ends, []).append(capacitor(net, estimate(parts), reason))
    out = {}
    for name, text in texts.items():
        lines = text.splitlines()
        for ends in sorted(additions.get(name, {}), reverse=True):
            lines[ends:ends] = ["", "* PITCHED FLOORPLAN WIRING", *additions[name][ends]]
        out[name] = "\n".join(lines) + "\n"
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--source", type=Path, default=ROOT / "spice")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "planned")
    parser.add_argument("--config", type=Path, default=CONFIG)
    args = parser.parse_args()
    texts = {}
    for name in slice_files(args.config):
        path = args.source / name
        if not path.is_file():
            raise SystemExit(f"{path}: missing")
        texts[name] = path.read_text()
    try:
        texts["column_slice.spice"] = rebalanced(texts["column_slice.spice"])
        out = planned(texts, ESTIMATES)
    except ValueError as error:
        raise SystemExit(f"make_planned_slice: {error}")
    args.out.mkdir(parents=True, exist_ok=True)
    for name, text in out.items():
        (args.out / name).write_text(text)
    for (subcircuit, net), (_, parts) in sorted(ESTIMATES.items()):
        print(f"{subcircuit:15s} {net:11s} {estimate(parts):6.2f} fF")


if __name__ == "__main__":
    sys.exit(main())
