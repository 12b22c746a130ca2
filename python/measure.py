# ============================================================================
# measure.py              Tau, count and current from bench waveforms
# ============================================================================

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy

PERIOD_MIN   = 50e-9      # shortest clock period accepted
PERIOD_MAX   = 200e-9     # longest clock period accepted
PATH_WINDOW  = 20e-9      # a path output edge must follow its input within this
SETTLE_TIME  = 2e-9       # count bits are read this long after ready rises
COUNTED      = 64         # clocks in one conversion
SKEW_MATCH   = 5e-12      # pin skew against the skew the run was given

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Waveform table
# ----------------------------------------------------------------------------

def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").split("\n") if line.strip() and not line.startswith("#")]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")

    names = [name.lower() for name in lines[0].split()]
    if names[0] != "time" or len(set(names)) != len(names):
        raise MeasureError(f"{path}: the first line must name time and then distinct vectors")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values where {len(names)} are named")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: a value is not a number") from None

    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    # Near a breakpoint ngspice takes steps far below the 11 digits that
    # wrdata prints, so a few rows can carry the same time. The last row of
    # each such run is kept; a time that falls is still an error.
    steps = numpy.diff(data[:, 0])
    if numpy.any(steps < 0):
        raise MeasureError(f"{path}: time does not increase")
    keep = numpy.append(steps > 0, True)
    data = data[keep]
    if len(data) < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise MeasureError(f"the waveforms have no vector {name}")
    return table[name]


def spice_number(text):
    """A SPICE number such as 0.4n, -8e-10 or 400p."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?s?\s*", text.lower())
    if not match:
        raise MeasureError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def crossings(time, value, level, rising=True):
    """Times at which value crosses level, by linear interpolation."""
    above = value > level
    if rising:
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    start, stop = value[index], value[index + 1]
    return time[index] + (level - start) / (stop - start) * (time[index + 1] - time[index])


def value_at(time, value, when):
    return numpy.interp(when, time, value)


def clock_period(edges):
    if len(edges) < 3:
        raise MeasureError("fewer than three clock edges")
    period = float(numpy.median(numpy.diff(edges)))
    if not PERIOD_MIN <= period <= PERIOD_MAX:
        raise MeasureError(f"clock period {period * 1e9:.1f} ns is outside {PERIOD_MIN * 1e9:g} to {PERIOD_MAX * 1e9:g} ns")
    return period


def following(sources, targets, window=PATH_WINDOW):
    """Delay from each source edge to the first target edge after it, nan where none follows in the window."""
    delays = numpy.full(len(sources), math.nan)
    for index, when in enumerate(sources):
        later = targets[targets > when]
        if len(later) and later[0] - when < window:
            delays[index] = later[0] - when
    return delays


def pin_skew(table, level, settle_clocks=2):
    """Mean time by which clk2's rising edge follows clk1's at the pins: positive when clk1 leads."""
    first = crossings(column(table, "time"), column(table, "clk1"), level)
    return edge_skew(table, level, first[settle_clocks:], clock_period(first))


def edge_skew(table, level, edges, period=100e-9):
    """Mean time from each given clk1 edge to the nearest clk2 rising edge."""
    second = crossings(column(table, "time"), column(table, "clk2"), level)
    gaps = []
    for when in edges:
        nearest = second[numpy.argmin(numpy.abs(second - when))] if len(second) else math.nan
        if abs(nearest - when) < period / 4:
            gaps.append(nearest - when)
    if len(gaps) < len(edges) // 2 or not gaps:
        raise MeasureError("clk2 has no rising edge near most of clk1's")
    return float(numpy.mean(gaps))


# ----------------------------------------------------------------------------
# Own paths
# ----------------------------------------------------------------------------

def path_tau(table, level, edges):
    """tau1, tau2, their mean and the direct skew, from the macro's own paths at the counted clocks.

    dout selects the delayed clk1 path when it is 1 and the delayed clk2 path
    when it is 0, so every counted clock gives one delayed and one direct edge.
    """
    time = column(table, "time")
    dout = column(table, "dout")
    first = numpy.asarray(edges, dtype=float)
    if len(first) < 4:
        raise MeasureError(f"{len(first)} counted clocks, too few for tau")
    period = clock_period(first)

    second = crossings(time, column(table, "clk2"), level)
    paired = numpy.full(len(first), math.nan)
    for index, when in enumerate(first):
        if len(second):
            nearest = second[numpy.argmin(numpy.abs(second - when))]
            if abs(nearest - when) < period / 4:
                paired[index] = nearest
    if numpy.isnan(paired).any():
        raise MeasureError("clk2 has no rising edge near a counted clk1 edge")

    delays = {}
    selects = {}
    for number, inputs in ((1, first), (2, paired)):
        outputs = crossings(time, column(table, f"clk{number}a"), level)
        delays[number] = following(inputs, outputs)
        if numpy.isnan(delays[number]).any():
            raise MeasureError(f"path {number}: a counted edge has no output edge within {PATH_WINDOW * 1e9:g} ns")
        selects[number] = value_at(time, dout, inputs) > level
    if (selects[1] != selects[2]).any():
        raise MeasureError("dout changed between the clk1 and clk2 edges of a counted clock")

    ones = selects[1]
    if ones.sum() < 2 or (~ones).sum() < 2:
        raise MeasureError(f"dout was 1 on {int(ones.sum())} of {len(ones)} counted clocks, fewer than two in a state")
    figures = {
        "tau1":        float(delays[1][ones].mean() - delays[1][~ones].mean()),
        "tau2":        float(delays[2][~ones].mean() - delays[2][ones].mean()),
        "direct_skew": float(delays[2][ones].mean() - delays[1][~ones].mean()),
    }
    figures["tau"] = (figures["tau1"] + figures["tau2"]) / 2
    for name in ("tau1", "tau2"):
        if figures[name] <= 0:
            raise MeasureError(f"{name} is {figures[name] * 1e12:.1f} ps, not positive")
    return figures


# ----------------------------------------------------------------------------
# Conversions
# ----------------------------------------------------------------------------

def ready_edges(table, level):
    return crossings(column(table, "time"), column(table, "ready"), level)


def count_at(table, when, level, prefix="count"):
    """The controller's count[6:0] read SETTLE_TIME after when."""
    time = column(table, "time")
    bits = [value_at(time, column(table, f"{prefix}{bit}"), when + SETTLE_TIME) for bit in range(7)]
    for bit, volts in enumerate(bits):
        if abs(volts - level) < 0.4 * level:
            raise MeasureError(f"{prefix}{bit} is {volts:.3f} V, neither low nor high, after ready")
    count = sum(1 << bit for bit, volts in enumerate(bits) if volts > level)
    if count > COUNTED:
        raise MeasureError(f"count {count} is more than {COUNTED}")
    return count


