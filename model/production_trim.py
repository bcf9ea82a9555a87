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
import model  # noqa: E402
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
    """Nominal offset and trim weights of column 0 from a parameter file that benches/model.py wrote."""
    figures = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2 or not re.fullmatch(offset.NUMBER, fields[1]):
            raise TrimError(f"garbled line in {path}: {line}")
        figures[fields[0]] = float(fields[1])
    try:
        weights = {name: figures[f"weight_{name}_mv_0"] for name in model.WEIGHTS}
        nominal = figures["offset_mv_0"]
    except KeyError as missing:
        raise TrimError(f"{path} gives no {missing}") from None
    if not all(value > 0 for value in weights.values()):
        raise TrimError(f"{path} gives a trim weight that is not positive")
    return nominal, weights


def choose_code(offset_mv, weights):
    """Code of least residual at tt over all 15 codes, with the offset command's tie rule."""
    return offset.nearest_code({code: model.code_offset(offset_mv, weights, code) for code in offset.CODES})


def uncovered(offsets, weights):
    """Offsets that the full code does not reach in their own direction."""
    return [value for value in offsets
            if offset.trim_margin(value, {code: model.code_offset(value, weights, code) for code in (7, -7)}) < 0]


def trim(samples, corners, count, seed):
    """Offsets drawn from a normal spread with the samples' mean and standard deviation, codes chosen at tt, and the
    residual at each corner, where the nominal offset moves by the model's figure and the weights are the
    corner's."""
    if "tt" not in corners:
        raise TrimError("the code is chosen at tt, so tt figures are needed")
    mean, spread = statistics.mean(samples), statistics.stdev(samples)
    draw = random.Random(seed)
    nominal_tt, weights_tt = corners["tt"]
    before, codes, residuals = [], [], {name: [] for name in corners}
    for _ in range(count):
        mismatch = draw.gauss(mean, spread) - nominal_tt
        before.append(nominal_tt + mismatch)
        code = choose_code(nominal_tt + mismatch, weights_tt)
        codes.append(code)
        for name, (nominal, weights) in corners.items():
            residuals[name].append(model.code_offset(nominal + mismatch, weights, code))
    return mean, spread, codes, residuals, uncovered(before, weights_tt)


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
    mean, spread, codes, residuals, outside = trim(samples, corners, arguments.columns, arguments.seed)

    print(f"samples = {len(samples)}")
    print(f"offset_mean_mv = {mean:.4f}")
    print(f"offset_sigma_mv = {spread:.4f}")
    print(f"columns = {arguments.columns}")
    print(f"tt_uncovered_columns = {len(outside)}")
    print(f"tt_uncovered_pct = {100 * len(outside) / arguments.columns:.3f}")
    for name, (nominal, weights) in corners.items():
        inside = sum(abs(value) <= LIMIT_MV for value in residuals[name])
        print(f"{name}_nominal_offset_mv = {nominal:.4f}")
        for weight in model.WEIGHTS:
            print(f"{name}_weight_{weight}_mv = {weights[weight]:.4f}")
        print(f"{name}_step_mv = {model.model_step(nominal, weights):.4f}")
        print(f"{name}_reach_plus_mv = {nominal - model.code_offset(nominal, weights, 7):.4f}")
        print(f"{name}_reach_minus_mv = {model.code_offset(nominal, weights, -7) - nominal:.4f}")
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
    except (TrimError, model.ModelError, offset.OffsetError, OSError, ValueError) as error:
        print(f"production_trim: {error}", file=sys.stderr)
        sys.exit(1)
