#!/usr/bin/env python3
"""Parallel fingers of an extracted leaf merged into one device each, wiring capacitance kept."""

import argparse
import re
import sys
from pathlib import Path

SUMMED = ("w", "ad", "as", "pd", "ps")
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    found = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.lower())
    if not found:
        raise SystemExit(f"unreadable number {text}")
    return float(found.group(1)) * SCALES.get(found.group(2), 1.0)


def merge(text):
    header, devices, rest = [], {}, []
    order = []
    for line in text.splitlines():
        fields = line.split()
        transistor = len(fields) > 5 and fields[0][0] in "xX" and "fet" in fields[5]
        if transistor:
            drain, gate, source, body, model = fields[1:6]
            values = dict(field.split("=", 1) for field in fields[6:])
            if set(values) - set(SUMMED) - {"l", "nf", "mult", "m"}:
                raise SystemExit(f"unexpected parameters in: {line}")
            if values.get("m", "1") != "1" or values.get("mult", "1") != "1":
                raise SystemExit(f"multiplier in: {line}")

            # a finger and its mirror image, drain and source exchanged, are the same device
            key = (model, values["l"], gate, body, tuple(sorted((drain, source))))
            if key not in devices:
                devices[key] = {"drain": drain, "source": source, "fingers": 0, **{name: 0.0 for name in SUMMED}}
                order.append(key)
            merged = devices[key]
            merged["fingers"] += int(values.get("nf", "1"))
            if drain != merged["drain"]:
                values["ad"], values["as"] = values["as"], values["ad"]
                values["pd"], values["ps"] = values["ps"], values["pd"]
            for name in SUMMED:
                merged[name] += number(values[name])
        elif devices or rest:
            rest.append(line)
        else:
            header.append(line)
    if not devices:
        raise SystemExit("no transistor found")

    lines = list(header)
    for index, key in enumerate(order):
        model, length, gate, body, _ = key
        merged = devices[key]
        sizes = " ".join(f"{name}={merged[name]:.6g}" for name in SUMMED)
        lines.append(f"XM{index} {merged['drain']} {gate} {merged['source']} {body} {model} l={length} nf={merged['fingers']} {sizes}")
    return "\n".join(lines + rest) + "\n", sum(devices[key]["fingers"] for key in order), len(order)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    args = parser.parse_args()
    text = args.extracted.read_text()
    if not re.search(r"^\.subckt ", text, re.MULTILINE):
        raise SystemExit(f"{args.extracted}: no subcircuit")
    merged, fingers, count = merge(text)
    args.merged.parent.mkdir(parents=True, exist_ok=True)
    args.merged.write_text(f"* merged from {args.extracted} by tools/merge_fingers.py\n" + merged)
    print(f"{args.merged}: {fingers} fingers in {count} devices")


if __name__ == "__main__":
    sys.exit(main())
