# ============================================================================
# blocks.py               Block simulations of the model at one corner
# ============================================================================

import math
import re
import subprocess
from pathlib import Path

from model import PERIOD, Leg, Parameters

ROOT = Path(__file__).resolve().parent.parent

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


class BlockError(Exception):
    pass


# ----------------------------------------------------------------------------
# Block decks
# ----------------------------------------------------------------------------

LEG_WIDTHS = (200, 300, 400, 500, 1000, 1500, 2000, 2500)     # ps

# The path bench runs only its equal-duty clocks 2 to 5 here, with steps
# capped at 1 ns.
BLOCKS = {
    "path":       ("benches/path.sp",       ["path_runs=1", "path_step=1n", "path_last=6"],
                   ["tau1_ps", "tau2_ps", "skew_ps"]),
    "overlap":    ("benches/overlap.sp",    [],
                   ["up_ps", "dn_ps"]),
    "leg":        ("benches/leg.sp",        [],
                   [f"charge_{width}ps_fc" for width in LEG_WIDTHS] +
                   ["leg_idle_na", "out_step_mv", "late_idle_na", "out_fall_mv", "supply", "common"]),
    "opamp_gain": ("benches/opamp_gain.sp", [],
                   ["gain_db"]),
    "comparator": ("benches/comparator.sp", [],
                   ["offset_mv", "overdrive_min_mv"]),
    "noise":      ("benches/noise.sp",      [],
                   ["noise_sense_uv", "resistor_noise_ratio"]),
}

def netlist_cells(netlist):
    return {match.group(1).lower() for line in Path(netlist).read_text().splitlines()
            if (match := SUBCIRCUIT.match(line))}


def expand(lines, folder, cells, seen=()):
    """The lines with their includes resolved against folder.

    An included file whose subcircuits all come from the netlist is left out,
    as signoff leaves out a plain deck's own copies of its cells. The benches'
    blocks.spice is opened in place, and every other file is kept as an
    include by its absolute path.
    """
    result = []
    for line in lines:
        match = INCLUDE.match(line)
        if not match:
            result.append(line)
            continue
        included = (Path(folder) / match.group(1)).resolve()
        if not included.is_file():
            raise BlockError(f"no file {match.group(1)} to include")
        if included in seen:
            raise BlockError(f"{included.name} includes itself")
        text = included.read_text().splitlines()
        defined = {found.group(1).lower() for each in text if (found := SUBCIRCUIT.match(each))}
        if defined and defined <= cells:
            continue
        if defined & cells:
            raise BlockError(f"{included.name} defines some cells of the netlist and others besides")
        if included.name == "blocks.spice":
            result.extend(expand(text, included.parent, cells, seen + (included,)))
        else:
            result.append(f".include {included}")
    return result


