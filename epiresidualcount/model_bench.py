"""Model bench: block runs give the model's parameters at one corner, and the
channel's transistors at 2, 5, 10 and 20 nA are compared with its prediction.

It runs as a sign-off command.  Every deck gets the corner's header and the
cells' netlist in place of its own cell includes, and runs at nominal.
"""

import math
import os
import re
import subprocess
import sys
from statistics import stdev
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from epiresidualcount import fusion, model

ROOT = Path.cwd()
CELL_FILES = {"bias.spice", "ota.spice", "core.spice", "comparator.spice", "shaper.spice"}
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
WORKERS = 2

# deck and the figures that it must print
BLOCK_RUNS = {
    "delay": ("benches/delay.sp", ["delay_ns", "tp_ns", "boost_ns"]),
    "offset": ("benches/offset.sp", ["offset_mv"]),
    "cout": ("benches/cout.sp", ["c_out_0v6_ff"]),
    "packet": ("benches/model/packet.sp", ["v_ref", "v_th", "v_reset", "ota_offset_mv", "v_start"]),
    "residue": ("benches/model/residue.sp", ["tp_forced_ns", "interval1_5n_ns", "interval2_5n_ns",
                                             "interval1_20n_ns", "interval2_20n_ns"]),
    "ota_gain": ("benches/model/ota_gain.sp", ["gm_us", "a0", "c_f_ff", "c_in_ff", "leakage_pa"]),
    "noise": ("benches/model/noise.sp", ["noise_uv"]),
}

# Offsets and the boost step are drawn over a few fixed seeds, the way the
# sign-off draws its samples, only for the model's sigma terms.
MISMATCH_RUNS = {
    "offset": ("benches/offset.sp", ["offset_mv"]),
    "ota_step": ("benches/ota_step.sp", ["vos_off_mv", "step_uv"]),
}
SEEDS = range(1, 21)

# channel decks and the photocurrent of each logic channel
CHANNEL_RUNS = {
    "channel": ("benches/channel.sp", {"a": 2e-9, "b": 5e-9, "c": 20e-9}),
    "channel_10n": ("benches/model/channel_10n.sp", {"a": 10e-9}),
}
COMPARED = (2e-9, 5e-9, 10e-9, 20e-9)
STRETCH = 0.5e-9
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class BenchError(Exception):
    """A run that gives no figure."""


# decks

def kit_cell(name):
    path = Path(os.environ["PDK_ROOT"]) / KIT_CELLS
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    match = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends", path.read_text(), re.M | re.S | re.I)
    if not match:
        raise BenchError(f"{path} has no {name}")
    return match.group(0)


def inline(path, lines):
    """The deck's lines with its includes inlined, leaving out the cells that the netlist holds."""
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            target = (path.parent / words[1]).resolve()
            if target.name in CELL_FILES and target.parent.name == "cells":
                continue
            if not target.is_file():
                raise BenchError(f"{path} includes {words[1]}, which is missing")
            inline(target, lines)
        elif words[:2] == [".param", "mc_mm_switch=1"]:
            continue
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def header(folder, seed):
    """The corner's header, or its copy with mismatch on and the seed of a sample."""
    if seed is None:
        return os.environ["SIGNOFF_HEADER"]
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    text, switched = re.subn(r"(?im)^\.param mc_mm_switch\s*=\s*0\s*$", ".param MC_MM_SWITCH=1", text)
    text, seeded = re.subn(r"(?im)^(\.option.*\bseed=)\d+", rf"\g<1>{seed}", text)
    if switched != 1 or seeded != 1:
        raise BenchError("the corner's header has no mismatch switch or seed to set")
    path = folder / "header.spice"
    path.write_text(text)
    return str(path)


