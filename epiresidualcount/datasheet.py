"""Datasheet curves and the model's linearity, from a sign-off run's spec folder.

The model at each corner takes the parameters that the model bench printed in
that run, and the transistor points are the codes of the same bench's channel
runs.
"""

import csv
import math
import sys
import tomllib
from pathlib import Path

from epiresidualcount import model
from epiresidualcount.fusion import FIT_CURRENT

# the sign-off corners, in the order of the locked limits
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "channel.limits.toml"
CORNERS = tuple(corner["name"] for corner in tomllib.loads(LIMITS.read_text())["corner"])
COMPARED = (2e-9, 5e-9, 10e-9, 20e-9)
COLOURS = dict(zip(CORNERS, ("tab:blue", "tab:green", "tab:red", "tab:olive", "tab:purple", "tab:brown", "tab:cyan",
                             "tab:pink", "tab:gray", "tab:orange")))


def read_values(spec):
    path = Path(spec) / "values.csv"
    if not path.is_file():
        raise model.ParameterError(f"{path} is missing")
    with path.open() as handle:
        return {(row["row"], row["where"]): float(row["value"]) for row in csv.DictReader(handle) if row["value"]}


def read_figures(path):
    figures = {}
    for line in Path(path).read_text().splitlines():
        name, equals, text = line.partition("=")
        try:
            figures[name.strip()] = float(text)
        except ValueError:
            continue
    return figures


def model_runs(spec):
    """Parameters and printed figures of the model bench at each corner."""
    runs = {}
    for corner in CORNERS:
        log = Path(spec) / "model" / corner / "command.log"
        runs[corner] = (model.read_parameters(log), read_figures(log))
    return runs


def sweep(low, high, count):
    return [low * (high / low) ** (index / (count - 1)) for index in range(count)]


def transistor_points(figures):
    points = []
    for current in COMPARED:
        label = f"{1e9 * current:g}n"
        if f"code_{label}" not in figures or f"pulses_{label}" not in figures:
            raise model.ParameterError(f"the model bench printed no transistor code at {label}A")
        points.append((current, figures[f"code_{label}"], figures[f"pulses_{label}"]))
    return points


# plots

def plot(runs, folder, run_name):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    currents = sweep(0.5e-9, 20e-9, 200)
    nano = [1e9 * current for current in currents]
    figure, (codes, errors) = pyplot.subplots(1, 2, figsize=(9, 3.6), dpi=100)
    for corner, (parameters, figures) in runs.items():
        colour = COLOURS[corner]
        predictions = [model.predict(current, parameters) for current in currents]
        codes.plot(nano, [prediction.code for prediction in predictions], color=colour, label=f"fused, {corner}")
        codes.plot(nano, [prediction.pulses for prediction in predictions], color=colour, linestyle=":",
                   label=f"pulse only, {corner}")
        errors.plot(nano, [100 * model.line_error(parameters, current) for current in currents], color=colour,
                    label=corner)

        points = transistor_points(figures)
        fit = next(code for current, code, _ in points if current == FIT_CURRENT)
        point_nano = [1e9 * current for current, _, _ in points]
        codes.plot(point_nano, [code for _, code, _ in points], "o", color=colour, markersize=5)
        codes.plot(point_nano, [pulses for _, _, pulses in points], "s", color=colour, markersize=5,
                   fillstyle="none")
        errors.plot(point_nano, [100 * (code / (fit * current / FIT_CURRENT) - 1) for current, code, _ in points],
                    "o", color=colour, markersize=5)

    codes.set(xlim=(0, 20.5), ylim=(0, None), xlabel="photocurrent (nA)", ylabel="code (packets per 10 us)",
              title="fused and pulse-only transfer")
    codes.legend(fontsize=6, ncol=2)
    errors.axhspan(-2, 2, color="0.92")
    for limit in (-3, 3):
        errors.axhline(limit, color="0.6", linestyle="--", linewidth=0.8)
    errors.set(xscale="log", ylim=(-4, 4), xlabel="photocurrent (nA)", ylabel="fused code from the line (%)",
               title="error against the 5 nA line")
    errors.legend(fontsize=7)
    figure.text(0.01, 0.01, f"{run_name}. Lines: model with exact timing (right) and as the logic rounds it (left). "
                "Points: transistors with the extracted core, as the logic rounds them.", fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    Path(folder).mkdir(parents=True, exist_ok=True)
    figure.savefig(Path(folder) / "transfer.png")


# results table

def table(values):
    """Rows of the run by corner, as reStructuredText grid lines."""
    rows = sorted({row for row, _ in values})
    lines = [",".join(["row", *CORNERS, "mismatch"])]
    for row in rows:
        cells = [f"{values[(row, corner)]:.4g}" if (row, corner) in values else "" for corner in CORNERS]
        statistics = [f"{value:.4g} ({where})" for (name, where), value in values.items()
                      if name == row and where not in CORNERS]
        lines.append(",".join([row, *cells, " ".join(statistics)]))
    return lines


# linearity

def linearity(runs):
    """Worst line error of the model's fused code from 0.1 to 20 nA at each corner."""
    currents = sweep(0.1e-9, 20e-9, 400)
    lines = ["corner, worst error from 0.5 to 20 nA (%), at (nA), worst from 0.1 to 0.5 nA (%), "
             "error at 0.1 nA (%), comparator noise at 20 nA (% sigma, estimate)"]
    for corner, (parameters, _) in runs.items():
        errors = [(100 * model.worst_line_error(parameters, current), current) for current in currents]
        inside = [entry for entry in errors if entry[1] >= 0.5e-9 - 1e-15]
        below = [entry for entry in errors if entry[1] < 0.5e-9 - 1e-15]
        worst, where = max(inside, key=lambda entry: abs(entry[0]))
        low = max(below, key=lambda entry: abs(entry[0]))[0]
        lines.append(f"{corner}, {worst:+.2f}, {1e9 * where:.3g}, {low:+.2f}, {errors[0][0]:+.2f}, "
                     f"{100 * model.noise_sigma(parameters, 20e-9):.3f}")
    return lines


def main(argv):
    if len(argv) < 2 or argv[0] not in ("plot", "linearity", "table"):
        print("usage: python3 -m epiresidualcount.datasheet {plot SPEC FOLDER RUN | linearity SPEC | table SPEC}",
              file=sys.stderr)
        return 2
    try:
        if argv[0] == "table":
            print("\n".join(table(read_values(argv[1]))))
            return 0
        runs = model_runs(argv[1])
        if argv[0] == "plot":
            if len(argv) != 4:
                print("error: plot needs SPEC FOLDER RUN", file=sys.stderr)
                return 2
            plot(runs, argv[2], argv[3])
        else:
            print("\n".join(linearity(runs)))
    except model.ParameterError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
