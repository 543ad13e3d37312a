"""Op-amp loop gains of the two integrators: differential from two drives, common mode by double injection."""

import math
import re
from pathlib import Path

import numpy as np

from imprill import blocks, deck

CODES = (0, 7)
WINDOW_MV = 20.0
TRIM_PARAMETERS = ".param trim_bit0=1 trim_bit1=1 trim_bit2=0"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
PROBE_PORTS = ("cmprobe_sense", "cmprobe_gate")
OP_FILE = "op.txt"

STAGES = {
    "integrator1": {
        "circuit": "int1_loop",
        "instance": "xint1",
        "vg": ("vgp", "vgn"),
        "vg_figure": "vg1_cm_v",
        "out": ("o1p", "o1n"),
        "v0": "v(inp) - v(inn)",
        "i0": "(v(inp_s) - v(inp) - v(inn_s) + v(inn))/200",
        "saved": "inp inn inp_s inn_s",
        # Fold sinks and NMOS cascodes, each side
        "replicas": {"sink": ("XMS1", "XMS2"), "cascode": ("XMC1", "XMC2")},
        "ports": {"IB": "ib1", "VCM": "vcm"},
    },
    "integrator2": {
        "circuit": "int2_loop",
        "instance": "xint2",
        "vg": ("vgp", "vgn"),
        "vg_figure": "vg2_cm_v",
        "out": ("o2p", "o2n"),
        "v0": "v(i2p) - v(i2n)",
        "i0": "(i(vi2p) - i(vi2n))/2",
        "saved": "i2p i2n vi2p#branch vi2n#branch",
        "replicas": {"tail": ("XMT",)},
        "ports": {"IB": "ib2", "VCM": "vcm"},
    },
}


class LoopError(RuntimeError):
    pass


