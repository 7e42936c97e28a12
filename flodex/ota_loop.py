# ------------------------------------------------------------------------------
# ota_loop.py  OTA loop stability on the filter core's own netlist
# ------------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

FILTER = "flodex_filter"
OPENED = "flodex_filter_open"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMING = ("sump", "sumn")
OUTPUTS = ("outp", "outn")
CMFB = "cmfb"
GATE_SUFFIX = "_gate"

# Configurations by the levels of the filter's control pins. trk is high
# during the integration and the feedback drive, and the drive's pull-up
# waits for its kick node, which follows trk.
CONFIGURATIONS = {
    "reset":       {"frst": 1, "rs": 0, "int": 0, "fb": 0, "sel": 1, "trk": 0, "ka": 0, "kb": 0},
    "integration": {"frst": 0, "rs": 0, "int": 1, "fb": 0, "sel": 1, "trk": 1, "ka": 0, "kb": 0},
    "drive":       {"frst": 0, "rs": 0, "int": 0, "fb": 1, "sel": 1, "trk": 1, "ka": 0, "kb": 0},
}
PINS = ["topp", "topn", "vcm", "ibias", "frst", "rs", "int", "fb", "sel", "trk", "ka", "kb", "vdd", "0"]
RUNS = ("dm_voltage", "dm_current", "cm_voltage", "cm_current")
POINTS_PER_DECADE = 20
START_HZ = 1e3
STOP_HZ = 10e9
POINTS = 7 * POINTS_PER_DECADE + 1

# Starting guesses by the last part of a net name
NODESETS = {
    "outp": 0.3, "outn": 0.3, "sump": 0.3, "sumn": 0.3, "topp": 0.3, "topn": 0.3,
    "cmfb": 0.33, "capa": 0.33, "capb": 0.33,
    "firstp": 0.68, "firstn": 0.68, "foldp": 0.3, "foldn": 0.3,
    "tail": 0.76, "vload": 0.76, "vbp": 0.62, "vcasn": 0.55,
    "c12sp": 0.3, "c12tp": 0.3, "c12sn": 0.3, "c12tn": 0.3,
    "c3asp": 0.3, "c3atp": 0.3, "c3asn": 0.3, "c3atn": 0.3,
    "c3bsp": 0.3, "c3btp": 0.3, "c3bsn": 0.3, "c3btn": 0.3,
    "drivep": 0.3, "driven": 0.3,
}

# Log lines that void a run; a transient operating point is no defined state
FAILURES = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                      r"transient op started|no such command|unable to open|singular matrix",
                      re.I | re.M)


class NetlistError(ValueError):
    pass


class MeasurementError(ValueError):
    pass


@dataclass
class Subcircuit:
    name: str
    ports: list
    body: list


# ==============================================================================
# Netlist
# ==============================================================================

