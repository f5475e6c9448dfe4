# Latch-up distance and wide-metal spacing
import argparse
import json
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from layers import (ACTIV, CONT, METAL1, METAL2, METAL3, METAL4, METAL5,  # noqa: E402
                    NSD_BLOCK, NWELL, PSD, PWELL_BLOCK, TOPMETAL2)

METALS = {"Metal1": METAL1, "Metal2": METAL2, "Metal3": METAL3, "Metal4": METAL4,
          "Metal5": METAL5, "TopMetal2": TOPMETAL2}

# Rule name, layer, value key, width key, run key
SPACING_RULES = [
    ("M1.e", "Metal1", "M1_e", "M1_e_w", "M1_e_cr"),
    ("M1.f", "Metal1", "M1_f", "M1_f_w", "M1_f_cr"),
] + [
    (f"M{number}.{suffix}", f"Metal{number}", f"Mn_{suffix}", f"Mn_{suffix}_w", f"Mn_{suffix}_cr")
    for number in (2, 3, 4, 5) for suffix in ("e", "f")
] + [
    ("TM2.bR", "TopMetal2", "TM2_bR", "TM2_bR_w", "TM2_bR_cr"),
]

TIE_STEP = 0.5  # um per growth step of the substrate ties, as in the kit deck


class RuleError(Exception):
    pass


def default_rules():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "rule_decks",
                        "sg13g2_tech_default.json")


def load_rules(path):
    try:
        with open(path) as handle:
            rules = json.load(handle)["drc_rules"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RuleError(f"cannot read rule values from {path}: {error}")
    needed = ["LU_b"] + [key for rule in SPACING_RULES for key in rule[2:]]
    values = {}
    for key in needed:
        if key not in rules:
            raise RuleError(f"{path}: rule value {key} is missing")
        try:
            values[key] = float(rules[key])
        except (TypeError, ValueError):
            raise RuleError(f"{path}: rule value {key} = {rules[key]!r} is not a number")
        if values[key] <= 0:
            raise RuleError(f"{path}: rule value {key} = {values[key]} is not positive")
    return values


def load_layout(path, top_name):
    if not os.path.isfile(path):
        raise RuleError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise RuleError(f"cannot read {path}: {error}")
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise RuleError(f"{path} has no cell {top_name}")
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells; name one")
        top = tops[0]
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


def latchup(layout, top, limit):
    """N+ active outside NWell farther than the limit from a contacted substrate tie."""
    active = region(layout, top, ACTIV)
    if active.is_empty():
        raise RuleError("the layout holds no Activ")
    chip = db.Region(top.bbox())
    pwell = chip - region(layout, top, PWELL_BLOCK) - region(layout, top, NWELL)
    psd = region(layout, top, PSD)
    n_active = (active - (psd + region(layout, top, NSD_BLOCK))) & pwell
    ties = ((active & psd) & pwell).interacting(region(layout, top, CONT))

    # Grow the ties in steps, which follows the distance around corners
    grown = ties.dup()
    step = to_dbu(layout, TIE_STEP)
    reached = 0.0
    while reached < limit - 1e-9:
        grown = grown.sized(step, step, 1)
        reached += TIE_STEP
    far = n_active - grown
    return [("LU.b", polygon.bbox(), f"N+ active farther than {limit:g} um from a tie")
            for polygon in far.each()], n_active.count(), ties.count()


def spacing(layout, top, values):
    findings = []
    for name, metal, value_key, width_key, run_key in SPACING_RULES:
        shapes = region(layout, top, METALS[metal])
        if shapes.is_empty():
            continue
        value = values[value_key]
        half = to_dbu(layout, values[width_key] / 2)
        wide = shapes.sized(-half, -half, 2).sized(half, half, 2)
        if wide.is_empty():
            continue
        run = to_dbu(layout, values[run_key]) + 1

        # Turn shielding off, or a pair of two wide lines hides behind their own edges
        pairs = shapes.separation_check(wide, to_dbu(layout, value), False, db.Metrics.Euclidian,
                                        None, run, None, False)
        seen = set()
        for pair in pairs.each():
            box = pair.bbox()
            if (box.left, box.bottom, box.right, box.top) in seen:
                continue
            seen.add((box.left, box.bottom, box.right, box.top))
            findings.append((name, box, f"{metal} {pair.distance() * layout.dbu:.3f} um from a "
                             f"line wider than {values[width_key]:g} um over a run above "
                             f"{values[run_key]:g} um, needs {value:g} um"))
    return findings


def run(path, top_name, rules_path):
    values = load_rules(rules_path)
    layout, top = load_layout(path, top_name)
    print(f"check_rules: {path}, cell {top.name}, rule values from {rules_path}")
    lu_findings, n_count, tie_count = latchup(layout, top, values["LU_b"])
    print(f"check_rules: LU.b, {n_count} N+ areas, {tie_count} contacted ties, "
          f"limit {values['LU_b']:g} um: {len(lu_findings)} findings")
    metal_findings = spacing(layout, top, values)
    print(f"check_rules: wide-metal spacing, {len(SPACING_RULES)} rules: "
          f"{len(metal_findings)} findings")
    findings = lu_findings + metal_findings
    dbu = layout.dbu
    for name, box, text in findings:
        print(f"  {name} at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; "
              f"{box.right * dbu:.3f}, {box.top * dbu:.3f}): {text}")
    return [(name, db.DBox(box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
            for name, box, _ in findings]


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules")
    parser.add_argument("gds")
    parser.add_argument("--top", default="")
    parser.add_argument("--rules", default=default_rules())
    args = parser.parse_args()
    try:
        findings = run(args.gds, args.top, args.rules)
    except RuleError as error:
        print(f"check_rules: FAIL, {error}")
        return 1
    if findings:
        print(f"check_rules: FAIL, {len(findings)} findings")
        return 1
    print("check_rules: PASS, no findings")
    return 0


if __name__ == "__main__":
    sys.exit(main())