# NETLIST TEXT
def logical_lines(text):
    """Lines of a SPICE text with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise LoopError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subckts(path, folders, seen=None):
    """{name: logical lines from .subckt to .ends} of a file and the files that it includes.

    Only includes inside the given folders are followed, which keeps the kit's model files out.
    """
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return {}
    seen.add(path)
    if not path.is_file():
        raise LoopError(f"netlist {path} is missing")
    found = {}
    current = None
    for line in logical_lines(path.read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".include" and len(words) == 2:
            target = Path(words[1].strip("'\""))
            target = target if target.is_absolute() else path.parent / target
            if any(Path(folder).resolve() in target.resolve().parents for folder in folders):
                found.update(read_subckts(target, folders, seen))
        elif keyword == ".subckt":
            if current is not None:
                raise LoopError(f"nested .subckt {words[1]} in {path}")
            current = [line]
        elif keyword == ".ends":
            if current is None:
                raise LoopError(f".ends without .subckt in {path}")
            current.append(".ends")
            found[current[0].split()[1].lower()] = current
            current = None
        elif current is not None:
            current.append(line)
    if current is not None:
        raise LoopError(f"subckt {current[0].split()[1]} in {path} has no .ends")
    return found


def mos_terminals(line):
    """(name, drain, gate, source, bulk) of a kit MOS instance line, or None."""
    words = line.split()
    if len(words) >= 6 and words[0][0] in "xX" and words[5].lower() in MOS_MODELS:
        return tuple(words[:5])
    return None


def _instance_parts(line):
    """(name, nodes, subckt, parameters) of an X line."""
    words = line.split()
    cut = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if cut < 3:
        raise LoopError(f"unreadable instance {line!r}")
    return words[0], words[1:cut - 1], words[cut - 1], words[cut:]


# COMMON-MODE PROBE
def split_gates(subckts, cell, path, net):
    """Private copies of cell and the subcircuits down path, with net split at the MOS gates.

    Every MOS gate on net moves to a new node, and the subcircuit gains two ports, the sense
    side and the gate side, through which a bench injects in series and in shunt. A flat
    (extracted) cell names the inner net after its instances (xoa_ncms), so it is looked up
    there first. Returns the copy's name and its text, children first.
    """
    key = cell.lower()
    if key not in subckts:
        raise LoopError(f"no subckt {cell}")
    lines = subckts[key]
    flat = "_".join([*path, net])
    gated = [line for line in lines[1:-1] if (t := mos_terminals(line)) and t[2] == flat]
    if gated or not path:
        if not gated:
            raise LoopError(f"no MOS gate on {flat} in {cell}")
        split = f"{flat}_gate"
        if any(split in line.split() for line in lines):
            raise LoopError(f"{cell} already has a net {split}")
        body = []
        for line in lines[1:-1]:
            terminals = mos_terminals(line)
            if terminals and terminals[2] == flat:
                words = line.split()
                words[2] = split
                line = " ".join(words)
            body.append(line)
        for line in body:
            terminals = mos_terminals(line)
            if terminals and flat in terminals[1:] and terminals[2] != split:
                raise LoopError(f"{flat} reaches a MOS channel in {cell}: {line}")
        name = f"{cell}_cmprobe"
        header = f"{lines[0].split()[0]} {name} {' '.join(lines[0].split()[2:])} {flat} {split}"
        return name, "\n".join([header, *body, ".ends"]) + "\n"

    matches = [line for line in lines[1:-1] if line.split()[0].lower() == path[0].lower()]
    if len(matches) != 1:
        raise LoopError(f"{cell} has {len(matches)} instances named {path[0]}")
    _, nodes, child, parameters = _instance_parts(matches[0])
    child_name, child_text = split_gates(subckts, child, path[1:], net)
    if any(port in line.split() for line in lines for port in PROBE_PORTS):
        raise LoopError(f"{cell} already uses {' or '.join(PROBE_PORTS)}")
    body = []
    for line in lines[1:-1]:
        if line is matches[0]:
            line = " ".join([path[0], *nodes, *PROBE_PORTS, child_name, *parameters])
        body.append(line)
    name = f"{cell}_cmprobe"
    header = " ".join([lines[0].split()[0], name, *lines[0].split()[2:], *PROBE_PORTS])
    return name, child_text + "\n".join([header, *body, ".ends"]) + "\n"


def probe_instance(circuit, instance, cell, probe_cell, sense, gate):
    """The circuit with one instance of cell moved to its probe copy, on nodes sense and gate."""
    raw = circuit.splitlines()
    starts = [index for index, line in enumerate(raw)
              if line.split() and line.split()[0].lower() == instance.lower()]
    if len(starts) != 1:
        raise LoopError(f"circuit has {len(starts)} instances named {instance}")
    start = end = starts[0]
    while end + 1 < len(raw) and raw[end + 1].lstrip().startswith("+"):
        end += 1
    joined = " ".join([raw[start], *(line.lstrip()[1:] for line in raw[start + 1:end + 1])])
    name, nodes, subckt, parameters = _instance_parts(joined)
    if subckt.lower() != cell.lower():
        raise LoopError(f"{instance} is a {subckt}, not a {cell}")
    raw[start:end + 1] = [" ".join([name, *nodes, sense, gate, probe_cell, *parameters])]
    return "\n".join(raw) + "\n"


def extracted(subckts, cell):
    """True when cell is flat, its op-amp nets named after the instance (xoa_ncms)."""
    lines = subckts.get(cell.lower())
    if lines is None:
        raise LoopError(f"no subckt {cell}")
    return not any(line.split()[0].lower() == "xoa" for line in lines[1:-1])


# LOOP ARITHMETIC
def differential_gain(drive, inject):
    """The op-amp's own gain, estimated, and the feedback factor from the drive and the injection.

    Each argument holds complex x (virtual-ground difference), y (output difference), v0 and
    i0 (input pins) from one run; the injection is 0.5 A each side in antiphase. y/x of the
    drive also holds the feed-forward through the integrating network, which the two runs
    separate on the assumption that the network around the op-amp is reciprocal. Above 100 MHz
    the gain read this way is higher than the gain measured at the op-amp's input gates.
    """
    x1, y1, v01, i01 = (np.asarray(drive[name], dtype=complex) for name in ("x", "y", "v0", "i0"))
    x, y, v0, i0 = (np.asarray(inject[name], dtype=complex) for name in ("x", "y", "v0", "i0"))
    a_in = y1 / x1
    beta = -x / y
    y12 = (i0 * v01 - i01 * v0) / (x1 * y - x * y1)
    yout = 0.5 / (y - a_in * x)
    gm = a_in * yout + y12
    return gm / (yout - beta * y12), beta


def middlebrook(tv, ti):
    """Loop gain from the voltage and current injection ratios: (Tv Ti - 1)/(Tv + Ti + 2)."""
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def injection_ratios(sense_v, gate_v, source_i, injected=1.0):
    """Tv and Ti at a break with a series source from sense to gate and a shunt source into gate.

    sense_v and gate_v come from the voltage run, source_i (the series source's branch current,
    gate side to sense side) from the current run with injected amperes into the gate side.
    """
    sense_v, gate_v, source_i = (np.asarray(value, dtype=complex) for value in (sense_v, gate_v, source_i))
    return -sense_v / gate_v, source_i / (injected - source_i)


def unity_crossing(freq, magnitude):
    """Frequency of the last fall of magnitude through 1, log-interpolated, or None."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if freq.shape != magnitude.shape or freq.size < 2 or not np.all(np.isfinite(magnitude)):
        raise LoopError("loop data missing or not finite")
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if falls.size == 0:
        return None
    k = falls[-1]
    lf = np.log(freq[k:k + 2])
    lm = np.log(magnitude[k:k + 2])
    return float(np.exp(lf[0] + (0 - lm[0]) * (lf[1] - lf[0]) / (lm[1] - lm[0])))