def prepare(deck, folder, seed=None):
    path = ROOT / deck
    if not path.is_file():
        raise BenchError(f"{deck} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    body = inline(path, [])
    title, body = body[0], body[1:]
    lines = [title, f".include {header(folder, seed)}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    for name in sorted(set(re.findall(r"sky130_fd_sc_hd__\w+", "\n".join(body)))):
        lines.append(kit_cell(name))
    (folder / "run.sp").write_text("\n".join(lines + body) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")


def simulate(name, deck, folder, wanted, seed=None):
    prepare(deck, folder, seed)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited {result.returncode}, see {folder / 'run.log'}")
    for line in (result.stdout + result.stderr).splitlines():
        if re.search(r"\berror\b|failed", line, re.I) and "gmin" not in line.lower():
            raise BenchError(f"{name}: {line.strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [figure for figure in wanted if figure not in figures or not math.isfinite(figures[figure])]
    if missing:
        raise BenchError(f"{name} printed no {', '.join(missing)}")
    return figures


# parameters

def parameters(blocks, samples):
    """Model parameters in SI units from the block runs' figures."""
    delay, offset, packet, residue, gain = (blocks[name] for name in ("delay", "offset", "packet", "residue", "ota_gain"))
    cf = 1e-15 * gain["c_f_ff"]
    comp_offset = 1e-3 * offset["offset_mv"]
    residues = {}
    for label, current in (("5n", 5e-9), ("20n", 20e-9)):
        residues[current] = current * 1e-9 * (residue[f"interval2_{label}_ns"] - residue[f"interval1_{label}_ns"])
    return model.parameters_from({
        "cf": cf,
        "c_in": 1e-15 * gain["c_in_ff"],
        "c_out": 1e-15 * blocks["cout"]["c_out_0v6_ff"],
        "gm": 1e-6 * gain["gm_us"],
        "a0": gain["a0"],
        "v_trip": packet["v_th"],
        "comp_offset": comp_offset,
        "v_ref": packet["v_ref"],
        "ota_offset": 1e-3 * packet["ota_offset_mv"],
        "injection": packet["v_start"] - packet["v_reset"],
        # the delay bench times from out crossing vth on the 20 nA ramp
        "t_d": 1e-9 * delay["delay_ns"] - comp_offset * cf / 20e-9,
        "t_p": 1e-9 * delay["tp_ns"],
        "t_p_forced": 1e-9 * residue["tp_forced_ns"],
        "residue": residues[5e-9],
        "residue_slope": (residues[20e-9] - residues[5e-9]) / 15e-9,
        "leakage": 1e-12 * gain["leakage_pa"],
        "noise": 1e-6 * blocks["noise"]["noise_uv"],
        "t_boost": 1e-9 * delay["boost_ns"],
        "comp_offset_sigma": 1e-3 * stdev([run["offset_mv"] for run in samples["offset"]]),
        "ota_offset_sigma": 1e-3 * stdev([run["vos_off_mv"] for run in samples["ota_step"]]),
        "boost_step_sigma": 1e-6 * stdev([run["step_uv"] for run in samples["ota_step"]]),
    }, "block runs")


# channel

def channel_codes(name, folder, currents):
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = fusion.read_table(folder / fusion.TABLE)
    codes = {}
    for suffix, current in currents.items():
        conversion = fusion.read_conversion(table, suffix, current, vdd)
        codes[current] = (conversion.code, conversion.true_code, conversion.pulses)
    return codes


def run(directory):
    jobs = {name: (deck, [], None) for name, (deck, _) in CHANNEL_RUNS.items()}
    jobs.update({name: (deck, wanted, None) for name, (deck, wanted) in BLOCK_RUNS.items()})
    for name, (deck, wanted) in MISMATCH_RUNS.items():
        jobs.update({f"{name}_seed_{seed}": (deck, wanted, seed) for seed in SEEDS})
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {name: pool.submit(simulate, name, deck, directory / name, wanted, seed)
                   for name, (deck, wanted, seed) in jobs.items()}
        results = {name: future.result() for name, future in futures.items()}

    blocks = {name: results[name] for name in BLOCK_RUNS}
    samples = {name: [results[f"{name}_seed_{seed}"] for seed in SEEDS] for name in MISMATCH_RUNS}
    fitted = parameters(blocks, samples)
    measured = {}
    for name, (_, currents) in CHANNEL_RUNS.items():
        measured.update(channel_codes(name, directory / name, currents))
    return fitted, measured


def figures(fitted, measured):
    lines = [f"{key} = {value:.6g}" for key, value in model.printed(fitted).items()]
    lines += [f"{key} = {value:.6g}" for key, value in model.describe(fitted).items()]
    differences = []
    for current in COMPARED:
        label = f"{1e9 * current:g}n"
        prediction = model.predict(current, fitted)
        code, true_code, pulses = measured[current]
        difference = 100 * (prediction.code / code - 1)
        differences.append(difference)
        lines += [f"code_{label} = {code:.6g}", f"model_code_{label} = {prediction.code:.6g}",
                  f"pulses_{label} = {pulses}", f"model_pulses_{label} = {prediction.pulses}",
                  f"agree_{label}_pct = {difference:.4g}",
                  f"agree_{label}_exact_pct = {100 * (prediction.exact_code / true_code - 1):.4g}"]
    lines.append(f"agree_max_pct = {max(abs(difference) for difference in differences):.4g}")
    lines.append(f"err_05n_pct = {100 * model.worst_line_error(fitted, STRETCH):.4g}")
    lines.append(f"noise_20n_pct = {100 * model.noise_sigma(fitted, 20e-9):.4g}")
    lines.append(f"mismatch_20n_pct = {100 * model.mismatch_sigmas(fitted, 20e-9)['all']:.4g}")
    for current in (STRETCH, *COMPARED):
        for term, share in model.breakdown(fitted, current).items():
            lines.append(f"# {1e9 * current:g} nA, {term}: {share:+.3f}%")
        for term, share in model.mismatch_sigmas(fitted, current).items():
            lines.append(f"# {1e9 * current:g} nA, {term}, sigma: {100 * share:.3f}%")
    return lines


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "PDK_ROOT"):
        if not os.environ.get(name):
            print(f"error: {name} is not set", file=sys.stderr)
            return 2
    try:
        fitted, measured = run(Path(os.environ["SIGNOFF_DIR"]))
        lines = figures(fitted, measured)
    except (BenchError, fusion.RunError, model.ParameterError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
