import math
import re
from pathlib import Path

PLUSARGS = ["clk_to_wl_ns", "wl_to_sae_ns", "sae_to_q_ns",
            "bitline_slew_mv_per_ns", "offset_sigma_mv"]
AGREEMENT_PCT = 15.0

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class BlockResultError(Exception):
    pass


def number(text, name, source):
    try:
        value = float(text)
    except ValueError:
        raise BlockResultError(f"{source}: {name} is '{text}', not a number") from None
    if not math.isfinite(value):
        raise BlockResultError(f"{source}: {name} is {text}, not a finite number")
    return value


# FIGURES
# Lines that are not "name = value" are skipped, because ngspice and vvp
# print their own chatter. A value that is not a number is an error.
def parse_figures(text, source="output"):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            name, value = match.groups()
            figures[name] = number(value, name, source)
    return figures


def require(figures, names, source):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BlockResultError(f"{source}: no figure {', '.join(missing)}")
    return {name: figures[name] for name in names}


# BLOCK RESULTS
# model.args holds one plusarg a line, +name=value. Every one of the five
# must be there exactly once, and each must be a positive number.
def parse_args(text, source="model.args"):
    values = {}
    for count, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*\+(\w+)=(\S+)\s*", line)
        if not match:
            raise BlockResultError(f"{source} line {count}: '{line.strip()}' is not +name=value")
        name, value = match.groups()
        if name not in PLUSARGS:
            raise BlockResultError(f"{source} line {count}: unknown plusarg {name}")
        if name in values:
            raise BlockResultError(f"{source} line {count}: {name} given twice")
        values[name] = number(value, name, source)
    missing = [name for name in PLUSARGS if name not in values]
    if missing:
        raise BlockResultError(f"{source}: block result missing for {', '.join(missing)}")
    for name, value in values.items():
        if value <= 0:
            raise BlockResultError(f"{source}: {name} = {value} is not positive")
    return values


def read_args(path):
    path = Path(path)
    if not path.is_file():
        raise BlockResultError(f"{path}: no block results (the block runs wrote no model.args)")
    return parse_args(path.read_text(), str(path))


def format_args(values):
    return "".join(f"+{name}={values[name]:.6g}\n" for name in PLUSARGS)


# AGREEMENT
def access_error_pct(model_ns, transistor_ns):
    if transistor_ns <= 0:
        raise BlockResultError(f"transistor access {transistor_ns} ns is not positive")
    if model_ns <= 0:
        raise BlockResultError(f"model access {model_ns} ns is not positive")
    return abs(model_ns - transistor_ns) / transistor_ns * 100.0


def agrees(model_ns, transistor_ns, limit=AGREEMENT_PCT):
    return access_error_pct(model_ns, transistor_ns) <= limit


def predicted_split_mv(slew_mv_per_ns, wl_to_sae_ns):
    return slew_mv_per_ns * wl_to_sae_ns
