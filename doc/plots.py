# ============================================================================
# plots.py                Datasheet plots from a recorded sign-off run
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import numpy                                    # noqa: E402
from matplotlib import pyplot                   # noqa: E402
from matplotlib.lines import Line2D             # noqa: E402
from matplotlib.patches import Patch            # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import blocks                                   # noqa: E402
import measure                                  # noqa: E402
import model                                    # noqa: E402

CORNERS      = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
PHASES       = {"power-down": "tab:blue", "reset": "tab:orange", "counting": "tab:green"}
SKEW_STEP    = 0.5e-12      # s, grid of the model's count
COUNT_LIMIT  = 1.5          # count, either side of the ideal count
INL_BOUND    = 0.5          # count, stretch bound of the model's INL
INL_MATCH    = 1e-4         # count, recomputed INL against the recorded one
SIZE         = (6.4, 3.6)   # inches
DPI          = 100

SKEW_FOLDER = re.compile(r"^(?P<corner>\w+?)_skew_(?P<skew>[^_]+)$")


class PlotError(Exception):
    pass


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def folder(path):
    if not path.is_dir():
        raise PlotError(f"{path}: no such folder")
    return path


def model_parameters(spec, corner):
    """The model's parameters at one corner, from the model_inl run's block logs."""
    run = folder(spec / "model_inl" / corner)
    results = {}
    for name in blocks.BLOCKS:
        log = run / "blocks" / name / "run.log"
        if not log.is_file():
            raise PlotError(f"{log}: no such file, so block {name} has no result at {corner}")
        results[name] = blocks.figures(log)
    parameters = blocks.parameters(results)

    # The plots must show the run as recorded, so a model that has changed
    # since the run fails here rather than drawing other curves.
    recorded = recorded_figures(run / "command.log", ["zero_count", "inl_count"])
    zero = model.count(parameters, 0.0)
    if zero != recorded["zero_count"]:
        raise PlotError(f"{run}: the model now counts {zero} at zero skew where the run recorded {recorded['zero_count']:g}")
    return parameters, recorded


def recorded_figures(log, names):
    if not log.is_file():
        raise PlotError(f"{log}: no such file")
    found = blocks.figures(log)
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{log}: no {', '.join(missing)}")
    return found


def conversion_runs(spec):
    """Corner, given skew and folder of every conversion run."""
    runs = []
    for place in sorted(folder(spec / "conversion").iterdir()):
        if not place.is_dir():
            continue
        match = SKEW_FOLDER.match(place.name)
        if not match:
            raise PlotError(f"{place}: not named CORNER_skew_VALUE")
        runs.append((match["corner"], measure.spice_number(match["skew"]), place))
    if not runs:
        raise PlotError(f"{spec / 'conversion'}: no conversion runs")
    return runs


def saved(figure, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)
    print(f"wrote {path}")


# ----------------------------------------------------------------------------
# Count error against skew
# ----------------------------------------------------------------------------

