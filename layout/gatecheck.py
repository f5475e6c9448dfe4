# Gate contacts and gate-resistance estimates
import argparse
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fingers  # noqa: E402

TOLERANCE = 0.10
NMOS_CARD = "sg13g2_lv_nmos_psp_rf"
DUMMY = "dummy"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}


class GateError(Exception):
    pass


def kit_path(*parts):
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", *parts)


def gate_sheet_resistance(path, model=NMOS_CARD):
    """rshg of one of the kit's RF MOS cards, in ohm per square."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise GateError(f"cannot read {path}: {error}")
    start = re.search(rf"^\.model\s+{re.escape(model)}\s", text, re.M | re.I)
    if not start:
        raise GateError(f"{path}: no model {model}")
    following = re.search(r"^\.model\b", text[start.end():], re.M | re.I)
    card = text[start.end():start.end() + following.start()] if following else text[start.end():]
    match = re.search(r"\brshg\s*=\s*'?\s*(?:rfmode\s*\*\s*)?([0-9.]+(?:e[-+]?\d+)?)\s*'?",
                      card, re.I)
    if not match:
        raise GateError(f"{path}: no rshg in {model}")
    return float(match.group(1))


def poly_contact_resistance(path):
    """Resistance of one poly contact in Magic's first extract style, in ohm."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise GateError(f"cannot read {path}: {error}")
    extract = re.search(r"^extract\b", text, re.M)
    if not extract:
        raise GateError(f"{path}: no extract section")
    match = re.search(r"^\s*contact\s+pc\s+(\d+(?:\.\d+)?)\s*$", text[extract.end():], re.M)
    if not match:
        raise GateError(f"{path}: no 'contact pc' value")

    # Convert Magic's milliohms to ohms
    return float(match.group(1)) / 1000.0


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def estimates(path):
    """XRg_ instances of the netlist: name (lower case) to (outer, inner, ohms)."""
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise GateError(f"cannot read {path}: {error}")
    lines = []
    for line in raw:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = {}
    for line in lines:
        tokens = line.split()
        if not tokens or not tokens[0].lower().startswith("xrg_"):
            continue
        name = tokens[0].lower()
        params = [token for token in tokens[1:] if "=" in token]
        nodes = [token for token in tokens[1:] if "=" not in token]
        if len(nodes) != 3 or nodes[2].lower() != "rparasitic":
            raise GateError(f"{path}: cannot read '{line.strip()}' as NAME OUTER INNER "
                            "Rparasitic r=OHMS")
        values = [param.split("=", 1)[1] for param in params if param.split("=")[0].lower() == "r"]
        if len(values) != 1:
            raise GateError(f"{path}: '{line.strip()}' needs exactly one r=")
        try:
            ohms = spice_number(values[0])
        except ValueError:
            raise GateError(f"{path}: r={values[0]} in '{line.strip()}' is not a number")
        if not ohms > 0:
            raise GateError(f"{path}: r={values[0]} in '{line.strip()}' is not positive")
        if name in found:
            raise GateError(f"{path}: {tokens[0]} is given twice")
        found[name] = (nodes[0], nodes[1], ohms)
    return found


def finger_resistance(row, sheet, contact):
    """Distributed gate resistance of one finger with its end contacts, in ohm."""
    squares = row["finger_width_um"] / row["length_um"]
    ends = [row["contacts_end1"], row["contacts_end2"]]
    if min(ends) > 0:
        return sheet * squares / 12 + contact / sum(ends)
    if max(ends) > 0:
        return sheet * squares / 3 + contact / max(ends)
    return math.inf


def gate_resistance(rows, sheet, contact):
    """Gate resistance of each device: its fingers in parallel."""
    conductance = {}
    for row in rows:
        resistance = finger_resistance(row, sheet, contact)
        share = 0.0 if math.isinf(resistance) else row["fingers"] / resistance
        conductance[row["device"]] = conductance.get(row["device"], 0.0) + share
    return {device: (1 / total if total > 0 else math.inf) for device, total in conductance.items()}


