#!/usr/bin/env python3
"""Production trim of many sense amplifier columns on the timed model's figures: the code is chosen at tt and held at
every corner."""

import argparse
import csv
import random
import re
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import offset  # noqa: E402

LIMIT_MV = 12.0
COLUMNS = 8


class TrimError(Exception):
    pass


def offset_samples(path, row="offset_before_trim", corner="tt"):
    """Offsets in mV of the offset command's mismatch samples at one corner, from a values.csv of signoff."""
    samples = {}
    with open(path, newline="") as handle:
        for line in csv.DictReader(handle):
            match = re.fullmatch(rf"{corner} sample (\d+)", line.get("where") or "")
            if line.get("row") == row and match:
                samples[int(match[1])] = float(line["value"])
    if len(samples) < 3:
        raise TrimError(f"{path} holds {len(samples)} samples of {row} at {corner}, at least 3 are needed")
    return [samples[index] for index in sorted(samples)]


def model_figures(path):
    """Nominal offset and step per code of column 0 from a parameter file that benches/model.py wrote."""
    figures = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2 or not re.fullmatch(offset.NUMBER, fields[1]):
            raise TrimError(f"garbled line in {path}: {line}")
        figures[fields[0]] = float(fields[1])
    try:
        return figures["offset_mv_0"], figures["step_mv_0"]
    except KeyError as missing:
        raise TrimError(f"{path} gives no {missing}") from None


def choose_code(offset_mv, step_mv):
    """Code of least residual at tt, with the offset command's tie rule."""
    return offset.nearest_code({code: offset_mv - code * step_mv for code in offset.CODES})


def trim(samples, corners, count, seed):
    """Offsets drawn from a normal spread with the samples' mean and standard deviation, codes chosen at tt, and the
    residual at each corner, where the nominal offset moves by the model's figure and the step is the corner's."""
    if "tt" not in corners:
        raise TrimError("the code is chosen at tt, so tt figures are needed")
    mean, spread = statistics.mean(samples), statistics.stdev(samples)
    draw = random.Random(seed)
    nominal_tt, step_tt = corners["tt"]
    codes, residuals = [], {name: [] for name in corners}
    for _ in range(count):
        mismatch = draw.gauss(mean, spread) - nominal_tt
        code = choose_code(nominal_tt + mismatch, step_tt)
        codes.append(code)
        for name, (nominal, step) in corners.items():
            residuals[name].append(nominal + mismatch - code * step)
    return mean, spread, codes, residuals


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--values", required=True, help="values.csv of a signoff run with the offset rows")
    parser.add_argument("--params", nargs="+", required=True, metavar="CORNER=FILE",
                        help="model_parameters.txt of the model bench at each corner")
    parser.add_argument("--columns", type=int, default=1024)
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args()

    corners = {}
    for item in arguments.params:
        name, _, path = item.partition("=")
        if not path:
            raise TrimError(f"--params takes CORNER=FILE, not {item}")
        corners[name] = model_figures(path)
    samples = offset_samples(arguments.values)
    mean, spread, codes, residuals = trim(samples, corners, arguments.columns, arguments.seed)

    print(f"samples = {len(samples)}")
    print(f"offset_mean_mv = {mean:.4f}")
    print(f"offset_sigma_mv = {spread:.4f}")
    print(f"columns = {arguments.columns}")
    for name, (nominal, step) in corners.items():
        inside = sum(abs(value) <= LIMIT_MV for value in residuals[name])
        print(f"{name}_step_mv = {step:.4f}")
        print(f"{name}_nominal_offset_mv = {nominal:.4f}")
        print(f"{name}_yield_pct = {100 * inside / arguments.columns:.3f}")
        print(f"{name}_worst_mv = {max(residuals[name], key=abs):.4f}")
        print(f"{name}_residual_sigma_mv = {statistics.stdev(residuals[name]):.4f}")
    print(f"code_mean = {statistics.mean(codes):.4f}")
    print(f"code_sigma = {statistics.stdev(codes):.4f}")
    print(f"codes_at_limit = {sum(abs(code) == 7 for code in codes)}")
    for code in offset.CODES:
        print(f"code_{'m' if code < 0 else 'p'}{abs(code)} = {codes.count(code)}")


if __name__ == "__main__":
    try:
        main()
    except (TrimError, OSError, ValueError) as error:
        print(f"production_trim: {error}", file=sys.stderr)
        sys.exit(1)