def count_skew(spec, corners, models, path):
    points = round(2 * model.INL_SPAN / SKEW_STEP) + 1
    skews = numpy.linspace(-model.INL_SPAN, model.INL_SPAN, points)
    runs = conversion_runs(spec)
    strange = sorted({name for name, _, _ in runs if name not in CORNERS})
    if strange:
        raise PlotError(f"{spec / 'conversion'}: runs at {', '.join(strange)}, a corner with no colour")

    figure, axes = pyplot.subplots(figsize=SIZE, layout="constrained")
    for corner in corners:
        parameters, _ = models[corner]
        colour = CORNERS[corner]

        # model count error
        errors = [model.count(parameters, skew) - model.ideal_count(skew, parameters.tau) for skew in skews]
        axes.plot(skews * 1e9, errors, drawstyle="steps-post", color=colour, linewidth=0.8, label=corner)

        # transistor conversions
        found = [recorded_figures(place / "command.log", ["count_error", "skew_ps"])
                 for name, _, place in runs if name == corner]
        if not found:
            raise PlotError(f"{spec / 'conversion'}: no conversion run at {corner}")
        axes.plot([one["skew_ps"] * 1e-3 for one in found], [one["count_error"] for one in found],
                  "o", color=colour, markeredgecolor="white", markersize=7, zorder=3)
        print(f"{corner} conversions, " + ", ".join(f"{one['count_error']:+.2f} count at {one['skew_ps'] * 1e-3:+.2f} ns" for one in found))

    # count limits
    for limit in (-COUNT_LIMIT, COUNT_LIMIT):
        axes.axhline(limit, color="tab:gray", linestyle="--", linewidth=1)

    handles, labels = axes.get_legend_handles_labels()
    handles += [Line2D([], [], color="tab:gray", linewidth=0.8),
                Line2D([], [], color="tab:gray", marker="o", linestyle=""),
                Line2D([], [], color="tab:gray", linestyle="--", linewidth=1)]
    labels += ["model", "transistors", f"limit {COUNT_LIMIT:g}"]
    axes.legend(handles, labels, fontsize="small", ncol=2, loc="lower left")
    axes.set_xlim(-model.INL_SPAN * 1e9, model.INL_SPAN * 1e9)
    axes.set_ylim(-2 * COUNT_LIMIT, 2 * COUNT_LIMIT)
    axes.set_xlabel("Skew (ns)")
    axes.set_ylabel("Count error (count)")
    axes.set_title("Count minus 32(1 + skew/tau) against skew")
    axes.grid(alpha=0.3)
    saved(figure, path)


# ----------------------------------------------------------------------------
# Model INL
# ----------------------------------------------------------------------------

def model_inl(corners, models, path):
    figure, axes = pyplot.subplots(figsize=SIZE, layout="constrained")
    for corner in corners:
        parameters, recorded = models[corner]

        inl, edges = model.inl(parameters)
        if abs(inl - recorded["inl_count"]) > INL_MATCH:
            raise PlotError(f"{corner}: the model's INL is now {inl:.6g} count where the run recorded {recorded['inl_count']:.6g}")
        deviation = model.deviations(edges)
        codes = model.count(parameters, -model.INL_SPAN) + numpy.arange(len(edges))

        axes.plot(codes, deviation, "o-", color=CORNERS[corner], markersize=3, linewidth=0.8,
                  label=f"{corner}, INL {inl:.3f}")
        print(f"{corner}: model INL {inl:.4f} count over codes {codes[0]} to {codes[-1] + 1}")

    # stretch bound
    for bound in (-INL_BOUND, INL_BOUND):
        axes.axhline(bound, color="tab:gray", linestyle="--", linewidth=1)

    handles, labels = axes.get_legend_handles_labels()
    handles.append(Line2D([], [], color="tab:gray", linestyle="--", linewidth=1))
    labels.append(f"bound {INL_BOUND:g}")
    axes.legend(handles, labels, fontsize="small", ncol=2, loc="lower left")
    axes.set_ylim(-1.5 * INL_BOUND, 1.5 * INL_BOUND)
    axes.set_xlabel("Code (transition from code to code + 1)")
    axes.set_ylabel("INL (count)")
    axes.set_title("Model INL at the code transitions")
    axes.grid(alpha=0.3)
    saved(figure, path)


# ----------------------------------------------------------------------------
# Supply current
# ----------------------------------------------------------------------------

def zero_skew_run(spec):
    for corner, skew, place in conversion_runs(spec):
        if corner == "tt" and skew == 0:
            return place
    raise PlotError(f"{spec / 'conversion'}: no run at tt and zero skew")


def clock_currents(table):
    """Clock edges and the current drawn from avdd in each clock between them."""
    time = measure.column(table, "time")
    clock = measure.column(table, "clk1")
    edges = measure.crossings(time, clock, clock.max() / 2)
    measure.clock_period(edges)
    currents = numpy.array([measure.supply_current(table, start, stop) for start, stop in zip(edges, edges[1:])])
    return edges, currents


