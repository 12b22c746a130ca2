# ============================================================================
# model.py                Behavioural model of the OCAST loop
# ============================================================================

import math
from dataclasses import dataclass, replace

import numpy

RESET_CLOCKS   = 16
COUNTED        = 64
DITHER_POINTS  = 200       # over one code width, for continuous shares
INL_SPAN       = 0.9e-9    # skew range of the INL, each side
BISECTIONS     = 40


class ModelError(Exception):
    pass


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Leg:
    """Charge that one leg delivers against pulse width, from the leg bench."""

    widths:  tuple          # s, rising
    charges: tuple          # C, one pulse each

    def line(self):
        slope, intercept = numpy.polyfit(self.widths, self.charges, 1)
        return float(slope), float(intercept)

    def charge(self, width, curved=True):
        """Charge of one pulse. Outside the measured widths the end segments are extended."""
        if not curved:
            slope, intercept = self.line()
            return slope * width + intercept
        widths, charges = numpy.asarray(self.widths), numpy.asarray(self.charges)
        if width < widths[0]:
            slope = (charges[1] - charges[0]) / (widths[1] - widths[0])
            return float(charges[0] + slope * (width - widths[0]))
        if width > widths[-1]:
            slope = (charges[-1] - charges[-2]) / (widths[-1] - widths[-2])
            return float(charges[-1] + slope * (width - widths[-1]))
        return float(numpy.interp(width, widths, charges))


@dataclass(frozen=True)
class Parameters:
    tau1:         float     # s, delayed minus direct, path 1
    tau2:         float     # s, path 2
    direct_skew:  float     # s, direct path 2 minus direct path 1
    overlap_up:   float     # s, up pulse with both edges together
    overlap_down: float     # s
    leg_up:       Leg       # into integrator A
    leg_down:     Leg       # into integrator B
    idle_up:      float     # A, leg current into A's virtual ground between pulses
    idle_down:    float     # A
    leak:         float     # share of each output's fall from vcm lost per clock
    capacitance:  float     # F, output step per charge
    gain:         float     # V/V, op-amp open loop
    drive:        float     # V, avdd minus vcm across a leg
    offset:       float     # V, comparator trip, outB minus outA
    overdrive:    float     # V, smallest overdrive decided inside the strobe
    noise:        float = 0.0   # V rms at one comparator input, from .noise

    @property
    def tau(self):
        return (self.tau1 + self.tau2) / 2


PERIOD = 100e-9


def ideal(parameters):
    """The same loop with every circuit term taken out."""
    leg = Leg(parameters.leg_up.widths, tuple(parameters.leg_up.line()[0] * w for w in parameters.leg_up.widths))
    return replace(parameters, tau1=parameters.tau, tau2=parameters.tau, direct_skew=0.0,
                   overlap_up=parameters.overlap_up, overlap_down=parameters.overlap_up,
                   leg_up=leg, leg_down=leg, idle_up=0.0, idle_down=0.0, leak=0.0,
                   gain=math.inf, offset=0.0, overdrive=0.0)


# ----------------------------------------------------------------------------
# One clock
# ----------------------------------------------------------------------------

def arrival_gap(parameters, skew, dout):
    """Time by which the clk2 path's edge reaches the detector after the clk1 path's.

    dout 1 delays the clk1 path, dout 0 the clk2 path.
    """
    if dout:
        return skew + parameters.direct_skew - parameters.tau1
    return skew + parameters.direct_skew + parameters.tau2


def pulse_widths(parameters, gap):
    """Up and down widths: the early side's pulse lasts the gap plus its overlap."""
    up = max(gap, 0.0) + parameters.overlap_up
    down = max(-gap, 0.0) + parameters.overlap_down
    return up, down


def clock_charges(parameters, skew, dout, fall_a, fall_b, curved=True):
    """Charges into A and B in one clock, with the virtual grounds' finite-gain shift."""
    up, down = pulse_widths(parameters, arrival_gap(parameters, skew, dout))
    charge_a = parameters.leg_up.charge(up, curved)
    charge_b = parameters.leg_down.charge(down, curved)

    # The virtual ground rises by the output's fall over the gain, so a leg
    # drives a little less current as its integrator output falls.
    if math.isfinite(parameters.gain):
        charge_a *= 1 - fall_a / (parameters.gain * parameters.drive)
        charge_b *= 1 - fall_b / (parameters.gain * parameters.drive)

    charge_a += parameters.idle_up * PERIOD
    charge_b += parameters.idle_down * PERIOD
    return charge_a, charge_b


def decide(parameters, difference, previous):
    """The comparator on outB minus outA; inside its dead band the latch keeps its state."""
    overdrive = difference - parameters.offset
    if overdrive > parameters.overdrive:
        return 1
    if overdrive < -parameters.overdrive:
        return 0
    return previous


# ----------------------------------------------------------------------------
# One conversion
# ----------------------------------------------------------------------------

