#!/usr/bin/env python3
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(HERE))

import blocks  # noqa: E402
from agreement import (BlockResultError, access_error_pct, parse_figures,  # noqa: E402
                       read_args, require, split_error_pct)


# MODEL IN ICARUS
def run_model(folder):
    values = read_args(folder / "model.args")
    binary = (folder / "model.vvp").resolve()
    sources = [ROOT / "rtl" / "batram_model.sv", HERE / "model_tb.sv"]
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(s) for s in sources],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise blocks.SimulationError(f"iverilog failed: {compile_run.stderr.strip()}")
    plusargs = [f"+{name}={value:.6g}" for name, value in values.items()]
    result = subprocess.run(["vvp", "-n", str(binary)] + plusargs, cwd=folder,
                            capture_output=True, text=True)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise blocks.SimulationError(f"vvp exited with {result.returncode}; see {folder / 'model.log'}")
    figures = parse_figures(result.stdout, "model")
    errors = require(figures, ["model_readback_errors"], "model")["model_readback_errors"]
    if errors != 0:
        raise blocks.SimulationError(f"the model read back {errors:g} wrong outputs; see {folder / 'model.log'}")
    return require(figures, ["access_ns", "split_mv", "margin_mv"], "model")


# TRANSISTOR READ
# One read of the worst row on the whole macro, from a start state. Access
# runs from the CLK pin at 50% to the last of the 32 Q and QB crossings.
def transistor_read(folder):
    word = blocks.READ_WORD
    (folder / "batram_top.spice").write_text(blocks.macro_subckt())
    inputs = blocks.buffers([f"a{n}" for n in range(4)], 1)
    inputs += blocks.buffers(["write"] + [f"d{column}" for column in range(blocks.COLUMNS)], 0)
    start = blocks.cell_start("xdut.xcore.", lambda row: word if row == blocks.WORST_ROW else ~word)
    start += blocks.latch_start("xdut.", word)
    loads, saves, measures = [], [], []
    for column in range(blocks.COLUMNS):
        one = blocks.bit(word, column)
        falling = f"xdut.blb{column}" if one else f"xdut.bl{column}"
        holding = f"xdut.bl{column}" if one else f"xdut.blb{column}"
        saves += [f"v({falling})", f"v({holding})"]
        measures += [
            "let low_side = -1",
            "let high_side = -1",
            f"meas tran low_side find v({falling}) at=$&sae_at",
            f"meas tran high_side find v({holding}) at=$&sae_at",
            "if high_side - low_side < split",
            "  let split = high_side - low_side",
            "end",
        ]
        for pin, level in [("q", one), ("qb", 1 - one)]:
            net = f"{pin}{column}"
            loads += blocks.output_load(net)
            saves.append(f"v({net})")
            measures += blocks.output_measures(net, level, "clk_at", "6.85n")
    deck = blocks.fill("macro_read.sp", {**blocks.common(folder), "INPUTS": inputs,
                                         "LOADS": loads, "START": start,
                                         "SAVES": " ".join(saves), "MEASURES": measures})
    return blocks.simulate(folder, "macro_read", deck,
                           ["transistor_access_ns", "transistor_wl_ns",
                            "transistor_sae_ns", "transistor_split_mv"])


def main():
    try:
        figures = blocks.run_blocks()
        folder = Path(blocks.environment())
        figures.update(run_model(folder))
        # The SAE-to-Q run started from the split that the blocks predicted,
        # so the model's own split must be that same number.
        if abs(figures["split_mv"] - figures["sae_start_split_mv"]) > 0.1:
            raise blocks.SimulationError(f"the model's split {figures['split_mv']:g} mV is not the "
                                         f"{figures['sae_start_split_mv']:g} mV that SAE to Q started from")
        figures.update(transistor_read(folder))
        figures["access_error_pct"] = access_error_pct(figures["access_ns"],
                                                       figures["transistor_access_ns"])
        figures["split_error_pct"] = split_error_pct(figures["split_mv"],
                                                     figures["transistor_split_mv"])
    except (blocks.SimulationError, BlockResultError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    names = blocks.PLUSARGS + blocks.BLOCK_FIGURES + [
        "access_ns", "split_mv", "margin_mv", "transistor_access_ns", "transistor_wl_ns",
        "transistor_sae_ns", "transistor_split_mv", "access_error_pct", "split_error_pct"]
    for name in names:
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
