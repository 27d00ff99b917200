#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(HERE.parent / "model"))
sys.path.insert(0, str(ROOT / "scripts"))

import blocks  # noqa: E402
import run_folder  # noqa: E402
from agreement import BlockResultError, parse_figures, require  # noqa: E402
from gen_batram import METERS  # noqa: E402

READ_DECK = ROOT / "benches" / "read.sp"
TIMED_READS = 2
CYCLE_NS = 10


class EnergyError(Exception):
    pass


# READ DECK
# Both runs play benches/read.sp itself, with its includes pointed at the run
# folder and the kit, and with the lines below added to its control block.
def read_deck(top, model, saves, lines):
    text = READ_DECK.read_text()
    edits = [
        (".include ../cells/batram.spice\n",
         f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
         f".include kit_cells.spice\n.include {top}\n"),
        (".include read_schedule.inc\n", f".include {ROOT / 'benches' / 'read_schedule.inc'}\n"),
        (".include array_start.inc\n", f".include {ROOT / 'benches' / 'array_start.inc'}\n"),
        ("$ROOT/", f"{ROOT}/"),
        (" vddm 0 batram\n", f" vddm 0 {model}\n"),
        ("\n.control\n", "\n" + "".join(f".save {save}\n" for save in saves) + ".control\n"),
        ("\n.endc\n", "\n" + "\n".join(lines) + "\n.endc\n"),
    ]
    for old, new in edits:
        if text.count(old) != 1:
            raise EnergyError(f"{READ_DECK} holds '{old.strip()}' {text.count(old)} times, not once")
        text = text.replace(old, new)
    return text


def subcircuit_file(folder, source, name):
    # The cells come from $SIGNOFF_NETLIST, so the top's own includes go.
    lines = [line for line in source.read_text().splitlines()
             if not line.lower().startswith(".include")]
    (folder / name).write_text("\n".join(lines) + "\n")
    return name


# CYCLE ENERGY
# Each timed read's cycle runs 10 ns from its CLK rise at 50%, found as the
# read bench finds it. The macro's source delivers the current (negative),
# and each meter carries it into its block (positive).
def meter(name):
    return f"i(v.xdut.v{name})"


def integral(k, label, current, start, stop, sign=""):
    name = f"cycle{k}_{label}"
    return [f"meas tran {name}_q integ {current} from=$&cycle{k}_{start} to=$&cycle{k}_{stop}",
            f"let {name}_pj = {sign}{name}_q * supply * 1e12",
            f'echo "{name}_pj = $&{name}_pj"']


def cycle_lines(k):
    return [
        f"let cycle{k}_from = timed{k}_rise - 1e-9",
        f"meas tran cycle{k}_clk when v(clk)=$&half rise=1 td=$&cycle{k}_from",
        f"let cycle{k}_end = cycle{k}_clk + {CYCLE_NS}e-9",
    ] + integral(k, "macro", "i(vmacro)", "clk", "end", sign="-")


def meter_lines(k):
    lines = []
    for name in METERS:
        lines += integral(k, name, meter(name), "clk", "end")
    return lines


# CORE WHILE PRECHARGING
# The core's charge while pre_n is below 50%: the end of the previous
# precharge up to its rise after CLK, and the next precharge from its fall.
def precharge_lines(k):
    return [
        f"meas tran cycle{k}_pre_off when v(xdut.pre_n)=$&half rise=1 td=$&cycle{k}_clk",
        f"meas tran cycle{k}_pre_on when v(xdut.pre_n)=$&half fall=1 td=$&cycle{k}_pre_off",
    ] + integral(k, "core_before", meter("core"), "clk", "pre_off") \
      + integral(k, "core_after", meter("core"), "pre_on", "end")


