import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import control_charge  # noqa: E402
from plot_datasheet import PlotError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def split(name):
    return control_charge.split_supplies((CASES / name).read_text())


def control_lines(netlist):
    start = netlist.index(".subckt cadet_control")
    return netlist[start:netlist.index(".ends", start)].splitlines()


def test_each_group_gets_its_own_supply():
    netlist, groups = split("control_charge_cells.spice")
    assert groups == ["clock", "flip_flops", "sae_driver"]
    lines = control_lines(netlist)
    assert "xclock_inv CLK CLKN VDDP_CLOCK VSS cadet_ctl_inv wp=0.3u wn=0.15u" in lines
    assert "xflop_d0 D CLKN VSS VDDP_FLIP_FLOPS Q QB VDDP_FLIP_FLOPS VSS cadet_dff wp=0.6u wn=0.2u ws=0.15u" in lines
    assert "XMPS5 SAE SENSE4 VDDP_SAE_DRIVER VDDP_SAE_DRIVER sg13_lv_pmos w=2u l=0.13u ng=1 m=1" in lines
    assert "vgroup_sae_driver VDDP VDDP_SAE_DRIVER 0" in lines


def test_other_cells_and_supply_free_elements_stay():
    netlist, _ = split("control_charge_cells.spice")
    assert "XMP Y A VDDP VDDP sg13_lv_pmos w={wp} l=0.13u ng=1 m=1" in netlist
    assert "Xclock_wire_a CLKN VSS cparasitic C=1f" in control_lines(netlist)
    assert control_lines(netlist)[0].split()[-2:] == ["VDDP", "VSS"]


def test_element_in_no_group_fails():
    with pytest.raises(PlotError, match="xmystery"):
        split("control_charge_stray.spice")


def test_netlist_without_the_control_fails():
    with pytest.raises(PlotError):
        control_charge.split_supplies(".subckt cadet_decoder A VDDP VSS\n.ends\n")


def test_energy_per_cycle():
    log = "control_clock_current = 5.0e-06\ncontrol_sense_current = 1.25e-06\n"
    energy = control_charge.charges(log, ["clock", "sense"], 1.2, 10e-9)
    assert energy["clock"] == pytest.approx(60.0)
    assert energy["sense"] == pytest.approx(15.0)


def test_charge_returned_to_the_supply_is_negative():
    energy = control_charge.charges("control_clock_current = -2.5e-06\n", ["clock"], 1.2, 10e-9)
    assert energy["clock"] == pytest.approx(-30.0)


@pytest.mark.parametrize("log", ["control_clock_current = 5.0e-06\n", "control_clock_current = failed\n"
                                 "control_sense_current = 1e-6\n", ""])
def test_missing_or_garbled_current_fails(log):
    with pytest.raises(PlotError):
        control_charge.charges(log, ["clock", "sense"], 1.2, 10e-9)


def test_measures_name_each_ammeter():
    deck = control_charge.with_measures("title\n.tran 1n 10n\n.end\n", ["clock"], "xmacro.xcontrol",
                                        ("t_window_start", "t_window_end"))
    assert (".meas tran control_clock_current avg i(v.xmacro.xcontrol.vgroup_clock) "
            "from=t_window_start to=t_window_end\n.end") in deck
    with pytest.raises(PlotError):
        control_charge.with_measures("title\n", ["clock"], "xmacro.xcontrol", ("0", "1n"))


def test_supply_voltage_from_the_deck():
    assert control_charge.supply_voltage(".temp 27\n.param vdd=1.08\n") == pytest.approx(1.08)
    with pytest.raises(PlotError):
        control_charge.supply_voltage(".temp 27\n")
