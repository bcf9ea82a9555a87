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

def staircase_log(folder, count=14):
    deck = (CASES / "offset_staircase.sp").read_text()
    control = f".control\ntran 10p 25n\n{offset.measure_lines(count, 3e-9, 1.5e-9, 0.6e-9)}\n.endc\n"
    (folder / "offset_staircase.sp").write_text(deck.replace(".end\n", control + ".end\n"))
    return ngspice_log(folder / "offset_staircase.sp")


def test_measures_and_interpolation_on_synthetic_staircase(tmp_path):
    count = 14
    text = staircase_log(tmp_path, count)
    decisions = offset.parse_decisions(text, count)
    assert decisions[7] == pytest.approx(-1.0, abs=1e-6)
    assert decisions[8] == pytest.approx(-0.3, abs=1e-6)
    assert decisions[9] == pytest.approx(0.9, abs=1e-6)
    levels = offset.staircase(2e-3, 1e-3, count)
    assert levels[8] == pytest.approx(3.5e-3) and levels[9] == pytest.approx(4.5e-3)
    assert offset.crossing(levels, decisions) == pytest.approx(3.75e-3, abs=1e-9)


def test_measure_lines_name_and_time_each_step():
    lines = offset.measure_lines(3, 7e-9, 2.5e-9, 1.35e-9).splitlines()
    assert [line.split()[2] for line in lines] == ["one0", "zero0", "one1", "zero1", "one2", "zero2"]
    assert [line.split()[4] for line in lines[::2]] == ["v(out)"] * 3
    assert [line.split()[4] for line in lines[1::2]] == ["v(outb)"] * 3
    times = [float(line.split("at=")[1]) for line in lines]
    assert times == pytest.approx([8.35e-9, 8.35e-9, 10.85e-9, 10.85e-9, 13.35e-9, 13.35e-9])
    assert len(offset.measure_lines(offset.FINE_STEPS).splitlines()) == 2 * offset.FINE_STEPS
    with pytest.raises(offset.OffsetError):
        offset.measure_lines(1)


def test_short_staircase_measures_fail_past_their_count():
    text = "\n".join(f"one{index} = 1.0\nzero{index} = 0.0" for index in range(offset.FINE_STEPS))
    assert len(offset.parse_decisions(text, offset.FINE_STEPS)) == offset.FINE_STEPS
    with pytest.raises(offset.OffsetError):
        offset.parse_decisions(text, offset.WIDE_STEPS)


def test_deck_timing_matches_command():
    assert (offset.FIRST, offset.PERIOD, offset.SAMPLE) == pytest.approx((3.0e-9, 2.5e-9, 1.35e-9))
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


def test_failed_measure_fails(tmp_path):
    text = staircase_log(tmp_path).replace("one3                =  0.000000e+00", "one3                =   failed")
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


# trim sweep

def linear_sweep(zero, step):
    return {code: zero - code * step for code in offset.CODES}


def test_least_fall_and_reach_of_a_linear_sweep():
    offsets = linear_sweep(3e-3, 2.5e-3)
    assert offset.least_fall(offsets) == pytest.approx(2.5e-3)
    assert offset.trim_reach(offsets) == pytest.approx(17.5e-3)
    # a trim that works backwards falls by a negative step and reaches a negative span
    backwards = linear_sweep(3e-3, -2.5e-3)
    assert offset.least_fall(backwards) == pytest.approx(-2.5e-3)
    assert offset.trim_reach(backwards) == pytest.approx(-17.5e-3)


def test_least_fall_takes_the_worst_pair_wherever_it_lies():
    low_end = linear_sweep(0.0, 3e-3)
    low_end[-6] += 2e-3
    high_end = linear_sweep(0.0, 3e-3)
    high_end[6] -= 1e-3
    # -7 to -6 falls by 1 mV in one sweep, 6 to 7 by 2 mV in the other
    assert offset.least_fall(low_end) == pytest.approx(1e-3)
    assert offset.least_fall(high_end) == pytest.approx(2e-3)
    assert offset.least_fall(dict(reversed(list(low_end.items())))) == pytest.approx(1e-3)
    assert offset.least_fall(dict(reversed(list(high_end.items())))) == pytest.approx(2e-3)


