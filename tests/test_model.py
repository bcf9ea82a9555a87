import subprocess
import sys
from pathlib import Path

import pytest

from spice_run import MEAS, ROOT, SimulationFailed, pwl, run, steps

sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2


# figures printed by ngspice

def test_figures_are_read_by_name():
    text = "clk_to_wl_ns        =  6.73723e-01\nother = 3\nclk_to_sae_ns =  1.02774e+00\n"
    assert model.parse_figures(text, ["clk_to_wl_ns", "clk_to_sae_ns"]) == \
        {"clk_to_wl_ns": pytest.approx(0.673723), "clk_to_sae_ns": pytest.approx(1.02774)}


@pytest.mark.parametrize("text", ["clk_to_wl_ns = 0.6\n", "clk_to_wl_ns = 0.6\nclk_to_sae_ns = failed\n",
                                  "clk_to_wl_ns = 0.6\nclk_to_sae_ns = 1.0\nclk_to_sae_ns = 1.1\n"])
def test_missing_failed_or_doubled_figure_fails(text):
    with pytest.raises(model.ModelError):
        model.parse_figures(text, ["clk_to_wl_ns", "clk_to_sae_ns"])


# access error

def test_error_is_taken_against_the_transistors():
    assert model.error_pct(1.5, 1.6) == pytest.approx(6.25)
    assert model.error_pct(1.6, 1.5) == pytest.approx(100 / 15)


@pytest.mark.parametrize("pair", [(1.5, 0.0), (0.0, 1.5), (float("nan"), 1.5)])
def test_error_without_two_access_times_fails(pair):
    with pytest.raises(model.ModelError):
        model.error_pct(*pair)


# the model's Q

def changes(name):
    return model.parse_q_changes((CASES / name).read_text())


def test_model_access_of_an_even_read():
    assert model.model_access(changes("model_q_even.txt")) == pytest.approx(1.5)


def test_model_access_is_the_slowest_bit_of_either_read():
    assert model.model_access(changes("model_q_slow_first.txt")) == pytest.approx(1.9)
    assert model.model_access(changes("model_q_slow_second.txt")) == pytest.approx(2.1)


@pytest.mark.parametrize("name", ["model_q_unknown.txt"])
def test_model_read_that_ends_wrong_fails(name):
    with pytest.raises(model.ModelError):
        model.model_access(changes(name))


def test_garbled_or_empty_q_fails():
    with pytest.raises(model.ModelError):
        changes("model_q_garbled.txt")
    with pytest.raises(model.ModelError):
        model.parse_q_changes("split_mv 140\n")


# trim weights

# offsets at code 0 and at the single-bit codes of an amplifier whose bit 2 is worth less than twice bit 1 and
# whose negative sign moves less than its positive one
OFFSETS = {0: -1.37, 1: -5.04, 2: -8.24, 4: -8.48, -1: 1.83, -2: 4.60, -4: 4.82}
UNEVEN = {"p1": 3.0, "p2": 5.0, "p4": 5.0, "m1": 2.0, "m2": 4.0, "m4": 7.0}


def test_bit_weights_of_each_sign():
    weights = model.bit_weights(OFFSETS[0], OFFSETS)
    expected = {"p1": 3.67, "p2": 6.87, "p4": 7.11, "m1": 3.20, "m2": 5.97, "m4": 6.19}
    assert weights == {name: pytest.approx(value) for name, value in expected.items()}


def test_trim_of_the_wrong_sign_gives_negative_weights():
    swapped = {code: OFFSETS[0] - (value - OFFSETS[0]) for code, value in OFFSETS.items()}
    assert all(value < 0 for value in model.bit_weights(OFFSETS[0], swapped).values())


@pytest.mark.parametrize("change", [{-2: None}, {4: float("inf")}, {-1: float("nan")}])
def test_bit_weights_without_an_offset_fail(change):
    offsets = {code: value for code, value in {**OFFSETS, **change}.items() if value is not None}
    with pytest.raises(model.ModelError):
        model.bit_weights(OFFSETS[0], offsets)


