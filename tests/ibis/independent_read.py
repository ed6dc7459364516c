#!/usr/bin/env python3
import sys

from ibis_parser import IBISError, IBISParser

TABLES = (("pulldown", "Pulldown"), ("pullup", "Pullup"), ("gnd_clamp", "GND Clamp"),
          ("power_clamp", "POWER Clamp"))
EDGES = (("rising", "Rising Waveform"), ("falling", "Falling Waveform"))


class Missing(Exception):
    pass


def one_block(parent, name):
    blocks = parent.get_blocks(name, quiet=True)
    if len(blocks) != 1:
        raise Missing(f"{len(blocks)} [{name}] blocks in [{parent.name}], expected 1")
    return blocks[0]


def node(block, name):
    found = block.get_node(name)
    if found is None:
        raise Missing(f"no {name} in [{block.name}]")
    return found


def typ(block, name):
    return node(block, name).get(["typ"], as_number=True)["typ"]


def table(block, columns):
    rows = node(block, "table").get(columns, as_number=True)
    return list(zip(*(rows[column] for column in columns)))


def ratio(ramp, name):
    text = node(ramp, name).get(["typ"])["typ"]
    parts = text.split("/")
    if len(parts) != 2:
        raise Missing(f"{name} typ '{text}' is not dV/dt")
    return [IBISParser.string2float(part) for part in parts]


def read(path):
    ibis = IBISParser(path)
    ibis.reader()
    model = one_block(ibis, "Model")
    lines = []

    lines.append(f"c_comp {typ(model, 'C_comp')!r}")
    voltage_range = node(one_block(model, "Voltage Range"), "value")
    lines.append(f"voltage_range {voltage_range.get(['typ'], as_number=True)['typ']!r}")
    temperatures = model.get_blocks("Temperature Range", quiet=True)
    if len(temperatures) > 1:
        raise Missing("[Temperature Range] is given more than once")
    if temperatures:
        temperature = node(temperatures[0], "value")
        lines.append(f"temperature_range {temperature.get(['typ'], as_number=True)['typ']!r}")
    for name in ("Vinl", "Vinh"):
        threshold = model.get_node(name)
        if threshold is not None:
            lines.append(f"{name.lower()} {threshold.get(as_number=True)!r}")
    lines.append(f"model_type {node(model, 'Model_type').get()}")

    ramp = one_block(model, "Ramp")
    dv_rise, dt_rise = ratio(ramp, "dV/dt_r")
    dv_fall, dt_fall = ratio(ramp, "dV/dt_f")
    lines += [f"ramp.dv_rise {dv_rise!r}", f"ramp.dt_rise {dt_rise!r}",
              f"ramp.dv_fall {dv_fall!r}", f"ramp.dt_fall {dt_fall!r}",
              f"ramp.r_load {node(ramp, 'R_load').get(as_number=True)!r}"]

    for key, name in TABLES:
        for voltage, current in table(one_block(model, name), ["Voltage", "Ityp"]):
            lines.append(f"{key} {voltage!r} {current!r}")

    for key, name in EDGES:
        waveforms = model.get_blocks(name, quiet=True)
        if not waveforms:
            raise Missing(f"no [{name}] in [Model] {model.title}")
        for k, waveform in enumerate(waveforms):
            lines.append(f"{key}.{k}.r_fixture {node(waveform, 'R_fixture').get(as_number=True)!r}")
            lines.append(f"{key}.{k}.v_fixture {node(waveform, 'V_fixture').get(as_number=True)!r}")
            for time, voltage in table(waveform, ["Time", "Vtyp"]):
                lines.append(f"{key}.{k} {time!r} {voltage!r}")
    return lines


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: independent_read.py FILE")
    path = sys.argv[1]
    try:
        lines = read(path)
    except IBISError as error:
        sys.exit(f"independent_read: eda-ibis-parser cannot read {path}: {error.message}")
    except Missing as error:
        sys.exit(f"independent_read: {path}: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
