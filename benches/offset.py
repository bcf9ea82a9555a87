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
MEASURES = ROOT / "benches" / "meas" / "offset.inc"

SETTLE = 1.3e-9
RAMP = 50e-12
COMMON_MODE_DROP = 0.025

# staircase steps; each must cover the bracket that the one before leaves
COARSE = 5e-3
GUIDED = 1e-3
FINE = 0.4e-3
# mean step per code out to code 7 at tt; the fine staircase around code 7 then lands without a move
DESIGN_STEP = 2.95e-3
STEP_CODE = 3
MOVES = 6
REPEAT_LIMIT = 0.1e-3
CODES = range(-7, 8)

TYPICAL = {"process": "tt", "res": "typ", "cap": "typ", "temp": 27.0, "vdd": 1.2}
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|no such command|"
                   r"Undefined parameter|Unable to open|Can't evaluate|no such parameter", re.M)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class OffsetError(Exception):
    pass


def step_count(text=None):
    """Number of staircase steps, fixed by the measures one0, zero0, one1 ... in offset.inc."""
    text = MEASURES.read_text() if text is None else text
    names = re.findall(r"(?im)^\.meas\s+tran\s+(one|zero)(\d+)\s", text)
    count = len(names) // 2
    if not count or sorted(names, key=lambda name: (int(name[1]), name[0] == "zero")) != names or \
            names != [(kind, str(index)) for index in range(count) for kind in ("one", "zero")]:
        raise OffsetError("offset.inc must hold the measures one0, zero0, one1, zero1 ... in sequence")
    return count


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
        raise OffsetError("decisions are not monotonic in the input")
    last_zero = first_one - 1
    low, high = decisions[last_zero], decisions[first_one]
    share = -low / (high - low)
    return levels[last_zero] + share * (levels[first_one] - levels[last_zero])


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
        self.steps = step_count()
        self.code = 0
        self.last_levels = {}
        self.vdd = None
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
        # the deck's .temp is read again by reset, so the temperature is set after it
        self.command(f"option temp = {temp:.10g}")
        self.vdd = vdd
        self.trim(self.code)

    def trim(self, code):
        for source, bit in code_bits(code).items():
            self.command(f"alter {source} dc = {bit * self.vdd:.10g}")
        self.code = code

    def decide(self, levels):
        common_mode = self.vdd - COMMON_MODE_DROP
        self.command(f"alter @vbl[pwl] = [ {pwl(levels, common_mode, 1)} ]")
        self.command(f"alter @vblb[pwl] = [ {pwl(levels, common_mode, -1)} ]")
        stop = FIRST + (len(levels) - 1) * PERIOD + SAMPLE + 0.1e-9
        reply = self.command(f"tran 50p {stop:.6e}")
        decisions = parse_decisions(reply, self.steps)
        self.command("destroy all")
        return decisions

    def offset(self, code, guess=0.0, first=COARSE):
        """Offset at a trim code, from a staircase around the guess, then a fine one around the first estimate."""
        self.trim(code)
        center, step = guess, first
        for _ in range(MOVES):
            levels = staircase(center, step, self.steps)
            found = crossing(levels, self.decide(levels))
            if math.isinf(found):
                edge = levels[-1] if found > 0 else levels[0]
                # the next staircase keeps the old edge inside it, since a decision at exactly that level
                # can read one way at the end of a staircase and the other way at the start of the next
                step = COARSE if step >= GUIDED else GUIDED
                center = edge + math.copysign((self.steps - 1) / 4 * step, found)
                continue
            if step <= FINE:
                self.last_levels[code] = levels
                return found
            center, step = found, FINE
        raise OffsetError(f"no crossing found at code {code} near {guess * 1e3:.1f} mV")

    def repeat(self, code, levels):
        """Offset at a code from exactly a staircase used before."""
        self.trim(code)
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


def write_deck(folder, header, netlist):
    stdcells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    text = DECK.read_text()
    for key, value in (("@HEADER@", header), ("@NETLIST@", netlist), ("@STDCELLS@", stdcells), ("@MEASURES@", MEASURES)):
        text = text.replace(key, str(Path(value).resolve()))
    deck = folder / "offset.sp"
    deck.write_text(text)
    return deck


