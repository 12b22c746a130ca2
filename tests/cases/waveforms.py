# ============================================================================
# waveforms.py            Bench waveforms with known skew, tau and count
# ============================================================================

import numpy

PERIOD  = 100e-9
EDGE    = 100e-12
VDD     = 1.2
FIRST   = 10e-9       # first rising edge of clk1


class Signal:
    """A piecewise-linear waveform built from level changes with 100 ps edges."""

    def __init__(self, level=0.0):
        self.points = [(0.0, level)]

    def set(self, when, level):
        last = self.points[-1][1]
        if level != last:
            self.points += [(when, last), (when + EDGE, level)]
        return self

    def pulse(self, start, width, high=VDD):
        return self.set(start, high).set(start + width, 0.0)


def clock(offset, clocks, duty=0.5, later_offset=None, change=None):
    """Rising edges at FIRST + offset + k PERIOD, from clock change on at later_offset."""
    signal = Signal()
    for k in range(clocks):
        moved = change is not None and k >= change
        signal.pulse(FIRST + (later_offset if moved else offset) + k * PERIOD, duty * PERIOD)
    return signal


def write(path, signals, comment):
    grid = sorted({when for signal in signals.values() for when, _ in signal.points} | {0.0})
    grid = numpy.unique(numpy.round(numpy.array(grid), 15))
    columns = [grid] + [numpy.interp(grid, *zip(*signal.points)) for signal in signals.values()]
    with open(path, "w") as handle:
        handle.write(f"# {comment}, written by tests/cases/waveforms.py\n")
        handle.write(" ".join(["time", *signals]) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9g}" for value in row) + "\n")


# ----------------------------------------------------------------------------
# One conversion
# ----------------------------------------------------------------------------

SPIKE_AMPS  = 1e-3     # a pulse of supply current every clock
SPIKE_WIDTH = 1e-9     # 1 pC a clock, 10 uA at 10 MHz


def conversion(skew, ones, tau1=1.0e-9, tau2=1.04e-9, direct1=200e-12, direct2=215e-12,
               current=80e-6, outa_low=0.20, outb_low=0.22, controller_count=None, conversions=1,
               reset_clocks=(16, 16), select_high=True, exchange=None):
    """A conversion bench's waveforms: the controller's lines, the path outputs and the supply.

    The clk1 path is delayed where dout is high, or where it is low when
    select_high is false, and the clk2 path in the other state. ones is one
    count for every conversion or a list with one for each. From clock
    exchange on, the skew moves to the other pin.
    """
    releases = [3, 90][:conversions]
    clocks = releases[-1] + 86
    counts = list(ones) if isinstance(ones, (list, tuple)) else [ones] * conversions
    signals = {
        "clk1":     clock(0.0, clocks, later_offset=skew, change=exchange),
        "clk2":     clock(skew, clocks, later_offset=0.0, change=exchange),
        "clk1a":    Signal(),
        "clk2a":    Signal(),
        "pd_in":    Signal(VDD),
        "rst_in":   Signal(VDD),
        "ready":    Signal(),
        "dout":     Signal(),
        "i_avdd":   Signal(-1e-9),
        "outa":     Signal(0.35),
        "outb":     Signal(0.35),
        **{f"count{bit}": Signal() for bit in range(7)},
    }

    # controller sequence with a known dout stream
    for release_clock, reset_length, ones in zip(releases, reset_clocks, counts):
        pattern = [1] * ones + [0] * (64 - ones)
        pattern = pattern[::2] + pattern[1::2]
        count = ones if controller_count is None else controller_count
        release = FIRST + release_clock * PERIOD + PERIOD / 2
        reset_end = release + reset_length * PERIOD
        ready = reset_end + PERIOD / 2 + 63 * PERIOD + 1e-9
        off = ready + PERIOD / 2

        signals["pd_in"].set(release, 0.0).set(off, VDD)
        signals["rst_in"].set(reset_end, 0.0).set(off, VDD)
        for k, bit in enumerate(pattern):
            signals["dout"].set(reset_end + k * PERIOD + 2e-9, VDD * bit)
        signals["ready"].set(ready, VDD).set(ready + 3 * PERIOD, 0.0)
        for bit in range(7):
            signals[f"count{bit}"].set(ready, VDD if count >> bit & 1 else 0.0)

        supply = signals["i_avdd"].set(release, -current)
        for k in range(int((off - release) / PERIOD)):
            when = release + PERIOD / 2 + k * PERIOD + 1e-9
            supply.set(when, -current - SPIKE_AMPS).set(when + SPIKE_WIDTH, -current)
        supply.set(off, -1e-9)

        signals["outa"].set(reset_end + 30 * PERIOD, outa_low).set(ready + PERIOD, 0.35)
        signals["outb"].set(reset_end + 31 * PERIOD, outb_low).set(ready + PERIOD, 0.35)

    # path outputs, each clock's select taken from dout at its rising edge
    dout_times, dout_levels = zip(*signals["dout"].points)
    for k in range(clocks):
        moved = exchange is not None and k >= exchange
        rising = FIRST + k * PERIOD
        edge1 = rising + (skew if moved else 0.0)
        edge2 = rising + (0.0 if moved else skew)
        delayed = (numpy.interp(rising, dout_times, dout_levels) > VDD / 2) == select_high
        signals["clk1a"].pulse(edge1 + direct1 + (tau1 if delayed else 0.0), 40e-9)
        signals["clk2a"].pulse(edge2 + direct2 + (0.0 if delayed else tau2), 40e-9)
    return signals


def swap(skew, ones_direct, ones_swapped, exchange=87):
    """One macro, two conversions: the clocks change pins between them."""
    return conversion(skew, [ones_direct, ones_swapped], conversions=2, exchange=exchange)
