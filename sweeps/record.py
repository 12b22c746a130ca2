# ============================================================================
# record.py               Long sweeps outside CI, recorded as a table
# ============================================================================

import argparse
import concurrent.futures
import json
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
SIGNOFF   = "signoff"
CONFIG    = "signoff/ocast.toml"
CROSSINGS = "sweeps/crossings.toml"
RUNS      = ROOT / "build" / "sweeps"
TIGHT     = "build/sweeps/tolerance.toml"

# The conversion deck's own tolerance lines, and reltol ten times tighter.
# The deck already runs at trtol 7, which the tight run keeps.
CI_OPTIONS       = ".options method=trap reltol=1e-4 rshunt=1e12"
TIGHT_OPTIONS    = ".options method=trap reltol=1e-5 rshunt=1e12"
CI_TRUNCATION    = "set xtrtol=7"

CORNERS   = ["tt", "ss_cold", "ff_hot"]
CROSSED   = ["ss_cold_high", "ff_hot_low", "ss_hot_low", "ss_cold_fast_passives", "ff_hot_slow_passives"]

# Each block's shortest bench and the figures that tell whether it works
BLOCKS = {
    "path":       ["tau_ps", "tau1_ps", "tau2_ps", "skew_ps", "duty_gap_ps"],
    "leg":        ["slope_ua", "intercept_fc", "worst_residual_fc"],
    "comparator": ["offset_mv", "delay_ns"],
    "opamp_loop": ["pm_deg", "gain_margin_db", "loop_gain_low_db"],
    "startup":    ["settle_us", "vcm_final_v"],
}
CONVERSION = ["count", "ideal_count", "count_error", "tau_ps", "out_min_v"]


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def case(sweep, config, bench, corner, figures, skew=None, samples=None):
    return {"sweep": sweep, "config": config, "bench": bench, "corner": corner,
            "figures": figures, "skew": skew, "samples": samples}


def cases(sweep):
    found = []
    if sweep == "crossings":
        for corner in CROSSED:
            for bench, figures in BLOCKS.items():
                found.append(case(sweep, CROSSINGS, bench, corner, figures))
    elif sweep == "corners":
        for corner in CORNERS + CROSSED:
            for skew in ("-0.9n", "0.9n"):
                config = CONFIG if corner in CORNERS else CROSSINGS
                found.append(case(sweep, config, "conversion", corner, CONVERSION, skew=skew))
    elif sweep == "mismatch":
        for corner in ("tt", "ss_cold"):
            for skew in ("-0.8n", "0.8n"):
                found.append(case(sweep, CONFIG, "conversion", corner, CONVERSION, skew=skew, samples=20))
    elif sweep == "tolerance":
        for skew in ("-0.8n", "0.8n"):
            found.append(case(sweep, CONFIG, "conversion", "tt", CONVERSION, skew=skew))
            found.append(case(sweep, TIGHT, "conversion_tight", "tt", CONVERSION, skew=skew))
    elif sweep == "offset":
        found.append(case(sweep, CONFIG, "offset", "ss_cold", ["offset_ps"], samples=40))
    elif sweep == "seeds":
        found.append(case(sweep, CONFIG, "path", "tt", BLOCKS["path"], samples=20))
        found.append(case(sweep, CONFIG, "comparator", "tt", BLOCKS["comparator"], samples=20))
    else:
        raise SystemExit(f"unknown sweep {sweep}")
    return found


def label(one):
    parts = [one["bench"], one["corner"]]
    if one["skew"]:
        parts.append("skew=" + one["skew"])
    if one["samples"]:
        parts.append(f"{one['samples']} samples")
    return " ".join(parts)


def command(one, folder):
    words = [SIGNOFF, "sim", one["config"], one["bench"], "--corner", one["corner"], "--out", str(folder)]
    if one["skew"]:
        words += ["--at", "skew=" + one["skew"]]
    words += ["--samples", str(one["samples"] or 0)]
    return words


# ----------------------------------------------------------------------------
# Conversion deck at a tenfold tighter tolerance
# ----------------------------------------------------------------------------

def conversion_cells():
    """The leaves that the conversion command lists in signoff/ocast.toml."""
    benches = tomllib.loads((ROOT / CONFIG).read_text()).get("bench", [])
    for bench in benches:
        if bench.get("name") == "conversion" and bench.get("cell"):
            return bench["cell"]
    raise SystemExit(f"{CONFIG}: no conversion bench with its cells")


def write_tight():
    """A copy of the conversion deck with reltol 1e-5, and a configuration that adds it."""
    deck = (ROOT / "benches" / "conversion.sp").read_text()
    if deck.count(CI_OPTIONS) != 1 or deck.count(CI_TRUNCATION) != 1:
        raise SystemExit("benches/conversion.sp: the tolerance lines are not the expected ones")
    deck = deck.replace(CI_OPTIONS, TIGHT_OPTIONS)
    deck = deck.replace(".include blocks.spice", ".include ../../../benches/blocks.spice")
    folder = RUNS / "tolerance"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "conversion.sp").write_text(deck)
    (ROOT / TIGHT).write_text(
        "# Written by sweeps/record.py: the conversion bench at reltol 1e-5 and trtol 7\n"
        'include = "signoff/ocast.toml"\n\n'
        "[[bench]]\n"
        'name    = "conversion_tight"\n'
        'command = "python3 python/bench.py conversion --deck build/sweeps/tolerance/conversion.sp"\n'
        f"cell    = {json.dumps(conversion_cells())}\n"
        "minutes = 90\n")


# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan)\s*$")


SAMPLE = re.compile(r"_sample_(\d+)$")


def figures_in(folder):
    """Every 'name = value' line of each run's logs, one dictionary a run."""
    runs = []
    for log in sorted(folder.glob("spec/*/*/*.log")):
        values = {}
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                values[match.group(1)] = float(match.group(2))
        if values:
            runs.append((log.parent.name, values))
    return runs


def run(one, index):
    folder = RUNS / f"{one['sweep']}_{index:03d}"
    shutil.rmtree(folder, ignore_errors=True)
    words = command(one, folder)
    result = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
    printed = (result.stdout + result.stderr).splitlines()
    merged = {}
    for name, values in figures_in(folder):
        for key, value in values.items():
            merged.setdefault(key, {})[name] = value

    summary = {}
    for key in one["figures"]:
        values = [value for value in merged.get(key, {}).values() if math.isfinite(value)]
        summary[key] = values

    # A sampled run is also summed up over each half of its seeds, so that a
    # limit on 20 samples can be read on two fixed seed sets.
    halves = {}
    if one["samples"] and one["samples"] >= 4:
        half = one["samples"] // 2
        for key in one["figures"]:
            for name, value in merged.get(key, {}).items():
                seed = SAMPLE.search(name)
                if seed and math.isfinite(value):
                    first = int(seed.group(1)) <= half
                    label_half = f"{key} seeds 1 to {half}" if first else f"{key} seeds {half + 1} to {2 * half}"
                    halves.setdefault(label_half, []).append(value)

    rows = [line.strip() for line in printed if line.startswith("row ")]
    # A figure such as count_error is no error, so the word must stand alone
    errors = [line.strip() for line in printed
              if re.search(r"\berror\b", line, re.IGNORECASE) or "gave no value" in line]
    expected = one["samples"] or 1
    missing = [key for key, values in summary.items() if len(values) < expected]
    summary.update(dict(sorted(halves.items())))
    if result.returncode != 0 or missing or errors:
        status = "failed: " + (errors[0] if errors else f"no value of {', '.join(missing)}" if missing else f"exit {result.returncode}")
    else:
        status = "ran"
    return {"case": one, "command": " ".join(words), "summary": summary,
            "rows": rows, "status": status}


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def shown(values):
    if not values:
        return "none"
    if len(values) == 1:
        return f"{values[0]:.4g}"
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    bound = abs(mean) + 3 * sigma
    return (f"{min(values):.4g} to {max(values):.4g} (mean {mean:.4g}, sigma {sigma:.3g}, "
            f"3 sigma bound {bound:.3g})")


def table(sweep, results):
    lines = [f"## {sweep}", "",
             f"Made by `python3 sweeps/record.py {sweep}`, which runs each command below.", "",
             "| Case | Figures | Rows | Status | Command |", "|---|---|---|---|---|"]
    for result in results:
        figures = "; ".join(f"{key} {shown(values)}" for key, values in result["summary"].items())
        rows = "; ".join(result["rows"]) or "none"
        command_text = result["command"].replace(str(RUNS) + "/", "build/sweeps/")
        lines.append(f"| {label(result['case'])} | {figures} | {rows} | {result['status']} | `{command_text}` |")
    return "\n".join(lines) + "\n"


def write(sweep, text):
    path = ROOT / "sweeps" / "results.md"
    header = ("# OCAST sweeps outside CI\n\n"
              "Generated by sweeps/record.py; each section is rewritten by the run that names it.\n\n")
    sections = {}
    if path.is_file():
        for block in re.split(r"(?m)^(?=## )", path.read_text())[1:]:
            sections[block.split("\n", 1)[0][3:].strip()] = block
    sections[sweep] = text + "\n"
    path.write_text(header + "".join(sections[name] for name in sorted(sections)))


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(prog="record.py")
    parser.add_argument("sweep", choices=["crossings", "corners", "mismatch", "offset", "seeds", "tolerance"])
    parser.add_argument("--jobs", type=int, default=None,
                        help="signoff runs at once (default 6, or 1 where signoff runs the samples itself)")
    options = parser.parse_args()

    RUNS.mkdir(parents=True, exist_ok=True)
    if options.sweep == "tolerance":
        write_tight()
    found = cases(options.sweep)
    jobs = options.jobs or (1 if any(one["samples"] for one in found) else 6)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(run, found, range(len(found))))
    text = table(options.sweep, results)
    write(options.sweep, text)
    print(text)
    return 0 if all(result["status"] == "ran" for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