def test_code_offset_sums_the_bits_of_its_sign():
    # a linear step from codes +3 and -3 (2.33 mV) would give -4 and 3 mV at +6 and -6
    assert model.code_offset(10.0, UNEVEN, 6) == pytest.approx(0.0)
    assert model.code_offset(10.0, UNEVEN, 5) == pytest.approx(2.0)
    assert model.code_offset(-11.0, UNEVEN, -6) == pytest.approx(0.0)
    assert model.code_offset(-11.0, UNEVEN, -3) == pytest.approx(-5.0)
    assert model.code_offset(4.0, UNEVEN, 0) == pytest.approx(4.0)
    with pytest.raises(model.ModelError):
        model.code_offset(4.0, UNEVEN, 8)


def test_model_step_from_codes_plus_and_minus_three():
    assert model.model_step(10.0, UNEVEN) == pytest.approx((3.0 + 5.0 + 2.0 + 4.0) / 6)
    assert model.model_step(-1.37, model.bit_weights(OFFSETS[0], OFFSETS)) == pytest.approx(
        (3.67 + 6.87 + 3.20 + 5.97) / 6)


def test_staircase_guesses_from_the_weights_found():
    found = model.bit_weights(OFFSETS[0], OFFSETS)
    assert model.weight_guess({}, "p1") == pytest.approx(model.offset.DESIGN_STEP)
    assert model.weight_guess(found, "p2") == pytest.approx(7.34)
    assert model.weight_guess(found, "p4") == pytest.approx(13.74)
    assert model.weight_guess(found, "m1") == pytest.approx(3.67)
    assert model.weight_guess(found, "m2") == pytest.approx(6.87 * 3.20 / 3.67)
    assert model.weight_guess(found, "m4") == pytest.approx(7.11 * 5.97 / 6.87)


# the SystemVerilog model on its read bench

def run_model(tmp_path, params, *plusargs):
    program = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "model" / "cadet_macro_model.sv"),
                    str(ROOT / "model" / "cadet_model_read_tb.sv")], check=True)
    return subprocess.run(["vvp", "-n", str(program), f"+params={CASES / params}", *plusargs], capture_output=True,
                          text=True)


def test_model_reads_with_its_parameters(tmp_path):
    done = run_model(tmp_path, "model_params_good.txt")
    assert done.returncode == 0
    assert model.model_access(model.parse_q_changes(done.stdout)) == pytest.approx(2.1)
    assert "split_mv 140.0000" in done.stdout


def test_offset_past_the_split_reads_the_wrong_bit(tmp_path):
    done = run_model(tmp_path, "model_params_offset.txt")
    with pytest.raises(model.ModelError, match="read at 45.0 ns"):
        model.model_access(model.parse_q_changes(done.stdout))


def test_trim_sums_the_weights_of_each_sign(tmp_path):
    done = run_model(tmp_path, "model_params_weights.txt", "+trim=00600e00")
    assert done.returncode == 0
    assert model.model_access(model.parse_q_changes(done.stdout)) == pytest.approx(2.1)


@pytest.mark.parametrize("trim", [None, "00e00600", "00400c00"])
def test_untrimmed_swapped_or_short_codes_read_wrong(tmp_path, trim):
    done = run_model(tmp_path, "model_params_weights.txt", *([f"+trim={trim}"] if trim else []))
    with pytest.raises(model.ModelError, match="read at 45.0 ns"):
        model.model_access(model.parse_q_changes(done.stdout))


@pytest.mark.parametrize("params", ["model_params_missing.txt", "model_params_garbled.txt", "model_params_absent.txt",
                                    "model_params_weight_missing.txt", "model_params_weight_garbled.txt",
                                    "model_params_weight_negative.txt"])
def test_missing_or_garbled_parameters_stop_the_model(tmp_path, params):
    done = run_model(tmp_path, params)
    assert "cadet_macro_model:" in done.stdout + done.stderr
    assert "q 46" not in done.stdout


