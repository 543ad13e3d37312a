"""Input-referred noise contributors from ngspice's integrated-noise plot."""

import math
from pathlib import Path

# Device-name prefixes of each contributor, in the noise bench's hierarchy
GROUPS = (
    ("rin", ("n.xint1.xrinp.", "n.xint1.xrinn.")),
    ("lift", ("n.xint1.xrlift",)),
    ("dac1", ("n.xint1.xdac1.",)),
    ("oa1", ("n.xint1.xoa.",)),
    ("c1_trim", ("n.xint1.xc1",)),
    ("stage2", ("n.xint2.",)),
    ("bias", ("n.xbias.",)),
    ("references", ("n.xrid.", "n.xrib.")),  # the bench's resistors behind IDAC and IBIAS
)
TOTAL = "inoise_total"
KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim")


class NoiseError(ValueError):
    pass


def read_integrated(path):
    """{vector name: value} of a one-point ASCII raw file, names without v( )."""
    text = Path(path).read_text()
    head, marker, body = text.partition("Values:\n")
    if not marker:
        raise NoiseError(f"{path}: no Values section")
    names = []
    count = None
    in_variables = False
    for line in head.splitlines():
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:") and int(line.split(":")[1]) != 1:
            raise NoiseError(f"{path}: integrated noise has one point")
        elif line.startswith("Variables:"):
            in_variables = True
        elif in_variables:
            fields = line.split("\t")
            if len(fields) < 3:
                raise NoiseError(f"{path}: bad variable line {line!r}")
            name = fields[2]
            if name.startswith("v(") and name.endswith(")"):
                name = name[2:-1]
            names.append(name)
    numbers = body.split()
    if count is None or count != len(names) or len(numbers) != count + 1:
        raise NoiseError(f"{path}: {len(names)} names and {len(numbers) - 1} values, header says {count}")
    try:
        values = [float(number) for number in numbers[1:]]
    except ValueError as error:
        raise NoiseError(f"{path}: unreadable value") from error
    return dict(zip(names, values))


def extracted_groups(netlist, cell="integrator1", instance="xint1"):
    """Device-name prefixes of each group for the kit devices placed directly in cell.

    An extracted netlist numbers its devices, so each one is placed by its nets instead: Rin
    touches an input pin, DAC1 and the trim switches reach their own inner nets, the op-amp
    holds every other transistor, and the remaining resistors are the lift strips.
    """
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    body = None
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", cell]:
            body = []
        elif body is not None and words[:1] == [".ends"]:
            break
        elif body is not None and words and words[0][0] in "xX":
            body.append(words)
    if body is None:
        raise NoiseError(f"no subcircuit {cell} in the netlist")

    groups = {}
    for words in body:
        model = next((word for word in words[1:] if word in KIT_DEVICES), None)
        if model is None:
            continue
        nets = words[1:words.index(model)]
        if model == "rppd" and {"INP", "INN"} & set(nets):
            group = "rin"
        elif any(net.startswith("xdac1_") for net in nets):
            group = "dac1"
        elif any(net.startswith("xc1") for net in nets) or model == "cap_cmim":
            group = "c1_trim"
        elif any(net.startswith("xoa_") for net in nets) or model != "rppd":
            group = "oa1"
        else:
            group = "lift"
        groups.setdefault(group, []).append(f"n.{instance}.{words[0].lower()}.")
    return tuple((group, tuple(prefixes)) for group, prefixes in groups.items())


def contributors(values, extra=()):
    """Total and each group's input-referred noise in Vrms, from the per-device integrals.

    extra holds (group, prefixes) pairs, for devices whose names the fixed groups miss.
    """
    if TOTAL not in values:
        raise NoiseError(f"no {TOTAL} in the plot")
    prefix = TOTAL + "_"
    entries = {name[len(prefix):]: value for name, value in values.items() if name.startswith(prefix)}
    if not entries:
        raise NoiseError("no device contributions in the plot")

    # A device's total is an entry that does not extend another entry's name (its parts do)
    devices = {name: value for name, value in entries.items()
               if not any(name != other and name.startswith(other + "_") for other in entries)}

    squares = dict.fromkeys([group for group, _ in GROUPS] + ["other"], 0.0)
    for device, value in devices.items():
        group = next((group for group, prefixes in tuple(extra) + GROUPS if device.startswith(prefixes)), "other")
        squares[group] += value * value

    total = values[TOTAL]
    summed = math.sqrt(sum(squares.values()))
    if not math.isclose(summed, total, rel_tol=0.01):
        raise NoiseError(f"device contributions add up to {summed:.4g} V, the total is {total:.4g} V")
    return total, {group: math.sqrt(square) for group, square in squares.items()}
