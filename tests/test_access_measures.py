import sys

import pytest

from spice_run import MEAS, ROOT, SimulationFailed, pwl, run, steps

sys.path.insert(0, str(ROOT / "benches" / "vectors"))
import gen_vectors  # noqa: E402

VDD = 1.2


def deck(delays=None, splits=None, swing=0.3, load_ohms=24e3, drop_sae=False, sae_in_write=None, q_glitch=None):
    """A synthetic macro hierarchy with the nodes that the access measures read.

    delays: {(read, bit): ns from CLK to Q}, 1.5 ns elsewhere.
    splits: {(read, column): volts of split in the read's own direction}, 0.2 V elsewhere.
    sae_in_write: index of a write cycle in which SAE fires.
    q_glitch: (write index, bit, volts) of a Q bit that moves in a write cycle.
    """
    delays, splits = delays or {}, splits or {}
    _, reads, writes, end = gen_vectors.access()
    stop = gen_vectors.edge_ns(end + 1) * 1e-9
    edges = [gen_vectors.edge_ns(edge) * 1e-9 for edge in range(end + 2)]
    lines = ["access measures, synthetic", f".param vdd={VDD}",
             f"vclk clk 0 {pwl(sum(([(t - 25e-12, 0), (t + 25e-12, VDD), (t + 5e-9 - 25e-12, VDD), (t + 5e-9 + 25e-12, 0)] for t in edges), [(0, 0)]))}"]
    for bit in range(8):
        levels, times = [VDD * ((0xAA >> bit) & 1)], []
        previous = None
        for index, (edge, word, expected) in enumerate(reads):
            level = VDD * ((expected >> bit) & 1)
            if level != levels[-1]:
                times.append(gen_vectors.edge_ns(edge) * 1e-9 + delays.get((index, bit), 1.5) * 1e-9)
                levels.append(level)
        points = steps(levels, times)
        if q_glitch and q_glitch[1] == bit:
            at = gen_vectors.edge_ns(writes[q_glitch[0]]) * 1e-9 + 2e-9
            level = [volts for time, volts in points if time <= at][-1]
            bump = level + q_glitch[2] if level < VDD / 2 else level - q_glitch[2]
            points = sorted(points + [(at, level), (at + 0.1e-9, bump), (at + 0.2e-9, level)])
        lines.append(f"vq{bit} q{bit} 0 {pwl(points)}")
    lines.append(".subckt fake_macro")
    sae_times = [gen_vectors.edge_ns(edge) * 1e-9 + 1.2e-9 for edge, _, _ in reads]
    if not drop_sae:
        sae = []
        fired = sae_times if sae_in_write is None else \
            sorted(sae_times + [gen_vectors.edge_ns(writes[sae_in_write]) * 1e-9 + 1.2e-9])
        for time in fired:
            sae += [(time - 25e-12, 0), (time + 25e-12, VDD), (time + 0.6e-9, VDD), (time + 0.65e-9, 0)]
        lines.append(f"vsae sae 0 {pwl([(0, 0)] + sae)}")
    for word in range(8):
        points = [(0, 0)]
        for (edge, read_word, _), time in zip(reads, sae_times):
            if read_word == word:
                points += [(time - 0.5e-9, 0), (time - 0.45e-9, VDD), (time + 0.2e-9, VDD), (time + 0.25e-9, 0)]
        lines.append(f"vwl{word} wl{word} 0 {pwl(points)}")
    for column in range(8):
        lines.append(f"xcol{column} fake_column{column}")
    lines.append(".ends")
    for column in range(8):
        lines.append(f".subckt fake_column{column}")
        bl, blb = [(0, VDD)], [(0, VDD)]
        for index, ((edge, word, expected), time) in enumerate(zip(reads, sae_times)):
            split = splits.get((index, column), 0.2)
            low = blb if (expected >> column) & 1 else bl
            other = bl if low is blb else blb
            for trace, target in ((low, VDD - split), (other, VDD)):
                trace += [(time - 0.45e-9, VDD), (time - 0.1e-9, target), (time + 0.2e-9, target - swing + split),
                          (time + 0.3e-9, target - swing + split), (time + 1.5e-9, VDD)]
        lines += [f"vbl bl 0 {pwl(bl)}", f"vblb blb 0 {pwl(blb)}", ".ends"]
    lines += ["xmacro fake_macro", "vmacro vdd_macro 0 {vdd}", f"rload vdd_macro 0 {load_ohms}",
              f".include {MEAS / 'access_schedule.inc'}", f".include {MEAS / 'access_times.inc'}",
              f".include {MEAS / 'power.inc'}", f".tran 10p {stop:.4e}", ".end"]
    return "\n".join(lines) + "\n"