def conversion(parameters, skew, curved=True):
    """Ones in 64 counted clocks after a 16-clock reset, and the end state.

    The reset holds both outputs at vcm, so the last reset strobe decides
    the first counted bit from zero difference. Each output falls by the
    charge its leg delivers over the capacitance, relative to vcm.
    """
    dout = decide(parameters, 0.0, 0)
    fall_a = fall_b = 0.0
    ones = 0
    for _ in range(COUNTED):
        ones += dout
        charge_a, charge_b = clock_charges(parameters, skew, dout, fall_a, fall_b, curved)
        fall_a = fall_a * (1 - parameters.leak) + charge_a / parameters.capacitance
        fall_b = fall_b * (1 - parameters.leak) + charge_b / parameters.capacitance
        dout = decide(parameters, fall_a - fall_b, dout)
    return ones, fall_a - fall_b


def count(parameters, skew, curved=True):
    return conversion(parameters, skew, curved)[0]


def ideal_count(skew, tau):
    """32(1 + skew/tau), the count the specification holds the macro to."""
    return 32 * (1 + skew / tau)


def ideal_loop_count(skew, tau):
    """The count of an ideal 64-clock loop reset to its threshold."""
    return math.floor(63 * (1 + skew / tau) / 2) + 1


def mean_count(parameters, skew, curved=True):
    """Count averaged over one code width of skew centred on skew, a continuous figure.

    Over exactly one code the ideal loop's staircase averages to its line,
    so a term that moves the transitions moves this mean by as much.
    """
    width = 2 * parameters.tau / (COUNTED - 1)
    skews = skew - width / 2 + width * numpy.arange(DITHER_POINTS) / DITHER_POINTS
    return float(numpy.mean([count(parameters, each, curved) for each in skews]))


# ----------------------------------------------------------------------------
# Shares of the count error
# ----------------------------------------------------------------------------

def without(parameters, term):
    """The parameters with one circuit term taken out."""
    if term == "tau_gap":
        return replace(parameters, tau1=parameters.tau, tau2=parameters.tau)
    if term == "direct_skew":
        return replace(parameters, direct_skew=0.0)
    if term == "overlap":
        middle = (parameters.overlap_up + parameters.overlap_down) / 2
        return replace(parameters, overlap_up=middle, overlap_down=middle)
    if term == "leg_curve":
        return replace(parameters, leg_up=straight(parameters.leg_up), leg_down=straight(parameters.leg_down))
    if term == "leg_match":
        return replace(parameters, leg_down=parameters.leg_up, idle_down=parameters.idle_up)
    if term == "gain":
        return replace(parameters, gain=math.inf)
    if term == "leak":
        return replace(parameters, idle_up=0.0, idle_down=0.0, leak=0.0)
    if term == "offset":
        return replace(parameters, offset=0.0)
    if term == "overdrive":
        return replace(parameters, overdrive=0.0)
    raise ModelError(f"no term {term}")


TERMS = ("tau_gap", "direct_skew", "overlap", "leg_curve", "leg_match", "gain", "leak", "offset", "overdrive")


def straight(leg):
    slope, intercept = leg.line()
    return Leg(leg.widths, tuple(slope * width + intercept for width in leg.widths))


def shares(parameters, skew):
    """Each circuit term's share of the count error, and the end state's.

    A term's share is the mean count with every term minus the mean count
    without that one. The circuit share is the mean count of the model
    minus that of the ideal loop, and the end state is the ideal loop's
    exact count minus 32(1 + skew/tau).
    """
    whole = mean_count(parameters, skew)
    result = {term: whole - mean_count(without(parameters, term), skew) for term in TERMS}
    result["circuit"] = whole - mean_count(ideal(parameters), skew)
    result["end_state"] = count(ideal(parameters), skew) - ideal_count(skew, parameters.tau)
    return result


# ----------------------------------------------------------------------------
# Linearity
# ----------------------------------------------------------------------------

def transition(parameters, code, low, high):
    """Smallest skew in (low, high] at which the count exceeds code."""
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        if count(parameters, middle) > code:
            high = middle
        else:
            low = middle
    return high


def inl(parameters, span=INL_SPAN):
    """INL in counts at the code transitions, against the line through the first and last."""
    first, last = count(parameters, -span), count(parameters, span)
    if last - first < 3:
        raise ModelError(f"counts {first} to {last} over plus and minus {span * 1e9:g} ns")
    codes = range(first, last)
    edges = numpy.array([transition(parameters, code, -span, span) for code in codes])
    return float(numpy.max(numpy.abs(deviations(edges)))), edges


def deviations(edges):
    """Each transition's distance from the line through the first and last, in codes."""
    step = (edges[-1] - edges[0]) / (len(edges) - 1)
    line = edges[0] + step * numpy.arange(len(edges))
    return (edges - line) / step


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def noise_estimate(parameters):
    """Input-referred skew noise of one decision, in s rms, an estimate.

    Both sense networks' noise reaches the comparator, taken as independent
    although vcm's share is common to both, and one second of pulse moves
    the difference by the leg's slope over C.
    """
    slope = parameters.leg_up.line()[0]
    return math.sqrt(2) * parameters.noise * parameters.capacitance / slope
