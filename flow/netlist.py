#!/usr/bin/env python3
"""Rewrites OpenROAD's CDL of a logic block as a SPICE subcircuit that ngspice and netgen both read."""

import argparse
import re
import sys
from pathlib import Path

BUS_BIT = re.compile(r"\\?\[(\d+)\\?\]")


class NetlistError(Exception):
    pass


def net(name):
    """data[3] becomes data3: a bracket or the escape before it means nothing to SPICE."""
    return BUS_BIT.sub(r"\1", name)


def rewrite(text, top):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())

    out, inside, count = [], False, 0
    for line in lines:
        words = line.split()
        keyword = words[0].upper()
        if keyword == ".SUBCKT":
            if words[1] != top:
                raise NetlistError(f"subcircuit {words[1]}, expected {top}")
            inside = True
            out.append(" ".join([".subckt", top] + [net(word) for word in words[2:]]))
        elif keyword == ".ENDS":
            inside = False
            out.append(f".ends {top}")
        elif inside and keyword.startswith("X"):
            if len(words) < 3 or not words[-1].startswith("sky130_fd_sc_hd__"):
                raise NetlistError(f"unparsed instance: {line!r}")
            count += 1
            out.append(" ".join([f"X{count}"] + [net(word) for word in words[1:]]))
        else:
            raise NetlistError(f"unparsed line: {line!r}")
    if inside or not count:
        raise NetlistError(f"no complete subcircuit {top} with instances")
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cdl")
    parser.add_argument("top")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()
    try:
        text = rewrite(Path(arguments.cdl).read_text(), arguments.top)
    except (NetlistError, OSError) as error:
        print(f"netlist.py: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(f"* {arguments.top} as routed, written by flow/netlist.py from the flow's CDL\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