def assemble(deck, header, netlist, folder):
    """A deck that takes its corner from signoff's header and its cells from the netlist."""
    deck = ROOT / deck
    title, *body = deck.read_text().splitlines()
    text = [title, f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"]
    text += expand(body, deck.parent, netlist_cells(netlist))
    path = Path(folder) / deck.name
    path.write_text("\n".join(text) + "\n")
    return path


# ----------------------------------------------------------------------------
# Device count
# ----------------------------------------------------------------------------

TRANSISTORS = {"sg13_lv_nmos", "sg13_lv_pmos"}


def subcircuit_bodies(deck, kit):
    """Instance lines of every subcircuit that the deck's includes define."""
    bodies, name, pending = {}, None, [Path(deck)]
    seen = set()
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        seen.add(path)
        lines = []
        for raw in path.read_text(errors="replace").splitlines():
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
        for line in lines:
            words = line.split()
            if not words:
                continue
            head = words[0].lower()
            if head == ".include":
                included = (path.parent / words[1]).resolve()
                if not str(included).startswith(kit):
                    pending.append(included)
            elif head == ".subckt":
                name = words[1].lower()
                bodies[name] = []
            elif head == ".ends":
                name = None
            elif name is not None and head.startswith("x"):
                bodies[name].append([word for word in words[1:] if "=" not in word][-1].lower())
    return bodies


def transistor_count(deck, top="ocast_analog", kit="/opt/pdk"):
    """PSP devices below one instance of top, each extracted finger one."""
    bodies = subcircuit_bodies(deck, kit)
    if top not in bodies:
        raise BlockError(f"{deck} defines no {top}")

    def count(name):
        return sum(1 if child in TRANSISTORS else count(child) if child in bodies else 0
                   for child in bodies[name])

    return count(top)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def start(deck, folder, defines=(), log="run.log"):
    """ngspice in batch mode on one thread, in folder."""
    command = ["ngspice", "-b"]
    for define in defines:
        command += ["-D", define]
    command.append(Path(deck).name)
    with open(Path(folder) / log, "w") as output:
        return subprocess.Popen(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)


def figures(log):
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def run(name, header, netlist, folder):
    """One block simulation; its figures by name."""
    deck, defines, needed = BLOCKS[name]
    place = Path(folder) / "blocks" / name
    place.mkdir(parents=True, exist_ok=True)
    path = assemble(deck, header, netlist, place)
    status = start(path, place, defines).wait()
    found = figures(place / "run.log")
    if status != 0:
        raise BlockError(f"block {name}: ngspice exited {status}, see {place / 'run.log'}")

    # ngspice can go on after an error in a control block, and the decks
    # print their own failed checks as errors, so any such line voids the run.
    errors = [line for line in (place / "run.log").read_text(errors="replace").splitlines()
              if line.lstrip().lower().startswith("error")]
    if errors:
        raise BlockError(f"block {name}: {errors[0].strip()}, see {place / 'run.log'}")
    missing = [figure for figure in needed if figure not in found]
    if missing:
        raise BlockError(f"block {name}: no {', '.join(missing)} in {place / 'run.log'}")
    return found


def run_all(header, netlist, folder, names=tuple(BLOCKS)):
    return {name: run(name, header, netlist, folder) for name in names}


# ----------------------------------------------------------------------------
# Parameters of the model
# ----------------------------------------------------------------------------

def parameters(results):
    """The model's parameters from the block figures, in SI units."""
    for name, (_, _, needed) in BLOCKS.items():
        if name not in results:
            raise BlockError(f"no results of block {name}")
        for figure in needed:
            value = results[name].get(figure)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise BlockError(f"block {name}: {figure} is {value!r}")
    path, overlap, leg = results["path"], results["overlap"], results["leg"]
    comparator, noise = results["comparator"], results["noise"]

    widths = tuple(width * 1e-12 for width in LEG_WIDTHS)
    charges = tuple(leg[f"charge_{width}ps_fc"] * 1e-15 for width in LEG_WIDTHS)
    if not all(later > earlier for earlier, later in zip(charges, charges[1:])):
        raise BlockError(f"leg charge does not rise with width: {charges}")
    if leg["out_step_mv"] <= 0:
        raise BlockError(f"the integrator output fell {leg['out_step_mv']} mV for a 2.5 ns pulse")
    if noise["resistor_noise_ratio"] < 0.5:
        raise BlockError(f"rppd makes {noise['resistor_noise_ratio']:.2f} of its thermal noise")
    one_leg = Leg(widths, charges)
    capacitance = charges[-1] / (leg["out_step_mv"] * 1e-3)

    # The rest current's growth over the output's fall is a conductance into
    # the virtual ground, and over C it takes a share of the fall each clock.
    idle = leg["leg_idle_na"] * 1e-9
    conductance = (leg["late_idle_na"] - leg["leg_idle_na"]) * 1e-9 / (leg["out_fall_mv"] * 1e-3)
    leak = -conductance * PERIOD / capacitance
    if abs(leak) > 0.01:
        raise BlockError(f"the integrator loses {leak * 100:.2f} % of its fall in a clock")

    found = Parameters(
        tau1=path["tau1_ps"] * 1e-12,
        tau2=path["tau2_ps"] * 1e-12,
        direct_skew=path["skew_ps"] * 1e-12,
        overlap_up=overlap["up_ps"] * 1e-12,
        overlap_down=overlap["dn_ps"] * 1e-12,
        leg_up=one_leg,
        leg_down=one_leg,
        idle_up=idle,
        idle_down=idle,
        leak=leak,
        capacitance=capacitance,
        gain=10 ** (results["opamp_gain"]["gain_db"] / 20),
        drive=leg["supply"] - leg["common"],
        offset=comparator["offset_mv"] * 1e-3,
        overdrive=comparator["overdrive_min_mv"] * 1e-3,
        noise=noise["noise_sense_uv"] * 1e-6,
    )
    if not 0.5e-9 < found.tau < 2e-9:
        raise BlockError(f"tau of {found.tau * 1e12:.1f} ps from the path block")
    if not 1e-12 < found.capacitance < 20e-12:
        raise BlockError(f"integrating capacitance of {found.capacitance * 1e12:.2f} pF from the leg block")
    return found
