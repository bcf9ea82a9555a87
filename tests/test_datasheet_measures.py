import math

import pytest

from spice_run import MEAS, SimulationFailed, pwl, run

VDD = 1.2
BOLTZMANN = 1.380649e-23


def hold_deck(footer=(1.2e9, 2.4e9), plain=(0.6e9, 4.8e9), drop=None, gate=4.8e9):
    """Each cell's own supply and its bitline supply feed its ground through resistors (own, bitlines), and the
    bitline supply also feeds the precharge gate through a third (250 pA by default)."""
    lines = ["hold measures, synthetic", f".param vdd={VDD} t_hold_from=1n t_hold_to=2n"]
    for cell, (own, bitlines) in (("footer", footer), ("plain", plain)):
        sources = [f"vcell_{cell} vdd_{cell} 0 {{vdd}}", f"vpre_{cell} pre_{cell} 0 {{vdd}}",
                   f"vss_{cell} gnd_{cell} 0 0", f"vgate_{cell} gate_{cell} 0 0"]
        lines += [line for line in sources if line.split()[0] != drop]
        lines += [f"rown_{cell} vdd_{cell} gnd_{cell} {own}", f"rbit_{cell} pre_{cell} gnd_{cell} {bitlines}",
                  f"rgate_{cell} pre_{cell} gate_{cell} {gate}"]
    lines += [f".include {MEAS / 'datasheet_hold.inc'}", ".tran 10p 2n", ".end"]
    return "\n".join(lines) + "\n"


def test_hold_currents_of_known_loads():
    values = run(hold_deck())
    assert values["own_footer_pa"] == pytest.approx(1000, rel=1e-3)
    assert values["bitlines_footer_pa"] == pytest.approx(500, rel=1e-3)
    assert values["hold_footer_pa"] == pytest.approx(1500, rel=1e-3)
    assert values["own_plain_pa"] == pytest.approx(2000, rel=1e-3)
    assert values["bitlines_plain_pa"] == pytest.approx(250, rel=1e-3)
    assert values["own_ratio"] == pytest.approx(0.5, rel=1e-3)


def test_hold_ratio_follows_the_cells():
    values = run(hold_deck(footer=(0.6e9, 2.4e9), plain=(1.2e9, 4.8e9)))
    assert values["own_ratio"] == pytest.approx(2.0, rel=1e-3)


def test_hold_leaves_the_precharge_gate_out():
    values = run(hold_deck(gate=1.2e9))
    assert values["bitlines_footer_pa"] == pytest.approx(500, rel=1e-3)
    assert values["bitlines_plain_pa"] == pytest.approx(250, rel=1e-3)
    assert values["hold_footer_pa"] == pytest.approx(1500, rel=1e-3)


def test_hold_without_a_gate_source_fails():
    with pytest.raises(SimulationFailed):
        run(hold_deck(drop="vgate_footer"))


def test_hold_without_a_ground_source_fails():
    with pytest.raises(SimulationFailed):
        run(hold_deck(drop="vss_plain"))


def leakage_deck(bl_mv=(20, 21), blb_mv=30, ref_ohms=4.8e9, drop=None):
    """The array supply feeds 1 nA into its own ground and 3 nA elsewhere; the reference cell draws 0.25 nA."""
    lines = ["array leakage measures, synthetic", f".param vdd={VDD} t_leak_from=1n t_leak_to=2n",
             "varray vdd_array 0 {vdd}", "vss_array gnd_array 0 0", "vcell_ref vdd_ref 0 {vdd}",
             "vheader vdd_header 0 {vdd}",
             "rcells vdd_array gnd_array 1.2e9", "rbitlines vdd_array 0 0.4e9", f"rref vdd_ref 0 {ref_ohms}",
             "rheader vdd_header 0 2.4e8",
             f"vbl bl 0 {pwl([(0, bl_mv[0] / 1000), (1e-9, bl_mv[0] / 1000), (2e-9, bl_mv[1] / 1000)])}",
             f"vblb blb 0 {blb_mv / 1000}", "vvddp vddp 0 0.5m"]
    lines = [line for line in lines if line.split()[0] != drop]
    lines += [f".include {MEAS / 'datasheet_array_leakage.inc'}", ".tran 10p 2n", ".end"]
    return "\n".join(lines) + "\n"


