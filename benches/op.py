"""Operating-point bench"""

import re
from pathlib import Path

from benches import runner
from benches.trim import corner_name, run_command, work_folder

# Core devices by kind, gate net and drain-source nets. A drawn core is extracted with one device
# a finger under numbered names, so fingers are found by their nets; the schematic gives one each.
CORE_DEVICES = {
    "cg": ("sg13_lv_nmos", "vcg", {"rfin", "cgd"}),
    "a": ("sg13_lv_nmos", "ga", {"x", "vss"}),
    "b": ("sg13_lv_nmos", "gb", {"x", "vss"}),
    "c": ("sg13_lv_nmos", "vcas", {"x", "out"}),
}
FOLLOWER_DEVICES = {"sf": "xmsf", "sn": "xmsn"}

# The core reference's PMOS master: a diode on pt with its source on the supply
REFERENCE_MASTER = ("sg13_lv_pmos", "pt", {"pt", "vdd"})

STIMULUS = """
* supply ramp and bench current
Vdd vdd 0 pwl(0 0 50n {vdd})
Iref 0 iref dc 100u
Rref iref 0 10Meg

* code 15 from the ramping supply
Rc3 vdd code3 1k
Rc2 vdd code2 1k
Rc1 vdd code1 1k
Rc0 vdd code0 1k

* normal mode: on, full gain
Ren vdd en 1k
Rlg lg 0 1k

* 50 ohm terminations, no RF
Rsource rfin 0 50
Rload rfout 0 50

Xlna rfin rfout iref code3 code2 code1 code0 en lg vdd 0 lna
"""

PROBE = re.compile(r"^probe (\w+) (\S+) ([-+0-9.eE]+) ([-+0-9.eE]+) ([-+0-9.eE]+)$")
NODE = re.compile(r"^node (\w+) ([-+0-9.eE]+)$")


def expanded(path, depth=0):
    """Netlist text with its .include files read in, as ngspice would."""
    if depth > 4:
        raise runner.SimulationError(f"includes nested too deep at {path}")
    path = Path(path)
    if not path.is_file():
        raise runner.SimulationError(f"netlist missing: {path}")
    parts = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            target = Path(words[1].strip('"'))
            parts.append(expanded(target if target.is_absolute() else path.parent / target,
                                  depth + 1))
        else:
            parts.append(line)
    return "\n".join(parts)


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_body(text, name):
    """Instance lines of one subcircuit; a missing or repeated definition is an error."""
    bodies, body = [], None
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            body = [] if words[1].lower() == name else None
        elif words[0].lower() == ".ends":
            if body is not None:
                bodies.append(body)
            body = None
        elif body is not None:
            body.append(words)
    if len(bodies) != 1:
        raise runner.SimulationError(f"{len(bodies)} definitions of {name} in the netlist")
    return bodies[0]


def core_fingers(netlist_text):
    """Instance names of each core device's fingers, lower case as ngspice names them."""
    fingers = {device: [] for device in CORE_DEVICES}
    for words in subckt_body(netlist_text, "lna_core"):
        if not words[0].lower().startswith("x") or len(words) < 6:
            continue
        drain, gate, source = (net.lower() for net in words[1:4])
        model = words[5].lower()
        for device, (kind, gate_net, channel) in CORE_DEVICES.items():
            if model == kind and gate == gate_net and {drain, source} == channel:
                fingers[device].append(words[0].lower())
    missing = [device for device, names in fingers.items() if not names]
    if missing:
        raise runner.SimulationError(f"no instance of core device(s) {', '.join(missing)}")
    return fingers


def reference_fingers(netlist_text):
    """Instance names of the core reference master's fingers in lna_bias."""
    kind, gate_net, channel = REFERENCE_MASTER
    names = []
    for words in subckt_body(netlist_text, "lna_bias"):
        if not words[0].lower().startswith("x") or len(words) < 6:
            continue
        drain, gate, source = (net.lower() for net in words[1:4])
        if words[5].lower() == kind and gate == gate_net and {drain, source} == channel:
            names.append(words[0].lower())
    if not names:
        raise runner.SimulationError("no instance of the core reference master in lna_bias")
    return names


