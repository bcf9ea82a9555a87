#!/usr/bin/env python3
"""Parameters of the timed model of cadet_macro from block simulations at one corner, the model's read access in
Icarus, and the same read on the whole macro in transistors."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import offset  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
MEAS = BENCHES / "meas"
MODEL = ROOT / "model"
COLUMNS = 8

NUMBER = offset.NUMBER
ERROR = offset.ERROR

# edges of the reads in model_read.sp and cadet_model_read_tb.sv, with the byte that each returns and the
# byte on Q before it
READS = [(35.0, 0x55, 0x00), (45.0, 0xAA, 0x55)]

CONTROL_FIGURES = ["clk_to_wl_ns", "clk_to_sae_ns", "read_wl_end_ns", "write_wl_end_ns", "write_clk_to_wl_ns",
                   "read_end_lead_ns", "wlen_to_wl_ns"]
COLUMN_FIGURES = ["split_one_mv", "split_zero_mv", "split_rate_mv_per_ns", "sae_to_q_ns", "wl_to_sae_ns"]
# a second column run once SAE is within this of the control's spacing from the wordline
SPACING_TOLERANCE_NS = 0.02
HEADER_FIGURES = ["rail_rise_ns", "rail_fall_ns"]
# magnitude bits of the trim by their code values, and their weights on the positive and negative signs in the
# order in which the bench measures them
BITS = (1, 2, 4)
WEIGHTS = ["p1", "p2", "p4", "m1", "m2", "m4"]
READ_FIGURES = [f"read0_b{bit}" for bit in range(0, 8, 2)] + [f"read1_b{bit}" for bit in range(8)] + \
    [f"q{bit}_end" for bit in range(8)] + ["read_wl", "read_sae"]


class ModelError(Exception):
    pass


def parse_figures(text, names):
    """Values printed as 'name = number' for each of names. A name that is missing, printed twice or not a number
    is an error."""
    found = {}
    for name, value in re.findall(r"(?im)^\s*(\w+)\s*=\s*(\S+)", text):
        name = name.lower()
        if name not in names:
            continue
        if name in found:
            raise ModelError(f"{name} is printed twice")
        found[name] = value
    figures = {}
    for name in names:
        value = found.get(name)
        if value is None:
            raise ModelError(f"measure {name} is missing")
        if not re.fullmatch(NUMBER, value):
            raise ModelError(f"measure {name} is not a number: {value}")
        figures[name] = float(value)
    return figures


def transistor_access(figures, vdd):
    """Slowest Q bit of the reads in ns, after checking that Q ends on the second read's byte."""
    for bit in range(COLUMNS):
        high = figures[f"q{bit}_end"] > vdd / 2
        if high != bool(READS[-1][1] >> bit & 1):
            raise ModelError(f"the transistor read left Q{bit} {'high' if high else 'low'}")
    times = [value for name, value in figures.items() if re.fullmatch(r"read\d_b\d", name)]
    if any(not 0 < time < 10e-9 for time in times):
        raise ModelError("an access time of the transistor read lies outside its cycle")
    return max(times) * 1e9


def parse_q_changes(text):
    """(time in ns, Q as a bit string MSB first) for each line 'q TIME BITS' of the model bench."""
    changes = []
    for time, bits in re.findall(r"(?m)^q\s+(\S+)\s+(\S+)\s*$", text):
        if not re.fullmatch(NUMBER, time) or not re.fullmatch(r"[01xz]{8}", bits):
            raise ModelError(f"garbled Q line: q {time} {bits}")
        changes.append((float(time), bits))
    if not changes:
        raise ModelError("the model bench printed no Q")
    if any(later[0] < earlier[0] for earlier, later in zip(changes, changes[1:])):
        raise ModelError("Q changes are out of order")
    return changes


