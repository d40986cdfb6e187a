#!/usr/bin/env python3
"""Table of the crossed-corner runs from their logs."""
import argparse
import pathlib
import re

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$", re.M)


def read_log(path):
    """Figures a bench printed as name = number, and the bench's exit code."""
    text = pathlib.Path(path).read_text(errors="replace")
    figures = dict(FIGURE.findall(text))
    if "exit" not in figures:
        raise ValueError(f"{path}: no exit line, the run did not finish")
    exit_code = int(float(figures.pop("exit")))
    return {name: float(value) for name, value in figures.items()}, exit_code


def table(paths):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Bench", "     - Crossing",
             "     - Exit", "     - Figures"]
    for path in paths:
        stem = pathlib.Path(path).stem
        bench, _, corner = stem.partition("_")
        figures, exit_code = read_log(path)
        shown = ", ".join(f"{name} {value:g}" for name, value in figures.items()) or "none"
        lines += [f"   * - {bench}", f"     - {corner}", f"     - {exit_code}", f"     - {shown}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("logs", nargs="+")
    args = parser.parse_args()
    print(table(args.logs), end="")


if __name__ == "__main__":
    main()
