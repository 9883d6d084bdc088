# Phenda flow figures

import re
import sys

NAMES = [
    "setup_slack_slow_ns",
    "hold_slack_slow_ns",
    "setup_slack_fast_ns",
    "hold_slack_fast_ns",
    "route_violations",
    "power_search_uw",
    "power_idle_uw",
    "cell_count",
    "core_area_um2",
    "clock_to_output_ns",
    "clock_to_output_fast_ns",
]

FIGURE = re.compile(r"^(\w+) = (-?[0-9]+(?:\.[0-9]+)?)$")
MARKER = re.compile(r"^\s*violation type:\s*\S")


class FlowError(Exception):
    pass


def count_violations(path):
    """Count the markers in a detailed router report, which is empty when clean."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise FlowError(f"no detailed route report: {error}") from error
    count = sum(1 for line in lines if MARKER.match(line))
    if count == 0 and any(line.strip() for line in lines):
        raise FlowError(f"{path} has text but no violation marker")
    return count


def read_figures(paths):
    figures = {}
    for path in paths:
        try:
            with open(path) as handle:
                lines = handle.read().splitlines()
        except OSError as error:
            raise FlowError(f"no figures: {error}") from error
        for line in lines:
            match = FIGURE.match(line)
            if not match:
                raise FlowError(f"{path}: unreadable line {line!r}")
            name, value = match.group(1), float(match.group(2))
            if name in figures:
                raise FlowError(f"{path}: {name} given twice")
            figures[name] = value
    return figures


def collect(drc_report, figure_paths):
    figures = read_figures(figure_paths)
    if "route_violations" in figures:
        raise FlowError("route_violations comes from the router report only")
    figures["route_violations"] = count_violations(drc_report)
    missing = [name for name in NAMES if name not in figures]
    extra = [name for name in figures if name not in NAMES]
    if missing or extra:
        raise FlowError(f"missing figures {missing}, unexpected figures {extra}")
    return figures


def main(arguments):
    if len(arguments) < 2:
        print("usage: collect.py DRC_REPORT FIGURES...", file=sys.stderr)
        return 2
    try:
        figures = collect(arguments[0], arguments[1:])
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name in NAMES:
        value = figures[name]
        text = str(int(value)) if name in ("route_violations", "cell_count") else f"{value:g}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
