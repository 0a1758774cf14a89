#!/usr/bin/env python3
import argparse
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["rx_pad", "rx_term", "ctle", "summer", "slicer", "thdac", "mux_latch", "dff", "slide_mux", "div", "clkbuf", "bias"]


def transistor_cell(name):
    """The xschem netlist of one cell with its top .subckt restored."""
    text = (ROOT / "build" / "xschem" / f"{name}.spice").read_text()
    text = re.sub(r"(?m)^\*\*\.(subckt|ends)", r".\1", text)
    return re.sub(r"(?m)^\.end\s*$", "", text)


def behavioural_cells(names):
    text = (ROOT / "spice" / "behavioural" / "cells.spice").read_text()
    keep = [part for part in re.split(r"(?m)^(?=\.subckt )", text) if not part.startswith(".subckt ")]
    for part in re.split(r"(?m)^(?=\.subckt )", text):
        if part.startswith(".subckt ") and part.split()[1] in names:
            keep.append(part)
    return "".join(keep)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--transistors", default="", help="comma-separated cells taken from their schematics")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    chosen = [name for name in args.transistors.split(",") if name]
    unknown = set(chosen) - set(CELLS)
    if unknown:
        parser.error(f"unknown cells: {', '.join(sorted(unknown))}")
    parts = [transistor_cell(name) for name in chosen]
    parts.append(behavioural_cells([name for name in CELLS if name not in chosen]))
    Path(args.out).write_text("\n".join(parts))


if __name__ == "__main__":
    main()
