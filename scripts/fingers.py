"""Merge the parallel fingers of an extracted netlist into one instance each, for long transients."""

import argparse
import sys
from pathlib import Path

GEOMETRY = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def _device(number, line):
    fields = line.split()
    if len(fields) < 8:
        raise NetlistError(f"line {number}: a transistor needs four nets, a model and its sizes: {line!r}")
    try:
        sizes = {key: float(value) for key, value in (field.split("=", 1) for field in fields[6:])}
    except ValueError as error:
        raise NetlistError(f"line {number}: unreadable size in {line!r}") from error
    if "m" in sizes or "mult" in sizes:
        raise NetlistError(f"line {number}: already multiplied: {line!r}")
    if "w" not in sizes or "l" not in sizes:
        raise NetlistError(f"line {number}: no w or l: {line!r}")
    return fields[0], fields[1:5], fields[5], sizes


def _side_total(fingers, nets, key):
    """Sum of one junction size over the fingers, taken on the same net as the first finger's."""
    drain_side = key in ("ad", "pd")
    net = nets[0] if drain_side else nets[2]
    other = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key]
    return sum(sizes[key] if finger_nets[0 if drain_side else 2] == net else sizes[other]
               for _, finger_nets, _, sizes in fingers)


def merge_fingers(text):
    """Netlist text with transistors that share nets, model, W and L merged into one instance with m.

    Fingers sit in parallel with the same bias, so one instance with m = n draws the same current,
    and the kit scales its mismatch with 1/sqrt(w l mult). Junction areas and perimeters are
    averaged so that their totals are kept. Everything else passes through unchanged.
    """
    lines = text.splitlines()
    kept = []
    groups = {}
    ends = None
    for number, line in enumerate(lines, 1):
        if line.lower().startswith(".ends"):
            ends = len(kept)
        if line[:1].upper() == "X" and "fet_" in line:
            name, nets, model, sizes = _device(number, line)
            drain, gate, source, body = nets
            key = (frozenset((drain, source)), gate, body, model, sizes["w"], sizes["l"])
            groups.setdefault(key, []).append((name, nets, model, sizes))
            continue
        kept.append(line)
    if ends is None:
        raise NetlistError("no .ends line")

    merged = []
    for fingers in groups.values():
        name, nets, model, sizes = fingers[0]
        count = len(fingers)
        fields = [name, *nets, model, f"w={sizes['w']:g}", f"l={sizes['l']:g}"]
        for key in GEOMETRY:
            if key in sizes:
                fields.append(f"{key}={_side_total(fingers, nets, key) / count:.6g}")
        if count > 1:
            fields.append(f"m={count}")
        merged.append(" ".join(fields))
    return "\n".join(kept[:ends] + merged + kept[ends:]) + "\n", sum(map(len, groups.values())), len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", nargs="?", default="build/extracted/first_integrator.spice")
    parser.add_argument("target", nargs="?", default="build/first_integrator_merged.spice")
    args = parser.parse_args(argv)
    try:
        text, before, after = merge_fingers(Path(args.source).read_text())
    except (OSError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.target).write_text(text)
    print(f"{args.target}: {before} transistors as {after} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
