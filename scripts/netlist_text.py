"""Shared pieces of the scripts that type out regular netlists."""

import argparse


def wrap(first, words, width=100):
    """A SPICE line of words, continued with '+' where it passes width."""
    lines = []
    line = first
    for word in words:
        if len(line) + 1 + len(word) > width:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return lines


def write_main(netlist, description, argv=None):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    with open(args.output, "w") as handle:
        handle.write(netlist())
    return 0
