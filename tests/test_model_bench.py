import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "model"))

import blocks  # noqa: E402
from agreement import (AGREEMENT_PCT, PLUSARGS, SPLIT_AGREEMENT_PCT,  # noqa: E402
                       BlockResultError, access_error_pct, agrees,
                       discharge_knee, format_args, parse_args, parse_figures,
                       predicted_split_mv, read_args, require, split_agrees,
                       split_error_pct)


def accesses(name):
    figures = parse_figures((CASES / name).read_text(), name)
    values = require(figures, ["access_ns", "transistor_access_ns"], name)
    return values["access_ns"], values["transistor_access_ns"]


# AGREEMENT ARITHMETIC
def test_error_is_relative_to_the_transistors():
    assert access_error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert access_error_pct(0.9, 1.0) == pytest.approx(10.0)
    assert access_error_pct(2.0, 1.0) == pytest.approx(100.0)


def test_close_model_meets_the_bar():
    model, transistor = accesses("model_close.txt")
    assert access_error_pct(model, transistor) == pytest.approx(0.8377, abs=1e-3)
    assert agrees(model, transistor)


def test_model_too_fast_fails():
    model, transistor = accesses("model_too_fast.txt")
    assert model < transistor
    assert access_error_pct(model, transistor) > AGREEMENT_PCT
    assert not agrees(model, transistor)


def test_model_too_slow_fails():
    model, transistor = accesses("model_too_slow.txt")
    assert model > transistor
    assert access_error_pct(model, transistor) > AGREEMENT_PCT
    assert not agrees(model, transistor)


def test_bar_is_inclusive():
    assert agrees(1.15, 1.0)
    assert not agrees(1.1501, 1.0)


def test_nonpositive_access_is_refused():
    with pytest.raises(BlockResultError, match="transistor access"):
        access_error_pct(1.0, 0.0)
    with pytest.raises(BlockResultError, match="model access"):
        access_error_pct(-1.0, 1.0)


# SPLIT AGREEMENT
def splits(name):
    figures = parse_figures((CASES / name).read_text(), name)
    values = require(figures, ["split_mv", "transistor_split_mv"], name)
    return values["split_mv"], values["transistor_split_mv"]


def test_split_error_is_relative_to_the_transistors():
    assert split_error_pct(1100.0, 1000.0) == pytest.approx(10.0)
    assert split_error_pct(900.0, 1000.0) == pytest.approx(10.0)


def test_close_split_meets_the_bar():
    model, transistor = splits("model_split_close.txt")
    assert split_error_pct(model, transistor) == pytest.approx(2.4614, abs=1e-3)
    assert split_agrees(model, transistor)


def test_split_too_large_fails():
    model, transistor = splits("model_split_too_large.txt")
    assert model > transistor
    assert split_error_pct(model, transistor) > SPLIT_AGREEMENT_PCT
    assert not split_agrees(model, transistor)


def test_split_too_small_fails():
    model, transistor = splits("model_split_too_small.txt")
    assert model < transistor
    assert split_error_pct(model, transistor) > SPLIT_AGREEMENT_PCT
    assert not split_agrees(model, transistor)


def test_split_bar_is_inclusive():
    assert split_agrees(1150.0, 1000.0)
    assert split_agrees(850.0, 1000.0)
    assert not split_agrees(1150.1, 1000.0)


def test_nonpositive_or_garbled_split_is_refused():
    with pytest.raises(BlockResultError, match="transistor split"):
        split_error_pct(1000.0, 0.0)
    with pytest.raises(BlockResultError, match="model split"):
        split_error_pct(-5.0, 1000.0)
    with pytest.raises(BlockResultError, match="model split"):
        split_error_pct(float("nan"), 1000.0)
    with pytest.raises(BlockResultError, match="transistor_split_mv is '13g3.5', not a number"):
        splits("model_split_garbled.txt")


# SATURATING SPLIT
def test_split_is_slew_times_time_while_small():
    assert predicted_split_mv(9000.0, 1800.0, 3.4, 1e-4) == pytest.approx(0.9, rel=1e-6)
    assert predicted_split_mv(9000.0, 1800.0, 3.4, 0.0) == 0.0


def test_split_known_answer_where_the_line_meets_the_full_split():
    assert predicted_split_mv(9000.0, 1800.0, 2.0, 0.2) == pytest.approx(1800.0 / math.sqrt(2))
    assert predicted_split_mv(9000.0, 1800.0, 1.0, 0.2) == pytest.approx(900.0)


def test_split_saturates_at_the_full_split():
    assert predicted_split_mv(9000.0, 1800.0, 3.4, 100.0) == pytest.approx(1800.0, rel=1e-9)
    assert predicted_split_mv(9000.0, 1800.0, 1.0, 100.0) == pytest.approx(1800.0, rel=1e-2)


def test_split_starts_at_the_slew():
    step = 1e-7
    slope = (predicted_split_mv(5263.2, 1636.0, 3.4, step) - predicted_split_mv(5263.2, 1636.0, 3.4, 0.0)) / step
    assert slope == pytest.approx(5263.2, rel=1e-5)


def test_split_never_passes_its_saturation_level():
    slew, full = 9114.6, 1818.0
    times = [n * 0.005 for n in range(1, 1000)]
    for knee in [1.0, 3.4, 7.0]:
        values = [predicted_split_mv(slew, full, knee, time) for time in times]
        assert all(value <= full for value in values)
        assert all(value <= slew * time for value, time in zip(values, times))
        assert all(later >= earlier for earlier, later in zip(values, values[1:]))


