"""Deck runner for probes of the core's devices"""

import re
import sys

from benches import op, runner
from benches.trim import corner_name, run_command, work_folder

# A schematic device probe of the core, and the core device that each instance name stands for
CORE_PROBE = re.compile(r"@n\.xlna\.xcore\.(\w+)\.nsg13_lv_nmos\[ids\]", re.IGNORECASE)
SCHEMATIC_NAMES = {"xmcg": "cg", "xma": "a", "xmb": "b", "xmc": "c"}
ANALYSES = ("tran", "ac", "dc", "op", "noise")


def joined_lines(text):
    """Deck lines with '+' continuations joined onto the line above."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def finger_probe(name):
    return f"@n.xlna.xcore.{name}.nsg13_lv_nmos[ids]"


def probed_devices(lines):
    """Core devices whose drain current the deck reads."""
    devices = []
    for line in lines:
        for match in CORE_PROBE.finditer(line):
            name = match.group(1).lower()
            if name not in SCHEMATIC_NAMES:
                raise runner.SimulationError(f"probe of an unknown core device: {match.group(0)}")
            if SCHEMATIC_NAMES[name] not in devices:
                devices.append(SCHEMATIC_NAMES[name])
    return devices


def expand(text, fingers):
    """The deck with each core device's current read as the sum over its fingers.

    Saves list every finger; after each analysis a vector ids_DEVICE holds the sum, and every
    other use of the probe reads that vector."""
    lines = joined_lines(text)
    devices = probed_devices(lines)
    if not devices:
        raise runner.SimulationError("the deck reads no core device current")

    def alias(match):
        return f"ids_{SCHEMATIC_NAMES[match.group(1).lower()]}"

    def save_list(match):
        return " ".join(finger_probe(name) for name in fingers[alias(match)[4:]])

    output, in_control = [], False
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".control":
            in_control = True
        elif keyword == ".endc":
            in_control = False
        if in_control and keyword == "save":
            output.append(CORE_PROBE.sub(save_list, line))
            continue
        output.append(CORE_PROBE.sub(alias, line))

        # Sum the fingers once the analysis has run
        if in_control and keyword in ANALYSES:
            for device in devices:
                names = fingers[device]
                output.append(f"let ids_{device} = {finger_probe(names[0])}")
                for name in names[1:]:
                    output.append(f"let ids_{device} = ids_{device} + {finger_probe(name)}")
    return "\n".join(output) + "\n"


def main():
    if len(sys.argv) != 2:
        raise runner.SimulationError("usage: python3 -m benches.fingers DECK")
    deck_path = runner.ROOT / sys.argv[1]
    if not deck_path.is_file():
        raise runner.SimulationError(f"deck missing: {deck_path}")
    folder = work_folder()
    folder.mkdir(parents=True, exist_ok=True)

    # Find the fingers in the netlist that this run simulates
    sources = runner.signoff_sources()
    if sources:
        netlist_text = op.expanded(sources[1])
    else:
        netlist_text = "\n".join(op.expanded(runner.ROOT / "circuits" / f"{cell}.spice")
                                 for cell in runner.LEAF_CELLS)
    fingers = op.core_fingers(netlist_text)
    print(f"{deck_path.name} at {corner_name()}, work in {folder}; fingers: "
          + ", ".join(f"{device} {len(names)}" for device, names in fingers.items()), flush=True)

    lines = deck_path.read_text().splitlines()
    body = "\n".join(lines[1:]).replace(".include circuits/", f".include {runner.ROOT}/circuits/")
    deck = f"{lines[0]}\n{runner.preamble(corner_name())}{expand(body, fingers)}"
    log = runner.run(deck, folder, name=deck_path.stem)
    values = runner.figures(log)
    if not values:
        raise runner.SimulationError(f"{deck_path.name} printed no figure")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    run_command(main)