# measures of the block benches on synthetic waveforms

def clock(edges, stop):
    points = [(0, 0)]
    for edge in edges:
        points += [(edge - 25e-12, 0), (edge + 25e-12, VDD), (edge + 5e-9 - 25e-12, VDD), (edge + 5e-9 + 25e-12, 0)]
    return pwl([point for point in points if point[0] < stop])


def pulse(rise, fall, edge=20e-12):
    return pwl(steps([0, VDD, 0], [rise, fall], edge))


CONTROL_SOURCES = {"wl2": (15.6e-9, 17.1e-9), "wl3": (25.7e-9, 26.3e-9), "sae": (26.0e-9, 27.5e-9),
                   "read_end": (25.76e-9, 27.3e-9), "wlen": (25.28e-9, 26.0e-9)}


def control_deck(flat=None):
    """The control bench's nodes as synthetic pulses after the edges at 5, 15 and 25 ns; the node named flat
    stays at 0 V."""
    sources = [f"v{node} {node} 0 " + ("0" if node == flat else pulse(*edges))
               for node, edges in CONTROL_SOURCES.items()]
    return "\n".join(["control measures, synthetic", f".param vdd={VDD}",
                      f"vclk clk 0 {clock([5e-9, 15e-9, 25e-9], 29e-9)}", *sources,
                      f".include {MEAS / 'model_control.inc'}", ".tran 10p 29n", ".end"]) + "\n"


def test_control_measures(tmp_path):
    values = run(control_deck())
    assert values["clk_to_wl_ns"] == pytest.approx(0.71, abs=0.01)
    assert values["clk_to_sae_ns"] == pytest.approx(1.01, abs=0.01)
    assert values["read_wl_end_ns"] == pytest.approx(1.31, abs=0.01)
    assert values["write_wl_end_ns"] == pytest.approx(2.11, abs=0.01)
    assert values["read_end_lead_ns"] == pytest.approx(0.24, abs=0.01)
    assert values["wlen_to_wl_ns"] == pytest.approx(0.42, abs=0.01)


@pytest.mark.parametrize("flat", ["wlen", "read_end", "sae"])
def test_control_measures_without_a_node_fail(flat):
    with pytest.raises(SimulationFailed):
        run(control_deck(flat))


def column_deck(one_rate=0.5, zero_rate=0.4, q_one=0.5e-9, q_zero=0.6e-9, q_stuck=False):
    """A read of a one at 8 ns and of a zero at 12 ns: wordline at 8.4 and 12.4 ns, SAE 0.35 ns later, the
    falling bitline at the given V/ns from the wordline."""
    spacing = 0.35e-9
    lines = ["column measures, synthetic", f".param vdd={VDD}", f"vwl2 wl2 0 {pulse(8.4e-9, 9.0e-9)}",
             f"vwl3 wl3 0 {pulse(12.4e-9, 13.0e-9)}",
             f"vsae sae 0 {pwl(steps([0, VDD, 0, VDD, 0], [8.4e-9 + spacing, 10e-9, 12.4e-9 + spacing, 14e-9]))}",
             "vq q 0 0" if q_stuck else f"vq q 0 {pwl(steps([0, VDD, 0], [8.4e-9 + spacing + q_one, 12.4e-9 + spacing + q_zero]))}",
             ".subckt fake_column",
             f"vbl bl 0 {pwl([(0, VDD), (12.4e-9, VDD), (13.4e-9, VDD - zero_rate), (14e-9, VDD)])}",
             f"vblb blb 0 {pwl([(0, VDD), (8.4e-9, VDD), (9.4e-9, VDD - one_rate), (10e-9, VDD)])}",
             ".ends", "xcol fake_column", f".include {MEAS / 'model_column.inc'}", ".tran 10p 16n", ".end"]
    return "\n".join(lines) + "\n"