def phase_margin(freq, loop):
    """(crossover Hz, margin deg) of a negative-feedback loop gain, 180 deg plus its phase at crossover."""
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    crossover = unity_crossing(freq, np.abs(loop))
    if crossover is None:
        raise LoopError("loop gain never falls through 1")
    # A dominant pole below the sweep leaves up to -90 deg at its start, and the integrating
    # network's feed-forward some lead, while positive feedback starts near 180 or +90 deg.
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if not -135 < phase[0] < 45:
        raise LoopError(f"loop gain {loop[0]:.3g} at {freq[0]:g} Hz: phase {phase[0]:.0f} deg is not that of negative feedback")
    at = float(np.interp(np.log(crossover), np.log(freq), phase))

    # The margin is the distance from -180 deg, so the phase is taken modulo 360. With the CMFB
    # gate opened, the rest of the circuit can hold a right-half-plane pair (the input pair's
    # own common-mode path at ss_cold), whose phase rises by 360 deg on the way to crossover.
    return crossover, 180.0 + (at + 180.0) % 360.0 - 180.0


# DECK
def read_wrdata(path, names):
    """{name: complex array} and the frequency from a wrdata file written with one scale."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    if not lines:
        raise LoopError(f"{path.name} is empty")
    header = lines[0].split()
    expected = ["frequency"] + [name for name in names for _ in (0, 1)]
    if header != expected:
        raise LoopError(f"{path.name} holds {header}, expected {expected}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise LoopError(f"{path.name}: {error}") from error
    if table.ndim != 2 or table.shape[1] != len(expected) or table.shape[0] < 2:
        raise LoopError(f"{path.name} has a ragged or short table")
    if not np.all(np.isfinite(table)):
        raise LoopError(f"{path.name} holds NaN or infinity")
    data = {name: table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index] for index, name in enumerate(names)}
    return table[:, 0], data


def replica_lines(opamp_lines, device, prefix, probe):
    """A bench copy of an op-amp device with each terminal held by a VCVS at the op-amp's node.

    The copy takes the device's own line from the op-amp's schematic, so its size follows any
    change there. probe(net) names the node of an op-amp net as the bench sees it.
    """
    matches = [line for line in opamp_lines if line.split()[0].lower() == device.lower()]
    if len(matches) != 1 or not mos_terminals(matches[0]):
        raise LoopError(f"op-amp has no single MOS {device}")
    words = matches[0].split()
    lines = []
    nodes = []
    for role, net in zip("dgsb", words[1:5]):
        node = f"{prefix}{role}"
        if net.upper() == "AVSS":
            node = "0"
        elif net.upper() == "AVDD":
            node = "avdd"
        else:
            lines.append(f"E{prefix}{role} {node} 0 {probe(net)} 0 1")
        nodes.append(node)
    lines.append(" ".join([f"X{prefix}", *nodes, *words[5:]]))
    return lines, words[5].lower()


def code_parameters(code):
    if code not in range(8):
        raise ValueError(f"trim code {code} is outside 0 to 7")
    return f".param trim_bit0={code & 1} trim_bit1={code >> 1 & 1} trim_bit2={code >> 2 & 1}"


def control(stage, names, replicas):
    """Control section: operating point, the two differential runs and the two injections."""
    probes = STAGES[stage]
    vgp, vgn = (names(net) for net in probes["vg"])
    outp, outn = probes["out"]
    saves = f"vcm {probes['saved']} o1p o1n o2p o2n {vgp} {vgn} cmprobe_s cmprobe_g vcmprobe#branch"
    lines = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
             f"save {saves} {' '.join(replicas['saved'])}", "op"]

    # Output levels against VCM, the replicas' Vds and Vdsat
    # Written to their own file, because the solver's notes on stderr can land inside a line of the log
    printed = []
    for output in ("o1p", "o1n", "o2p", "o2n"):
        lines.append(f"let out{output[1:]}_mv = 1000*(v({output}) - v(vcm))")
        printed.append(f"out{output[1:]}_mv")
    lines.append(f"let vg_cm_v = (v({vgp}) + v({vgn}))/2")
    printed.append("vg_cm_v")
    for name, (device, model) in replicas["devices"].items():
        lines += [f"let {name}_vds = @n.{device}.n{model}[vds]", f"let {name}_vdss = @n.{device}.n{model}[vdss]"]
        printed += [f"{name}_vds", f"{name}_vdss"]
    lines += [f"print {name} {'>' if index == 0 else '>>'} {OP_FILE}" for index, name in enumerate(printed)]

    drive = [f"let x = v({vgn}) - v({vgp})", f"let y = v({outp}) - v({outn})",
             f"let v0 = {probes['v0']}", f"let i0 = {probes['i0']}"]
    lines += ["alter @vind[acmag]=1", "ac dec 40 1meg 10g", *drive, "wrdata drive.txt x y v0 i0",
              "alter @vind[acmag]=0",
              "alter @iop[acmag]=0.5", "alter @ion[acmag]=0.5", "alter @ion[acphase]=180",
              "ac dec 40 1meg 10g", *drive, "wrdata inject.txt x y v0 i0",
              "alter @iop[acmag]=0", "alter @ion[acmag]=0",
              "alter @vcmprobe[acmag]=1", "ac dec 40 1k 10g",
              "let sense = v(cmprobe_s)", "let gate = v(cmprobe_g)", "wrdata cm_voltage.txt sense gate",
              "alter @vcmprobe[acmag]=0",
              "alter @icmprobe[acmag]=1", "ac dec 40 1k 10g",
              "let source = i(vcmprobe)", "wrdata cm_current.txt source",
              "alter @icmprobe[acmag]=0"]
    return lines


def build_deck(env, stage, code):
    """The stage's loop deck at one trim code, with its op-amp's CMFB gate opened for injection."""
    probes = STAGES[stage]
    circuit = blocks.bench_deck(env, probes["circuit"])
    if circuit.count(TRIM_PARAMETERS) != 1:
        raise LoopError(f"{probes['circuit']} lacks its single line {TRIM_PARAMETERS!r}")
    circuit = circuit.replace(TRIM_PARAMETERS, code_parameters(code))
    circuit = re.sub(r"^\.end\s*$", "", circuit.rstrip(), flags=re.MULTILINE)

    folders = (deck.ROOT, Path(env["netlist"]).parent)
    subckts = read_subckts(env["netlist"], folders)
    for name in ("integrator2.sp", "opamp.sp"):
        for key, value in read_subckts(deck.SPICE / name, folders).items():
            subckts.setdefault(key, value)
    flat = extracted(subckts, stage)

    def names(net, op_amp=False):
        if op_amp:
            return f"{probes['instance']}.xoa_{net}" if flat else f"{probes['instance']}.xoa.{net}"
        return f"{probes['instance']}.{net}"

    probe_cell, probe_text = split_gates(subckts, stage, ["xoa"], "ncms")
    circuit = probe_instance(circuit, probes["instance"], stage, probe_cell, "cmprobe_s", "cmprobe_g")

    def node(net):
        return probes["ports"].get(net.upper()) or names(net, True)

    opamp = subckts["opamp"]
    devices, saved, replica = {}, [], []
    for group, members in probes["replicas"].items():
        for index, device in enumerate(members):
            prefix = f"rep{group}{index}"
            lines, model = replica_lines(opamp, device, prefix, node)
            replica += lines
            devices[f"{group}{index}"] = (f"x{prefix}", model)
            saved += [node(net) for net in opamp_nets(opamp, device)]
    extra = "\n".join([
        "", "* PRIVATE COPY WITH THE CMFB GATE OPENED", probe_text.rstrip(), "",
        "* COMMON-MODE INJECTION", "* VCMPROBE in series from the sense node to the CMFB pair's gates, ICMPROBE into the gates",
        "VCMPROBE cmprobe_g cmprobe_s dc 0 ac 0", "ICMPROBE 0 cmprobe_g dc 0 ac 0", "",
        "* DEVICE REPLICAS", *replica, ""])
    section = control(stage, names, {"devices": devices, "saved": sorted(set(saved))})
    return circuit + "\n" + extra + "\n.control\n" + "\n".join(section) + "\n.endc\n.end\n"


def opamp_nets(opamp_lines, device):
    words = next(line.split() for line in opamp_lines if line.split()[0].lower() == device.lower())
    return [net for net in words[1:5] if net.upper() not in ("AVDD", "AVSS")]


def code_figures(folder, stage):
    """Figures of one code's run from its operating-point and wrdata files."""
    path = Path(folder) / OP_FILE
    if not path.is_file():
        raise LoopError(f"{OP_FILE} was not written")
    text = path.read_text()
    levels = blocks.printed(text, ("out1p_mv", "out1n_mv", "out2p_mv", "out2n_mv"))
    result = {"levels_mv": levels, "vg_cm_v": blocks.printed(text, ("vg_cm_v",))["vg_cm_v"]}
    margins = {}
    for group, members in STAGES[stage]["replicas"].items():
        names = [f"{group}{index}_{kind}" for index in range(len(members)) for kind in ("vds", "vdss")]
        values = blocks.printed(text, names)
        margins[group] = min(values[f"{group}{index}_vds"] - values[f"{group}{index}_vdss"]
                             for index in range(len(members)))
    result["device_margin_mv"] = {group: 1000 * value for group, value in margins.items()}

    freq, drive = read_wrdata(Path(folder) / "drive.txt", ("x", "y", "v0", "i0"))
    freq_inject, inject = read_wrdata(Path(folder) / "inject.txt", ("x", "y", "v0", "i0"))
    freq_voltage, voltage = read_wrdata(Path(folder) / "cm_voltage.txt", ("sense", "gate"))
    freq_current, current = read_wrdata(Path(folder) / "cm_current.txt", ("source",))
    for one, other in ((freq, freq_inject), (freq_voltage, freq_current)):
        if one.shape != other.shape or not np.allclose(one, other):
            raise LoopError("the two runs of a loop have different frequency grids")

    gain, beta = differential_gain(drive, inject)
    ugb = unity_crossing(freq, np.abs(gain))
    if ugb is None:
        raise LoopError("op-amp gain never falls through 1")
    result["ugb_hz"] = ugb
    result["beta"] = float(np.interp(np.log(ugb), np.log(freq), np.abs(beta)))
    result["fc_hz"], result["pm_deg"] = phase_margin(freq, gain * beta)

    tv, ti = injection_ratios(voltage["sense"], voltage["gate"], current["source"])
    result["cm_fc_hz"], result["cm_pm_deg"] = phase_margin(freq_voltage, middlebrook(tv, ti))
    return result


