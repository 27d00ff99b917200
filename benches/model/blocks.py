#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))

import run_folder  # noqa: E402
from agreement import (BlockResultError, PLUSARGS, discharge_knee,  # noqa: E402
                       format_args, parse_figures, predicted_split_mv, require)

ROWS = 16
COLUMNS = 16
WORST_ROW = 15                  # farthest from the precharge row and the column circuits
READ_WORD = 0x5C3A              # mixed data, so both bitlines of a pair fall somewhere
KIT_CELLS = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_4",
             "sky130_fd_sc_hd__clkbuf_16", "sky130_fd_sc_hd__inv_1"]

# The split is fitted between 30% and 60% of VDD, where the word line is up
# and the cell current at its peak; below that the current still rises with
# the word line. The line starts where it crosses zero (the onset). The knee
# comes from the time to 85% of the full split, which the drawn column holds
# below VDD because BLB follows BL down through their coupling, next to the
# splits that SAE sees (80 to 88% of the full split over the corners).
SLEW_FROM = 0.3
SLEW_TO = 0.6
SPLIT_DEEP = 0.85

# Figures of the block runs that the model does not take
BLOCK_FIGURES = ["sae_rise_ps", "sae_feed_rise_ps", "timer_stage_ns",
                 "bitline_deep_mv", "bitline_deep_ns", "sae_start_split_mv"]


class SimulationError(Exception):
    pass


def supply():
    return float(os.environ["SIGNOFF_VDD"])


def bit(word, column):
    return (word >> column) & 1


# MACRO TEXT
# The blocks are instantiated as the top level of cells/batram.spice does, so
# every deck sees the same nets, wire loads and instance names.
def macro_body():
    text = (ROOT / "cells" / "batram.spice").read_text()
    match = re.search(r"^\.subckt batram (.*?)$(.*?)^\.ends batram", text, re.M | re.S)
    if not match:
        raise SimulationError("cells/batram.spice has no subcircuit batram")
    lines = [line for line in match.group(2).splitlines() if line.strip()]
    return match.group(1).split(), lines


def macro_subckt():
    text = (ROOT / "cells" / "batram.spice").read_text()
    lines = [line for line in text.splitlines() if not line.lower().startswith(".include")]
    return "\n".join(lines) + "\n"


def instance(lines, name):
    for line in lines:
        if line.split()[0] == name:
            return line
    raise SimulationError(f"cells/batram.spice has no instance {name}")


def rename(line, mapping):
    words = line.split()
    return " ".join([words[0]] + [mapping.get(word, word) for word in words[1:]])


def wire_loads(lines, nets):
    return [line for line in lines if line.split()[0].lower().startswith("c")
            and line.split()[1] in nets]


def buffers(nets, level):
    source = "high_src" if level else "low_src"
    return [f"xbuf_{net} {source} vss vss vdd vdd {net} sky130_fd_sc_hd__buf_2" for net in nets]


def cell_start(prefix, word_of_row):
    lines = []
    for row in range(ROWS):
        word = word_of_row(row)
        nodes = []
        for column in range(COLUMNS):
            high = bit(word, column)
            nodes.append(f"v({prefix}xr{row}c{column}_q)={supply() if high else 0}")
            nodes.append(f"v({prefix}xr{row}c{column}_qb)={0 if high else supply()}")
        lines.append(".ic " + " ".join(nodes))
    return lines


def latch_start(prefix, word):
    # The latch starts holding the complement, so every Q and QB moves.
    # rst_node low holds Q high, set_node low holds Q low.
    lines = []
    for column in range(COLUMNS):
        low, high = ("rst_node", "set_node") if bit(word, column) == 0 else ("set_node", "rst_node")
        lines.append(f".ic v({prefix}xout{column}.{low})=0 v({prefix}xout{column}.{high})={supply()}")
    return lines


# OUTPUT LOAD AND TIMING
# Each Q and QB drives one inv_1 and 5 fF of wire. The control lines time its
# first 50% crossing after the start edge into "last", and count it in
# "wrong" if it never crosses or ends short of 90% (or above 10%) of VDD.
def output_load(net):
    return [f"xload_{net} {net} vss vss vdd vdd load_{net} sky130_fd_sc_hd__inv_1",
            f"cwire_{net} {net} vss 5f"]


def output_measures(net, level, start, final_at):
    return [
        "let at = -1",
        f"meas tran at when v({net})=$&half cross=1 td=$&{start}",
        "if at > last",
        "  let last = at",
        "end",
        "if at < 0",
        "  let wrong = wrong + 1",
        "end",
        "let final = -1",
        f"meas tran final find v({net}) at={final_at}",
        f"if final {'<' if level else '>'} {'0.9' if level else '0.1'} * supply",
        "  let wrong = wrong + 1",
        "end",
    ]