def instance_name(device):
    return "xrg_" + device.replace("_", "").lower()


def run(gds, table_path, netlist, top, parameter_file, extract_file, cards=None):
    table = fingers.read_table(table_path)
    devices = []
    for row in table:
        if row["device"] not in devices:
            devices.append(row["device"])
    measured = fingers.measure(gds, top, devices)
    if measured != table:
        raise GateError(f"{table_path} does not match {gds}; rerun make layout")
    cards = dict(cards or {})
    unknown = sorted(set(cards) - set(devices))
    if unknown:
        raise GateError(f"model cards given for devices not in {table_path}: {unknown}")
    sheets = {}
    for device in devices:
        model = cards.get(device, NMOS_CARD)
        sheets[device] = gate_sheet_resistance(parameter_file, model)
        if device != DUMMY:
            print(f"gatecheck: {device} R_sq {sheets[device]:g} ohm/sq ({model} in "
                  f"{parameter_file})")
    contact = poly_contact_resistance(extract_file)
    print(f"gatecheck: R_c {contact:g} ohm per poly contact from {extract_file}")

    findings = []
    for row in measured:
        for end in ("contacts_end1", "contacts_end2"):
            if row[end] < 1:
                findings.append(f"{row['device']}: {row['fingers']} fingers of "
                                f"{row['finger_width_um']:g} um have no gate contact at "
                                f"{end.replace('contacts_', '')}")

    given = estimates(netlist)
    computed = {}
    for device in devices:
        own = [row for row in measured if row["device"] == device]
        computed.update(gate_resistance(own, sheets[device], contact))
    print(f"gatecheck: {'device':<8} {'computed':>10} {'estimate':>10} {'deviation':>10}")
    for device in devices:
        if device == DUMMY:
            continue
        name = instance_name(device)
        value = computed[device]
        if name not in given:
            print(f"gatecheck: {device:<8} {value:>8.3f} ohm    missing")
            findings.append(f"{device}: no estimate {name} in {netlist}")
            continue
        estimate = given[name][2]
        deviation = estimate / value - 1 if math.isfinite(value) else math.inf
        print(f"gatecheck: {device:<8} {value:>8.3f} ohm {estimate:>6.3f} ohm {deviation:>+9.1%}")
        if not abs(deviation) <= TOLERANCE:
            findings.append(f"{device}: estimate {name} r={estimate:g} differs by "
                            f"{deviation:+.1%} from {value:.3f} ohm")
    return findings


def main():
    parser = argparse.ArgumentParser(description="Check gate contacts and gate-resistance estimates")
    parser.add_argument("--gds", default="build/gds/lna_core.gds")
    parser.add_argument("--fingers", default="build/gds/lna_core_fingers.csv")
    parser.add_argument("--netlist", default="circuits/lna.spice")
    parser.add_argument("--top", default="lna_core")
    parser.add_argument("--models", default=kit_path("ngspice", "models", "sg13g2_moslv_parm.lib"))
    parser.add_argument("--extract", default=kit_path("magic", "ihp-sg13g2-extract.tech"))
    parser.add_argument("--card", action="append", default=[], metavar="DEVICE=MODEL",
                        help=f"RF model card of a device's rshg (default {NMOS_CARD})")
    args = parser.parse_args()
    try:
        cards = {}
        for item in args.card:
            device, separator, model = item.partition("=")
            if not separator or not device or not model:
                raise GateError(f"--card {item!r} is not DEVICE=MODEL")
            cards[device] = model
        findings = run(args.gds, args.fingers, args.netlist, args.top, args.models, args.extract,
                       cards)
    except (GateError, fingers.MeasureError) as error:
        print(f"gatecheck: FAIL, {error}")
        return 1
    for finding in findings:
        print(f"  {finding}")
    if findings:
        print(f"gatecheck: FAIL, {len(findings)} findings")
        return 1
    print("gatecheck: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
