# ============================================================================
# bench.py                Conversion and model command benches
# ============================================================================

import argparse
import math
import os
import sys
from pathlib import Path

import blocks
import measure
import model

ROOT = Path(__file__).resolve().parent.parent
CONTROLLER = ROOT / "build" / "ctrl" / "ocast_cosim.vvp"


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set; the bench runs under signoff")
    return value


def show(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is {value}")
        print(f"{name} = {value:.6g}")


# ----------------------------------------------------------------------------
# Model figures
# ----------------------------------------------------------------------------

def model_figures(parameters, skew, count=None):
    """The model's count at skew, each term's share of its error, and the noise estimate."""
    found = model.count(parameters, skew)
    figures = {
        "model_count":  found,
        "model_error":  found - model.ideal_count(skew, parameters.tau),
        "model_tau_ps": parameters.tau * 1e12,
    }
    if count is not None:
        figures["count_gap"] = found - count

    shares = model.shares(parameters, skew)
    for term in model.TERMS:
        figures[f"share_{term}"] = shares[term]
    figures["circuit_share"] = shares["circuit"]
    figures["end_state"] = shares["end_state"]

    # ngspice's devices are silent in transient, so the noise is an
    # estimate from .noise and is printed apart from the count.
    noise = model.noise_estimate(parameters)
    figures["noise_estimate_ps"] = noise * 1e12
    figures["noise_estimate_count"] = noise / (2 * parameters.tau)
    return figures


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def conversion(deck="benches/conversion.sp"):
    """One transistor conversion, with the model's block simulations beside it."""
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    skew = measure.spice_number(environment("SIGNOFF_SKEW"))
    vdd = float(environment("SIGNOFF_VDD"))

    if not CONTROLLER.is_file():
        raise BenchError(f"{CONTROLLER} is not built; run make build")
    link = folder / CONTROLLER.name
    link.unlink(missing_ok=True)
    link.symlink_to(CONTROLLER)

    deck = blocks.assemble(deck, header, netlist, folder)
    devices = blocks.transistor_count(deck, kit=os.environ.get("PDK_ROOT", "/opt/pdk"))
    process = blocks.start(deck, folder, log="conversion.log")
    try:
        results = blocks.run_all(header, netlist, folder)
    except BaseException:
        process.kill()
        process.wait()
        raise
    status = process.wait()
    if status != 0:
        raise BenchError(f"the conversion's ngspice exited {status}, see {folder / 'conversion.log'}")

    table = measure.read_table(folder / "conversion.dat")
    figures = measure.conversion_figures(table, vdd / 2, skew)
    figures.update(model_figures(blocks.parameters(results), skew, figures["count"]))
    figures["psp_devices"] = devices
    show(figures)


def model_inl(deck=None):
    """The model alone over plus and minus 0.9 ns, from block simulations."""
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    parameters = blocks.parameters(blocks.run_all(header, netlist, folder))

    inl, edges = model.inl(parameters)
    zero = model.count(parameters, 0.0)
    figures = {
        "inl_count":        inl,
        "codes":            len(edges) + 1,
        "zero_count":       zero,
        "zero_error":       zero - 32,
        "tau_ps":           parameters.tau * 1e12,
        "direct_skew_ps":   parameters.direct_skew * 1e12,
        "overlap_gap_ps":   (parameters.overlap_up - parameters.overlap_down) * 1e12,
        "offset_mv":        parameters.offset * 1e3,
        "overdrive_mv":     parameters.overdrive * 1e3,
    }
    noise = model.noise_estimate(parameters)
    figures["noise_estimate_ps"] = noise * 1e12
    show(figures)


BENCHES = {"conversion": conversion, "model_inl": model_inl}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="bench.py")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--deck", default="benches/conversion.sp", help="conversion deck, from the project's root")
    options = parser.parse_args(arguments)
    try:
        BENCHES[options.bench](options.deck)
    except (BenchError, blocks.BlockError, measure.MeasureError, model.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
