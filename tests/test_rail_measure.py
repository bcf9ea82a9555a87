import pytest

from spice_run import MEAS, SimulationFailed, pwl, run


def deck(volts, stop=700e-9):
    """A periphery rail that sits at volts from 100 ns on."""
    return "\n".join(["rail measure, synthetic", ".param vdd=1.2 t_pd_end=600n",
                      ".subckt fake_macro", f"vrail vddp 0 {pwl([(0, 1.2), (100e-9, volts)])}", ".ends",
                      "xmacro fake_macro", f".include {MEAS / 'rail.inc'}", f".tran 1n {stop:.3e}", ".end"]) + "\n"


def test_rail_in_millivolts():
    assert run(deck(0.021))["vddp_pd_end_mv"] == pytest.approx(21, abs=0.5)
    assert run(deck(0.6))["vddp_pd_end_mv"] == pytest.approx(600, abs=1)


def test_rail_past_the_run_fails():
    with pytest.raises(SimulationFailed):
        run(deck(0.02, stop=500e-9))