def q_at(changes, time):
    """Q just before time."""
    value = None
    for when, bits in changes:
        if when < time:
            value = bits
    if value is None:
        raise ModelError(f"Q has no value before {time} ns")
    return value


def model_access(changes, reads=READS, period=10.0):
    """Slowest Q bit of the model's reads in ns. Every read must leave Q on its byte before the next edge, and every
    bit that the read toggles must move once, after its edge."""
    slowest = 0.0
    for edge, byte, before in reads:
        expected = format(byte, "08b")
        if q_at(changes, edge) != format(before, "08b"):
            raise ModelError(f"Q before the read at {edge} ns is {q_at(changes, edge)}, not {before:08b}")
        if q_at(changes, edge + period) != expected:
            raise ModelError(f"the model's read at {edge} ns gave {q_at(changes, edge + period)}, not {expected}")
        window = [(when, bits) for when, bits in changes if edge < when < edge + period]
        for bit in range(COLUMNS):
            if not (byte ^ before) >> bit & 1:
                continue
            position = COLUMNS - 1 - bit
            moves = [when for when, bits in window if bits[position] == expected[position]]
            slowest = max(slowest, moves[0] - edge)
    if not slowest > 0:
        raise ModelError("no Q bit moved in the model's reads")
    return slowest


def error_pct(model, transistor):
    if not (math.isfinite(model) and math.isfinite(transistor) and model > 0 and transistor > 0):
        raise ModelError(f"access times {model} and {transistor} ns cannot be compared")
    return 100 * abs(model - transistor) / transistor


def parameter_lines(figures):
    """The model's parameter file, a figure a line."""
    lines = ["# written by benches/model.py from the block simulations of this run"]
    lines += [f"{name} {value:.6g}" for name, value in figures.items()]
    return "\n".join(lines) + "\n"