def test_non_monotonic_sweep_of_the_drawn_amplifier():
    # trim_step bench at tt on nominal devices, with the macro's SAE driver on the drawn sense amplifier
    sweep_mv = [18.394, 15.548, 12.568, 9.846, 12.561, 9.4859, 6.4624, 3.7848, 0.3352, -2.6786, -5.7433, -2.8213,
                -6.0496, -8.8862, -12.008]
    offsets = {code: value * 1e-3 for code, value in zip(offset.CODES, sweep_mv)}
    assert offset.least_fall(offsets) == pytest.approx(-5.7433e-3 + 2.8213e-3)
    assert offset.trim_reach(offsets) == pytest.approx((18.394e-3 + 12.008e-3) / 2)
    assert offset.code_step(offsets[3], offsets[-3]) == pytest.approx((12.561e-3 + 5.7433e-3) / 6)


def test_sweep_with_a_missing_or_garbled_code_fails():
    offsets = linear_sweep(0.0, 3e-3)
    del offsets[4]
    for measure in (offset.least_fall, offset.trim_reach):
        with pytest.raises(offset.OffsetError, match="code 4"):
            measure(offsets)
    for garbled in (math.nan, math.inf, -math.inf, "3.1", None, True):
        offsets = linear_sweep(0.0, 3e-3)
        offsets[-7] = garbled
        with pytest.raises(offset.OffsetError, match="code -7"):
            offset.least_fall(offsets)
        with pytest.raises(offset.OffsetError, match="code -7"):
            offset.trim_reach(offsets)


class ScriptedSession:
    """Answers offset() from a table and records each call."""

    def __init__(self, table):
        self.table = table
        self.calls = []
        self.lasts = []

    def offset(self, code, guess=0.0, first=offset.COARSE, wide=False, last=offset.FINE):
        self.calls.append((code, guess, first))
        self.lasts.append(last)
        return self.table[code]


def test_search_takes_the_neighbour_only_near_half_a_step():
    # 3 mV a code from +10 mV: code 3 leaves +1 mV, and code 4 is measured only when that is near half a step
    near = ScriptedSession({0: 10e-3, 7: -11e-3, 3: 1e-3, 4: -2e-3})
    assert offset.search(near)[3] == 3
    assert sorted(call[0] for call in near.calls) == [0, 3, 4, 7]
    close = ScriptedSession({0: 9.3e-3, 7: -11.7e-3, 3: 0.3e-3, 4: -2.7e-3})
    assert offset.search(close)[3:] == (3, pytest.approx(0.3e-3))
    assert sorted(call[0] for call in close.calls) == [0, 3, 7]
    # the same on the negative side, where the neighbour lies at the more negative code
    negative = ScriptedSession({0: -10e-3, -7: 11e-3, -3: -1e-3, -4: 2e-3})
    assert offset.search(negative)[3] == -3
    assert sorted(call[0] for call in negative.calls) == [-7, -4, -3, 0]


def test_search_without_reach_measures_no_full_code():
    step = offset.DESIGN_STEP
    session = ScriptedSession({0: 3.2 * step, 3: 0.2 * step})
    before, found_step, margin, code, residual = offset.search(session, reach=False)
    assert (code, residual) == (3, pytest.approx(0.2 * step))
    assert before is None and found_step is None and margin is None
    assert sorted(call[0] for call in session.calls) == [0, 3]
    # code 0 only aims the search, to the guided step; the code found is measured fine
    assert session.lasts == [offset.GUIDED, offset.FINE]
    with_reach = ScriptedSession({0: 3.2 * step, 7: -3.8 * step, 3: 0.2 * step})
    offset.search(with_reach)
    assert with_reach.lasts == [offset.FINE] * 3