def worst(per_code):
    """Worst of the codes: lowest margins and ugb, and the code that gave each."""
    if not per_code:
        raise LoopError("no code was run")
    figures = {}
    for name in ("pm_deg", "cm_pm_deg", "ugb_hz"):
        code = min(per_code, key=lambda code: per_code[code][name])
        figures[name] = (per_code[code][name], code)
    for group in next(iter(per_code.values()))["device_margin_mv"]:
        code = min(per_code, key=lambda code: per_code[code]["device_margin_mv"][group])
        figures[f"{group}_margin_mv"] = (per_code[code]["device_margin_mv"][group], code)
    return figures


def outside_window(levels_mv, window=WINDOW_MV):
    """Names of the output levels outside VCM +/- window, or of those not finite."""
    return [name for name, value in levels_mv.items() if not (math.isfinite(value) and abs(value) <= window)]


def run_stage(env, stage, margin_names):
    """Run the stage at codes 0 and 7 and print each code's figures and the worse of the two."""
    per_code = {}
    for code in CODES:
        folder = Path(env["dir"]) / f"code{code}"
        folder.mkdir(exist_ok=True)
        path = folder / f"{STAGES[stage]['circuit']}_code{code}.sp"
        path.write_text(build_deck(env, stage, code))
        deck.run_ngspice(path, path.with_suffix(".log"))
        found = code_figures(folder, stage)
        for name, value in found["levels_mv"].items():
            print(f"code{code}_{name} = {value:.4g}")
        bad = outside_window(found["levels_mv"])
        if bad:
            print(f"code {code}: {', '.join(bad)} outside VCM +/- {WINDOW_MV:g} mV, no loop figures")
            return None
        print(f"pm_code{code}_deg = {found['pm_deg']:.4g}")
        print(f"cm_pm_code{code}_deg = {found['cm_pm_deg']:.4g}")
        print(f"ugb_code{code}_mhz = {found['ugb_hz'] / 1e6:.4g}")
        print(f"loop_fc_code{code}_mhz = {found['fc_hz'] / 1e6:.4g}")
        print(f"cm_fc_code{code}_mhz = {found['cm_fc_hz'] / 1e6:.4g}")
        print(f"beta_code{code} = {found['beta']:.4g}")
        print(f"{STAGES[stage]['vg_figure']}_code{code} = {found['vg_cm_v']:.4g}")
        for group, value in found["device_margin_mv"].items():
            print(f"{margin_names[group]}_code{code}_mv = {value:.4g}")
        per_code[code] = found

    figures = worst(per_code)
    print(f"pm_deg = {figures['pm_deg'][0]:.4g}")
    print(f"cm_pm_deg = {figures['cm_pm_deg'][0]:.4g}")
    print(f"ugb_mhz = {figures['ugb_hz'][0] / 1e6:.4g}")
    print(f"beta = {per_code[figures['ugb_hz'][1]]['beta']:.4g}")
    # The higher virtual ground leaves the input pair's tail the less headroom
    print(f"{STAGES[stage]['vg_figure']} = {max(found['vg_cm_v'] for found in per_code.values()):.4g}")
    for group in STAGES[stage]["replicas"]:
        print(f"{margin_names[group]}_mv = {figures[f'{group}_margin_mv'][0]:.4g}")
    return figures
