# Phenda flow figures

import re
import sys

NAMES = [
    "setup_slack_slow_ns",
    "hold_slack_slow_ns",
    "setup_slack_fast_ns",
    "hold_slack_fast_ns",
    "route_violations",
    "power_search_typical_uw",
    "power_after_done_typical_uw",
    "cell_count",
    "core_area_um2",
    "clock_to_output_ns",
    "clock_to_output_fast_ns",
]

FIGURE = re.compile(r"^(\w+) = (-?[0-9]+(?:\.[0-9]+)?)$")
MARKER = re.compile(r"^\s*violation type:\s*\S")
ANNOTATION = re.compile(r"^(vcd|saif|input|unannotated)\s+([0-9]+)$")
WINDOWS = ["search", "done"]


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


def count_annotated(path):
    """Count the pins that take their activity from the dump, which must be every pin."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle.read().splitlines()]
    except OSError as error:
        raise FlowError(f"no activity annotation report: {error}") from error
    counts = {}
    unannotated_pins = []
    listing = False
    for line in lines:
        if listing:
            if line:
                unannotated_pins.append(line)
            continue
        if line == "Unannotated pins:":
            listing = True
            continue
        match = ANNOTATION.match(line)
        if not match:
            raise FlowError(f"{path}: unreadable line {line!r}")
        if match.group(1) in counts:
            raise FlowError(f"{path}: {match.group(1)} given twice")
        counts[match.group(1)] = int(match.group(2))
    if not listing or "unannotated" not in counts:
        raise FlowError(f"{path}: no count of unannotated pins")
    if counts.get("vcd", 0) == 0:
        raise FlowError(f"{path}: no pin takes its activity from the dump")
    others = {origin: count for origin, count in counts.items() if origin not in ("vcd", "unannotated")}
    if others:
        raise FlowError(f"{path}: pins annotated from elsewhere than the dump: {others}")
    if counts["unannotated"] != 0 or unannotated_pins:
        raise FlowError(f"{path}: {counts['unannotated']} pins without activity from the dump, "
                        f"for example {unannotated_pins[:3]}")
    return counts["vcd"]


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


def collect(drc_report, annotation_paths, figure_paths):
    if len(annotation_paths) != len(WINDOWS):
        raise FlowError(f"expected {len(WINDOWS)} activity annotation reports, got {len(annotation_paths)}")
    annotated = {window: count_annotated(path) for window, path in zip(WINDOWS, annotation_paths)}
    figures = read_figures(figure_paths)
    if "route_violations" in figures:
        raise FlowError("route_violations comes from the router report only")
    figures["route_violations"] = count_violations(drc_report)
    missing = [name for name in NAMES if name not in figures]
    extra = [name for name in figures if name not in NAMES]
    if missing or extra:
        raise FlowError(f"missing figures {missing}, unexpected figures {extra}")
    return figures, annotated


def main(arguments):
    if len(arguments) < 2 + len(WINDOWS):
        print("usage: collect.py DRC_REPORT SEARCH_ANNOTATION DONE_ANNOTATION FIGURES...", file=sys.stderr)
        return 2
    try:
        figures, annotated = collect(arguments[0], arguments[1:1 + len(WINDOWS)], arguments[1 + len(WINDOWS):])
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for window in WINDOWS:
        print(f"flow: {annotated[window]} pins annotated from the {window} window's dump, none left out")
    for name in NAMES:
        value = figures[name]
        text = str(int(value)) if name in ("route_violations", "cell_count") else f"{value:g}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
