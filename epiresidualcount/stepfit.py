"""Fit of the 20 nA code against the OTA's boost step, sample by sample on the same seeds."""

import math
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$")
SAMPLE = re.compile(r"_sample_(\d+)$")

# share of the 20 nA code sigma that the boost step may take
STEP_SHARE = 0.008


def read_samples(folder, name):
    """The figure from each sample's logs, by sample number."""
    values = {}
    for run in sorted(Path(folder).glob("*_sample_*")):
        found = [float(match.group(2)) for log in ("run.log", "post.log") if (run / log).exists()
                 for match in map(FIGURE.match, (run / log).read_text().splitlines())
                 if match and match.group(1) == name]
        if len(found) != 1:
            raise ValueError(f"{run}: {len(found)} values of {name}")
        values[int(SAMPLE.search(run.name).group(1))] = found[0]
    if not values:
        raise ValueError(f"{folder}: no samples")
    return values


def fit(steps, codes):
    """Slope, intercept and r squared of the code against the step."""
    count = len(steps)
    mean_step, mean_code = sum(steps) / count, sum(codes) / count
    spread = sum((s - mean_step) ** 2 for s in steps)
    if count < 3 or spread == 0:
        raise ValueError("too few distinct steps to fit")
    slope = sum((s - mean_step) * (c - mean_code) for s, c in zip(steps, codes)) / spread
    residual = sum((c - mean_code - slope * (s - mean_step)) ** 2 for s, c in zip(steps, codes))
    total = sum((c - mean_code) ** 2 for c in codes)
    return slope, mean_code - slope * mean_step, 1 - residual / total if total else 1.0


def sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m epiresidualcount.stepfit CHANNEL_MC_FOLDER OTA_STEP_FOLDER", file=sys.stderr)
        return 2
    try:
        codes = read_samples(argv[1], "code_20n")
        steps = read_samples(argv[2], "step_uv")
        common = sorted(set(codes) & set(steps))
        step_values, code_values = [steps[n] for n in common], [codes[n] for n in common]
        slope, _, r_squared = fit(step_values, code_values)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    mean_code = sum(code_values) / len(code_values)
    slope_pct = slope / mean_code * 100
    figures = {
        "samples": len(common),
        "code_sigma_pct": sigma(code_values) / mean_code * 100,
        "step_sigma_uv": sigma(step_values),
        "slope_pct_per_uv": slope_pct,
        "r_squared": r_squared,
        "step_share_pct": abs(slope_pct) * sigma(step_values),
        "step_limit_uv": STEP_SHARE * 100 / abs(slope_pct) if slope_pct else math.inf,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
