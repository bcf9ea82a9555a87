import pytest

from spice_run import MEAS, SimulationFailed, pwl, run

VDD = 1.2
T = dict(t0=5e-9, t1=15e-9, t2=25e-9, t3=35e-9, t4=45e-9, t5=55e-9, t_stop=65e-9)


def deck(flip_ns=(0.4, 0.4), width_ns=(0.8, 0.8), trip=0.55, read_peaks=(0.07, 0.07), read_dips=(1.1, 1.1),
         flip_write_1=True):
    """Wordline 0 rises 0.75 ns after each write edge for width_ns, and the cell's nodes cross flip_ns after it.
    Each read lifts the low node to its peak and pulls the high node to its dip. The trip copy's output
    falls through its input at trip."""
    t = T
    rise = [t["t2"] + 0.75e-9, t["t4"] + 0.75e-9]
    wordline = [(0, 0)]
    for start, width in zip(rise, width_ns):
        wordline += [(start - 10e-12, 0), (start + 10e-12, VDD), (start + width * 1e-9 - 10e-12, VDD),
                     (start + width * 1e-9 + 10e-12, 0)]
    cross = [start + flip * 1e-9 for start, flip in zip(rise, flip_ns)]
    # Q: low, written high through the first write, low again through the second
    high_peak, low_peak = read_peaks
    high_dip, low_dip = read_dips
    q = [(0, 0), (cross[0] - 0.2e-9, 0), (cross[0] + 0.2e-9, VDD),
         (t["t3"] + 1e-9, VDD), (t["t3"] + 1.3e-9, high_dip), (t["t3"] + 1.6e-9, VDD),
         (cross[1] - 0.2e-9, VDD), (cross[1] + 0.2e-9, 0),
         (t["t5"] + 1e-9, 0), (t["t5"] + 1.3e-9, low_peak), (t["t5"] + 1.6e-9, 0)]
    qb = [(0, VDD), (cross[0] - 0.2e-9, VDD), (cross[0] + 0.2e-9, 0),
          (t["t3"] + 1e-9, 0), (t["t3"] + 1.3e-9, high_peak), (t["t3"] + 1.6e-9, 0),
          (cross[1] - 0.2e-9, 0), (cross[1] + 0.2e-9, VDD),
          (t["t5"] + 1e-9, VDD), (t["t5"] + 1.3e-9, low_dip), (t["t5"] + 1.6e-9, VDD)]
    if not flip_write_1:
        # a cell that holds 0 through every access
        q, qb = [(0, 0), (t["t_stop"], 0)], [(0, VDD), (t["t_stop"], VDD)]
    # trip copy: input ramps over the run, output falls through it at trip
    ramp_end = t["t_stop"]
    at = trip / VDD * ramp_end
    lines = ["margin measures, synthetic", f".param vdd={VDD} " + " ".join(f"{k}={v:.4e}" for k, v in t.items()),
             f"vwl wl0 0 {pwl(wordline)}", ".subckt fake_cell", f"vq q 0 {pwl(q)}", f"vqb qb 0 {pwl(qb)}", ".ends",
             "xcell fake_cell", f"vin trip_in 0 {pwl([(0, 0), (ramp_end, VDD)])}",
             f"vout trip_out 0 {pwl([(0, VDD), (at - 1e-9, VDD), (at + 1e-9, 0), (ramp_end, 0)])}",
             f".include {MEAS / 'margins.inc'}", f".tran 10p {t['t_stop']:.4e}", ".end"]
    return "\n".join(lines) + "\n"


def test_write_margin_and_ratio():
    values = run(deck(flip_ns=(0.4, 0.5), width_ns=(0.9, 0.9)))
    assert values["write_margin_ns"] == pytest.approx(0.4, abs=0.01)
    assert values["write_ratio"] == pytest.approx(0.9 / 0.5, rel=0.02)


def test_write_worst_in_both_orders():
    assert run(deck(flip_ns=(0.7, 0.3)))["write_margin_ns"] == pytest.approx(0.1, abs=0.01)
    assert run(deck(flip_ns=(0.3, 0.7)))["write_margin_ns"] == pytest.approx(0.1, abs=0.01)


def test_write_past_the_wordline_is_negative():
    values = run(deck(flip_ns=(0.4, 1.0), width_ns=(0.8, 0.8)))
    assert values["write_margin_ns"] == pytest.approx(-0.2, abs=0.01)
    assert values["write_ratio"] == pytest.approx(0.8, rel=0.02)


def test_read_disturb_against_the_trip_point():
    values = run(deck(trip=0.55, read_peaks=(0.12, 0.07), read_dips=(1.1, 1.1)))
    assert values["trip_mv"] == pytest.approx(550, abs=3)
    assert values["read_disturb_mv"] == pytest.approx(430, abs=5)


def test_read_disturb_worst_in_both_orders():
    assert run(deck(trip=0.55, read_peaks=(0.3, 0.1)))["read_disturb_mv"] == pytest.approx(250, abs=5)
    assert run(deck(trip=0.55, read_peaks=(0.1, 0.3)))["read_disturb_mv"] == pytest.approx(250, abs=5)
    assert run(deck(trip=0.55, read_dips=(1.1, 0.7)))["read_disturb_mv"] == pytest.approx(150, abs=5)


def test_read_disturb_past_the_trip_is_negative():
    assert run(deck(trip=0.5, read_peaks=(0.6, 0.1)))["read_disturb_mv"] == pytest.approx(-100, abs=5)


def test_cell_that_never_flips_fails():
    with pytest.raises(SimulationFailed):
        run(deck(flip_write_1=False))