def cards(text):
    """Lines of a SPICE netlist with continuations joined and comments dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = re.split(r"\s;|^;|\s\$\s", raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(lines):
    found = {}
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f".subckt {words[1]} inside .subckt {current.name}")
            if len(words) < 2:
                raise NetlistError(".subckt without a name")
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = Subcircuit(words[1], ports, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            found[current.name.lower()] = current
            current = None
        elif current is not None:
            current.body.append(line)
    if current is not None:
        raise NetlistError(f".subckt {current.name} has no .ends")
    return found


NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2, "e": 4, "g": 4, "s": 4}


def element(line):
    """Name, nodes, model (or value) and the remaining fields of a device line."""
    words = line.split()
    name = words[0]
    kind = name[0].lower()
    if kind in "xm":
        plain = [index for index, word in enumerate(words) if "=" not in word]
        if len(plain) < 3 or plain != list(range(len(plain))):
            raise NetlistError(f"unreadable device line: {line}")
        model_index = plain[-1]
        return name, words[1:model_index], words[model_index], words[model_index + 1:]
    if kind in NODE_COUNTS:
        count = NODE_COUNTS[kind]
        if len(words) < count + 2:
            raise NetlistError(f"too few fields: {line}")
        return name, words[1:count + 1], words[count + 1], words[count + 2:]
    raise NetlistError(f"unsupported element {name}")


def flatten(subcircuit, library, prefix="", mapping=None):
    """Device lines of a subcircuit with every call of a subcircuit of the netlist written out."""
    mapping = mapping or {}

    def net(name):
        if name in mapping:
            return mapping[name]
        if name in ("0", "gnd") or not prefix:
            return name
        return f"{prefix}.{name}"

    lines = []
    for line in subcircuit.body:
        if line.startswith("."):
            raise NetlistError(f"control line in {subcircuit.name}: {line}")
        name, nodes, model, parameters = element(line)
        inner = library.get(model.lower()) if name[0] in "xX" else None
        if inner is not None:
            if parameters:
                raise NetlistError(f"{name}: parameters on a call of {inner.name}")
            if len(nodes) != len(inner.ports):
                raise NetlistError(f"{name}: {len(nodes)} nodes for the {len(inner.ports)} ports of {inner.name}")
            instance = f"{prefix}.{name}" if prefix else name
            inner_map = {port: net(node) for port, node in zip(inner.ports, nodes)}
            lines += flatten(inner, library, instance.lower(), inner_map)
            continue
        label = f"{name}.{prefix}" if prefix else name
        lines.append(" ".join([label, *map(net, nodes), model, *parameters]))
    return lines


def nets(lines):
    found = set()
    for line in lines:
        found.update(element(line)[1])
    return found


def cut_gates(lines, cuts):
    """Lines with the gate of every MOS device on a net of cuts moved to its new net."""
    counts = {net: 0 for net in cuts}
    result = []
    for line in lines:
        name, nodes, model, parameters = element(line)
        if model.lower() in MOS_MODELS:
            if len(nodes) != 4:
                raise NetlistError(f"{name}: a MOS device needs 4 nodes, has {len(nodes)}")
            gate = nodes[1]
            if gate in cuts:
                counts[gate] += 1
                nodes = [nodes[0], cuts[gate], *nodes[2:]]
                line = " ".join([name, *nodes, model, *parameters])
        result.append(line)
    return result, counts


def last_part(net):
    """A net's name inside the OTA: xota.cmfb (schematic) and xota_cmfb (extracted) give cmfb."""
    name = net.lower()
    for prefix in ("xota.", "xota_"):
        if name.startswith(prefix):
            return name[len(prefix):]
    return name


def cmfb_net(lines):
    """The net of the CMFB control gate: cmfb in the OTA."""
    gates = set()
    for line in lines:
        name, nodes, model, _ = element(line)
        if model.lower() in MOS_MODELS and len(nodes) == 4:
            gates.add(nodes[1])
    found = sorted(net for net in gates if last_part(net) == CMFB)
    if len(found) != 1:
        raise NetlistError(f"{len(found)} MOS gate nets named {CMFB} ({' '.join(found)}), need exactly one")
    return found[0]


def open_netlist(text):
    """The filter core as subcircuit flodex_filter_open, its OTA loops cut at the input and CMFB gates.

    The cut nets are extra ports in pairs (network side, gate side), then outp and outn."""
    library = subcircuits(cards(text))
    if FILTER not in library:
        raise NetlistError(f"no subcircuit {FILTER} in the netlist")
    core = library[FILTER]
    lines = flatten(core, library)
    present = nets(lines)
    control = cmfb_net(lines)
    cuts = {net: last_part(net) + GATE_SUFFIX for net in (*SUMMING, control)}
    for needed in (*SUMMING, *OUTPUTS):
        if needed not in present:
            raise NetlistError(f"no net {needed} in {FILTER}")
    for new in cuts.values():
        if new in present or new in core.ports:
            raise NetlistError(f"net {new} already exists in {FILTER}")
    lines, counts = cut_gates(lines, cuts)
    for net, count in counts.items():
        if count == 0:
            raise NetlistError(f"no MOS gate on net {net}")
    ports = list(core.ports)
    for net in (*SUMMING, control):
        ports += [net, cuts[net]]
    ports += list(OUTPUTS)
    text = "\n".join([f".subckt {OPENED} {' '.join(ports)}", *lines, f".ends {OPENED}", ""])
    return text, ports, counts, lines


# ==============================================================================
# Decks
# ==============================================================================

