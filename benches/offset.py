#!/usr/bin/env python3
"""Offset of cadet_sense_amp at one corner and mismatch sample, with the trim code chosen at tt and held."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "offset_deck.sp"

# the bitlines move after the sample, so a decision still resolving at ss sees a steady input
SETTLE = 1.5e-9
RAMP = 50e-12
COMMON_MODE_DROP = 0.025

# staircase steps; each must cover the bracket that the one before leaves
COARSE = 5e-3
GUIDED = 1e-3
FINE = 0.4e-3
# mean step per code out to code 7 at tt with the macro's SAE driver; the fine staircase around code 7 then lands
# without a move
DESIGN_STEP = 3.6e-3
STEP_CODE = 3
# staircase lengths: a wide staircase aims, and the fine one needs only a few steps about a close guess; a guided
# staircase after a coarse one spans its 5 mV bracket
WIDE_STEPS = 14
FINE_STEPS = 8
GUIDED_STEPS = 7
# a residual under this share of the mean step leaves the neighbour further away, because no code step falls
# below 0.8 of the mean
NEIGHBOUR_SHARE = 0.3
MOVES = 6
# mean move of the held code's offset from tt to each corner over the offset rows' 20 samples (extracted sense
# amplifier, the macro's SAE drive); the first staircase at a corner is centred on it
CORNER_MOVE = {"ss": 0.8e-3, "ff": 1.8e-3, "sf": -0.6e-3, "fs": 2.7e-3}
REPEAT_LIMIT = 0.1e-3
# charge tolerance of the time step: the deck's own for the fine staircases, and ngspice's default for the wider
# ones, which only aim the fine staircase
FINE_CHARGE = 1e-15
AIM_CHARGE = 1e-14
CODES = range(-7, 8)
COMPARED_CODES = (0, 3, -3, 7, -7)
# the deck's stand-in for the other seven columns, and the measured column's lines that each drawn column copies
STAND_IN = "xcolumns_"
COLUMN = ("xcells_bl", "xcells_blb", "xprecharge", "xwrite", "xwire_bl", "xwire_blb", "xrbl", "xrblb", "xsa", "xout")

TYPICAL = {"process": "tt", "res": "typ", "cap": "typ", "temp": 27.0, "vdd": 1.2}
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|no such command|"
                   r"Undefined parameter|Unable to open|Can't evaluate|no such parameter", re.M)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class OffsetError(Exception):
    pass


class NotMonotonic(OffsetError):
    pass


def measure_lines(count, first=None, period=None, sample=None):
    """Control-language measures of V(OUT) and V(OUTB) at the sample instant of each of count firings, named one0,
    zero0, one1 ... in that order."""
    first, period, sample = (FIRST if first is None else first, PERIOD if period is None else period,
                             SAMPLE if sample is None else sample)
    if count < 2:
        raise OffsetError(f"a staircase needs at least two steps, not {count}")
    lines = []
    for index in range(count):
        at = first + index * period + sample
        lines.append(f"meas tran one{index} find v(out) at={at:.6e}")
        lines.append(f"meas tran zero{index} find v(outb) at={at:.6e}")
    return "\n".join(lines)


def parse_decisions(text, count):
    """V(OUT) - V(OUTB) at each step of one transient. A measure that is missing or failed is an error."""
    found = {}
    for name, value in re.findall(r"(?im)^\s*((?:one|zero)\d+)\s*=\s*(\S+)", text):
        if name.lower() in found:
            raise OffsetError(f"measure {name} is printed twice")
        found[name.lower()] = value
    decisions = []
    for index in range(count):
        pair = []
        for name in (f"one{index}", f"zero{index}"):
            value = found.get(name)
            if value is None or not re.fullmatch(NUMBER, value):
                raise OffsetError(f"measure {name} is {'missing' if value is None else 'failed'}")
            pair.append(float(value))
        decisions.append(pair[0] - pair[1])
    return decisions


def crossing(levels, decisions):
    """Differential input where the decision turns from zero to one.

    Returns the level interpolated between the last step that read zero and the first that read one, or -inf or +inf
    when every step read one or every step read zero. Decisions that flip more than once are an error, because the
    amplifier then remembers the previous step.
    """
    if len(levels) != len(decisions) or len(levels) < 2:
        raise OffsetError("levels and decisions differ in length")
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise OffsetError("staircase levels must rise")
    ones = [decision > 0 for decision in decisions]
    if all(ones):
        return -math.inf
    if not any(ones):
        return math.inf
    first_one = ones.index(True)
    if first_one == 0 or not all(ones[first_one:]):
        raise NotMonotonic("decisions are not monotonic in the input")
    last_zero = first_one - 1
    low, high = decisions[last_zero], decisions[first_one]
    share = -low / (high - low)
    return levels[last_zero] + share * (levels[first_one] - levels[last_zero])


def parse_edge(text):
    """SAE's 50 % time and 10 to 90 % rise from the control-language measures sae_mid and sae_rise."""
    found = {}
    for name, value in re.findall(r"(?im)^\s*(sae_mid|sae_rise)\s*=\s*(\S+)", text):
        if name.lower() in found:
            raise OffsetError(f"measure {name} is printed twice")
        found[name.lower()] = value
    edge = []
    for name in ("sae_mid", "sae_rise"):
        value = found.get(name)
        if value is None or not re.fullmatch(NUMBER, value) or not float(value) > 0:
            raise OffsetError(f"measure {name} is {'missing' if value is None else 'failed'}")
        edge.append(float(value))
    return tuple(edge)