# RUNS
def environment():
    try:
        return run_folder.prepare(["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"], KIT_CELLS)
    except run_folder.RunFolderError as error:
        raise SimulationError(str(error)) from None


def fill(template, fields):
    text = (HERE / template).read_text()
    for name, value in fields.items():
        if isinstance(value, list):
            value = "\n".join(value)
        text = text.replace(f"@{name}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise SimulationError(f"{template}: no value for {', '.join(sorted(set(left)))}")
    return text


def simulate(folder, name, deck, figures):
    try:
        output = run_folder.simulate(folder, name, deck)
        return require(parse_figures(output, name), figures, name)
    except run_folder.RunFolderError as error:
        raise SimulationError(str(error)) from None
    except BlockResultError as error:
        raise SimulationError(f"{error}; see {folder / name}.log") from None


def common(folder):
    return {"HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": os.environ["SIGNOFF_NETLIST"]}


# CLK TO WORD LINE
# Everything of the macro but the output latches, so le, le_n, wen, sae,
# pre_n and the word lines carry their own loads.
def clock_to_word_line(folder):
    _, lines = macro_body()
    macro = [line for line in lines if not line.split()[0].startswith("xout")]
    inputs = buffers([f"a{n}" for n in range(4)], 1)
    inputs += buffers(["write"] + [f"d{column}" for column in range(COLUMNS)], 0)
    start = cell_start("xcore.", lambda row: READ_WORD if row == WORST_ROW else 0)
    deck = fill("clock_to_word_line.sp", {**common(folder), "INPUTS": inputs,
                                          "MACRO": macro, "START": start})
    return simulate(folder, "clock_to_word_line", deck, ["clk_to_wl_ns"])


# WORD LINE TO SAE
# Control, timer and decoder, with the decoder's enable fed by a kit buffer.
# The sense amplifiers load SAE with one input high and one low, as at SAE.
def word_line_to_sae(folder):
    _, lines = macro_body()
    macro = [instance(lines, "xcontrol"), instance(lines, "xtimer"),
             rename(instance(lines, "xdecoder"), {"wlen": "wlen_feed"})]
    for column in range(COLUMNS):
        macro.append(rename(instance(lines, f"xsense{column}"),
                            {f"bl{column}": "vdd", f"blb{column}": "vss"}))
    macro += wire_loads(lines, {"sae", "wlen", "le", "le_n", "wen"})
    inputs = buffers([f"a{n}" for n in range(4)], 1) + buffers(["write"], 0)
    deck = fill("word_line_to_sae.sp", {**common(folder), "INPUTS": inputs, "MACRO": macro})
    return simulate(folder, "word_line_to_sae", deck,
                    ["wl_to_sae_ns", "sae_rise_ps", "timer_stage_ns"])


# BITLINE SLEW
# The extracted core with the write driver and sense amplifier of column 0,
# and the row decoder with its latches open on the worst row, so that the word
# line has the macro's own driver and edge. Its cell in column 0 holds 0, so BL
# falls. Times run from the far-end word line, as wl_to_sae_ns does.
def bitline_slew(folder):
    _, lines = macro_body()
    macro = [instance(lines, "xcore"),
             rename(instance(lines, "xdecoder"), {"le": "vdd", "le_n": "vss", "wlen": "wlen_feed"}),
             instance(lines, "xwrite0"), instance(lines, "xsense0")]
    inputs = buffers(["le", "wen", "sae", "d0"], 0) + buffers(["le_n"], 1)
    inputs += buffers([f"a{n}" for n in range(4)], 1)
    start = cell_start("xcore.", lambda row: 0)
    deck = fill("bitline_slew.sp", {**common(folder), "INPUTS": inputs, "MACRO": macro,
                                    "START": start, "WORD_LINE": "wl_far",
                                    "FALLING": "bl0", "HOLDING": "blb0",
                                    "FROM": SLEW_FROM, "TO": SLEW_TO, "DEEP": SPLIT_DEEP})
    figures = simulate(folder, "bitline_slew", deck,
                       ["bitline_slew_mv_per_ns", "bitline_onset_ns", "bitline_full_mv",
                        "bitline_deep_mv", "bitline_deep_ns"])
    try:
        figures["bitline_knee"] = discharge_knee(figures["bitline_slew_mv_per_ns"],
                                                 figures["bitline_full_mv"],
                                                 figures["bitline_deep_mv"],
                                                 figures["bitline_deep_ns"] - figures["bitline_onset_ns"])
    except BlockResultError as error:
        raise SimulationError(f"bitline_slew: {error}; see {folder / 'bitline_slew.log'}") from None
    return figures


# SAE TO Q
# The core with its precharge off and every column circuit, each pair started
# at the split that the model predicts. SAE comes from the macro's control and
# sense timer, their other outputs left on nets of their own.
def sae_to_q(folder, split_mv):
    _, lines = macro_body()
    macro = [rename(instance(lines, "xcore"), {f"wl{row}": "vss" for row in range(ROWS)})]
    macro.append(rename(instance(lines, "xcontrol"),
                        {name: f"{name}_ctl" for name in ["le", "le_n", "pre_n", "wlen", "wen"]}))
    macro.append(instance(lines, "xtimer"))
    for column in range(COLUMNS):
        for name in ["xwrite", "xsense", "xout"]:
            macro.append(instance(lines, f"{name}{column}"))
    macro += wire_loads(lines, {"sae", "le", "le_n", "wen"})
    inputs = buffers(["le", "wen", "write"] + [f"d{column}" for column in range(COLUMNS)], 0)
    inputs += buffers(["le_n"], 1)
    loads, saves, measures = [], [], []
    split = split_mv / 1000
    start = cell_start("xcore.", lambda row: 0) + latch_start("", READ_WORD)
    for column in range(COLUMNS):
        for pin in ["q", "qb"]:
            loads += output_load(f"{pin}{column}")
            saves.append(f"v({pin}{column})")
        # Reading 1 takes BLB down, reading 0 takes BL down.
        falling = f"blb{column}" if bit(READ_WORD, column) else f"bl{column}"
        holding = f"bl{column}" if bit(READ_WORD, column) else f"blb{column}"
        start.append(f".ic v({falling})={supply() - split:.4f} v({holding})={supply()}")
        for pin, level in [("q", bit(READ_WORD, column)), ("qb", 1 - bit(READ_WORD, column))]:
            measures += output_measures(f"{pin}{column}", level, "sae_at", "4.95n")
    deck = fill("sae_to_q.sp", {**common(folder), "INPUTS": inputs, "MACRO": macro,
                                "LOADS": loads, "START": start, "SAVES": " ".join(saves),
                                "MEASURES": measures, "SPLIT": f"{split:.4f}"})
    return simulate(folder, "sae_to_q", deck, ["sae_to_q_ns", "sae_feed_rise_ps"])


# OFFSET SIGMA
# Pelgrom estimate over the input pair and the latch NMOS pair of the
# sense amplifier, with the kit's own threshold-matching coefficient and its
# width and length factor. The latch pair refers to the input about one to
# one, because the input pair leaves saturation while the latch regenerates.
def kit_files():
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    files = {}
    for name in ["models_global.spice", "models_fet.spice"]:
        match = re.search(rf"^\.include\s+\"?(\S*/{name})\"?", header, re.M)
        if not match:
            raise SimulationError(f"{os.environ['SIGNOFF_HEADER']} includes no {name}")
        files[name] = Path(match.group(1))
    return files


def matching_coefficient(models_global):
    match = re.search(r"sw_mm_vth0_sky130_fd_pr__nfet_01v8\s*=\s*([-\d.eE+]+)",
                      models_global.read_text())
    if not match:
        raise SimulationError(f"{models_global}: no sw_mm_vth0_sky130_fd_pr__nfet_01v8")
    return float(match.group(1))


def size_factor(models_fet):
    # delvto scales swx_vth by a factor of l and w; that factor is read from the
    # kit and evaluated here with swx_vth set to 1.
    text = models_fet.read_text()
    block = re.search(r"^\.subckt\s+sky130_fd_pr__nfet_01v8\s.*?^\.ends", text, re.M | re.S)
    if not block:
        raise SimulationError(f"{models_fet}: no subcircuit sky130_fd_pr__nfet_01v8")
    match = re.search(r"delvto\s*=\s*\{swx_vth\*([^}]*)\}", block.group(0))
    if not match:
        raise SimulationError(f"{models_fet}: the delvto of sky130_fd_pr__nfet_01v8 has an unknown form")
    expression = match.group(1)
    if not re.fullmatch(r"[\d.()*/+\-wl\s]+", expression):
        raise SimulationError(f"{models_fet}: delvto factor '{expression}' has unknown terms")
    return lambda w, l: eval(expression, {"__builtins__": {}}, {"w": w, "l": l})


# The pairs are found by net name, so a drawn amplifier can have its devices
# renumbered, split into fingers and flanked by dummies. Magic may name either
# end of a channel the drain, so a side is the NMOS on one gate between one
# pair of channel nets. Devices gated by a supply are dummies and drop out.
PAIR_GATES = {"input": ("bl", "blb"), "latch": ("sa_q_n", "sa_qb_n")}
SUPPLY_PORTS = ("vdd", "vss")


def subcircuit(text, name):
    text = re.sub(r"\n\+", " ", text.lower())
    block = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S)
    if not block:
        raise SimulationError(f"no subcircuit {name}")
    return block.group(1).split(), block.group(2).splitlines()