def deck(configuration, header, bias, opened, ports, internal, start=None, hold=True):
    levels = CONFIGURATIONS[configuration]
    sources = [f"v{pin:<6} {pin:<8} 0        {'{vdd}' if level else '0'}" for pin, level in levels.items()]
    connections = " ".join(PINS + ["sump", "sump_gate", "sumn", "sumn_gate", "cmfb", "cmfb_gate", "outp", "outn"])

    guesses = []
    for node, value in sorted((start or {}).items()):
        guesses.append(f"v({node})={value:.6g}")
    for net in [] if start is not None else ["topp", "topn", "sump", "sumn", "sump_gate", "sumn_gate", "cmfb", "cmfb_gate", "outp", "outn"]:
        guesses.append(f"v({net})={NODESETS[net.replace(GATE_SUFFIX, '')]}")
    for net in [] if start is not None else sorted(internal):
        last = last_part(net)
        if last in NODESETS and net not in ports:
            guesses.append(f"v(xfilter.{net})={NODESETS[last]}")
    nodesets = [".nodeset " + " ".join(guesses[start:start + 6]) for start in range(0, len(guesses), 6)]

    if levels["frst"]:
        summing_dc = []
        if hold:
            summing_dc = [
                "* The reset switches tie each summing node to its output. A large L in",
                "* parallel gives the same DC without the switch.",
                "ldcp   outp     sump     1e12",
                "ldcn   outn     sumn     1e12",
            ]
    else:
        summing_dc = [
            "* The summing nodes float here. Their DC level comes through a large L:",
            "* the difference follows the outputs, the common mode sits at vcm.",
            "edcp   dcp      vcm      outp     ocm    1",
            "edcn   dcn      vcm      outn     ocm    1",
            "ldcp   dcp      sump     1e12",
            "ldcn   dcn      sumn     1e12",
        ]

    runs = []
    excitations = {
        "dm_voltage": ["alter @vdp[acmag] = 0.5", "alter @vdn[acmag] = -0.5"],
        "dm_current": ["alter @idp[acmag] = 0.5", "alter @idn[acmag] = -0.5"],
        "cm_voltage": ["alter @vcp[acmag] = 1"],
        "cm_current": ["alter @icp[acmag] = 1"],
    }
    probes = {
        "dm_voltage": "v(sump) v(sumn) v(sump_gate) v(sumn_gate)",
        "dm_current": "i(vdp) i(vdn)",
        "cm_voltage": "v(cmfb) v(cmfb_gate)",
        "cm_current": "i(vcp)",
    }
    for run in RUNS:
        runs += [
            "reset",
            *excitations[run],
            'set before = "$curplot"',
            f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}",
            'strcmp fresh "$curplot" "$before"',
            "if $fresh = 0",
            f'  echo "error: no AC result for {run}"',
            "else",
            f"  wrdata {run}.txt {probes[run]}",
            "end",
        ]

    return "\n".join([
        f"Flodex OTA loop gain, {configuration} configuration",
        f".include {header}",
        f".include {bias}",
        f".include {opened}",
        "",
        "* supplies, bias and configuration",
        "vdd    vdd      0        {vdd}",
        "vrefs  vref_s   0        {vref}",
        "rref   vref_s   vref     2",
        "vins   vin_s    0        0.5",
        "xbias  vref ibias vcm vdd 0 flodex_bias",
        *sources,
        "",
        f"xfilter {connections} {OPENED}",
        "",
        "* Top plates: 256 units to bottom plates that track the input through the",
        "* source impedance, the CDAC wiring and the comparator gates.",
        "XCTP   topp     botp     cap_cmim w=58.4u l=58.4u",
        "XCTN   topn     botn     cap_cmim w=58.4u l=58.4u",
        "rbotp  botp     vin_s    100",
        "rbotn  botn     vin_s    100",
        "xwtp   topp     0        cparasitic c=70f",
        "xwtn   topn     0        cparasitic c=70f",
        "",
        "* differential injection at the OTA input gates",
        "vdp    sump_gate sump    dc 0 ac 0",
        "vdn    sumn_gate sumn    dc 0 ac 0",
        "idp    0        sump_gate dc 0 ac 0",
        "idn    0        sumn_gate dc 0 ac 0",
        "",
        "* common-mode injection at the CMFB control gate",
        "vcp    cmfb_gate cmfb    dc 0 ac 0",
        "icp    0        cmfb_gate dc 0 ac 0",
        "",
        "* The CMFB capacitors hold cmfb at ocm - (vcm - ibias). Its DC level comes",
        "* through a large L from that equivalent of the refresh charge.",
        "rop    outp     ocm      1e9",
        "ron    outn     ocm      1e9",
        "ecm    cmdc     ibias    ocm      vcm    1",
        "lcm    cmdc     cmfb     1e12",
        *summing_dc,
        "",
        *nodesets,
        "",
        "* The filter capacitor nodes float on switch leakage, and at ss Newton's",
        "* steps on them stay near 10 uV, so vntol is raised to 30 uV.",
        ".options rshunt=1e12 vntol=30u",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        'echo "operating point begins"',
        "print all",
        'echo "operating point ends"',
        *runs,
        ".endc",
        ".end",
        "",
    ])


# ==============================================================================
# Loop gain
# ==============================================================================

