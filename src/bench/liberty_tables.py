#!/usr/bin/env python3
"""Print the thresholds, units and c2p to pad tables of one cell of a Liberty file.

usage: liberty_tables.py LIBERTY CELL

The output has one keyword a line, numbers in Python's shortest round-trip form:

    liberty PATH
    cell NAME
    time_unit SECONDS
    capacitive_load_unit FARADS
    input_threshold_pct_rise PCT            (and the other thresholds, then slew_derate_from_library)
    timing_sense positive_unate
    table cell_rise                          (then rise_transition, cell_fall, fall_transition)
    variables VARIABLE_1 VARIABLE_2
    index_1 N...
    index_2 N...
    values N...                              (one line for each entry of index_1)
    end
"""

import math
import re
import sys
import warnings

LIBRARY_ATTRIBUTES = [
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
]
TABLES = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
TIME_UNITS = {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}
CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}


class Failure(Exception):
    pass


def text_of(value):
    return str(getattr(value, "value", value)).strip().strip('"')


def number(value, what):
    try:
        result = float(text_of(value))
    except ValueError:
        raise Failure(f"{what} is not a number: {text_of(value)!r}")
    if not math.isfinite(result):
        raise Failure(f"{what} is not finite: {text_of(value)!r}")
    return result


def only(values, what):
    if not values:
        raise Failure(f"no {what}")
    if len(values) > 1:
        raise Failure(f"{len(values)} {what}, one expected")
    return values[0]


def time_unit(library):
    text = text_of(only(library.get_attributes("time_unit"), "time_unit"))
    match = re.fullmatch(r"([0-9.]+)\s*([a-z]+)", text.lower())
    if not match or match.group(2) not in TIME_UNITS:
        raise Failure(f"time_unit {text!r} is not understood")
    return number(match.group(1), "time_unit") * TIME_UNITS[match.group(2)]


def capacitive_load_unit(library):
    value = only(library.get_attributes("capacitive_load_unit"), "capacitive_load_unit")
    if not isinstance(value, list) or len(value) != 2 or text_of(value[1]).lower() not in CAPACITANCE_UNITS:
        raise Failure(f"capacitive_load_unit {value!r} is not understood")
    return number(value[0], "capacitive_load_unit") * CAPACITANCE_UNITS[text_of(value[1]).lower()]


def combinational_arc(cell, cell_name):
    pins = cell.get_groups("pin", "pad")
    if not pins:
        raise Failure(f"cell {cell_name} has no pin pad")
    arcs = [
        timing
        for timing in only(pins, f"pin pad in cell {cell_name}").get_groups("timing")
        if text_of(timing.get("related_pin", "")) == "c2p"
        and text_of(timing.get("timing_type", "combinational")) == "combinational"
    ]
    return only(arcs, f"combinational timing arc from c2p to pad in cell {cell_name}")


def variables(library, table):
    if not table.args:
        raise Failure(f"table {table.group_name} names no template")
    name = text_of(table.args[0])
    template = only(library.get_groups("lu_table_template", name), f"lu_table_template {name}")
    return [text_of(template.get("variable_1", "")), text_of(template.get("variable_2", ""))]


def array(table, key, what):
    if key not in table:
        raise Failure(f"{what} has no {key}")
    with warnings.catch_warnings():
        # numpy warns, and keeps what it read, when a row holds something that is not a number
        warnings.simplefilter("error")
        try:
            values = table.get_array(key)
        except (ValueError, DeprecationWarning) as error:
            raise Failure(f"{key} of {what} is garbled: {error}")
    return values


def table_lines(library, arc, name, cell_name):
    what = f"{name} of cell {cell_name}"
    table = only(arc.get_groups(name), what)
    index_1 = array(table, "index_1", what)
    index_2 = array(table, "index_2", what)
    values = array(table, "values", what)
    if index_1.ndim != 2 or index_1.shape[0] != 1 or index_2.ndim != 2 or index_2.shape[0] != 1:
        raise Failure(f"index_1 and index_2 of {what} must each be one list")
    index_1 = index_1[0]
    index_2 = index_2[0]
    if values.shape != (len(index_1), len(index_2)):
        raise Failure(f"values of {what} are {values.shape[0]} by {values.shape[1] if values.ndim == 2 else '?'}, "
                      f"the indices give {len(index_1)} by {len(index_2)}")

    lines = [f"table {name}", "variables " + " ".join(variables(library, table))]
    lines.append("index_1 " + " ".join(repr(number(value, f"index_1 of {what}")) for value in index_1))
    lines.append("index_2 " + " ".join(repr(number(value, f"index_2 of {what}")) for value in index_2))
    for row in values:
        lines.append("values " + " ".join(repr(number(value, f"values of {what}")) for value in row))
    lines.append("end")
    return lines


def tables(liberty_path, cell_name):
    try:
        with open(liberty_path) as file:
            text = file.read()
    except OSError as error:
        raise Failure(f"cannot read {liberty_path}: {error.strerror}")

    from liberty.parser import LibertyParser

    parser = LibertyParser()
    parser.set_cell_name_filter(lambda name: name == cell_name)
    try:
        library = parser.parse_liberty(text)
    except Exception as error:
        raise Failure(f"{liberty_path} is not a Liberty file: {error}")

    cell = only(library.get_groups("cell", cell_name), f"cell {cell_name} in {liberty_path}")
    lines = [f"liberty {liberty_path}", f"cell {cell_name}",
             f"time_unit {time_unit(library)!r}", f"capacitive_load_unit {capacitive_load_unit(library)!r}"]
    for name in LIBRARY_ATTRIBUTES:
        lines.append(f"{name} {number(only(library.get_attributes(name), name), name)!r}")

    arc = combinational_arc(cell, cell_name)
    sense = text_of(arc.get("timing_sense", ""))
    if not sense:
        raise Failure(f"the c2p to pad arc of cell {cell_name} has no timing_sense")
    lines.append(f"timing_sense {sense}")
    for name in TABLES:
        lines += table_lines(library, arc, name, cell_name)
    return lines


def main(arguments):
    if len(arguments) != 2:
        print("usage: liberty_tables.py LIBERTY CELL", file=sys.stderr)
        return 2
    try:
        lines = tables(arguments[0], arguments[1])
    except Failure as failure:
        print(f"liberty_tables.py: {failure}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