# SAE
# Control from the timer output rising through 50% to the CLK fall, where
# only its SAE driver stage switches, and the amplifiers while SAE rises
# from 10% to 90%.
def sae_lines(k):
    return [
        f"meas tran cycle{k}_tmr_up when v(xdut.tmr)=$&half rise=1 td=$&cycle{k}_clk",
        f"meas tran cycle{k}_clk_down when v(clk)=$&half fall=1 td=$&cycle{k}_clk",
        f"meas tran cycle{k}_sae_low when v(xdut.sae)=$&low rise=1 td=$&cycle{k}_clk",
        f"meas tran cycle{k}_sae_high when v(xdut.sae)=$&high rise=1 td=$&cycle{k}_clk",
    ] + integral(k, "control_sae", meter("control"), "tmr_up", "clk_down") \
      + integral(k, "sense_sae_rise", meter("sense"), "sae_low", "sae_high")


# KICK ON THE HIGH BITLINE
# Every column's high bitline at SAE 10% (before the kick), its lowest level
# from there to the start of precharge (pre_n falling through 90%), and its
# level at that start. Each measure starts from -1, because a failed measure
# keeps its old value.
def kick_lines(k):
    lines = [
        f"meas tran cycle{k}_pre_start when v(xdut.pre_n)=$&high fall=1 td=$&cycle{k}_pre_off",
        f"let cycle{k}_kick = 0",
        f"let cycle{k}_restored = 0",
        f"let cycle{k}_missing = 0",
        "let c = 0",
        "while c < 16",
        f"  let bit = floor(timed{k}_word / 2^c) - 2 * floor(timed{k}_word / 2^(c + 1))",
        "  let high_before = -1",
        "  let high_lowest = -1",
        "  let high_start = -1",
    ]
    for condition, line in [("if bit > 0.5", "bl"), ("else", "blb")]:
        lines += [
            f"  {condition}",
            f"    meas tran high_before find v(xdut.{line}{{$&c}}) at=$&cycle{k}_sae_low",
            f"    meas tran high_lowest min v(xdut.{line}{{$&c}}) from=$&cycle{k}_sae_low to=$&cycle{k}_pre_start",
            f"    meas tran high_start find v(xdut.{line}{{$&c}}) at=$&cycle{k}_pre_start",
        ]
    lines += [
        "  end",
        "  if high_before < 0 or high_lowest < 0 or high_start < 0",
        f"    let cycle{k}_missing = cycle{k}_missing + 1",
        "  end",
        f"  let cycle{k}_kick = cycle{k}_kick + (high_before - high_lowest) / 16",
        f"  let cycle{k}_restored = cycle{k}_restored + (high_start - high_lowest) / 16",
        "  let c = c + 1",
        "end",
        f"if cycle{k}_missing = 0",
        f"  let cycle{k}_kick_mv = cycle{k}_kick * 1e3",
        f"  let cycle{k}_restored_mv = cycle{k}_restored * 1e3",
        f'  echo "cycle{k}_kick_mv = $&cycle{k}_kick_mv"',
        f'  echo "cycle{k}_restored_mv = $&cycle{k}_restored_mv"',
        "end",
    ]
    return lines


def unmetered_lines():
    lines = ["", "* ENERGY BY CYCLE"]
    for k in range(TIMED_READS):
        lines += cycle_lines(k)
    return lines


METERED_FIGURES = (["macro_pj", "core_before_pj", "core_after_pj", "control_sae_pj",
                    "sense_sae_rise_pj", "kick_mv", "restored_mv"]
                   + [f"{name}_pj" for name in METERS])


def metered_lines():
    lines = ["", "* ENERGY BY BLOCK AND CYCLE"]
    for k in range(TIMED_READS):
        lines += cycle_lines(k) + meter_lines(k) + precharge_lines(k) + sae_lines(k) + kick_lines(k)
    saves = [meter(name) for name in METERS] + ["v(xdut.tmr)"]
    lines += ["wrdata energy_wave.txt v(clk) v(xdut.tmr) v(xdut.sae) v(xdut.pre_n) v(xdut.wl15) "
              "v(xdut.bl0) v(xdut.blb0) " + " ".join(meter(name) for name in METERS)]
    return saves, lines