def phases(table, start, stop):
    """Spans of power-down, reset and counting between start and stop."""
    time = measure.column(table, "time")
    down, reset = measure.column(table, "pd_in"), measure.column(table, "rst_in")
    level = max(down.max(), reset.max()) / 2
    if level < 0.25:
        raise PlotError("pd_in and rst_in never rise")

    inside = (time >= start) & (time <= stop)
    time = time[inside]
    state = numpy.where(down[inside] > level, 0, numpy.where(reset[inside] > level, 1, 2))

    # runs of one state
    changes = numpy.nonzero(numpy.diff(state))[0] + 1
    bounds = numpy.concatenate(([start], time[changes], [stop]))
    names = list(PHASES)
    spans = [(names[state[first]], low, high)
             for first, low, high in zip(numpy.concatenate(([0], changes)), bounds, bounds[1:])]
    missing = [name for name in names if name not in {span[0] for span in spans}]
    if missing:
        raise PlotError(f"the waveforms show no {', '.join(missing)} phase")
    return spans


def supply_current(spec, path):
    data = zero_skew_run(spec) / "conversion.dat"
    table = measure.read_table(data)
    for name in ("clk1", "pd_in", "rst_in", "i_avdd"):
        measure.column(table, name)

    # The window opens at the first clock edge, after the supply's ramp.
    edges, currents = clock_currents(table)
    spans = phases(table, edges[0], edges[-1])

    figure, axes = pyplot.subplots(figsize=SIZE, layout="constrained")

    # phase shading
    for name, low, high in spans:
        axes.axvspan(low * 1e6, high * 1e6, color=PHASES[name], alpha=0.25, linewidth=0)

    # current per clock
    axes.step(edges * 1e6, numpy.append(currents, currents[-1]) * 1e6, where="post", color="black", linewidth=1)

    counting = [(low, high) for name, low, high in spans if name == "counting"]
    mean = sum(measure.supply_current(table, low, high) * (high - low) for low, high in counting)
    mean /= sum(high - low for low, high in counting)
    print(f"tt, zero skew: {len(currents)} clocks, {mean * 1e6:.1f} uA mean while counting, from {data}")

    handles = [Line2D([], [], color="black", linewidth=1)] + [Patch(color=colour, alpha=0.25) for colour in PHASES.values()]
    labels = ["mean over each clock"] + list(PHASES)
    axes.legend(handles, labels, fontsize="small", loc="lower right")
    axes.set_xlim(edges[0] * 1e6, edges[-1] * 1e6)
    axes.set_ylim(bottom=min(0.0, currents.min() * 1e6 * 1.1))
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("Current from avdd (uA)")
    axes.set_title("Analog supply current in one conversion, tt, zero skew")
    axes.grid(alpha=0.3)
    saved(figure, path)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

PLOTS = ("count_skew", "model_inl", "supply_current")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="plots.py", description="Datasheet plots from a sign-off run's spec folder.")
    parser.add_argument("spec", help="the run's spec folder, such as build/signoff/ocast/spec")
    parser.add_argument("output", nargs="?", default=str(ROOT / "doc"), help="folder for the PNG files (default: doc/)")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners to draw, with commas between them (default: all three)")
    parser.add_argument("--only", choices=PLOTS, action="append", help="draw only this plot, given once for each plot wanted")
    options = parser.parse_args(arguments)

    spec, output = Path(options.spec), Path(options.output)
    corners = options.corners.split(",")
    chosen = options.only or PLOTS
    try:
        folder(spec)
        unknown = [corner for corner in corners if corner not in CORNERS]
        if unknown:
            raise PlotError(f"no corner {', '.join(unknown)} among {', '.join(CORNERS)}")

        models = {}
        if "count_skew" in chosen or "model_inl" in chosen:
            models = {corner: model_parameters(spec, corner) for corner in corners}
        if "count_skew" in chosen:
            count_skew(spec, corners, models, output / "count_skew.png")
        if "model_inl" in chosen:
            model_inl(corners, models, output / "model_inl.png")
        if "supply_current" in chosen:
            supply_current(spec, output / "supply_current.png")
    except (PlotError, blocks.BlockError, measure.MeasureError, model.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