def test_search_without_reach_measures_code_zero_again_when_it_is_the_estimate():
    # the guided offset at code 0 reads 1.0 mV, and the fine staircase at code 0 finds 0.9 mV
    class Guided(ScriptedSession):
        def offset(self, code, guess=0.0, first=offset.COARSE, wide=False, last=offset.FINE):
            value = super().offset(code, guess, first, wide, last)
            return value + (0.1e-3 if last == offset.GUIDED else 0.0)

    session = Guided({0: 0.9e-3})
    assert offset.search(session, reach=False)[3:] == (0, pytest.approx(0.9e-3))
    assert [call[0] for call in session.calls] == [0, 0]
    assert session.lasts == [offset.GUIDED, offset.FINE]


def scripted_staircases(true_offset, monkeypatch):
    """A Session without ngspice whose amplifier reads one above true_offset, recording each staircase."""
    session = object.__new__(offset.Session)
    session.last_levels, staircases = {}, []
    monkeypatch.setattr(session, "trim", lambda code: None, raising=False)
    monkeypatch.setattr(session, "tolerance", lambda charge: staircases.append([charge]), raising=False)

    def decide(levels, keep=False):
        staircases[-1].append(list(levels))
        return [1.0 if level > true_offset else -1.0 for level in levels]

    monkeypatch.setattr(session, "decide", decide, raising=False)
    return session, staircases


def test_guided_search_stops_after_the_guided_staircase(monkeypatch):
    session, staircases = scripted_staircases(7.3e-3, monkeypatch)
    found = session.offset(0, last=offset.GUIDED)
    # a 5 mV coarse staircase, then seven 1 mV steps about its crossing, both at the aiming tolerance
    assert [(charge, len(levels), round((levels[1] - levels[0]) * 1e3, 6)) for charge, levels in staircases] == \
        [(offset.AIM_CHARGE, offset.WIDE_STEPS, 5.0), (offset.AIM_CHARGE, offset.GUIDED_STEPS, 1.0)]
    assert abs(found - 7.3e-3) <= 0.5e-3
    assert 0 not in session.last_levels
    session, staircases = scripted_staircases(7.3e-3, monkeypatch)
    found = session.offset(0)
    assert [len(levels) for _, levels in staircases] == [offset.WIDE_STEPS, offset.WIDE_STEPS]
    assert staircases[-1][0] == offset.FINE_CHARGE and abs(found - 7.3e-3) <= 0.2e-3
    with pytest.raises(offset.OffsetError, match="fine or a guided"):
        session.offset(0, last=offset.COARSE)


def test_around_takes_the_levels_nearest_the_crossing():
    levels = [float(level) for level in range(14)]
    assert offset.around(levels, 6.3) == [5.0, 6.0, 7.0, 8.0]
    assert offset.around(levels, 0.5) == [0.0, 1.0, 2.0, 3.0]
    assert offset.around(levels, 12.7) == [10.0, 11.0, 12.0, 13.0]
    assert offset.crossing(offset.around(levels, 6.3), [-1.0, -1.0, 1.0, 1.0]) == pytest.approx(6.5)
    with pytest.raises(offset.OffsetError):
        offset.around(levels, 13.5)
    with pytest.raises(offset.OffsetError):
        offset.around(levels, -0.5)


def test_sweep_measures_every_code_once_and_guesses_from_its_bits():
    bit_moves = {1: -3.5e-3, 2: -6.5e-3, 4: -9e-3}
    table = {0: 1e-3}
    for code in offset.CODES:
        if code:
            move = sum(value for bit, value in bit_moves.items() if abs(code) & bit)
            table[code] = 1e-3 + (move if code > 0 else -move)
    session = ScriptedSession(table)
    offsets = offset.sweep(session)
    assert offsets == table
    assert sorted(call[0] for call in session.calls) == list(offset.CODES)
    guesses = {code: (guess, first) for code, guess, first in session.calls}
    assert guesses[0] == (0.0, offset.COARSE)
    assert guesses[1] == (pytest.approx(1e-3 - offset.DESIGN_STEP), offset.FINE)
    assert guesses[-2] == (pytest.approx(1e-3 + 2 * offset.DESIGN_STEP), offset.FINE)
    assert guesses[4] == (pytest.approx(1e-3 - 4 * offset.DESIGN_STEP), offset.GUIDED)
    for code in (3, 5, 6, 7, -3, -5, -6, -7):
        assert guesses[code] == (pytest.approx(table[code]), offset.FINE)