# FIGURES
# The read bench's energy_pj is the larger of the two timed reads' cycle
# energies, and the blocks are taken over that same cycle of the metered run.
def worst_cycle(unmetered):
    names = [f"cycle{k}_macro_pj" for k in range(TIMED_READS)]
    figures = require(unmetered, ["energy_pj"] + names, "unmetered")
    energies = [figures[name] for name in names]
    worst = max(range(TIMED_READS), key=lambda k: energies[k])
    if not math.isclose(energies[worst], figures["energy_pj"], rel_tol=1e-4):
        raise EnergyError(f"the read bench's energy_pj {figures['energy_pj']:g} pJ is none of the "
                          f"cycle energies {', '.join(f'{value:g}' for value in energies)} pJ")
    return worst


def positive(value, what):
    if not math.isfinite(value) or value <= 0:
        raise EnergyError(f"{what} is {value:g}, not a positive energy")
    return value


def breakdown(unmetered, metered):
    """Figures from the printed values of the unmetered and the metered run."""
    k = worst_cycle(unmetered)
    names = [f"cycle{k}_{name}" for name in METERED_FIGURES]
    chosen = dict(zip(METERED_FIGURES, require(metered, names, "metered").values()))
    total = positive(unmetered["energy_pj"], "the unmetered energy_pj")
    figures = {"energy_pj": total}
    for name in METERS:
        figures[f"energy_{name}_pj"] = chosen[f"{name}_pj"]
    parts = positive(sum(chosen[f"{name}_pj"] for name in METERS), "the sum of the blocks")
    figures["energy_sum_pj"] = parts
    figures["energy_difference_pct"] = abs(parts - total) / total * 100
    figures["energy_metered_pj"] = chosen["macro_pj"]
    for name in METERS:
        figures[f"share_{name}_pct"] = chosen[f"{name}_pj"] / parts * 100

    precharge = chosen["core_before_pj"] + chosen["core_after_pj"]
    figures["core_precharge_pj"] = precharge
    figures["core_access_pj"] = chosen["core_pj"] - precharge
    for name in ["control_sae_pj", "sense_sae_rise_pj", "kick_mv", "restored_mv"]:
        figures[name] = chosen[name]
    figures["worst_timed_read"] = k
    return figures


def simulate(folder, name, deck, names):
    try:
        output = run_folder.simulate(folder, name, deck)
    except run_folder.RunFolderError as error:
        raise EnergyError(str(error)) from None
    return printed(output, names, name)


def printed(output, names, source):
    figures = parse_figures(output, source)
    errors = require(figures, ["readback_errors"], source)["readback_errors"]
    if errors != 0:
        raise EnergyError(f"{source}: {errors:g} outputs read back wrong")
    return require(figures, names, source)


def cycle_names(names):
    return [f"cycle{k}_{name}" for k in range(TIMED_READS) for name in names]


# RUNS
def run():
    folder = blocks.environment()
    top = subcircuit_file(folder, ROOT / "cells" / "batram.spice", "batram_top.spice")
    deck = read_deck(top, "batram", [], unmetered_lines())
    names = ["energy_pj"] + cycle_names(["macro_pj"])
    unmetered = simulate(folder, "unmetered", deck, names)

    metered_top = subcircuit_file(folder, HERE / "batram_metered.spice", "batram_metered.spice")
    saves, lines = metered_lines()
    deck = read_deck(metered_top, "batram_metered", saves, lines)
    metered = simulate(folder, "metered", deck, cycle_names(METERED_FIGURES))
    return breakdown(unmetered, metered)


def main():
    try:
        figures = run()
    except (blocks.SimulationError, BlockResultError, EnergyError) as error:
        print(f"energy bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
