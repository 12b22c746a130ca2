# ============================================================================
# core_netlist.py         Core netlist without wire loads, for LVS
# ============================================================================

# The core's schematic carries estimated wire loads (the kit's cparasitic),
# which LVS takes for ideal elements. This writes the same hierarchy with
# those loads left out: ocast_core, ocast_integrator and every leaf below
# them, each subcircuit once, leaves first.

import argparse
import re
import sys
from pathlib import Path

WIRE_LOAD = "cparasitic"


def subcircuits(path):
    """Each subcircuit of a file as (name, lines), continuations joined."""
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)

    found = []
    body = None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            body = [line]
            name = words[1]
        elif body is not None:
            body.append(line)
            if words and words[0].lower() == ".ends":
                found.append((name, body))
                body = None
    if body is not None:
        raise SystemExit(f"{path}: subcircuit {name} has no .ends")
    return found


def model_of(line):
    """Model or subcircuit name of an instance line, or None."""
    text = line.split("$")[0].strip()
    if not text or text[0] in "*." or text[0].lower() != "x":
        return None
    words = [word for word in text.split() if "=" not in word]
    return words[-1] if len(words) > 2 else None


def collect(name, folder, done, out):
    """Appends a subcircuit and, before it, every subcircuit it uses."""
    if name in done:
        return
    path = folder / f"{name}.spice"
    if not path.exists():
        raise SystemExit(f"no schematic {path} for subcircuit {name}")
    bodies = dict(subcircuits(path))
    if name not in bodies:
        raise SystemExit(f"{path} holds no subcircuit {name}")
    kept = []
    for line in bodies[name]:
        model = model_of(line)
        if model == WIRE_LOAD:
            continue
        if model and (folder / f"{model}.spice").exists():
            collect(model, folder, done, out)
        kept.append(line)
    done.add(name)
    out.append(f"* {path.name}, wire loads left out")
    out.extend(kept)
    out.append("")


def main():
    parser = argparse.ArgumentParser(description="core netlist without wire loads")
    parser.add_argument("--spice", type=Path, default=Path("spice"))
    parser.add_argument("--top", default="ocast_core")
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args()

    out = ["* Core netlist without wire loads, written by layout/core_netlist.py", ""]
    collect(arguments.top, arguments.spice, set(), out)
    if any(model_of(line) == WIRE_LOAD for line in out):
        sys.exit("a wire load is left in the netlist")
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text("\n".join(out))


if __name__ == "__main__":
    main()