def test_sweep_keeps_a_given_code_zero_offset():
    table = linear_sweep(2e-3, 3e-3)
    session = ScriptedSession(table)
    offset.sweep(session, before=2e-3)
    assert 0 not in [call[0] for call in session.calls]


# SAE edge of the stand-in comparison

def test_sae_edge_from_control_language_measures():
    text = ("sae_mid             =  2.808961e-10 targ=  7.280896e-09 trig=  7.000000e-09\n"
            "sae_rise            =  3.951620e-10 targ=  7.537387e-09 trig=  7.142225e-09\n")
    assert offset.parse_edge(text) == pytest.approx((2.808961e-10, 3.951620e-10))
    with pytest.raises(offset.OffsetError, match="sae_rise is missing"):
        offset.parse_edge(text.splitlines()[0])
    with pytest.raises(offset.OffsetError, match="sae_mid is failed"):
        offset.parse_edge(text.replace("2.808961e-10", "failed"))
    with pytest.raises(offset.OffsetError, match="sae_mid is failed"):
        offset.parse_edge(text.replace("2.808961e-10", "-2.808961e-10"))
    with pytest.raises(offset.OffsetError, match="twice"):
        offset.parse_edge(text + text.splitlines()[1])


# deck

def deck_lines():
    return [line for line in offset.DECK.read_text().splitlines() if line and line[0] in "xv"]


def test_new_elements_follow_the_measured_amplifier():
    names = [line.split()[0] for line in deck_lines()]
    amplifier = names.index("xsa")
    assert names[:amplifier] == ["vdd", "vddp", "vsae", "xsae", "xcells_bl", "xcells_blb", "xprecharge", "xwrite",
                                 "xwire_bl", "xwire_blb", "vbl", "vblb", "xrbl", "xrblb", "vtrim3", "vtrim2", "vtrim1",
                                 "vtrim0"]
    for name in ("xsae_buffer", "xsae_driver", "xwire_sae", "xcolumns_tail", "xcolumns_wire", "xout"):
        assert names.index(name) > amplifier


def test_sae_is_driven_by_the_controls_buffer_and_driver():
    lines = {line.split()[0]: line.split() for line in deck_lines()}
    assert lines["xsae"][1:3] == ["read_end", "read_end_in"]
    assert lines["xsae_buffer"][1:3] == ["read_end", "sae_b"] and lines["xsae_buffer"][5:] == ["cadet_ctl_inv", "wp=1u",
                                                                                               "wn=0.5u"]
    assert lines["xsae_driver"][1:3] == ["sae_b", "sae"] and lines["xsae_driver"][5:] == ["cadet_ctl_inv", "wp=2u",
                                                                                          "wn=1u"]
    assert lines["xout"][1:4] == ["out", "outb", "0"]


def test_drawn_columns_replace_the_stand_in():
    text = offset.drawn_columns(offset.DECK.read_text())
    assert offset.STAND_IN not in text
    names = [line.split()[0] for line in text.splitlines() if line and line[0] in "xv"]
    for number in range(1, 8):
        for name in offset.COLUMN:
            assert f"{name}_column{number}" in names
    assert f"{offset.COLUMN[0]}_column8" not in names
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line and line[0] in "xv"}
    assert lines["xsa_column3"][1:10] == ["sae", "bl3", "blb3", "0", "0", "0", "0", "out3", "outb3"]
    assert lines["xrbl_column3"][1:3] == ["balanced", "bl3"] and lines["xrblb_column3"][1:3] == ["balanced", "blb3"]
    assert lines["xwire_blb_column3"][2:] == lines["xwire_blb"][2:]
    assert lines["xcells_bl_column7"][2:] == lines["xcells_bl"][2:]
    assert lines["vbalanced"] == ["vbalanced", "balanced", "0", f"{{vdd-{offset.COMMON_MODE_DROP}}}"]
    # the measured column itself is unchanged
    assert lines["xsa"][1:4] == ["sae", "bl", "blb"]


