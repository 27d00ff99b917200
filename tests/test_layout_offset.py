import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "layout_offset"))

from layout_offset import OffsetError, layout_offset, mean, parse_offset  # noqa: E402


def offset(name):
    return parse_offset((CASES / name).read_text(), name)


# PARSING
def test_good_search_is_read():
    assert offset("layout_offset_good.log") == pytest.approx(-1.542969)


@pytest.mark.parametrize("name", [
    "layout_offset_failed.log",
    "layout_offset_garbled.log",
    "layout_offset_missing.log",
    "layout_offset_outside.log",
    "layout_offset_twice.log",
])
def test_bad_search_fails(name):
    with pytest.raises(OffsetError):
        offset(name)


def test_non_finite_offset_fails():
    with pytest.raises(OffsetError):
        parse_offset("offset_mv = nan\n", "nan")


# ARITHMETIC
def test_known_answer():
    extracted = [-1.542969, 1.503906]
    schematic = [-1.542969, 1.542969]
    assert layout_offset(extracted, schematic) == pytest.approx(0.0195315)


def test_both_orders_give_the_same_size():
    higher = [0.5, 1.5]
    lower = [-2.0, -1.0]
    assert layout_offset(higher, lower) == pytest.approx(2.5)
    assert layout_offset(lower, higher) == pytest.approx(2.5)


def test_held_states_cancel():
    assert mean([-1.25, 1.25]) == pytest.approx(0.0)
    assert layout_offset([-1.25, 1.25], [1.0, -1.0]) == pytest.approx(0.0)


def test_no_values_fail():
    with pytest.raises(OffsetError):
        layout_offset([], [0.1, -0.1])
