import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import offset  # noqa: E402

CASES = ROOT / "tests" / "cases"


def ngspice_log(deck):
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


# measures on a known staircase

def test_measures_and_interpolation_on_synthetic_staircase():
    text = ngspice_log(CASES / "offset_staircase.sp")
    count = offset.step_count()
    assert count == 14
    decisions = offset.parse_decisions(text, count)
    assert decisions[7] == pytest.approx(-1.0, abs=1e-6)
    assert decisions[8] == pytest.approx(-0.3, abs=1e-6)
    assert decisions[9] == pytest.approx(0.9, abs=1e-6)
    levels = offset.staircase(2e-3, 1e-3, count)
    assert levels[8] == pytest.approx(3.5e-3) and levels[9] == pytest.approx(4.5e-3)
    assert offset.crossing(levels, decisions) == pytest.approx(3.75e-3, abs=1e-9)


def test_measure_count_follows_include():
    text = offset.MEASURES.read_text()
    assert offset.step_count(text) == 14
    with pytest.raises(offset.OffsetError):
        offset.step_count(text.replace("zero5 ", "zero50 "))
    with pytest.raises(offset.OffsetError):
        offset.step_count("* nothing here\n")


def test_deck_timing_matches_command():
    assert (offset.FIRST, offset.PERIOD, offset.SAMPLE) == pytest.approx((7e-9, 2.5e-9, 0.95e-9))
    with pytest.raises(offset.OffsetError):
        offset.timing(".param tfirst=7n tperiod=2.5n\n")


# interpolation

def test_crossing_between_last_zero_and_first_one():
    levels = [0.0, 1.0, 2.0, 3.0]
    assert offset.crossing(levels, [-1.2, -1.2, 1.2, 1.2]) == pytest.approx(1.5)
    assert offset.crossing(levels, [-1.2, -0.4, 1.2, 1.2]) == pytest.approx(1.25)
    assert offset.crossing(levels, [-1.2, -1.2, -1.2, 0.2]) == pytest.approx(2.0 + 1.2 / 1.4)


def test_crossing_outside_window():
    assert offset.crossing([0.0, 1.0, 2.0], [1.0, 1.0, 1.0]) == -math.inf
    assert offset.crossing([0.0, 1.0, 2.0], [-1.0, -1.0, -1.0]) == math.inf


def test_crossing_rejects_swapped_or_broken_decisions():
    with pytest.raises(offset.OffsetError):
        offset.crossing([0.0, 1.0, 2.0, 3.0], [1.0, 1.0, -1.0, -1.0])
    with pytest.raises(offset.OffsetError):
        offset.crossing([0.0, 1.0, 2.0, 3.0], [-1.0, 1.0, -1.0, 1.0])
    with pytest.raises(offset.OffsetError):
        offset.crossing([0.0, 2.0, 1.0], [-1.0, 1.0, 1.0])
    with pytest.raises(offset.OffsetError):
        offset.crossing([0.0, 1.0], [-1.0])


def test_staircase_and_bitline_sign():
    levels = offset.staircase(1e-3, 0.5e-3, 4)
    assert levels == pytest.approx([0.25e-3, 0.75e-3, 1.25e-3, 1.75e-3])
    bitline = [float(word) for word in offset.pwl(levels, 1.0, 1).split()]
    complement = [float(word) for word in offset.pwl(levels, 1.0, -1).split()]
    assert bitline[1] == pytest.approx(1.0 + levels[0] / 2)
    assert complement[1] == pytest.approx(1.0 - levels[0] / 2)
    assert bitline[-1] - complement[-1] == pytest.approx(levels[-1])
    assert bitline[2] == pytest.approx(offset.FIRST + offset.SETTLE)


# code search

def test_nearest_code_in_both_orders():
    offsets = {1: 0.8e-3, 2: -0.5e-3, 3: -2.0e-3}
    assert offset.nearest_code(offsets) == 2
    assert offset.nearest_code(dict(reversed(list(offsets.items())))) == 2
    assert offset.nearest_code({-3: 0.6e-3, -4: -0.2e-3}) == -4
    assert offset.nearest_code({-4: -0.2e-3, -3: 0.6e-3}) == -4
    with pytest.raises(offset.OffsetError):
        offset.nearest_code({})


def test_nearest_code_tie_prefers_small_then_positive():
    assert offset.nearest_code({1: 1e-3, -1: -1e-3}) == 1
    assert offset.nearest_code({-1: -1e-3, 1: 1e-3}) == 1
    assert offset.nearest_code({2: 1e-3, 1: -1e-3}) == 1