def nmos_devices(lines):
    devices = []
    for line in lines:
        line = line.split("$")[0]
        words = line.split()
        if len(words) < 6 or not re.search(r"(^|__)nfet_01v8$", words[5]):
            continue
        values = dict(re.findall(r"\b(\w+)\s*=\s*(\S+)", line))
        try:
            w, l = float(values["w"]), float(values["l"])
            count = float(values.get("m", values.get("mult", 1)))
        except (KeyError, ValueError):
            raise SimulationError(f"sense_amp device {words[0]} has no plain w and l: {line.strip()}") from None
        devices.append({"gate": words[2], "channel": frozenset((words[1], words[3])),
                        "area": w * l * count, "l": l})
    return devices


def sense_amp_pairs(text):
    """Total W x L and the length of each side of the input and latch pairs."""
    ports, lines = subcircuit(text, "sense_amp")
    missing = [net for net in SUPPLY_PORTS if net not in ports]
    if missing:
        raise SimulationError(f"sense_amp has no port {', '.join(missing)}")
    sides = {}
    for device in nmos_devices(lines):
        if device["gate"] not in SUPPLY_PORTS:
            sides.setdefault(device["gate"], {}).setdefault(device["channel"], []).append(device)

    pairs = {}
    for pair, gates in PAIR_GATES.items():
        found = []
        for gate in gates:
            groups = sides.get(gate, {})
            if not groups:
                raise SimulationError(f"sense_amp {pair} pair has no NMOS on {gate}")
            if len(groups) > 1:
                nets = "; ".join(" and ".join(sorted(channel)) for channel in groups)
                raise SimulationError(f"sense_amp {pair} pair: the NMOS on {gate} join different nets ({nets})")
            devices = next(iter(groups.values()))
            lengths = {device["l"] for device in devices}
            if len(lengths) != 1:
                raise SimulationError(f"sense_amp {pair} pair: the fingers on {gate} have lengths {sorted(lengths)}")
            found.append((sum(device["area"] for device in devices), lengths.pop()))
        (area, length), (other_area, other_length) = found
        if not math.isclose(area, other_area, rel_tol=1e-6) or length != other_length:
            raise SimulationError(f"sense_amp {pair} pair is not matched: {gates[0]} side {area:g} um2 "
                                  f"at l={length:g}, {gates[1]} side {other_area:g} um2 at l={other_length:g}")
        pairs[pair] = (area, length)
    return pairs