def test_access_is_the_slowest_bit():
    values = run(deck(delays={(2, 5): 2.3}))
    assert values["access_ns"] == pytest.approx(2.3, abs=0.03)


def test_access_slowest_first_or_last():
    assert run(deck(delays={(0, 0): 2.7, (7, 7): 1.9}))["access_ns"] == pytest.approx(2.7, abs=0.03)
    assert run(deck(delays={(0, 0): 1.9, (7, 7): 2.7}))["access_ns"] == pytest.approx(2.7, abs=0.03)


def test_split_is_the_smallest():
    values = run(deck(splits={(3, 6): 0.09}))
    assert values["split_mv"] == pytest.approx(90, abs=2)


def test_split_smallest_in_both_orders():
    assert run(deck(splits={(0, 0): 0.07, (7, 7): 0.12}))["split_mv"] == pytest.approx(70, abs=2)
    assert run(deck(splits={(0, 0): 0.12, (7, 7): 0.07}))["split_mv"] == pytest.approx(70, abs=2)


def test_split_the_wrong_way_is_negative():
    assert run(deck(splits={(4, 2): -0.1}))["split_mv"] == pytest.approx(-100, abs=2)


def test_power_of_a_known_load():
    # 1.2 V across 24 kohm is 50 uA, so 60 uW
    assert run(deck())["power_uw"] == pytest.approx(60, rel=0.01)
    assert run(deck(load_ohms=12e3))["power_uw"] == pytest.approx(120, rel=0.01)


def test_swing_is_the_lowest_bitline():
    assert run(deck(swing=0.35))["bitline_swing_mv"] == pytest.approx(350, abs=10)
    assert run(deck(swing=0.7))["bitline_swing_mv"] == pytest.approx(700, abs=10)


def test_high_side_dip():
    # the side that stays high falls by the swing less the split
    assert run(deck(swing=0.35))["bitline_high_min_mv"] == pytest.approx(1200 - 350 + 200, abs=10)
    assert run(deck(swing=0.6, splits={(5, 3): 0.1}))["bitline_high_min_mv"] == pytest.approx(1200 - 600 + 100, abs=10)


def test_quiet_writes():
    values = run(deck())
    assert values["quiet_write_faults"] == 0
    assert values["write_sae_peak_mv"] < 50


def test_sense_enable_in_a_write_is_a_fault():
    values = run(deck(sae_in_write=3))
    assert values["quiet_write_faults"] == 1
    assert values["write_sae_peak_mv"] == pytest.approx(1200, abs=20)


def test_q_moving_in_a_write_is_a_fault():
    assert run(deck(q_glitch=(0, 2, 0.5)))["quiet_write_faults"] == 1
    assert run(deck(q_glitch=(7, 6, 0.5)))["write_q_move_mv"] == pytest.approx(500, abs=20)
    assert run(deck(q_glitch=(7, 6, 0.1)))["quiet_write_faults"] == 0


def test_missing_sense_enable_fails():
    with pytest.raises(SimulationFailed):
        run(deck(drop_sae=True))