def probe_paths(fingers, reference=()):
    """Device paths of every finger, by device."""
    paths = {device: [f"xlna.xcore.{name}.nsg13_lv_nmos" for name in names]
             for device, names in fingers.items()}
    for device, name in FOLLOWER_DEVICES.items():
        paths[device] = [f"xlna.xfollower.{name}.nsg13_lv_nmos"]
    if reference:
        paths["ref"] = [f"xlna.xbias.{name}.nsg13_lv_pmos" for name in reference]
    return paths


def control(paths):
    lines = ["set noaskquit", "save v(xlna.out) v(xlna.xcore.x)"]
    for device_paths in paths.values():
        for path in device_paths:
            lines.append(f"save @n.{path}[ids] @n.{path}[vds] @n.{path}[vdss]")
    lines += ["tran 1n 2u 0 5n", "let last = length(time) - 1"]

    # Print each finger's values at the end of the run
    for device, device_paths in paths.items():
        for path in device_paths:
            for quantity in ("ids", "vds", "vdss"):
                lines.append(f"let {quantity}_now = @n.{path}[{quantity}][last]")
            lines.append(f'echo "probe {device} {path} $&ids_now $&vds_now $&vdss_now"')
    for node in ("out", "x"):
        lines.append(f"let node_now = v(xlna.{'xcore.' if node == 'x' else ''}{node})[last]")
        lines.append(f'echo "node {node} $&node_now"')
    return "\n".join(lines) + "\n"


def read_probes(log, paths):
    """Per device: (current, least V_DS - V_dsat) over its fingers, and the node voltages."""
    found, nodes = {}, {}
    for line in log.splitlines():
        match = PROBE.match(line.strip())
        if match:
            device, path = match.group(1), match.group(2)
            found[(device, path)] = tuple(float(match.group(index)) for index in (3, 4, 5))
            continue
        match = NODE.match(line.strip())
        if match:
            nodes[match.group(1)] = float(match.group(2))
    devices = {}
    for device, device_paths in paths.items():
        missing = [path for path in device_paths if (device, path) not in found]
        if missing:
            raise runner.SimulationError(f"no operating point printed for {missing[0]}")
        values = [found[(device, path)] for path in device_paths]

        # Fingers drawn with drain and source swapped read negative; take magnitudes
        current = sum(abs(ids) for ids, _, _ in values)
        margin = min(abs(vds) - vdss for _, vds, vdss in values)
        devices[device] = (current, margin)
    for node in ("out", "x"):
        if node not in nodes:
            raise runner.SimulationError(f"no voltage printed for {node}")
    return devices, nodes


def figures(devices, nodes):
    margins = {device: margin for device, (_, margin) in devices.items() if device != "ref"}
    return {
        "i_ref_core_ua": 1e6 * devices["ref"][0],
        "i_cg_ma": 1000 * devices["cg"][0],
        "i_a_ma": 1000 * devices["a"][0],
        "i_b_ma": 1000 * devices["b"][0],
        "v_out": nodes["out"],
        "v_x": nodes["x"],
        **{f"margin_{device}_mv": 1000 * margin for device, margin in margins.items()},
        "vds_margin_min_mv": 1000 * min(margins.values()),
        "swing_out_mv": 1000 * margins["c"],
    }


def main():
    folder = work_folder()
    folder.mkdir(parents=True, exist_ok=True)
    preamble = runner.preamble(corner_name())
    sources = runner.signoff_sources()
    if sources:
        netlist_text = expanded(sources[1])
    else:
        netlist_text = "\n".join(expanded(runner.ROOT / "circuits" / f"{cell}.spice")
                                 for cell in runner.LEAF_CELLS)
    fingers = core_fingers(netlist_text)
    reference = reference_fingers(netlist_text)
    print(f"operating point at {corner_name()}, work in {folder}; fingers: "
          + ", ".join(f"{device} {len(names)}" for device, names in fingers.items())
          + f", core reference master {len(reference)}", flush=True)

    paths = probe_paths(fingers, reference)
    deck = (f"LNA operating point after power-up, trim code 15\n{preamble}"
            f".include {runner.ROOT}/circuits/lna.spice\n{STIMULUS}\n"
            f".control\n{control(paths)}.endc\n.end\n")
    log = runner.run(deck, folder, name="op")
    devices, nodes = read_probes(log, paths)
    for name, value in figures(devices, nodes).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    run_command(main)