def timing(text):
    """First measured firing, firing period and sample delay, from the .param line of the deck."""
    found = dict(re.findall(r"\b(tfirst|tperiod|tsample)=(\d+\.?\d*)n\b", text))
    if len(found) != 3:
        raise OffsetError("the deck must set tfirst, tperiod and tsample in ns")
    return tuple(float(found[name]) * 1e-9 for name in ("tfirst", "tperiod", "tsample"))


FIRST, PERIOD, SAMPLE = timing(DECK.read_text())


def staircase(center, step, count):
    return [center + step * (index - (count - 1) / 2) for index in range(count)]


def pwl(levels, common_mode, sign):
    points = [(0.0, common_mode + sign * levels[0] / 2)]
    for index in range(1, len(levels)):
        change = FIRST + (index - 1) * PERIOD + SETTLE
        points.append((change, common_mode + sign * levels[index - 1] / 2))
        points.append((change + RAMP, common_mode + sign * levels[index] / 2))
    return " ".join(f"{time:.6e} {volts:.8f}" for time, volts in points)


def code_bits(code):
    if code not in CODES:
        raise OffsetError(f"trim code {code} is outside -7 .. 7")
    magnitude = abs(code)
    return {"vtrim3": int(code < 0), "vtrim2": magnitude >> 2 & 1, "vtrim1": magnitude >> 1 & 1, "vtrim0": magnitude & 1}


def nearest_code(offsets):
    """Code of least absolute offset. A tie goes to the smaller code, then to the positive one."""
    if not offsets:
        raise OffsetError("no code was measured")
    return min(offsets, key=lambda code: (abs(offsets[code]), abs(code), -code))


def estimate_code(offset, step):
    if not step > 0:
        raise OffsetError(f"trim step {step * 1e3:.3f} mV is not positive")
    return max(-7, min(7, round(offset / step)))


def code_step(plus, minus, code=STEP_CODE):
    """Offset change per code from the offsets at +code and -code, positive when a positive code cancels a positive
    offset."""
    if not (math.isfinite(plus) and math.isfinite(minus)):
        raise OffsetError("an offset at +/-%d has no crossing" % code)
    return (minus - plus) / (2 * code)


def trim_margin(offset, full_offsets):
    """Reach of the full code in the needed direction past the untrimmed offset, positive when it covers."""
    if offset >= 0:
        return -full_offsets[7]
    return full_offsets[-7]


def sweep_values(offsets):
    """The offsets of a sweep of every code, in code order. A missing code or a value that is not a finite number is
    an error."""
    values = []
    for code in CODES:
        value = offsets.get(code)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise OffsetError(f"the sweep has {'no' if value is None else 'no usable'} offset at code {code}")
        values.append(value)
    return values


def least_fall(offsets):
    """Least drop of the offset from one code to the next over the sweep, negative where a code raises it."""
    values = sweep_values(offsets)
    return min(lower - higher for lower, higher in zip(values, values[1:]))


def trim_reach(offsets):
    """Half the offset span from code -7 to code +7."""
    values = sweep_values(offsets)
    return (values[0] - values[-1]) / 2