def test_estimate_code():
    assert offset.estimate_code(9.6e-3, 3.8e-3) == 3
    assert offset.estimate_code(-9.6e-3, 3.8e-3) == -3
    assert offset.estimate_code(1.0e-3, 3.8e-3) == 0
    assert offset.estimate_code(40e-3, 3.8e-3) == 7
    assert offset.estimate_code(-40e-3, 3.8e-3) == -7
    with pytest.raises(offset.OffsetError):
        offset.estimate_code(5e-3, -3.8e-3)


def test_trim_margin_takes_the_needed_direction():
    assert offset.trim_margin(10e-3, {7: -16e-3}) == pytest.approx(16e-3)
    assert offset.trim_margin(-10e-3, {-7: 14e-3}) == pytest.approx(14e-3)
    assert offset.trim_margin(30e-3, {7: 4e-3}) == pytest.approx(-4e-3)
    with pytest.raises(KeyError):
        offset.trim_margin(10e-3, {-7: 14e-3})


def test_code_step_sign_and_size():
    assert offset.code_step(-11.1e-3, 11.1e-3) == pytest.approx(3.7e-3)
    assert offset.code_step(11.1e-3, -11.1e-3) == pytest.approx(-3.7e-3)
    assert offset.code_step(-10e-3, 12e-3) == pytest.approx(22e-3 / 6)
    assert offset.code_step(12e-3, -10e-3) == pytest.approx(-22e-3 / 6)
    assert offset.code_step(-2e-3, 2e-3, code=1) == pytest.approx(2e-3)


def test_code_step_without_crossing_fails():
    with pytest.raises(offset.OffsetError):
        offset.code_step(math.inf, 11e-3)
    with pytest.raises(offset.OffsetError):
        offset.code_step(-11e-3, -math.inf)
    with pytest.raises(offset.OffsetError):
        offset.code_step(math.nan, 11e-3)


def test_code_bits_are_sign_magnitude():
    assert offset.code_bits(3) == {"vtrim3": 0, "vtrim2": 0, "vtrim1": 1, "vtrim0": 1}
    assert offset.code_bits(-5) == {"vtrim3": 1, "vtrim2": 1, "vtrim1": 0, "vtrim0": 1}
    assert offset.code_bits(0) == {"vtrim3": 0, "vtrim2": 0, "vtrim1": 0, "vtrim0": 0}
    with pytest.raises(offset.OffsetError):
        offset.code_bits(8)


# missing or garbled input

def test_log_without_measures_fails():
    with pytest.raises(offset.OffsetError, match="missing"):
        offset.parse_decisions("Doing analysis at TEMP = 27.0\nNo. of Data Rows : 10\n", 14)


def test_failed_measure_fails():
    text = ngspice_log(CASES / "offset_staircase.sp").replace("one3                =  0.000000e+00", "one3                =   failed")
    with pytest.raises(offset.OffsetError, match="one3 is failed"):
        offset.parse_decisions(text, 14)


def test_garbled_measures_fail():
    pairs = "".join(f"one{index} = 1.0\nzero{index} = 0.0\n" for index in range(14))
    assert offset.parse_decisions(pairs, 14) == [1.0] * 14
    with pytest.raises(offset.OffsetError):
        offset.parse_decisions(pairs.replace("zero9 = 0.0", "zero9 = 0.0x"), 14)
    with pytest.raises(offset.OffsetError):
        offset.parse_decisions(pairs + "one2 = 0.5\n", 14)
    with pytest.raises(offset.OffsetError):
        offset.parse_decisions("\x00\x17garbage", 14)


def test_corner_library_sections(tmp_path):
    library = tmp_path / "corner.lib"
    library.write_text(".LIB mos_tt\n  .param alpha = 1.25\n  .param beta= 0.9*1.5E-15\n.ENDL mos_tt\n"
                       ".LIB mos_tt_mismatch\n  .param alpha = 7\n.ENDL mos_tt_mismatch\n")
    assert offset.section_parameters(library, "mos_tt") == pytest.approx({"alpha": 1.25, "beta": 1.35e-15})
    with pytest.raises(offset.OffsetError):
        offset.section_parameters(library, "mos_ff")
    library.write_text(".LIB mos_tt\n  .param alpha = {vdd}\n.ENDL mos_tt\n")
    with pytest.raises(offset.OffsetError):
        offset.section_parameters(library, "mos_tt")
