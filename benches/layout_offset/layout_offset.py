#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(HERE.parent))

import run_folder  # noqa: E402

KIT_CELLS = ["sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__inv_1"]
SEARCH_RANGE_MV = 80.0

# The drawn amplifier comes from the sign-off netlist, the schematic one from
# cells/sense_amp.spice under a name of its own.
VIEWS = {"extracted": "sense_amp", "schematic": "sense_amp_schematic"}

# The output latch's input loading alone pulls the amplifier about 2 mV toward
# the value that the latch holds, so each view is searched from both states.
# The node named is the one that starts low.
HELD = {"holding_1": "rst_node", "holding_0": "set_node"}

OFFSET = re.compile(r"^\s*offset_mv\s*=\s*(\S+)\s*$", re.M)


class OffsetError(Exception):
    pass


# ARITHMETIC
def parse_offset(text, source):
    """The offset in mV that one search printed."""
    if "offset search failed" in text:
        raise OffsetError(f"{source}: the search failed or left +-{SEARCH_RANGE_MV:g} mV")
    values = OFFSET.findall(text)
    if len(values) != 1:
        raise OffsetError(f"{source}: {len(values)} offset_mv lines, not one")
    try:
        value = float(values[0])
    except ValueError:
        raise OffsetError(f"{source}: offset_mv is '{values[0]}', not a number") from None
    if not math.isfinite(value) or abs(value) >= SEARCH_RANGE_MV:
        raise OffsetError(f"{source}: offset_mv = {values[0]} is outside +-{SEARCH_RANGE_MV:g} mV")
    return value


def mean(values):
    if not values:
        raise OffsetError("no offsets to average")
    return sum(values) / len(values)


def layout_offset(extracted, schematic):
    """|mean of the extracted searches - mean of the schematic searches|, mV."""
    return abs(mean(extracted) - mean(schematic))


# DECKS
def schematic_subckt():
    text = (ROOT / "cells" / "sense_amp.spice").read_text()
    lines = []
    for line in text.splitlines():
        line = re.sub(r"\s\$.*$", "", line)
        lines.append(re.sub(r"^\.subckt\s+sense_amp\b", f".subckt {VIEWS['schematic']}", line))
    if not any(line.startswith(f".subckt {VIEWS['schematic']} ") for line in lines):
        raise OffsetError("cells/sense_amp.spice has no subcircuit sense_amp")
    return "\n".join(lines) + "\n"


def environment():
    try:
        folder = run_folder.prepare(["SIGNOFF_HEADER", "SIGNOFF_NETLIST"], KIT_CELLS)
    except run_folder.RunFolderError as error:
        raise OffsetError(str(error)) from None
    (folder / "sense_amp_schematic.spice").write_text(schematic_subckt())
    return folder


def search(folder, view, held):
    name = f"{view}_{held}"
    deck = (HERE / "search.sp").read_text()
    fields = {"HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": os.environ["SIGNOFF_NETLIST"],
              "SCHEMATIC": str(folder / "sense_amp_schematic.spice"),
              "AMPLIFIER": VIEWS[view], "START": f".ic v(xlatch.{HELD[held]})=0"}
    for field, value in fields.items():
        deck = deck.replace(f"@{field}@", value)
    try:
        output = run_folder.simulate(folder, name, deck)
    except run_folder.RunFolderError as error:
        raise OffsetError(str(error)) from None
    return parse_offset(output, name)


def main():
    try:
        folder = environment()
        offsets = {view: {held: search(folder, view, held) for held in HELD} for view in VIEWS}
        means = {view: mean(list(values.values())) for view, values in offsets.items()}
        figure = layout_offset(list(offsets["extracted"].values()),
                               list(offsets["schematic"].values()))
    except OffsetError as error:
        print(f"layout offset: {error}", file=sys.stderr)
        return 1
    for view, values in offsets.items():
        for held, value in values.items():
            print(f"{view}_{held}_mv = {value:.4f}")
    for view, value in means.items():
        print(f"{view}_mean_mv = {value:.4f}")
    print(f"layout_offset_mv = {figure:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