def test_column_measures_take_the_slower_side():
    values = run(column_deck())
    assert values["split_rate_mv_per_ns"] == pytest.approx(400, rel=0.03)
    assert values["split_one_mv"] == pytest.approx(175, rel=0.03)
    assert values["sae_to_q_ns"] == pytest.approx(0.6, abs=0.01)
    assert values["wl_to_sae_ns"] == pytest.approx(0.35, abs=0.01)
    values = run(column_deck(one_rate=0.3, zero_rate=0.6, q_one=0.7e-9, q_zero=0.4e-9))
    assert values["split_rate_mv_per_ns"] == pytest.approx(300, rel=0.03)
    assert values["sae_to_q_ns"] == pytest.approx(0.7, abs=0.01)


def test_column_read_that_leaves_q_low_fails():
    with pytest.raises(SimulationFailed):
        run(column_deck(q_stuck=True))


def header_deck(rise_at=12.5e-9, fall_at=47e-9):
    lines = ["header measures, synthetic", f".param vdd={VDD}", f"vh0 hdr_n0 0 {pwl(steps([VDD, 0, VDD], [10e-9, 40e-9]))}",
             f"vvddp vddp 0 {pwl([(0, 0), (10e-9, 0), (rise_at, 0.9 * VDD), (rise_at + 1e-9, VDD), (40e-9, VDD), (fall_at, 0.1 * VDD), (fall_at + 5e-9, 0)])}",
             f".include {MEAS / 'model_header.inc'}", ".tran 10p 140n", ".end"]
    return "\n".join(lines) + "\n"


def test_header_measures():
    values = run(header_deck())
    assert values["rail_rise_ns"] == pytest.approx(2.5, abs=0.02)
    assert values["rail_fall_ns"] == pytest.approx(7.0, abs=0.02)


def test_rail_that_never_rises_fails():
    with pytest.raises(SimulationFailed):
        run(header_deck(rise_at=200e-9))


def read_deck(slow_bit=None, slow_read=1, end_wrong=None):
    """Q of the transistor read: even bits rise 1.6 ns after the edge at 35 ns, every bit toggles 1.6 ns after
    45 ns, one bit 0.4 ns late."""
    edges = [35e-9, 45e-9]
    lines = ["read measures, synthetic", f".param vdd={VDD}", f"vclk clk 0 {clock([5e-9, 15e-9, 25e-9] + edges, 49e-9)}"]
    for bit in range(8):
        levels, times = [0], []
        for index, (edge, byte) in enumerate(zip(edges, (0x55, 0xAA))):
            level = VDD * (byte >> bit & 1)
            if level != levels[-1]:
                delay = 2.0e-9 if (bit, index) == (slow_bit, slow_read) else 1.6e-9
                times.append(edge + delay)
                levels.append(level)
        if bit == end_wrong:
            times.append(48.5e-9)
            levels.append(VDD - levels[-1])
        lines.append(f"vq{bit} q{bit} 0 {pwl(steps(levels, times))}")
    lines += [".subckt fake_macro", f"vwl5 wl5 0 {pulse(45.7e-9, 46.3e-9)}", f"vsae sae 0 {pulse(46.0e-9, 47.5e-9)}", ".ends",
              "xmacro fake_macro", f".include {MEAS / 'model_read.inc'}", ".tran 10p 49n", ".end"]
    return "\n".join(lines) + "\n"


def transistor(deck):
    values = run(deck)
    return model.transistor_access(model.parse_figures("\n".join(f"{k} = {v}" for k, v in values.items()),
                                                       model.READ_FIGURES), VDD)


def test_transistor_access_is_the_slowest_bit_of_either_read():
    assert transistor(read_deck()) == pytest.approx(1.61, abs=0.01)
    assert transistor(read_deck(slow_bit=4, slow_read=0)) == pytest.approx(2.01, abs=0.01)
    assert transistor(read_deck(slow_bit=3, slow_read=1)) == pytest.approx(2.01, abs=0.01)