def pelgrom_sigma_mv(pairs, coefficient, factor):
    variance = 0.0
    for area, length in pairs.values():
        device = coefficient / math.sqrt(area) * factor(area / length, length)
        variance += 2 * device ** 2
    return math.sqrt(variance) * 1e3


def offset_sigma():
    files = kit_files()
    coefficient = matching_coefficient(files["models_global.spice"])
    factor = size_factor(files["models_fet.spice"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    try:
        pairs = sense_amp_pairs(Path(netlist).read_text())
    except SimulationError as error:
        raise SimulationError(f"{netlist}: {error}") from None
    return {"offset_sigma_mv": pelgrom_sigma_mv(pairs, coefficient, factor)}


# ALL BLOCKS
def run_blocks():
    folder = environment()
    figures = {}
    figures.update(clock_to_word_line(folder))
    figures.update(word_line_to_sae(folder))
    figures.update(bitline_slew(folder))
    split = predicted_split_mv(figures["bitline_slew_mv_per_ns"], figures["bitline_full_mv"],
                               figures["bitline_knee"],
                               figures["wl_to_sae_ns"] - figures["bitline_onset_ns"])
    figures["sae_start_split_mv"] = split
    figures.update(sae_to_q(folder, split))
    figures.update(offset_sigma())
    (folder / "model.args").write_text(format_args(figures))
    return figures


def main():
    try:
        figures = run_blocks()
    except (SimulationError, BlockResultError) as error:
        print(f"block runs failed: {error}", file=sys.stderr)
        return 1
    for name in PLUSARGS + BLOCK_FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
