# ============================================================================
# run_times.py            Wall time of every sign-off run
# ============================================================================

import argparse
import json
import os
import sys
from pathlib import Path

CACHE = Path("/sys/devices/system/cpu/cpu0/cache")


class TimeError(Exception):
    pass


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def span(folder, skipped=None):
    """Seconds from the first file written in a run folder to the last."""
    # Links are left out, since a link's target keeps the time it was built.
    times = [path.stat().st_mtime for path in Path(folder).rglob("*")
             if path.is_file() and not path.is_symlink()
             and path.relative_to(folder).parts[0] != skipped]
    if not times:
        raise TimeError(f"{folder} holds no file")
    return max(times) - min(times)


def runs(spec):
    """Each bench's runs under a spec folder, with their block simulations."""
    benches = {}
    for bench in sorted(path for path in Path(spec).iterdir() if path.is_dir()):
        folders = sorted(path for path in bench.iterdir() if path.is_dir())
        if not folders:
            raise TimeError(f"{bench} holds no run")
        own, blocks = [], []
        for folder in folders:
            own.append(span(folder, skipped="blocks"))
            blocks += [span(block) for block in sorted((folder / "blocks").glob("*")) if block.is_dir()]
        benches[bench.name] = {"runs": own, "blocks": blocks}
    return benches


def checks(report):
    """Each check's seconds as the configuration's report gives them."""
    data = json.loads(Path(report).read_text())
    found = {name: check.get("seconds") for name, check in data["checks"].items()}
    missing = [name for name, seconds in found.items() if seconds is None]
    if missing:
        raise TimeError(f"{report}: no seconds for {', '.join(missing)}")
    return data["name"], found


# ----------------------------------------------------------------------------
# Machine
# ----------------------------------------------------------------------------

def last_level_cache():
    """Size and level of the largest cache that cpu0 reports."""
    levels = []
    for index in sorted(CACHE.glob("index*")):
        level = int((index / "level").read_text())
        size = (index / "size").read_text().strip()
        levels.append((level, size))
    if not levels:
        raise TimeError(f"{CACHE} lists no cache")
    level, size = max(levels)
    return f"L{level} {size}"


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def table(root, total):
    lines = [f"Wall times of the sign-off run (file times in {root})", ""]
    lines.append(f"{'configuration':18s} {'check or bench':22s} {'runs':>5s} {'longest s':>10s} {'sum s':>9s}")

    for report in sorted(Path(root).glob("*/report.json")):
        name, seconds = checks(report)
        lines.append(f"{name:18s} {'all checks':22s} {'':>5s} {'':>10s} {sum(seconds.values()):9.0f}")
        for check, value in seconds.items():
            if value:
                lines.append(f"{'':18s} {check:22s} {'':>5s} {'':>10s} {value:9.0f}")

        spec = report.parent / "spec"
        if spec.is_dir():
            for bench, found in runs(spec).items():
                lines.append(f"{'':18s} {bench:22s} {len(found['runs']):5d} "
                             f"{max(found['runs']):10.0f} {sum(found['runs']):9.0f}")
                if found["blocks"]:
                    lines.append(f"{'':18s} {'  its block runs':22s} {len(found['blocks']):5d} "
                                 f"{max(found['blocks']):10.0f} {sum(found['blocks']):9.0f}")

        for fault in sorted(path for path in (report.parent / "faults").glob("*") if path.is_dir()):
            lines.append(f"{'':18s} {'fault ' + fault.name:22s} {'':>5s} {'':>10s} {span(fault):9.0f}")

    lines.append("")
    lines.append(f"whole run {total:.0f} s on {os.cpu_count()} cores, last-level cache {last_level_cache()}")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="run_times.py", description="Wall time of every sign-off run.")
    parser.add_argument("root", help="signoff's run folders, such as build/signoff")
    parser.add_argument("--total", type=float, required=True, help="the whole run's seconds")
    options = parser.parse_args(arguments)
    if not any(Path(options.root).glob("*/report.json")):
        print(f"error: {options.root} holds no report.json", file=sys.stderr)
        return 1
    try:
        print(table(options.root, options.total))
    except (TimeError, OSError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