def test_transistor_read_with_wrong_data_fails():
    with pytest.raises(model.ModelError):
        transistor(read_deck(end_wrong=6))


# production trim

sys.path.insert(0, str(ROOT / "model"))
import production_trim  # noqa: E402


def test_trim_reads_the_samples_of_its_row_and_corner_in_order():
    assert production_trim.offset_samples(CASES / "model_values.csv") == [4.0, 10.0, -2.0]


def test_trim_with_too_few_samples_fails():
    with pytest.raises(production_trim.TrimError):
        production_trim.offset_samples(CASES / "model_values_short.csv")


def binary(step):
    return {f"{sign}{bit}": step * bit for sign in "pm" for bit in (1, 2, 4)}


def test_trim_code_cancels_the_offset_in_sign():
    assert production_trim.choose_code(10.5, binary(3.5)) == 3
    assert production_trim.choose_code(-10.5, binary(3.5)) == -3
    assert production_trim.choose_code(40.0, binary(3.5)) == 7
    assert production_trim.choose_code(-40.0, binary(3.5)) == -7


def test_trim_code_is_the_least_residual_on_uneven_weights():
    # a linear step from codes +3 and -3 (2.33 mV) would choose +4 and -5
    assert production_trim.choose_code(10.0, UNEVEN) == 6
    assert production_trim.choose_code(-11.0, UNEVEN) == -6
    # +2 and +4 both leave 0 mV, and the tie goes to the smaller code
    assert production_trim.choose_code(5.0, UNEVEN) == 2


def test_uncovered_columns_on_each_side():
    weights = {"p1": 3.0, "p2": 5.0, "p4": 8.0, "m1": 2.5, "m2": 4.0, "m4": 7.0}
    assert production_trim.uncovered([15.9, 16.1, -13.4, -13.6], weights) == [16.1, -13.6]
    assert production_trim.uncovered([-13.6, -13.4, 16.1, 15.9], weights) == [-13.6, 16.1]
    assert production_trim.uncovered([15.9, -13.4, 0.0], weights) == []


def test_trim_reads_the_model_figures(tmp_path):
    assert production_trim.model_figures(CASES / "model_params_good.txt") == (0.0, binary(3.5))
    good = "offset_mv_0 1.0\n" + "".join(f"weight_{name}_mv_0 3.5\n" for name in model.WEIGHTS)
    for text in (good.replace("weight_p2_mv_0 3.5", "weight_p2_mv_0 3.5 mV"),
                 good.replace("weight_m4_mv_0 3.5\n", ""), good.replace("offset_mv_0 1.0\n", ""),
                 good.replace("weight_m1_mv_0 3.5", "weight_m1_mv_0 -3.5")):
        path = tmp_path / "figures.txt"
        path.write_text(text)
        with pytest.raises(production_trim.TrimError):
            production_trim.model_figures(path)


def test_trim_holds_the_tt_code_at_a_corner_with_other_weights():
    ff = {"p1": 4.0, "p2": 9.0, "p4": 16.0, "m1": 4.5, "m2": 8.5, "m4": 17.0}
    mean, spread, codes, residuals, outside = production_trim.trim(
        [10.5, 10.5, 10.5 + 1e-9], {"tt": (0.0, binary(3.5)), "ff": (2.0, ff)}, count=4, seed=1)
    assert codes == [3, 3, 3, 3]
    assert outside == []
    assert residuals["tt"][0] == pytest.approx(0.0, abs=1e-6)
    assert residuals["ff"][0] == pytest.approx(10.5 + 2.0 - 4.0 - 9.0, abs=1e-6)


def test_trim_counts_the_columns_beyond_the_reach_at_tt():
    mean, spread, codes, residuals, outside = production_trim.trim(
        [30.0, 30.0, 30.0 + 1e-9], {"tt": (0.0, binary(3.5))}, count=3, seed=1)
    assert codes == [7, 7, 7]
    assert len(outside) == 3