def counted_edges(table, level, release, ready):
    """The clk1 rising edges on which dout is counted: after the reset ends, up to ready."""
    time = column(table, "time")
    edges = crossings(time, column(table, "clk1"), level)
    reset_end = crossings(time, column(table, "rst_in"), level, rising=False)
    reset_end = reset_end[(reset_end > release) & (reset_end < ready)]
    if len(reset_end) != 1:
        raise MeasureError(f"{len(reset_end)} ends of integrator reset between release and ready, not one")
    edges = edges[(edges > reset_end[0]) & (edges < ready + PATH_WINDOW)]
    if len(edges) != COUNTED:
        raise MeasureError(f"{len(edges)} clk1 rising edges between the end of reset and ready, not {COUNTED}")
    return reset_end[0], edges


def dout_ones(table, edges, level):
    """The ones of dout at the counted edges, read as the controller does."""
    time = column(table, "time")
    return int((value_at(time, column(table, "dout"), edges) > level).sum())


def conversions(table, level):
    """(release, ready, count, edges) for each conversion in the run."""
    time = column(table, "time")
    releases = crossings(time, column(table, "pd_in"), level, rising=False)
    found = []
    for ready in ready_edges(table, level):
        earlier = releases[releases < ready]
        if not len(earlier):
            raise MeasureError("ready rose with no power-down release before it")
        release = float(earlier[-1])
        reset_end, edges = counted_edges(table, level, release, ready)
        count = count_at(table, ready, level)
        ones = dout_ones(table, edges, level)
        if ones != count:
            raise MeasureError(f"the controller counted {count} but dout was 1 on {ones} of the counted edges")
        found.append({"release": release, "ready": float(ready), "reset_end": float(reset_end), "count": count, "edges": edges})
    if not found:
        raise MeasureError("ready never rose")
    return found


