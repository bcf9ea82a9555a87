import sys

import pytest

from spice_run import MEAS, ROOT, SimulationFailed, pwl, run

sys.path.insert(0, str(ROOT / "benches" / "vectors"))
import gen_vectors  # noqa: E402

VDD = 1.2


def checks():
    """(check time in s, expected byte) of every read of the macro bench."""
    _, text = gen_vectors.macro()
    found = {}
    for line in text.splitlines():
        if " find v(q" in line:
            name, node, at = line.split()[2], line.split()[4], line.split("at=")[1]
            found.setdefault(float(at.rstrip("n")) * 1e-9, []).append((int(node[3]), name))
    return sorted(found)


def deck(wrong=(), missing_bit=None, stop_early=False, late=()):
    """Q pins that hold each read's expected bits from 1.8 ns after its edge, but for the (read, bit) pairs in wrong."""
    _, text = gen_vectors.macro()
    expected = []
    schedule, _ = gen_vectors.macro()
    reads = [edge for edge in schedule.reads]
    lines = ["macro bit count, synthetic", f".param vdd={VDD}"]
    values = []
    for read_index, edge in enumerate(reads):
        word = schedule.values[edge]["addr"]
        inverse = read_index >= 8
        values.append((gen_vectors.edge_ns(edge) * 1e-9, gen_vectors.checkerboard(word, inverse)))
    for bit in range(8):
        if bit == missing_bit:
            continue
        points = [(0.0, 0.0)]
        for read_index, (time, byte) in enumerate(values):
            level = (byte >> bit) & 1
            if (read_index, bit) in wrong:
                level ^= 1
            settle = 9.9e-9 if (read_index, bit) in late else 1.8e-9
            points += [(time + settle, points[-1][1]), (time + settle + 0.05e-9, VDD * level)]
        lines.append(f"vq{bit} q{bit} 0 {pwl(points)}")
    stop = values[-1][0] + (9e-9 if stop_early else 13e-9)
    lines += [f".include {MEAS / 'macro_bits.inc'}", f".tran 0.1n {stop:.4e}", ".end"]
    return "\n".join(lines) + "\n"


def test_all_bits_correct():
    assert run(deck())["bits_correct"] == 192


def test_planted_wrong_bits_counted():
    planted = [(0, 0), (3, 7), (9, 2), (16, 5), (23, 1)]
    assert run(deck(wrong=planted))["bits_correct"] == 187


def test_wrong_bits_of_one_read_in_both_values():
    values = run(deck(wrong=[(5, bit) for bit in range(8)]))
    assert values["bits_correct"] == 184
    assert values["bits_correct_r5_correct"] == 0
    assert values["bits_correct_r4_correct"] == 8


def test_bit_settling_after_setup_is_wrong():
    # the next edge is 10 ns after the read's; a bit that settles 9.9 ns after it misses the 0.2 ns setup
    values = run(deck(late=[(2, 4), (20, 0)]))
    assert values["bits_correct"] == 190
    assert values["bits_correct_r2_b4_ok"] == 0


def test_inverted_outputs_count_zero():
    every = [(read, bit) for read in range(24) for bit in range(8)]
    assert run(deck(wrong=every))["bits_correct"] == 0


def test_missing_output_fails():
    with pytest.raises(SimulationFailed):
        run(deck(missing_bit=3))


def test_run_cut_short_fails():
    with pytest.raises(SimulationFailed):
        run(deck(stop_early=True))


def test_schedule_reads_24_words():
    schedule, _ = gen_vectors.macro()
    assert len(schedule.reads) == 24
    assert len(checks()) == 24
