import math
import re
from pathlib import Path

PLUSARGS = ["clk_to_wl_ns", "wl_to_sae_ns", "sae_to_q_ns", "bitline_slew_mv_per_ns",
            "bitline_onset_ns", "bitline_full_mv", "bitline_knee", "offset_sigma_mv"]
SIGNED = {"bitline_onset_ns"}       # the line may start before the far-end word line's 50%
AGREEMENT_PCT = 15.0
SPLIT_AGREEMENT_PCT = 15.0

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
# model.args holds one plusarg a line, +name=value. Every one of them must be
# there exactly once, and each but the onset must be a positive number.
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
        if value <= 0 and name not in SIGNED:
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
def positive(value, what):
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise BlockResultError(f"{what} {value} is not a positive number")
    return value


def error_pct(model, transistor, what, unit):
    positive(transistor, f"transistor {what} {unit}")
    positive(model, f"model {what} {unit}")
    return abs(model - transistor) / transistor * 100.0


def access_error_pct(model_ns, transistor_ns):
    return error_pct(model_ns, transistor_ns, "access", "(ns)")


def agrees(model_ns, transistor_ns, limit=AGREEMENT_PCT):
    return access_error_pct(model_ns, transistor_ns) <= limit


def split_error_pct(model_mv, transistor_mv):
    return error_pct(model_mv, transistor_mv, "split", "(mV)")


def split_agrees(model_mv, transistor_mv, limit=SPLIT_AGREEMENT_PCT):
    return split_error_pct(model_mv, transistor_mv) <= limit


# BITLINE DISCHARGE
# The split follows the straight line of the fitted slew from the line's own
# start (the onset) and bends onto the full split, reached once the low
# bitline is at ground. The knee sets how sharply it bends. time_ns runs from
# the onset. This is the equation of rtl/batram_model.sv.
def predicted_split_mv(slew_mv_per_ns, full_mv, knee, time_ns):
    positive(slew_mv_per_ns, "bitline slew (mV/ns)")
    positive(full_mv, "full split (mV)")
    positive(knee, "knee")
    if time_ns <= 0:
        return 0.0
    line_mv = slew_mv_per_ns * time_ns
    return line_mv / (1.0 + (line_mv / full_mv) ** knee) ** (1.0 / knee)


def discharge_knee(slew_mv_per_ns, full_mv, deep_mv, deep_ns):
    """Knee that puts the split at deep_mv deep_ns after the onset."""
    positive(slew_mv_per_ns, "bitline slew (mV/ns)")
    positive(deep_mv, "deep split (mV)")
    positive(deep_ns, "time to the deep split (ns)")
    if deep_mv >= positive(full_mv, "full split (mV)"):
        raise BlockResultError(f"the deep split {deep_mv:g} mV is not below the full split {full_mv:g} mV")

    # A split on or near its straight line at the deep level would need a
    # knee past any the bisection holds, so the run has no bend to fit.
    low, high = 1e-2, 1e2
    reach = [predicted_split_mv(slew_mv_per_ns, full_mv, knee, deep_ns) for knee in (low, high)]
    if not reach[0] < deep_mv < reach[1]:
        raise BlockResultError(f"no knee puts the split at {deep_mv:g} mV {deep_ns:g} ns after the onset, "
                               f"with a slew of {slew_mv_per_ns:g} mV/ns and a full split of {full_mv:g} mV")
    for _ in range(200):
        knee = math.sqrt(low * high)
        if predicted_split_mv(slew_mv_per_ns, full_mv, knee, deep_ns) < deep_mv:
            low = knee
        else:
            high = knee
    return math.sqrt(low * high)