def supply_current(table, start, stop):
    """Mean current drawn from avdd between start and stop.

    The window runs from the first counted edge to the last, because power-down
    follows the last one by half a clock.
    """
    time = column(table, "time")
    current = -column(table, "i_avdd")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise MeasureError("fewer than ten points in the current window")
    grid = numpy.concatenate(([start], time[inside], [stop]))
    samples = numpy.interp(grid, time, current)
    return float(numpy.trapezoid(samples, grid) / (stop - start))


def conversion_figures(table, level, expected):
    """Figures of one conversion run that was given the skew expected."""
    skew = pin_skew(table, level)
    if abs(skew - expected) > SKEW_MATCH:
        raise MeasureError(f"the pins show a skew of {skew * 1e12:.1f} ps where the run was given {expected * 1e12:.1f} ps")
    found = conversions(table, level)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} conversions in the run, not one")
    one = found[0]
    tau = path_tau(table, level, one["edges"])
    time = column(table, "time")
    ideal = 32 * (1 + skew / tau["tau"])
    inside = (time >= one["reset_end"]) & (time <= one["ready"])
    lowest = min(column(table, "outa")[inside].min(), column(table, "outb")[inside].min())
    return {
        "count":        one["count"],
        "ideal_count":  ideal,
        "count_error":  one["count"] - ideal,
        "skew_ps":      skew * 1e12,
        "tau_ps":       tau["tau"] * 1e12,
        "tau1_ps":      tau["tau1"] * 1e12,
        "tau2_ps":      tau["tau2"] * 1e12,
        "direct_skew_ps": tau["direct_skew"] * 1e12,
        "iavdd_ua":     supply_current(table, one["edges"][0], one["edges"][-1]) * 1e6,
        "out_min_v":    float(lowest),
        "ready_us":     (one["ready"] - one["release"]) * 1e6,
    }


def wake_figures(table, level):
    found = conversions(table, level)
    if len(found) != 2:
        raise MeasureError(f"{len(found)} conversions in the run, not two")
    first, second = found
    tau = path_tau(table, level, first["edges"])
    ideal = 32 * (1 + pin_skew(table, level) / tau["tau"])
    return {
        "count_first":  first["count"],
        "count_second": second["count"],
        "count_step":   first["count"] - second["count"],
        "first_error":  first["count"] - ideal,
        "tau_ps":       tau["tau"] * 1e12,
        "ready_us":     max(one["ready"] - one["release"] for one in found) * 1e6,
    }


def swap_figures(table, level):
    """One macro, two conversions, the second with its clock pins exchanged."""
    found = conversions(table, level)
    if len(found) != 2:
        raise MeasureError(f"{len(found)} conversions in the run, not two")
    skews = [edge_skew(table, level, one["edges"]) for one in found]
    if not skews[0] > 0 > skews[1]:
        raise MeasureError(f"pin skews of {skews[0] * 1e12:.1f} and {skews[1] * 1e12:.1f} ps: the clocks were not exchanged")
    direct, swapped = (one["count"] for one in found)
    return {
        "count_direct":     direct,
        "count_swapped":    swapped,
        "count_sum":        direct + swapped,
        "skew_direct_ps":   skews[0] * 1e12,
        "skew_swapped_ps":  skews[1] * 1e12,
    }


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

FIGURES = {"conversion": conversion_figures, "wake": wake_figures, "swap": swap_figures}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="measure.py")
    parser.add_argument("bench", choices=sorted(FIGURES))
    parser.add_argument("table", nargs="?", help="wrdata file (default: BENCH.dat in $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, default=None, help="supply in V (default: $SIGNOFF_VDD)")
    parser.add_argument("--skew", default=os.environ.get("SIGNOFF_SKEW"), help="skew the run was given (default: $SIGNOFF_SKEW)")
    options = parser.parse_args(arguments)

    table = options.table or os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"{options.bench}.dat")
    vdd = options.vdd if options.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd) or not 0.5 < vdd < 2.0:
        print("error: the supply voltage is unknown; give --vdd or set SIGNOFF_VDD", file=sys.stderr)
        return 2
    try:
        given = [] if options.bench != "conversion" else [spice_number(options.skew or "")]
        figures = FIGURES[options.bench](read_table(table), vdd / 2, *given)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