def test_array_leakage_split_of_known_loads():
    values = run(leakage_deck())
    assert values["pd_array_na"] == pytest.approx(4.0, rel=1e-3)
    assert values["pd_cells_na"] == pytest.approx(2.0, rel=1e-3)
    assert values["pd_access_na"] == pytest.approx(2.0, rel=1e-3)
    assert values["pd_access_share_pct"] == pytest.approx(50.0, rel=1e-3)
    assert values["pd_to_periphery_na"] == pytest.approx(3.0, rel=1e-3)
    assert values["pd_header_na"] == pytest.approx(5.0, rel=1e-3)
    assert values["pd_macro_array_ua"] == pytest.approx(0.032, rel=1e-3)
    assert values["pd_vddp_mv"] == pytest.approx(0.5, rel=1e-3)


def test_array_leakage_share_moves_with_the_reference():
    values = run(leakage_deck(ref_ohms=9.6e9))
    assert values["pd_cells_na"] == pytest.approx(1.0, rel=1e-3)
    assert values["pd_access_share_pct"] == pytest.approx(75.0, rel=1e-3)


@pytest.mark.parametrize("bl_mv, blb_mv", [((40, 40), 30), ((30, 30), 40)])
def test_bitline_level_is_the_higher_in_both_orders(bl_mv, blb_mv):
    assert run(leakage_deck(bl_mv=bl_mv, blb_mv=blb_mv))["pd_bitline_mv"] == pytest.approx(40, rel=1e-3)


def test_bitline_drift_has_its_sign():
    assert run(leakage_deck(bl_mv=(20, 21)))["pd_bitline_drift_mv"] == pytest.approx(1.0, rel=1e-2)
    assert run(leakage_deck(bl_mv=(21, 20)))["pd_bitline_drift_mv"] == pytest.approx(-1.0, rel=1e-2)


def test_array_leakage_without_the_reference_fails():
    with pytest.raises(SimulationFailed):
        run(leakage_deck(drop="vcell_ref"))


def noise_deck(integration_ps=200.0, ohms=1000.0, rising=False, drop_node=False):
    """SAE rises at 1 ns and the integration node falls 0.4 V over integration_ps; the noise is one resistor's."""
    start, end = 1.01e-9, 1.01e-9 + integration_ps * 1e-12
    falling = [(0, VDD), (start, VDD), (end, VDD - 0.4), (3e-9, VDD - 0.8)]
    level = [(time, 2 * VDD - 0.8 - volts) if rising else (time, volts) for time, volts in falling]
    node = "other" if drop_node else "int"
    lines = ["noise measures, synthetic", f".param vdd={VDD} latch_threshold=0.4 t_fire=0.5n",
             f"vsae sae 0 {pwl([(0, 0), (1e-9, 0), (1.02e-9, VDD)])}",
             ".subckt fake_sense", f"vint {node} 0 {pwl(level)}", ".ends", "xsense fake_sense",
             "vin in 0 dc 0 ac 1", f"rsource in int {ohms}", "vintb intb 0 0",
             ".tran 1p 3n", f".include {MEAS / 'datasheet_noise.inc'}", ".end"]
    return "\n".join(lines) + "\n"


def resistor_noise_uv(ohms, band_hz):
    return math.sqrt(4 * BOLTZMANN * 300.15 * ohms * (band_hz - band_hz * 1e-6)) * 1e6


def test_noise_of_a_known_resistor():
    values = run(noise_deck())
    assert values["integration_ps"] == pytest.approx(200, rel=1e-3)
    assert values["noise_band_ghz"] == pytest.approx(2.5, rel=1e-3)
    assert values["noise_input_uv"] == pytest.approx(resistor_noise_uv(1000, 2.5e9), rel=0.01)
    assert values["noise_density_nv"] == pytest.approx(4.071, rel=0.01)


def test_noise_band_follows_the_integration_time():
    values = run(noise_deck(integration_ps=100.0, ohms=4000.0))
    assert values["noise_band_ghz"] == pytest.approx(5.0, rel=1e-3)
    assert values["noise_input_uv"] == pytest.approx(resistor_noise_uv(4000, 5e9), rel=0.01)


def test_noise_without_a_falling_integration_node_fails():
    with pytest.raises(SimulationFailed):
        run(noise_deck(rising=True))


def test_noise_without_the_integration_node_fails():
    with pytest.raises(SimulationFailed):
        run(noise_deck(drop_node=True))