def section_parameters(path, section):
    """The .param values of one section of a kit corner library, as numbers."""
    match = re.search(rf"(?ims)^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl", path.read_text())
    if not match:
        raise OffsetError(f"{path.name} has no section {section}")
    values = {}
    for name, expression in re.findall(r"(?im)^\s*\.param\s+(\w+)\s*=\s*(\S+)", match[1]):
        if not re.fullmatch(r"[\d.eE+\-*/()]+", expression):
            raise OffsetError(f"{section}: {name} = {expression} is not a plain number")
        values[name] = float(eval(expression, {"__builtins__": {}}))
    if not values:
        raise OffsetError(f"{path.name} section {section} holds no parameters")
    return values


def corner_parameters(models, condition):
    """Process parameters of a corner, as alterparam takes them."""
    values = section_parameters(models / "cornerMOSlv.lib", f"mos_{condition['process']}")
    values.update(section_parameters(models / "cornerCAP.lib", f"cap_{condition['cap']}"))
    values.update(section_parameters(models / "cornerRES.lib", f"res_{condition['res']}"))
    return values


class Session:
    """One interactive ngspice run of the staircase deck."""

    def __init__(self, deck, log):
        self.log = open(log, "w")
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=deck.parent, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.code = 0
        self.last_levels = {}
        self.vdd = None
        self.charge = None
        self.command("echo loaded")

    def command(self, text):
        self.log.write(f"\n>>> {text[:400]}\n")
        self.process.stdin.write(text + "\necho @@done\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise OffsetError("ngspice stopped; see offset.log")
            if line.strip() == "@@done":
                break
            lines.append(line)
        reply = "".join(lines)
        self.log.write(reply)
        self.log.flush()
        if ERROR.search(reply):
            raise OffsetError(f"ngspice: {ERROR.search(reply)[0].strip()}; see offset.log")
        return reply

    def condition(self, parameters, temp, vdd):
        """Kit corner parameters, supply and temperature."""
        # reset draws the mismatch again from the same seed in the same order, so the sample stays the same
        for name, value in parameters.items():
            self.command(f"alterparam {name} = {value:.10g}")
        self.command(f"alterparam vdd = {vdd:.10g}")
        self.command("reset")
        # the deck's .temp and .option are read again by reset, so the temperature is set after it
        self.command(f"option temp = {temp:.10g}")
        self.charge = None
        self.vdd = vdd
        self.trim(self.code)

    def trim(self, code):
        for source, bit in code_bits(code).items():
            self.command(f"alter {source} dc = {bit * self.vdd:.10g}")
        self.code = code

    def tolerance(self, charge):
        if charge != self.charge:
            self.command(f"option chgtol = {charge:.3g}")
            self.charge = charge

    def decide(self, levels, keep=False):
        """V(OUT) - V(OUTB) at each step of one staircase. With keep set, the transient stays loaded for more
        measures and the caller destroys it."""
        common_mode = self.vdd - COMMON_MODE_DROP
        self.command(f"alter @vbl[pwl] = [ {pwl(levels, common_mode, 1)} ]")
        self.command(f"alter @vblb[pwl] = [ {pwl(levels, common_mode, -1)} ]")
        stop = FIRST + (len(levels) - 1) * PERIOD + SAMPLE + 0.1e-9
        self.command(f"tran 50p {stop:.6e}")
        decisions = parse_decisions(self.command(measure_lines(len(levels))), len(levels))
        if not keep:
            self.command("destroy all")
        return decisions

    def offset(self, code, guess=0.0, first=COARSE, wide=False, last=FINE):
        """Offset at a trim code, from a staircase around the guess, then a fine one around the first estimate. With
        wide set the first staircase takes the long count whatever its step. With last set to GUIDED the search ends
        with a guided staircase, which finds the offset to within its 1 mV step at the aiming charge tolerance."""
        if last not in (FINE, GUIDED):
            raise OffsetError(f"a search ends with a fine or a guided staircase, not a {last * 1e3:g} mV one")
        self.trim(code)
        center, step = guess, first
        count = FINE_STEPS if step <= FINE and not wide else WIDE_STEPS
        for _ in range(MOVES):
            self.tolerance(FINE_CHARGE if step <= FINE else AIM_CHARGE)
            levels, found = self.cross(staircase(center, step, count))
            if math.isinf(found):
                edge = levels[-1] if found > 0 else levels[0]
                # the next staircase keeps the old edge inside it, since a decision at exactly that level
                # can read one way at the end of a staircase and the other way at the start of the next
                step, count = (COARSE if step >= GUIDED else GUIDED), WIDE_STEPS
                center = edge + math.copysign((count - 1) / 4 * step, found)
                continue
            if step <= last:
                if step <= FINE:
                    self.last_levels[code] = levels
                return found
            if last == GUIDED:
                center, count, step = found, GUIDED_STEPS, GUIDED
                continue
            # a coarse bracket is wider than a short fine staircase
            center, count = found, (WIDE_STEPS if step >= COARSE else FINE_STEPS)
            step = FINE
        raise OffsetError(f"no crossing found at code {code} near {guess * 1e3:.1f} mV")

    def cross(self, levels):
        """The levels and crossing of one staircase. A step that lands within a few microvolts of balance can leave its
        decision unresolved at the sample and disturb the next firing; where the decisions are then not monotonic,
        the staircase runs once more half a step higher, and a second miss is an error."""
        try:
            return levels, crossing(levels, self.decide(levels))
        except NotMonotonic:
            shifted = [level + (levels[1] - levels[0]) / 2 for level in levels]
            return shifted, crossing(shifted, self.decide(shifted))

    def sae_edge(self, center):
        """SAE's 50 % time after the read-end source edge and its 10 to 90 % rise at the measured amplifier, on the
        first measured firing of a staircase around the center, in seconds. The deck must save v(sae)."""
        self.tolerance(FINE_CHARGE)
        self.decide(staircase(center, FINE, FINE_STEPS), keep=True)
        half, low, high = (f"{share * self.vdd:.6g}" for share in (0.5, 0.1, 0.9))
        # the first measured firing is the second rise of SAE
        reply = self.command(f"meas tran sae_mid trig at={FIRST:.6e} targ v(sae) val={half} rise=2\n"
                             f"meas tran sae_rise trig v(sae) val={low} rise=2 targ v(sae) val={high} rise=2")
        self.command("destroy all")
        return parse_edge(reply)

    def repeat(self, code, levels):
        """Offset at a code from exactly a staircase used before."""
        self.trim(code)
        self.tolerance(FINE_CHARGE)
        found = crossing(levels, self.decide(levels))
        if math.isinf(found):
            raise OffsetError(f"the repeated staircase at code {code} no longer crosses")
        return found

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait(timeout=30)
        finally:
            self.log.close()


def drawn_columns(text, count=7):
    """The deck with its stand-in for the other columns replaced by drawn amplifiers, each on its own copy of the
    measured column's bitline loads, at code 0 and with both bitlines at the common mode."""
    lines = text.splitlines()
    stand_in = [index for index, line in enumerate(lines) if line.startswith(STAND_IN)]
    if not stand_in or stand_in != list(range(stand_in[0], stand_in[-1] + 1)):
        raise OffsetError(f"the deck must hold its stand-in as one block of {STAND_IN}* lines")
    column = {line.split()[0]: line.split() for line in lines if line.split() and line.split()[0] in COLUMN}
    if sorted(column) != sorted(COLUMN):
        raise OffsetError(f"the deck lacks {', '.join(sorted(set(COLUMN) - set(column)))} of the measured column")
    block = [f"vbalanced balanced 0 {{vdd-{COMMON_MODE_DROP}}}"]
    for number in range(1, count + 1):
        nodes = {"bl": f"bl{number}", "blb": f"blb{number}", "bl_drive": "balanced", "blb_drive": "balanced",
                 "trim3": "0", "trim2": "0", "trim1": "0", "trim0": "0", "out": f"out{number}", "outb": f"outb{number}",
                 "q": f"q{number}"}
        for name in COLUMN:
            words = column[name]
            block.append(" ".join([f"{words[0]}_column{number}"] + [nodes.get(word, word) for word in words[1:]]))
    return "\n".join(lines[:stand_in[0]] + block + lines[stand_in[-1] + 1:]) + "\n"


def write_deck(folder, header, netlist, compare=None):
    """The staircase deck, or with compare set to "stand_in" or "drawn" a deck of the stand-in comparison, which also
    saves SAE."""
    stdcells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    text = DECK.read_text()
    if compare not in (None, "stand_in", "drawn"):
        raise OffsetError(f"no comparison deck {compare}")
    if compare == "drawn":
        text = drawn_columns(text)
    if compare:
        text, saved = re.subn(r"(?m)^\.save v\(out\) v\(outb\)$", ".save v(out) v(outb) v(sae)", text)
        if saved != 1:
            raise OffsetError("the deck must save v(out) v(outb) on one line")
    for key, value in (("@HEADER@", header), ("@NETLIST@", netlist), ("@STDCELLS@", stdcells)):
        text = text.replace(key, str(Path(value).resolve()))
    deck = folder / (f"offset_{compare}.sp" if compare else "offset.sp")
    deck.write_text(text)
    return deck


def search(session, reach=True):
    """Code of least offset at tt, with the figures that lead to it, all in volts. Without reach the offset at code 0
    is found only to the guided step, the full code is not measured, the code is estimated from the design step, and
    the offset before trim, the step and the margin are None."""
    before = session.offset(0, last=FINE if reach else GUIDED)
    direction = 1 if before >= 0 else -1
    # without reach the guided offset at code 0 only aims; code 0 is measured again if it is the estimate
    offsets, step, margin = ({0: before} if reach else {}), DESIGN_STEP, None
    if reach:
        full = {7 * direction: session.offset(7 * direction, before - 7 * direction * DESIGN_STEP, FINE)}
        step = (before - full[7 * direction]) / (7 * direction)
        offsets.update(full)
        margin = trim_margin(before, full)
    center = estimate_code(before, step)
    if center not in offsets:
        offsets[center] = session.offset(center, before - center * step, FINE)

    # the offset falls as the code rises, so only the neighbour on the side of the residual can come closer, and
    # only where the residual is near half a step
    neighbour = center + (1 if offsets[center] > 0 else -1)
    if neighbour in CODES and neighbour not in offsets and abs(offsets[center]) > NEIGHBOUR_SHARE * abs(step):
        offsets[neighbour] = session.offset(neighbour, before - neighbour * step, FINE)
    chosen = nearest_code(offsets)
    return (before if reach else None), (step if reach else None), margin, chosen, offsets[chosen]


def corner_guess(residual, process):
    """Where the first staircase at a corner is centred: the residual at tt moved by the corner's mean move."""
    return residual + CORNER_MOVE.get(process, 0.0)


def around(levels, found, count=4):
    """The count levels of a staircase nearest its crossing, to measure the crossing again in a shorter staircase."""
    if not levels[0] <= found <= levels[-1] or count < 2 or count > len(levels):
        raise OffsetError("the crossing lies outside the staircase")
    below = max(index for index, level in enumerate(levels) if level <= found)
    start = min(max(below - count // 2 + 1, 0), len(levels) - count)
    return levels[start:start + count]


def code_name(code):
    return f"offset_code_{'m' if code < 0 else 'p'}{abs(code)}_mv"


def sweep(session, before=None):
    """Offset at every code at the session's condition. A code of one bit is guessed from the design step, and any
    other code from the moves of its bits, so that most codes take a single staircase."""
    offsets = {0: session.offset(0) if before is None else before}
    for sign in (1, -1):
        for magnitude in range(1, 8):
            code = sign * magnitude
            bits = [bit for bit in (1, 2, 4) if magnitude & bit]
            if len(bits) == 1:
                # bit 2 lies furthest from its design weight, so its first staircase is the wider one
                guess, first = offsets[0] - code * DESIGN_STEP, GUIDED if magnitude == 4 else FINE
            else:
                guess, first = offsets[0] + sum(offsets[sign * bit] - offsets[0] for bit in bits), FINE
            offsets[code] = session.offset(code, guess, first)
    return offsets


def step_only(session, corner, parameters):
    """Trim step at the bench's own corner, from codes +3 and -3 on one session."""
    session.condition(parameters, corner["temp"], corner["vdd"])
    plus = session.offset(STEP_CODE, -STEP_CODE * DESIGN_STEP, GUIDED)
    minus = session.offset(-STEP_CODE, STEP_CODE * DESIGN_STEP, GUIDED)
    print(f"{code_name(STEP_CODE)} = {plus * 1e3:.4f}")
    print(f"{code_name(-STEP_CODE)} = {minus * 1e3:.4f}")
    print(f"trim_step_mv = {code_step(plus, minus) * 1e3:.4f}")


def step_sweep(session, corner, parameters):
    """Every code at the bench's own corner on one session, with the step from codes +3 and -3, the least fall from
    one code to the next and the full code's reach."""
    session.condition(parameters, corner["temp"], corner["vdd"])
    offsets = sweep(session)
    for code in CODES:
        print(f"{code_name(code)} = {offsets[code] * 1e3:.4f}")
    print(f"trim_step_mv = {code_step(offsets[STEP_CODE], offsets[-STEP_CODE]) * 1e3:.4f}")
    print(f"trim_least_fall_mv = {least_fall(offsets) * 1e3:.4f}")
    print(f"trim_reach_mv = {trim_reach(offsets) * 1e3:.4f}")


def compare(folder, header, netlist, corner, parameters):
    """SAE's edge and the offset at the compared codes at the bench's own corner, with the deck's stand-in and with
    seven drawn amplifiers on SAE."""
    for load in ("stand_in", "drawn"):
        session = Session(write_deck(folder, header, netlist, load), folder / f"offset_{load}.log")
        try:
            session.condition(parameters, corner["temp"], corner["vdd"])
            at_zero = session.offset(0)
            middle, rise = session.sae_edge(at_zero)
            offsets = {}
            for code in COMPARED_CODES:
                found = at_zero if code == 0 else session.offset(code, at_zero - code * DESIGN_STEP, GUIDED)
                # a second fine staircase half a step over the first halves the quantization of fully resolved
                # decisions; finer steps than FINE read the memory of the step before
                shifted = session.repeat(code, [level + FINE / 2 for level in session.last_levels[code]])
                offsets[code] = (found + shifted) / 2
        finally:
            session.close()
        print(f"{load}_sae_mid_ns = {middle * 1e9:.4f}")
        print(f"{load}_sae_rise_ns = {rise * 1e9:.4f}")
        for code, value in offsets.items():
            print(f"{load}_{code_name(code)} = {value * 1e3:.4f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--codes", action="store_true", help="also print the tt offset at every code")
    parser.add_argument("--step", action="store_true", help="only the step per code at the bench's corner")
    parser.add_argument("--sweep", action="store_true", help="only the sweep of every code at the bench's corner")
    parser.add_argument("--columns", action="store_true",
                        help="only the comparison of the SAE stand-in with seven drawn amplifiers at the bench's corner")
    arguments = parser.parse_args()

    folder = Path(os.environ["SIGNOFF_DIR"])
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    corner = {"process": os.environ["SIGNOFF_PROCESS"], "res": os.environ.get("SIGNOFF_RES", "typ"),
              "cap": os.environ.get("SIGNOFF_CAP", "typ"), "temp": float(os.environ["SIGNOFF_TEMP"]),
              "vdd": float(os.environ["SIGNOFF_VDD"])}
    typical = corner_parameters(models, TYPICAL)
    own = corner_parameters(models, corner)
    if arguments.columns:
        compare(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], corner, own)
        return

    deck = write_deck(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    session = Session(deck, folder / "offset.log")
    if arguments.step or arguments.sweep:
        try:
            (step_only if arguments.step else step_sweep)(session, corner, own)
        finally:
            session.close()
        return

    # at tt the search has already measured the held code at the bench's own corner
    own_is_typical = all(corner[key] == TYPICAL[key] for key in TYPICAL)
    try:
        session.condition(typical, TYPICAL["temp"], TYPICAL["vdd"])
        # the offset before trim and the trim range are judged at tt, so the runs at the other corners only need the code
        before, step, margin, code, residual = search(session, reach=own_is_typical or arguments.codes)
        searched = session.last_levels[code]
        codes = sweep(session, before) if arguments.codes else {}

        after, repeat = residual, None
        if not own_is_typical:
            session.condition(own, corner["temp"], corner["vdd"])
            # the held code moves by up to about 4 mV between corners, more than a short fine staircase spans
            after = session.offset(code, corner_guess(residual, corner["process"]), FINE, wide=True)
            session.condition(typical, TYPICAL["temp"], TYPICAL["vdd"])
            repeat = session.repeat(code, around(searched, residual))
    finally:
        session.close()

    figures = {"offset_before_mv": before, "offset_after_mv": after, "trim_margin_mv": margin, "step_mv": step,
               "residual_mv": residual, "repeat_mv": repeat}
    for name, value in figures.items():
        if value is not None:
            print(f"{name} = {value * 1e3:.4f}")
    print(f"trim_code = {code}")
    for each in sorted(codes):
        print(f"{code_name(each)} = {codes[each] * 1e3:.4f}")
    if repeat is not None and abs(repeat - residual) > REPEAT_LIMIT:
        raise OffsetError(f"the last tt measurement gave {repeat * 1e3:.4f} mV against {residual * 1e3:.4f} mV in the search")


if __name__ == "__main__":
    try:
        main()
    except (OffsetError, KeyError, OSError) as error:
        print(f"offset: {error}", file=sys.stderr)
        sys.exit(1)