def read_ac(path, columns):
    """Complex columns of an AC wrdata file, in the order named."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise MeasurementError(f"{path}: no data")
    names = lines[0].split()
    if names[0] != "frequency" or len(names) != 1 + 2 * len(columns):
        raise MeasurementError(f"{path}: header {' '.join(names)} does not hold {' '.join(columns)}")
    for index, column in enumerate(columns):
        if names[1 + 2 * index] != column or names[2 + 2 * index] != column:
            raise MeasurementError(f"{path}: column {index + 1} is {names[1 + 2 * index]}, expected {column}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: unreadable number") from None
    data = np.array(rows)
    if data.shape[0] != POINTS:
        raise MeasurementError(f"{path}: {data.shape[0]} points, expected {POINTS}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite value")
    frequency = data[:, 0]
    values = [data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index in range(len(columns))]
    return frequency, values


def middlebrook(voltage_ratio, current_ratio):
    """Loop gain from the voltage and current injection ratios at one break."""
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def differential_loop(run_dir):
    frequency, (sump, sumn, gatep, gaten) = read_ac(
        Path(run_dir) / "dm_voltage.txt", ["v(sump)", "v(sumn)", "v(sump_gate)", "v(sumn_gate)"])
    current_frequency, (ip, in_) = read_ac(Path(run_dir) / "dm_current.txt", ["i(vdp)", "i(vdn)"])
    if not np.allclose(frequency, current_frequency):
        raise MeasurementError(f"{run_dir}: differential runs at different frequencies")
    voltage_ratio = -(sump - sumn) / (gatep - gaten)
    current_ratio = (ip - in_) / ((0.5 - ip) - (-0.5 - in_))
    return frequency, middlebrook(voltage_ratio, current_ratio)


def common_mode_loop(run_dir):
    frequency, (cmfb, gate) = read_ac(Path(run_dir) / "cm_voltage.txt", ["v(cmfb)", "v(cmfb_gate)"])
    current_frequency, (current,) = read_ac(Path(run_dir) / "cm_current.txt", ["i(vcp)"])
    if not np.allclose(frequency, current_frequency):
        raise MeasurementError(f"{run_dir}: common-mode runs at different frequencies")
    return frequency, middlebrook(-cmfb / gate, current / (1 - current))


def margin(frequency, loop):
    """Unity-gain frequency, phase margin in degrees and gain in dB at the first point.

    The margin is 180 degrees plus the phase at the first falling unity
    crossing, that phase taken between -360 and 0 degrees. A loop that starts
    near 180 degrees, as the common-mode loop seen at the CMFB gate does, then
    reads the same as one that starts near 0."""
    gain_db = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if not (np.all(np.isfinite(gain_db)) and np.all(np.isfinite(phase))):
        raise MeasurementError("non-finite loop gain")
    if gain_db[0] <= 0:
        raise MeasurementError(f"loop gain {gain_db[0]:.1f} dB at {frequency[0]:g} Hz, no crossing")
    falls = np.flatnonzero((gain_db[:-1] >= 0) & (gain_db[1:] < 0))
    if falls.size == 0:
        raise MeasurementError(f"loop gain stays above 0 dB up to {frequency[-1]:g} Hz")
    index = falls[0]
    fraction = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    log_f = np.log10(frequency[index]) + fraction * np.log10(frequency[index + 1] / frequency[index])
    crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
    return 10 ** log_f, 180 + crossing_phase - 360 * np.ceil(crossing_phase / 360), gain_db[0]


def worst(values):
    """The smallest value, or None when any is missing; an empty list has no worst."""
    if not values or any(value is None for value in values):
        return None
    return min(values)


# ==============================================================================
# Runs
# ==============================================================================

def operating_point(log):
    """Node voltages that a deck printed between its operating-point markers."""
    inside = False
    values = {}
    for line in log.splitlines():
        if line.strip() == "operating point begins":
            inside = True
        elif line.strip() == "operating point ends":
            break
        elif inside and " = " in line:
            name, _, value = line.partition(" = ")
            name = name.strip()
            if "#" not in name:
                try:
                    values[name] = float(value)
                except ValueError:
                    pass
    return values


def starting_point(values):
    """Guesses for another configuration: the nodes between the rails. Logic
    nodes, which differ between configurations, sit at a rail and are left out."""
    supply = values.get("vdd")
    if supply is None:
        return None
    return {node: value for node, value in values.items() if 0.1 < value < supply - 0.1}


def simulate(configuration, run_dir, header, bias, opened, ports, internal, start=None, hold=True):
    folder = Path(run_dir) / configuration
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    text = deck(configuration, Path(header).resolve(), Path(bias).resolve(), Path(opened).resolve(),
                ports, internal, start, hold)
    (folder / "loop.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "loop.log").write_text(log)
    problems = [line.strip() for line in log.splitlines() if FAILURES.search(line)]
    if result.returncode != 0:
        problems.insert(0, f"ngspice exited {result.returncode}")
    return folder, problems[:5], operating_point(log)


def settle(configuration, attempts, run_dir, header, bias, opened, ports, internal, notes):
    """The first run of a configuration that succeeds, from one set of guesses after another."""
    for attempt, (start, hold) in enumerate(attempts, start=1):
        folder, problems, values = simulate(configuration, run_dir, header, bias, opened, ports,
                                            internal, start, hold)
        if not problems:
            if attempt > 1:
                notes.append(f"{configuration}: operating point found on attempt {attempt}")
            break
    return folder, problems, values


def measure(run_dir, header, bias, netlist):
    """Figures of every configuration; returns the printed lines and the failures."""
    opened_text, ports, counts, lines = open_netlist(Path(netlist).read_text())
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    opened = run_dir / "filter_open.spice"
    opened.write_text(opened_text)
    internal = nets(lines)

    # In reset the summing nodes follow the outputs, and the input pair then
    # closes a positive common-mode loop at DC that Newton can miss. A
    # configuration whose run fails, most often at its operating point or in
    # the transient fallback, is run again from other guesses: the table, the operating point of
    # integration (which holds the summing nodes at vcm), then none. Reset is
    # also tried without the L that holds each summing node at its output,
    # which helps at some corners and hinders at others. Only a run without
    # an error or the transient fallback counts.
    runs = {}
    notes = []
    folder, problems, values = settle("integration", [(None, True), ({}, True)], run_dir, header,
                                      bias, opened, ports, internal, notes)
    runs["integration"] = (folder, problems)
    found = [] if problems else [starting_point(values) or {}]
    ladders = {
        "reset": [(None, True), *[(start, True) for start in found], *[(start, False) for start in found],
                  (None, False), ({}, True)],
        "drive": [(None, True), *[(start, True) for start in found], ({}, True)],
    }
    for configuration, attempts in ladders.items():
        folder, problems, _ = settle(configuration, attempts, run_dir, header, bias, opened, ports,
                                     internal, notes)
        runs[configuration] = (folder, problems)

    printed = [f"cut_gates_{last_part(net)} = {count}" for net, count in counts.items()]
    failures = []
    worst_of = {"dm": [], "cm": []}
    for configuration in CONFIGURATIONS:
        folder, problems = runs[configuration]
        for loop_name, loop in (("dm", differential_loop), ("cm", common_mode_loop)):
            value = None
            if problems:
                failures.append(f"{configuration}: {'; '.join(problems)}")
            else:
                try:
                    frequency, gain = loop(folder)
                    ugf, phase_margin, low_db = margin(frequency, gain)
                    value = phase_margin
                    printed.append(f"{loop_name}_ugf_{configuration}_mhz = {ugf / 1e6:.5g}")
                    printed.append(f"{loop_name}_phase_margin_{configuration}_deg = {phase_margin:.5g}")
                    if loop_name == "dm" and configuration == "reset":
                        printed.append(f"dc_gain_db = {low_db:.5g}")
                except MeasurementError as error:
                    failures.append(f"{configuration} {loop_name}: {error}")
            worst_of[loop_name].append(value)
    for loop_name, values in worst_of.items():
        value = worst(values)
        if value is not None:
            printed.append(f"{loop_name}_phase_margin_deg = {value:.5g}")
    return printed, sorted(set(failures), key=failures.index), notes


def main(argv=None):
    parser = argparse.ArgumentParser(description="OTA loop phase margins on the filter core's netlist")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    # The netlist of the bench holds flodex_filter alone, so the bias cell that
    # feeds ibias and vcm comes from its schematic.
    parser.add_argument("--bias", default="spice/flodex_bias.spice")
    parser.add_argument("--run-dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    for option in ("netlist", "header", "run_dir"):
        if getattr(args, option) is None:
            parser.error(f"needs --{option.replace('_', '-')} or its SIGNOFF_ variable")
    for path in (args.netlist, args.header, args.bias):
        if not Path(path).is_file():
            print(f"error: {path}: no such file", file=sys.stderr)
            return 1
    try:
        printed, failures, notes = measure(args.run_dir, args.header, args.bias, args.netlist)
    except NetlistError as error:
        print(f"error: {args.netlist}: {error}", file=sys.stderr)
        return 1
    for line in printed:
        print(line)
    for note in notes:
        print(f"note: {note}", file=sys.stderr)
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