def test_drawn_columns_need_the_stand_in_and_the_column():
    text = offset.DECK.read_text()
    with pytest.raises(offset.OffsetError, match="stand-in"):
        offset.drawn_columns(text.replace(offset.STAND_IN, "xother_"))
    split = text.replace("xcolumns_wire", "* a break\nxcolumns_wire")
    with pytest.raises(offset.OffsetError, match="stand-in"):
        offset.drawn_columns(split)
    with pytest.raises(offset.OffsetError, match="xprecharge"):
        offset.drawn_columns(text.replace("xprecharge vddp", "xpre vddp"))


def test_comparison_decks_save_sae(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    plain = offset.write_deck(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice").read_text()
    assert ".save v(out) v(outb)\n" in plain and "xcolumns_tail" in plain
    stand_in = offset.write_deck(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "stand_in")
    drawn = offset.write_deck(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "drawn")
    assert stand_in.name == "offset_stand_in.sp" and drawn.name == "offset_drawn.sp"
    assert ".save v(out) v(outb) v(sae)" in stand_in.read_text() and "xcolumns_tail" in stand_in.read_text()
    assert ".save v(out) v(outb) v(sae)" in drawn.read_text() and "xsa_column7" in drawn.read_text()
    with pytest.raises(offset.OffsetError):
        offset.write_deck(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "nokit")


def test_step_bench_prints_every_code_and_the_trim_figures(capsys):
    table = linear_sweep(1e-3, 3e-3)
    table[4] += 4e-3
    session = ScriptedSession(table)
    session.condition = lambda parameters, temp, vdd: None
    offset.step_sweep(session, {"temp": 27.0, "vdd": 1.2}, {})
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed)[:15] == [f"offset_code_{'m' if code < 0 else 'p'}{abs(code)}_mv" for code in offset.CODES]
    assert float(printed["offset_code_m7_mv"]) == pytest.approx(22.0)
    assert float(printed["offset_code_p4_mv"]) == pytest.approx(-7.0)
    assert float(printed["trim_step_mv"]) == pytest.approx(3.0)
    assert float(printed["trim_least_fall_mv"]) == pytest.approx(-1.0)
    assert float(printed["trim_reach_mv"]) == pytest.approx(21.0)


def test_a_staircase_that_is_not_monotonic_runs_again_half_a_step_higher(monkeypatch):
    session, staircases = scripted_staircases(7.3e-3, monkeypatch)
    answers = [[-1.0, -1.0, 1.0, -0.1, 1.0, 1.0], [-1.0, -1.0, -1.0, 1.0, 1.0, 1.0]]
    monkeypatch.setattr(session, "decide", lambda levels, keep=False: answers.pop(0), raising=False)
    levels = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    shifted, found = session.cross(levels)
    assert shifted == [0.5, 1.5, 2.5, 3.5, 4.5, 5.5]
    assert found == pytest.approx(3.0)
    # a second staircase that is not monotonic either fails
    answers[:] = [[-1.0, 1.0, -1.0, 1.0, 1.0, 1.0]] * 2
    with pytest.raises(offset.NotMonotonic):
        session.cross(levels)


def test_corner_guess_moves_the_residual_by_the_corners_mean_move():
    assert offset.corner_guess(1e-3, "fs") == pytest.approx(3.7e-3)
    assert offset.corner_guess(1e-3, "sf") == pytest.approx(0.4e-3)
    assert offset.corner_guess(-1e-3, "ff") == pytest.approx(0.8e-3)
    assert offset.corner_guess(1e-3, "tt") == pytest.approx(1e-3)
