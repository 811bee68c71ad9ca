#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

# Magic writes every drawn finger as its own transistor. Fingers that share all four
# nets, the model, w and l become one instance with m, and ngspice then evaluates the
# model once for the group. The kit's models are linear in ad, as, pd and ps, so the
# group takes their mean, and mult carries the group's size into the mismatch term.
SUFFIXES = (("meg", 1e6), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6),
            ("m", 1e-3), ("k", 1e3), ("g", 1e9))
GEOMETRY = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def number(text):
    value = text.lower()
    for suffix, scale in SUFFIXES:
        if value.endswith(suffix):
            return float(value[: -len(suffix)]) * scale
    return float(value)


def cards(text):
    joined = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not joined:
                raise MergeError("a continuation line opens the netlist")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def is_transistor(fields):
    return (fields[0][0] in "Xx" and len(fields) > 5 and "fet" in fields[5]
            and all("=" in field for field in fields[6:]))


def transistor(fields):
    drain, gate, source, bulk, model = fields[1:6]
    params = {}
    for field in fields[6:]:
        name, value = field.split("=", 1)
        params[name.lower()] = value
    missing = [name for name in ("w", "l") + GEOMETRY if name not in params]
    if missing:
        raise MergeError(f"{fields[0]} has no {', '.join(missing)}")
    count = number(params.pop("m", "1"))
    params.pop("mult", None)
    geometry = {name: number(params.pop(name)) for name in GEOMETRY}
    if source < drain:
        drain, source = source, drain
        geometry["ad"], geometry["as"] = geometry["as"], geometry["ad"]
        geometry["pd"], geometry["ps"] = geometry["ps"], geometry["pd"]
    key = (drain, gate, source, bulk, model, tuple(sorted(params.items())))
    return key, count, geometry


def merge(text):
    """The netlist with parallel fingers merged and parallel capacitors summed."""
    lines = cards(text)
    groups = {}
    capacitors = {}
    body = []
    for line in lines:
        fields = line.split()
        if fields and is_transistor(fields):
            key, count, geometry = transistor(fields)
            group = groups.setdefault(key, {"m": 0.0, **{name: 0.0 for name in GEOMETRY}})
            group["m"] += count
            for name in GEOMETRY:
                group[name] += count * geometry[name]
            body.append(("transistor", key))
        elif fields and fields[0][0] in "Cc" and len(fields) == 4:
            first, second = sorted(fields[1:3])
            if first == second:
                continue
            pair = (first, second)
            if pair not in capacitors:
                body.append(("capacitor", pair))
            capacitors[pair] = capacitors.get(pair, 0.0) + number(fields[3])
        else:
            body.append(("line", line))

    written = set()
    output = []
    numbers = {"capacitor": 0, "transistor": 0}
    for kind, item in body:
        if kind == "line":
            output.append(item)
        elif kind == "capacitor":
            first, second = item
            output.append(f"C{numbers[kind]} {first} {second} {capacitors[item]:.6g}")
            numbers[kind] += 1
        elif item not in written:
            drain, gate, source, bulk, model, params = item
            group = groups[item]
            count = group["m"]
            geometry = " ".join(f"{name}={group[name] / count:.6g}" for name in GEOMETRY)
            sizes = " ".join(f"{name}={value}" for name, value in params)
            multiplier = f" m={count:g} mult={count:g}" if count != 1 else ""
            output.append(f"X{numbers[kind]} {drain} {gate} {source} {bulk} {model} "
                          f"{sizes} {geometry}{multiplier}")
            numbers[kind] += 1
            written.add(item)
    return "\n".join(output) + "\n", len(groups)


def main():
    parser = argparse.ArgumentParser(description="Merge the parallel fingers of an extracted netlist.")
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    options = parser.parse_args()
    try:
        text, count = merge(options.source.read_text())
    except (OSError, ValueError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    options.target.write_text(text)
    print(f"{options.target}: {count} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