def write_deck(folder, name, header, netlist, replace=None):
    text = (BENCHES / f"{name}.sp").read_text()
    stdcells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    values = {"@HEADER@": Path(header).resolve(), "@NETLIST@": Path(netlist).resolve(), "@STDCELLS@": stdcells,
              "@MEASURES@": MEAS / f"{name}.inc", "@MACRO@": ROOT / "spice" / "cadet_macro.spice"}
    # the drawn column comes in the netlist when the configuration lists it, or else the schematic one is included
    values["@COLUMN@"] = "" if re.search(r"(?im)^\.subckt\s+cadet_column\s", Path(netlist).read_text()) else \
        f'.include "{ROOT / "spice" / "cadet_column.spice"}"'
    values.update(replace or {})
    for key, value in values.items():
        text = text.replace(key, str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise ModelError(f"{name}.sp keeps the placeholders {' '.join(left)}")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return deck


def start_deck(deck):
    log = open(deck.with_suffix(".log"), "w")
    return subprocess.Popen(["ngspice", "-b", str(deck)], cwd=deck.parent, stdout=log, stderr=subprocess.STDOUT), log


def finish_deck(deck, process, log, names):
    code = process.wait()
    log.close()
    text = deck.with_suffix(".log").read_text()
    if code != 0:
        raise ModelError(f"ngspice stopped on {deck.name} with status {code}; see {deck.with_suffix('.log').name}")
    if ERROR.search(text):
        raise ModelError(f"{deck.name}: {ERROR.search(text)[0].strip()}")
    return parse_figures(text, names)


def run_deck(deck, names):
    return finish_deck(deck, *start_deck(deck), names)


def column_read(folder, header, netlist, control):
    """Split rate and SAE to Q on one column, with SAE placed after the wordline as the control places it. The
    decoder and the SAE buffer differ in delay, so the first run finds the shift of the SAE source."""
    spacing = control["clk_to_sae_ns"] - control["clk_to_wl_ns"]
    # READ_END moves with SAE and ends the wordline, so the first run counts the decoder's delay as well
    shift = spacing + control["wlen_to_wl_ns"]
    for _ in range(3):
        column = run_deck(write_deck(folder, "model_column", header, netlist, {
            "@WL_TO_SAE@": f"{spacing:.4f}", "@SAE_SHIFT@": f"{shift:.4f}",
            "@SAE_TO_WL_FALL@": f"{control['read_wl_end_ns'] - control['clk_to_sae_ns']:.4f}",
            "@READ_END_LEAD@": f"{control['read_end_lead_ns']:.4f}"}), COLUMN_FIGURES)
        miss = spacing - column["wl_to_sae_ns"]
        if abs(miss) <= SPACING_TOLERANCE_NS:
            return column
        shift += miss
    raise ModelError(f"SAE stays {miss * 1e3:.0f} ps from the control's spacing on the column bench")


def bit_weights(at_zero, offsets):
    """Offset change of each magnitude bit on each sign, from the offsets at code 0 and at the six single-bit codes,
    positive when the bit moves the offset the way its sign is meant to (a positive code cancels a positive
    offset)."""
    weights = {}
    for name in WEIGHTS:
        sign = 1 if name[0] == "p" else -1
        value = offsets.get(sign * int(name[1:]))
        if value is None or not (math.isfinite(value) and math.isfinite(at_zero)):
            raise ModelError(f"the offset at code {sign * int(name[1:]):+d} has no value")
        weights[name] = sign * (at_zero - value)
    return weights


def code_offset(at_zero, weights, code):
    """Offset at a trim code, as the model takes it: the offset at code 0 less the weights of the magnitude bits
    set, on the code's own sign."""
    if code not in offset.CODES:
        raise ModelError(f"trim code {code} is outside -7 .. 7")
    sign = 1 if code >= 0 else -1
    prefix = "p" if code >= 0 else "m"
    return at_zero - sign * sum(weights[f"{prefix}{bit}"] for bit in BITS if abs(code) & bit)


def model_step(at_zero, weights):
    """Step per code from the model's offsets at codes +3 and -3, as the trim_step row takes it on the transistors."""
    return offset.code_step(code_offset(at_zero, weights, offset.STEP_CODE),
                            code_offset(at_zero, weights, -offset.STEP_CODE))


def weight_guess(weights, name):
    """Expected weight of a bit from the weights already found: twice the bit below on the positive sign, and the
    positive sign's weight scaled as the bit below differs between the signs."""
    bit = int(name[1:])
    if name[0] == "p":
        return offset.DESIGN_STEP if bit == 1 else 2 * weights[f"p{bit // 2}"]
    if bit == 1:
        return weights["p1"]
    below_plus, below_minus = weights[f"p{bit // 2}"], weights[f"m{bit // 2}"]
    ratio = below_minus / below_plus if below_plus > 0 and below_minus > 0 else 1.0
    return weights[f"p{bit}"] * min(2.0, max(0.5, ratio))


def sense_amplifier(folder, header, netlist, corner):
    """Nominal offset and the weights of the magnitude bits on each sign, in mV, with the offset command's deck and
    search on nominal devices."""
    deck = offset.write_deck(folder, header, netlist)
    session = offset.Session(deck, folder / "offset.log")
    try:
        models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
        session.condition(offset.corner_parameters(models, corner), corner["temp"], corner["vdd"])
        at_zero = session.offset(0)

        # a fine staircase around each guess lands in one transient when the guess is within 1.4 mV, and the
        # search widens it where it is not
        weights, offsets = {}, {0: at_zero}
        for name in WEIGHTS:
            sign = 1 if name[0] == "p" else -1
            code = sign * int(name[1:])
            offsets[code] = session.offset(code, at_zero - sign * weight_guess(weights, name), offset.FINE)
            weights[name] = sign * (at_zero - offsets[code])
    finally:
        session.close()
    return at_zero * 1e3, {name: value * 1e3 for name, value in bit_weights(at_zero, offsets).items()}


def run_model(folder, parameters):
    program = folder / "model_read.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(MODEL / "cadet_macro_model.sv"),
                            str(MODEL / "cadet_model_read_tb.sv")], capture_output=True, text=True)
    if build.returncode != 0:
        raise ModelError(f"iverilog: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(program), f"+params={parameters}"], capture_output=True, text=True,
                         cwd=folder)
    (folder / "model_read.out").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"(?im)fatal|error", run.stdout + run.stderr):
        raise ModelError("the model bench failed; see model_read.out")
    return model_access(parse_q_changes(run.stdout))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = {"process": os.environ["SIGNOFF_PROCESS"], "res": os.environ.get("SIGNOFF_RES", "typ"),
              "cap": os.environ.get("SIGNOFF_CAP", "typ"), "temp": float(os.environ["SIGNOFF_TEMP"]),
              "vdd": float(os.environ["SIGNOFF_VDD"])}

    # the whole-macro read runs beside the block benches, two ngspice processes at most
    read_deck = write_deck(folder, "model_read", header, netlist)
    read_run = start_deck(read_deck)
    try:
        control = run_deck(write_deck(folder, "model_control", header, netlist), CONTROL_FIGURES)
        column = column_read(folder, header, netlist, control)
        rail = run_deck(write_deck(folder, "model_header", header, netlist), HEADER_FIGURES)
        offset_mv, weights = sense_amplifier(folder, header, netlist, corner)
    except BaseException:
        read_run[0].kill()
        raise
    transistor = finish_deck(read_deck, *read_run, READ_FIGURES)

    # no mismatch is drawn at a corner run, so every column takes the nominal offset of the block simulation
    figures = {"vdd_v": corner["vdd"], "clk_to_wl_ns": control["clk_to_wl_ns"],
               "clk_to_sae_ns": control["clk_to_sae_ns"], "read_wl_end_ns": control["read_wl_end_ns"],
               "write_wl_end_ns": control["write_wl_end_ns"], "split_rate_mv_per_ns": column["split_rate_mv_per_ns"],
               "rail_rise_ns": rail["rail_rise_ns"], "rail_fall_ns": rail["rail_fall_ns"]}
    for each in range(COLUMNS):
        figures[f"offset_mv_{each}"] = offset_mv
        for name in WEIGHTS:
            figures[f"weight_{name}_mv_{each}"] = weights[name]
        figures[f"access_ns_{each}"] = control["clk_to_sae_ns"] + column["sae_to_q_ns"]
        figures[f"wake_ns_{each}"] = rail["rail_rise_ns"]
    parameters = folder / "model_parameters.txt"
    parameters.write_text(parameter_lines(figures))

    model = run_model(folder, parameters)
    measured = transistor_access(transistor, corner["vdd"])
    printed = {"clk_to_wl_ns": control["clk_to_wl_ns"], "clk_to_sae_ns": control["clk_to_sae_ns"],
               "read_wl_end_ns": control["read_wl_end_ns"], "write_wl_end_ns": control["write_wl_end_ns"],
               "split_rate_mv_per_ns": column["split_rate_mv_per_ns"],
               "split_at_sae_mv": min(column["split_one_mv"], column["split_zero_mv"]),
               "sae_to_q_ns": column["sae_to_q_ns"], "rail_rise_ns": rail["rail_rise_ns"],
               "rail_fall_ns": rail["rail_fall_ns"], "offset_mv": offset_mv,
               **{f"weight_{name}_mv": weights[name] for name in WEIGHTS},
               "trim_step_mv": model_step(offset_mv, weights),
               "model_access_ns": model, "transistor_access_ns": measured,
               "transistor_clk_to_wl_ns": transistor["read_wl"] * 1e9,
               "transistor_clk_to_sae_ns": transistor["read_sae"] * 1e9,
               "access_error_pct": error_pct(model, measured)}
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    printed["cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in printed.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, offset.OffsetError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
