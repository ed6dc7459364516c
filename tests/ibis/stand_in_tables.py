#!/usr/bin/env python3
import argparse
import pathlib
import sys


def swap_edges(lines):
    rising = [line for line in lines if line.startswith("rising.")]
    falling = [line for line in lines if line.startswith("falling.")]
    others = [line for line in lines if not line.startswith(("rising.", "falling."))]
    return (others + ["rising." + line[len("falling."):] for line in falling]
            + ["falling." + line[len("rising."):] for line in rising])


def double(lines, key):
    for index, line in enumerate(lines):
        fields = line.split()
        if fields[0] == key:
            fields[-1] = repr(2 * float(fields[-1]))
            lines[index] = " ".join(fields)
            return lines
    sys.exit(f"stand_in_tables: no {key} line to double")


def drop_row(lines, key):
    rows = [index for index, line in enumerate(lines) if line.split()[0] == key]
    if not rows:
        sys.exit(f"stand_in_tables: no {key} row to drop")
    del lines[rows[-1]]
    return lines


def main():
    parser = argparse.ArgumentParser(description="Print the expected table lines of an IBIS file, optionally with one fault.")
    parser.add_argument("--double", metavar="KEY", help="double the last value of the first KEY line")
    parser.add_argument("--drop-row", metavar="KEY", help="leave out the last KEY row")
    parser.add_argument("--swap-edges", action="store_true", help="print the falling waveforms as rising and back")
    parser.add_argument("expected")
    parser.add_argument("file")
    arguments = parser.parse_args()

    if not pathlib.Path(arguments.file).is_file():
        sys.exit(f"stand_in_tables: no such file {arguments.file}")
    lines = pathlib.Path(arguments.expected).read_text().splitlines()
    if arguments.double:
        lines = double(lines, arguments.double)
    if arguments.drop_row:
        lines = drop_row(lines, arguments.drop_row)
    if arguments.swap_edges:
        lines = swap_edges(lines)
    print("\n".join(lines))


if __name__ == "__main__":
    main()
