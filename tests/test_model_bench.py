import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "model"))

from agreement import (AGREEMENT_PCT, PLUSARGS, BlockResultError,  # noqa: E402
                       access_error_pct, agrees, format_args, parse_args,
                       parse_figures, predicted_split_mv, read_args, require)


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


def test_split_is_slew_times_time():
    assert predicted_split_mv(9000.0, 0.2) == pytest.approx(1800.0)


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


# BLOCK RUN OUTPUT
def test_garbled_block_figure_fails():
    with pytest.raises(BlockResultError, match="wl_to_sae_ns is nan, not a finite number"):
        parse_figures((CASES / "model_block_garbled.log").read_text(), "word_line_to_sae")


def test_missing_block_figure_fails():
    figures = parse_figures((CASES / "model_block_missing.log").read_text(), "word_line_to_sae")
    with pytest.raises(BlockResultError, match="word_line_to_sae: no figure wl_to_sae_ns"):
        require(figures, ["wl_to_sae_ns", "sae_rise_ps"], "word_line_to_sae")
