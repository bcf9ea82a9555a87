import shutil
import sys
from pathlib import Path

import pytest

from spice_run import MEAS, SimulationFailed, run

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import plot_datasheet  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "datasheet_plots"


@pytest.fixture
def case(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def test_access_by_corner():
    access = plot_datasheet.read_access(CASE / "spec")
    assert access == {"ss, 105 C": pytest.approx(2.60216), "tt": pytest.approx(1.57693)}


def test_access_without_its_figure_fails(case):
    (case / "spec/access/tt/run.log").write_text("access_r0 = 1.5e-09\n")
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.read_access(case / "spec")


def test_offsets_by_corner_and_sample():
    offsets = plot_datasheet.read_offsets(CASE / "spec")
    assert offsets["tt"] == [(1, 20.438, -0.2042), (2, -0.3954, 1.1)]
    assert offsets["ff"] == [(1, None, 8.7525)]


def test_offsets_without_the_after_figure_fail(case):
    (case / "spec/offset/ff_sample_1/command.log").write_text("offset_before_mv = -2.0863\n")
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.read_offsets(case / "spec")


def test_offsets_at_tt_without_the_before_figure_fail(case):
    (case / "spec/offset/tt_sample_2/command.log").write_text("offset_after_mv = 1.1\n")
    with pytest.raises(plot_datasheet.PlotError, match="before"):
        plot_datasheet.read_offsets(case / "spec")


def test_corner_labels():
    assert plot_datasheet.corner_label("ss_temp_-40") == ("ss, -40 C", None)
    assert plot_datasheet.corner_label("ff_vdd_1.08_sample_9") == ("ff, 1.08 V", 9)
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.corner_label("tt sample")


def test_power_split():
    blocks, total = plot_datasheet.read_power(CASE / "power.log")
    assert total == 120
    assert blocks["control"] == 40
    assert blocks["output isolation"] == 1
    assert sum(blocks.values()) == pytest.approx(107)


def test_power_without_a_block_fails(case):
    path = case / "power.log"
    path.write_text(path.read_text().replace("power_decoder_uw", "power_decodr_uw"))
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.read_power(path)


def test_raw_vectors():
    vectors = plot_datasheet.read_raw(CASE / "wake_raw.txt")
    assert vectors["time"] == [0.0, 1e-9, 2e-9]
    assert vectors["v(pd)"] == [1.2, 0.6, 0.0]
    assert vectors["v(q0)"] == [0.0, 0.1, 1.2]


def test_truncated_raw_fails(case):
    path = case / "wake_raw.txt"
    path.write_text(path.read_text().rsplit("\n", 3)[0] + "\n")
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.read_raw(path)


def test_garbled_raw_fails(case):
    path = case / "wake_raw.txt"
    path.write_text(path.read_text().replace("6.000000000000000e-01", "6.0e-01x"))
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.read_raw(path)


def test_missing_raw_fails(case):
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.read_raw(case / "none.raw")


MACRO = """deck
.subckt cadet_macro CLK VDD VSS
xheader HDR_N0 HDR_N1 VDD VDDP VSS cadet_header
xcontrol CLK SAE VDDP VSS cadet_control
xdecoder WLEN WL0 VDDP VSS cadet_decoder
xcol0 WL0 SAE OUT0 OUTB0 VDD VDDP VSS cadet_column
xcol1 WL0 SAE OUT1 OUTB1 VDD VDDP VSS cadet_column
xout0 OUT0 OUTB0 ISO Q0 VDDP VDD VSS cadet_output
.ends cadet_macro
.end
"""


def test_power_ammeters_split_each_supply():
    deck = plot_datasheet.with_power_ammeters(MACRO)
    assert "xcontrol CLK SAE VDDP_CONTROL VSS cadet_control" in deck
    assert "xcol1 WL0 SAE OUT1 OUTB1 VDD_ARRAY VDDP_COLUMNS VSS cadet_column" in deck
    assert "xout0 OUT0 OUTB0 ISO Q0 VDDP_OUTPUT VDD_ISOLATION VSS cadet_output" in deck
    assert "xheader HDR_N0 HDR_N1 VDD VDDP VSS cadet_header" in deck
    assert deck.index("vpower_array VDD VDD_ARRAY 0") < deck.index(".ends cadet_macro")
    assert "datasheet_power.inc" in deck.split(".ends cadet_macro")[1]


def test_power_ammeters_need_the_macro():
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.with_power_ammeters("deck\n.end\n")


def power_deck(loads, drop=None):
    """Each ammeter of the power rerun feeds a resistor of the given ohms inside a stand-in macro."""
    lines = ["power measures, synthetic", ".param vdd=1.2 t_window_start=1n t_window_end=2n", ".subckt fake VDD VDDP"]
    for name, ohms in loads.items():
        node = ("VDD_" if name in ("array", "isolation") else "VDDP_") + name.upper()
        supply = "VDD" if name in ("array", "isolation") else "VDDP"
        if name != drop:
            lines.append(f"vpower_{name} {supply} {node} 0")
        lines.append(f"r{name} {node} 0 {ohms}")
    lines += [".ends", "vmacro vdd 0 {vdd}", "xmacro vdd vdd fake",
              f".include {MEAS / 'datasheet_power.inc'}", ".tran 10p 2n", ".end"]
    return "\n".join(lines) + "\n"


LOADS = {"control": 36e3, "decoder": 180e3, "columns": 28.8e3, "output": 240e3, "array": 720e3, "isolation": 1.44e6}


def test_power_of_known_loads():
    values = run(power_deck(LOADS))
    assert values["power_control_uw"] == pytest.approx(40, rel=1e-3)
    assert values["power_decoder_uw"] == pytest.approx(8, rel=1e-3)
    assert values["power_columns_uw"] == pytest.approx(50, rel=1e-3)
    assert values["power_output_uw"] == pytest.approx(6, rel=1e-3)
    assert values["power_array_uw"] == pytest.approx(2, rel=1e-3)
    assert values["power_isolation_uw"] == pytest.approx(1, rel=1e-3)


def test_power_without_an_ammeter_fails():
    with pytest.raises(SimulationFailed):
        run(power_deck(LOADS, drop="decoder"))
