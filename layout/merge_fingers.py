#!/usr/bin/env python3
"""Parallel fingers of an extracted netlist merged into one device each."""

import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")
AREAS = ("ad", "pd", "as", "ps")


class MergeError(RuntimeError):
    pass


def parse_mos(line):
    """(name, drain, gate, source, body, model, {parameter: value}) of a MOSFET line, or None."""
    fields = line.split()
    if len(fields) < 6 or not fields[0].upper().startswith("X") or not MOS.fullmatch(fields[5]):
        return None
    parameters = {}
    for field in fields[6:]:
        key, equals, value = field.partition("=")
        if not equals:
            raise MergeError(f"unreadable parameter {field!r} in: {line.strip()}")
        try:
            parameters[key.lower()] = float(value)
        except ValueError:
            raise MergeError(f"unreadable value {field!r} in: {line.strip()}") from None
    for key in ("w", "l", *AREAS):
        if key not in parameters:
            raise MergeError(f"no {key} in: {line.strip()}")
    if any(key not in ("w", "l", "m", *AREAS) for key in parameters):
        raise MergeError(f"unexpected parameter in: {line.strip()}")
    return fields[0], *fields[1:6], parameters


def merge(text):
    """The netlist with every group of fingers that share gate, body, model, W, L and the
    same two channel nets (either way round) written as one device of m fingers, each with
    the group's mean junction area and perimeter. Other lines pass unchanged, and a group
    takes the place of its first finger."""
    lines = text.splitlines()
    groups, order, out = {}, [], []
    for line in lines:
        if line.startswith("+"):
            raise MergeError("continuation lines are not handled")
        device = parse_mos(line)
        if device is None:
            out.append(line)
            continue
        name, drain, gate, source, body, model, parameters = device
        if parameters.get("m", 1) != 1:
            raise MergeError(f"{name} already carries m")
        key = (model, gate, body, frozenset((drain, source)), parameters["w"], parameters["l"])
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "fingers": []}
            order.append(key)
            out.append(key)
        group = groups[key]
        if drain == group["drain"]:
            areas = [parameters[area] for area in AREAS]
        else:
            areas = [parameters["as"], parameters["ps"], parameters["ad"], parameters["pd"]]
        group["fingers"].append(areas)

    written = []
    for item in out:
        if not isinstance(item, tuple):
            written.append(item)
            continue
        model, gate, body, _, width, length = item
        group = groups[item]
        count = len(group["fingers"])
        means = [sum(finger[k] for finger in group["fingers"]) / count for k in range(4)]
        values = " ".join(f"{area}={value:.6g}" for area, value in zip(AREAS, means))
        line = (f"{group['name']} {group['drain']} {gate} {group['source']} {body} {model} "
                f"{values} w={width:g} l={length:g}")
        written.append(line + (f" m={count}" if count > 1 else ""))
    return "\n".join(written) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    try:
        text = Path(args.source).read_text()
    except OSError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    if ".subckt" not in text.lower():
        print(f"merge_fingers: {args.source} holds no subcircuit", file=sys.stderr)
        return 1
    try:
        merged = merge(text)
    except MergeError as error:
        print(f"merge_fingers: {args.source}: {error}", file=sys.stderr)
        return 1
    Path(args.target).parent.mkdir(parents=True, exist_ok=True)
    Path(args.target).write_text(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main())