def test_knee_puts_the_split_on_the_deep_level():
    knee = discharge_knee(8520.51, 1818.2, 1260.0, 0.16382)
    assert knee == pytest.approx(3.3633, abs=1e-4)
    assert predicted_split_mv(8520.51, 1818.2, knee, 0.16382) == pytest.approx(1260.0, rel=1e-9)
    assert predicted_split_mv(8520.51, 1818.2, knee, 0.190907) == pytest.approx(1392.2, abs=0.1)


def test_knee_needs_a_split_below_the_line_and_the_full_split():
    with pytest.raises(BlockResultError, match="no knee puts the split at 1386 mV"):
        discharge_knee(13809.5, 1990.0, 1386.0, 0.099328)
    with pytest.raises(BlockResultError, match="not below the full split"):
        discharge_knee(9000.0, 1800.0, 1800.0, 0.5)
    with pytest.raises(BlockResultError, match="not a positive number"):
        discharge_knee(9000.0, 1800.0, 1260.0, 0.0)


# BLOCK RESULTS
def test_good_block_results_parse():
    values = read_args(CASES / "model_args_good.args")
    assert list(values) == PLUSARGS
    assert values["sae_to_q_ns"] == pytest.approx(0.331217)


def test_block_results_round_trip():
    values = read_args(CASES / "model_args_good.args")
    assert parse_args(format_args(values)) == pytest.approx(values)


def test_missing_block_result_fails():
    with pytest.raises(BlockResultError, match="block result missing for sae_to_q_ns"):
        read_args(CASES / "model_args_missing.args")


def test_garbled_block_result_fails():
    with pytest.raises(BlockResultError, match="wl_to_sae_ns is '0.19O907', not a number"):
        read_args(CASES / "model_args_garbled.args")


def test_truncated_block_results_fail():
    with pytest.raises(BlockResultError, match="line 3.*not \\+name=value"):
        read_args(CASES / "model_args_truncated.args")


def test_absent_block_results_fail():
    with pytest.raises(BlockResultError, match="no block results"):
        read_args(CASES / "model_args_absent.args")


def test_repeated_or_unknown_plusarg_fails():
    text = (CASES / "model_args_good.args").read_text()
    with pytest.raises(BlockResultError, match="given twice"):
        parse_args(text + "+offset_sigma_mv=7.0\n")
    with pytest.raises(BlockResultError, match="unknown plusarg"):
        parse_args(text + "+offset_mv=7.0\n")


def test_nonpositive_block_result_fails():
    text = (CASES / "model_args_good.args").read_text().replace("+sae_to_q_ns=0.331217", "+sae_to_q_ns=0")
    with pytest.raises(BlockResultError, match="sae_to_q_ns = 0.0 is not positive"):
        parse_args(text)


def test_onset_may_be_negative():
    values = read_args(CASES / "model_args_good.args")
    assert values["bitline_onset_ns"] == pytest.approx(-0.0052)


def test_split_is_zero_before_the_onset():
    assert predicted_split_mv(9000.0, 1800.0, 3.4, -0.01) == 0.0


# BLOCK RUN OUTPUT
def test_garbled_block_figure_fails():
    with pytest.raises(BlockResultError, match="wl_to_sae_ns is nan, not a finite number"):
        parse_figures((CASES / "model_block_garbled.log").read_text(), "word_line_to_sae")


def test_missing_block_figure_fails():
    figures = parse_figures((CASES / "model_block_missing.log").read_text(), "word_line_to_sae")
    with pytest.raises(BlockResultError, match="word_line_to_sae: no figure wl_to_sae_ns"):
        require(figures, ["wl_to_sae_ns", "sae_rise_ps"], "word_line_to_sae")


# OFFSET ESTIMATE
def kit_factor(w, l):
    return (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)


def sigma(name):
    pairs = blocks.sense_amp_pairs((CASES / name).read_text())
    return blocks.pelgrom_sigma_mv(pairs, 3.356e-3, kit_factor)


def test_schematic_pairs():
    pairs = blocks.sense_amp_pairs((CASES / "model_sense_amp_schematic.spice").read_text())
    assert pairs["input"] == pytest.approx((2.0, 0.5))
    assert pairs["latch"] == pytest.approx((0.9, 0.3))
    assert sigma("model_sense_amp_schematic.spice") == pytest.approx(7.7817, abs=1e-3)


def test_fingers_and_dummies_leave_the_sigma():
    assert sigma("model_sense_amp_fingered.spice") == pytest.approx(sigma("model_sense_amp_schematic.spice"))


def test_unequal_sides_fail():
    with pytest.raises(blocks.SimulationError, match="input pair is not matched: bl side 2 um2"):
        sigma("model_sense_amp_unequal.spice")


def test_missing_side_fails():
    text = (CASES / "model_sense_amp_fingered.spice").read_text()
    text = "\n".join(line for line in text.splitlines()
                     if not (line.startswith("X") and line.split()[2] == "sa_q_n"))
    with pytest.raises(blocks.SimulationError, match="latch pair has no NMOS on sa_q_n"):
        blocks.sense_amp_pairs(text)
