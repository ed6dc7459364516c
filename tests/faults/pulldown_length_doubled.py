#!/usr/bin/env python3
# This is a deliberate test bug, planted by signoff's fault check in a copy of the project.
# It doubles l of the final pull-down driver devices in the pad netlist named by its argument, so
# the pad sinks far less than its rated current (2.4 mA of 4 mA on sg13g2_IOPadOut4mA) and sink_ma
# must fail.
#
# The pull-down driver devices are the thick-oxide NMOS transistors from pad to iovss whose gate is
# the pre-driver net ngate, traced from the pad's subcircuit through the hierarchy. Only their l=
# values are changed, every other byte of the file is kept.

import decimal
import re
import sys

NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)$")
LENGTH = re.compile(r"(?:^|(?<=[\s+]))([lL]\s*=\s*)(\S+)")


class Fault(Exception):
    pass


class Instance:
    def __init__(self, name, nodes, cell, lines):
        self.name = name
        self.nodes = nodes
        self.cell = cell
        self.lines = lines   # physical line numbers, from 0


class Subckt:
    def __init__(self, name, ports, line):
        self.name = name
        self.ports = ports
        self.line = line
        self.instances = []


def logical_lines(lines):
    """(text, [physical line numbers]) with continuation lines joined and comments left out"""
    joined = []
    for number, line in enumerate(lines):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not joined:
                raise Fault(f"line {number + 1}: continuation line with nothing to continue")
            joined[-1][0] += " " + text[1:]
            joined[-1][1].append(number)
            continue
        joined.append([text, [number]])
    return joined


def read_netlist(lines, path):
    subckts = {}
    current = None
    for text, numbers in logical_lines(lines):
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise Fault(f"{path}:{numbers[0] + 1}: .subckt inside {current.name}")
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = Subckt(words[1].lower(), ports, numbers[0])
            subckts[current.name] = current
        elif keyword == ".ends":
            if current is None:
                raise Fault(f"{path}:{numbers[0] + 1}: .ends without .subckt")
            current = None
        elif current is not None and keyword[0] in "xm":
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise Fault(f"{path}:{numbers[0] + 1}: instance {words[0]} has no nodes")
            nodes = [node.lower() for node in positional[:-1]]
            current.instances.append(Instance(words[0], nodes, positional[-1].lower(), numbers))
    if current is not None:
        raise Fault(f"{path}: .subckt {current.name} has no .ends")
    return subckts


def walk(subckts, subckt, nets, prefix, visits, stack):
    """records for every transistor line below the pad whether each placement is a pull-down driver"""
    if subckt.name in stack:
        raise Fault(f"subcircuit {subckt.name} instantiates itself")

    def net(node):
        if node in nets:
            return nets[node]
        if node == "0" or node.endswith("!") or not prefix:
            return node
        return prefix + "." + node

    for index, instance in enumerate(subckt.instances):
        child = subckts.get(instance.cell)
        path = (prefix + "." if prefix else "") + instance.name.lower()
        if child is not None:
            if len(instance.nodes) != len(child.ports):
                raise Fault(f"instance {path} has {len(instance.nodes)} nodes but {child.name} has {len(child.ports)} ports")
            inner = {port: net(node) for port, node in zip(child.ports, instance.nodes)}
            walk(subckts, child, inner, path, visits, stack + [subckt.name])
            continue
        if instance.cell != "sg13_hv_nmos" or len(instance.nodes) != 4:
            continue
        drain, gate, source = (net(node) for node in instance.nodes[:3])
        pulldown = {drain, source} == {"pad", "iovss"} and gate == "ngate"
        visits.setdefault((subckt.name, index), []).append((path, pulldown))


def doubled(value, where):
    match = NUMBER.match(value)
    if not match:
        raise Fault(f"{where}: l={value} is not a plain number, so it cannot be doubled")
    return str(decimal.Decimal(match.group(1)) * 2) + match.group(2)


def plant(path):
    try:
        with open(path, newline="") as file:
            lines = file.read().splitlines(keepends=True)
    except OSError as error:
        raise Fault(f"cannot read the pad netlist: {error}")

    subckts = read_netlist(lines, path)
    pads = [s for s in subckts.values() if "c2p" in s.ports and "pad" in s.ports]
    if not pads:
        raise Fault(f"{path}: no pad subcircuit (ports c2p and pad)")

    visits = {}
    for pad in pads:
        walk(subckts, pad, {port: port for port in pad.ports}, "", visits, [])

    # the file is edited per subcircuit line, so a line placed elsewhere as another device is refused
    targets = []
    for (subckt_name, index), placements in visits.items():
        if not any(pulldown for _, pulldown in placements):
            continue
        others = [where for where, pulldown in placements if not pulldown]
        if others:
            raise Fault(f"{path}: {subckt_name} {subckts[subckt_name].instances[index].name} drives pad from ngate "
                        f"but is also placed as {', '.join(others)}, which is no pull-down driver")
        targets.append(subckts[subckt_name].instances[index])
    if not targets:
        raise Fault(f"{path}: no pull-down driver device (sg13_hv_nmos from pad to iovss with its gate on ngate)")

    changes = []
    for instance in targets:
        found = [(number, match) for number in instance.lines for match in LENGTH.finditer(lines[number])]
        if len(found) != 1:
            raise Fault(f"{path}:{instance.lines[0] + 1}: {instance.name} has {len(found)} l= values, expected one")
        number, match = found[0]
        where = f"{path}:{number + 1}"
        new_value = doubled(match.group(2), where)
        line = lines[number]
        lines[number] = line[:match.start(2)] + new_value + line[match.end(2):]
        changes.append(f"{where}: {instance.name} l={match.group(2)} -> l={new_value}")

    with open(path, "w", newline="") as file:
        file.write("".join(lines))
    return changes


def main(arguments):
    if len(arguments) != 1:
        print("usage: pulldown_length_doubled.py NETLIST", file=sys.stderr)
        return 2
    try:
        changes = plant(arguments[0])
    except Fault as error:
        print(f"pulldown_length_doubled: {error}", file=sys.stderr)
        return 1
    for change in changes:
        print(change)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
