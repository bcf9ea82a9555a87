import pytest

from spice_run import MEAS, SimulationFailed, pwl, run

VDD = 1.2


def schedule():
    values = {}
    for line in (MEAS / "wake_schedule.inc").read_text().splitlines():
        for word in line.split()[1:] if line.startswith(".param") else []:
            name, value = word.split("=")
            values[name] = float(value.rstrip("n")) * 1e-9
    return values


def deck(rise_ns=None, idle_bump=0.0, load_ohms=1.2e6, drop_pd=False, rail_mv=20.0):
    """PD falls 0.2 ns after its launch edge; Q bits rise rise_ns after the first read's edge.
    The periphery rail sits at rail_mv through the off window."""
    times = schedule()
    rise_ns = rise_ns or {}
    launch, first, stop = times["t_pd_launch"], times["t_first_read"], times["t_stop"]
    lines = ["wake measures, synthetic", f".param vdd={VDD}"]
    if not drop_pd:
        lines.append(f"vpd pd 0 {pwl([(0, VDD), (launch + 0.2e-9, VDD), (launch + 0.25e-9, 0)])}")
    for bit in range(8):
        at = first + rise_ns.get(bit, 2.0) * 1e-9
        bump = [(launch + 5e-9, 0), (launch + 5.1e-9, idle_bump), (launch + 5.2e-9, 0)] if bit == 4 and idle_bump else []
        lines.append(f"vq{bit} q{bit} 0 {pwl([(0, 0)] + bump + [(at - 25e-12, 0), (at + 25e-12, VDD)])}")
    off_from = times["t_off_from"]
    lines += [".subckt fake_macro", f"vrail vddp 0 {pwl([(0, VDD), (off_from - 20e-9, VDD), (off_from - 10e-9, rail_mv / 1000)])}",
              ".ends", "xmacro fake_macro",
              "vmacro vdd_macro 0 {vdd}", f"rload vdd_macro 0 {load_ohms}",
              f".include {MEAS / 'wake_schedule.inc'}", f".include {MEAS / 'wake.inc'}",
              f".tran 10p {stop:.4e}", ".end"]
    return "\n".join(lines) + "\n"


def expected_wake(last_ns):
    times = schedule()
    return (times["t_first_read"] - times["t_pd_launch"]) * 1e9 - 0.225 + last_ns


def test_wake_counts_to_the_last_bit():
    assert run(deck(rise_ns={6: 2.6}))["wake_ns"] == pytest.approx(expected_wake(2.6), abs=0.03)


def test_wake_last_bit_in_both_orders():
    assert run(deck(rise_ns={0: 2.9, 7: 2.2}))["wake_ns"] == pytest.approx(expected_wake(2.9), abs=0.03)
    assert run(deck(rise_ns={0: 2.2, 7: 2.9}))["wake_ns"] == pytest.approx(expected_wake(2.9), abs=0.03)


def test_power_down_current_of_a_known_load():
    # 1.2 V across 1.2 Mohm is 1 uA
    assert run(deck())["pd_current_ua"] == pytest.approx(1.0, rel=0.01)
    assert run(deck(load_ohms=0.4e6))["pd_current_ua"] == pytest.approx(3.0, rel=0.01)


def test_idle_q_bump_is_seen():
    assert run(deck())["q_idle_mv"] == pytest.approx(0, abs=1)
    assert run(deck(idle_bump=0.4))["q_idle_mv"] == pytest.approx(400, abs=10)


def test_rail_at_the_start_of_the_off_window():
    assert run(deck())["vddp_off_mv"] == pytest.approx(20, abs=0.5)
    assert run(deck(rail_mv=300))["vddp_off_mv"] == pytest.approx(300, abs=1)


def test_missing_pd_fails():
    with pytest.raises(SimulationFailed):
        run(deck(drop_pd=True))
