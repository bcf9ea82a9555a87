import pytest

from spice_run import MEAS, SimulationFailed, pwl, run

VDD = 1.2


def wordline(read_at):
    """A write pulse at 2.2 ns, then the read's rise from read_at, crossing VDD/2 50 ps later."""
    return pwl([(0, 0), (2.2e-9, 0), (2.3e-9, VDD), (4.2e-9, VDD), (4.3e-9, 0),
                (read_at, 0), (read_at + 100e-12, VDD), (read_at + 1e-9, VDD), (read_at + 1.1e-9, 0)])


def bitline(fall_at, slope, write=True):
    """A bitline pulled low in the write, precharged, then falling at slope (V/ns) from fall_at."""
    points = [(0, VDD)]
    if write:
        points += [(2.3e-9, VDD), (2.5e-9, 0), (5e-9, 0), (5.5e-9, VDD)]
    if fall_at is not None:
        points += [(fall_at, VDD), (fall_at + 1e-9, VDD - slope)]
    return pwl(points)


def deck(bl, blb, wl_load="5f"):
    return "\n".join([
        "column read measures, synthetic",
        f".param vdd={VDD} t_read0=12.1n t_read1=17.1n",
        ".subckt fake_column",
        f"vbl bl 0 {bl}",
        f"vblb blb 0 {blb}",
        ".ends",
        "xcol fake_column",
        f"vwl3_drive wl3_drive 0 {wordline(12.2e-9)}",
        "vwl3_sense wl3_drive wl3 0",
        f"cwl3 wl3 0 {wl_load}",
        f"vwl4 wl4 0 {wordline(17.2e-9)}",
        f".include {MEAS / 'column_read.inc'}",
        ".tran 1p 20n",
        ".end",
    ]) + "\n"


def test_read_delays_and_the_worse_one():
    values = run(deck(bitline(12.3e-9, 1.0), bitline(17.3e-9, 0.5)))
    # BL reaches 75 mV of split 75 ps after its fall starts, BLB 150 ps after
    assert values["read0_ps"] == pytest.approx(125, abs=2)
    assert values["read1_ps"] == pytest.approx(200, abs=2)
    assert values["split_ps"] == pytest.approx(200, abs=2)


def test_worse_read_in_the_other_order():
    values = run(deck(bitline(12.3e-9, 0.5), bitline(17.3e-9, 1.0)))
    assert values["read0_ps"] == pytest.approx(200, abs=2)
    assert values["read1_ps"] == pytest.approx(125, abs=2)
    assert values["split_ps"] == pytest.approx(200, abs=2)


def test_wordline_load():
    assert run(deck(bitline(12.3e-9, 1.0), bitline(17.3e-9, 1.0)))["wl_cap_ff"] == pytest.approx(5.0, rel=0.02)
    assert run(deck(bitline(12.3e-9, 1.0), bitline(17.3e-9, 1.0), "10f"))["wl_cap_ff"] == pytest.approx(10.0, rel=0.02)


def test_read_that_never_splits_fails():
    with pytest.raises(SimulationFailed):
        run(deck(bitline(None, 0.0), bitline(17.3e-9, 1.0)))