def search(session):
    """Code of least offset at tt, with the figures that lead to it, all in volts."""
    before = session.offset(0)
    direction = 1 if before >= 0 else -1
    full = {7 * direction: session.offset(7 * direction, before - 7 * direction * DESIGN_STEP, FINE)}
    step = (before - full[7 * direction]) / (7 * direction)
    offsets = {0: before, **full}
    center = estimate_code(before, step)
    if center not in offsets:
        offsets[center] = session.offset(center, before - center * step, FINE)

    # the offset falls as the code rises, so only the neighbour on the side of the residual can come closer
    neighbour = center + (1 if offsets[center] > 0 else -1)
    if neighbour in CODES and neighbour not in offsets:
        offsets[neighbour] = session.offset(neighbour, before - neighbour * step, FINE)
    chosen = nearest_code(offsets)
    return before, step, trim_margin(before, full), chosen, offsets[chosen]


def step_only(session, corner, parameters):
    """Trim step at the bench's own corner, from codes +3 and -3 on one session."""
    session.condition(parameters, corner["temp"], corner["vdd"])
    plus = session.offset(STEP_CODE, -STEP_CODE * DESIGN_STEP, GUIDED)
    minus = session.offset(-STEP_CODE, STEP_CODE * DESIGN_STEP, GUIDED)
    print(f"offset_code_p{STEP_CODE}_mv = {plus * 1e3:.4f}")
    print(f"offset_code_m{STEP_CODE}_mv = {minus * 1e3:.4f}")
    print(f"trim_step_mv = {code_step(plus, minus) * 1e3:.4f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--codes", action="store_true", help="also print the tt offset at every code")
    parser.add_argument("--step", action="store_true", help="only the step per code at the bench's corner")
    arguments = parser.parse_args()

    folder = Path(os.environ["SIGNOFF_DIR"])
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    corner = {"process": os.environ["SIGNOFF_PROCESS"], "res": os.environ.get("SIGNOFF_RES", "typ"),
              "cap": os.environ.get("SIGNOFF_CAP", "typ"), "temp": float(os.environ["SIGNOFF_TEMP"]),
              "vdd": float(os.environ["SIGNOFF_VDD"])}
    deck = write_deck(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    typical = corner_parameters(models, TYPICAL)
    own = corner_parameters(models, corner)

    session = Session(deck, folder / "offset.log")
    if arguments.step:
        try:
            step_only(session, corner, own)
        finally:
            session.close()
        return
    try:
        session.condition(typical, TYPICAL["temp"], TYPICAL["vdd"])
        before, step, margin, code, residual = search(session)
        searched = session.last_levels[code]
        sweep = {each: session.offset(each, before - each * step, GUIDED) for each in CODES} if arguments.codes else {}

        session.condition(own, corner["temp"], corner["vdd"])
        after = session.offset(code, residual, FINE)

        session.condition(typical, TYPICAL["temp"], TYPICAL["vdd"])
        repeat = session.repeat(code, searched)
    finally:
        session.close()

    figures = {"offset_before_mv": before, "offset_after_mv": after, "trim_margin_mv": margin, "step_mv": step,
               "residual_mv": residual, "repeat_mv": repeat}
    for name, value in figures.items():
        print(f"{name} = {value * 1e3:.4f}")
    print(f"trim_code = {code}")
    for each, value in sweep.items():
        print(f"offset_code_{'m' if each < 0 else 'p'}{abs(each)}_mv = {value * 1e3:.4f}")
    if abs(repeat - residual) > REPEAT_LIMIT:
        raise OffsetError(f"the last tt measurement gave {repeat * 1e3:.4f} mV against {residual * 1e3:.4f} mV in the search")


if __name__ == "__main__":
    try:
        main()
    except (OffsetError, KeyError, OSError) as error:
        print(f"offset: {error}", file=sys.stderr)
        sys.exit(1)
