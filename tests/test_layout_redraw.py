# Redraw of the core at other sizes
import os
import subprocess
import sys
import textwrap

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import check_rules  # noqa: E402
import fingers  # noqa: E402

VENV_PYTHON = os.path.join(ROOT, "build", "venv", "bin", "python")

# Odd finger counts, other widths, an interleaved pair, a pmos with an odd count, and x as a port
SIZES = """
lna_core.MOS = [
    ("M_CG", "nmos", 63.0, 0.13, 9, "cgd", "vcg", "rfin", "vss"),
    ("M_A", "nmos", 264.0, 0.13, 33, "x", "ga", "vss", "vss"),
    ("M_B", "nmos", 56.0, 0.13, 8, "x", "gb", "vss", "vss"),
    ("M_C", "nmos", 150.0, 0.15, 15, "out", "vcas", "x", "vss"),
    ("M_bl", "pmos", 90.0, 0.13, 15, "x", "vbl", "sbl", "vdd"),
]
lna_core.RES = [("R_CG", "rppd", 3.0, 2.0, "vdd", "cgd"), ("R_bl", "rppd", 12.0, 2.0, "vdd", "sbl")]
lna_core.PORTS = ["vdd", "vss", "rfin", "ga", "gb", "cgd", "vcg", "vcas", "out", "vbl", "x"]
lna_core.ROWS = [[["M_CG"]], [["M_A", "M_B"]], [["M_C"], ["M_bl"]]]
lna_core.DUMMY_ROWS = [["M_A", "M_B"]]
"""


def draw(tmp_path, sizes):
    if not os.path.exists(VENV_PYTHON):
        pytest.fail(f"{VENV_PYTHON} is missing; run make layout first")
    gds = tmp_path / "core.gds"
    table = tmp_path / "fingers.csv"
    script = textwrap.dedent(f"""
        import sys
        sys.path.insert(0, {os.path.join(ROOT, 'layout')!r})
        import lna_core
        {textwrap.indent(sizes, '        ').strip()}
        lna_core.build({str(gds)!r}, {str(table)!r})
    """)
    result = subprocess.run([VENV_PYTHON, "-c", script], capture_output=True, text=True,
                            cwd=ROOT)
    print(result.stdout[-2000:])
    return result, gds, table


def test_redraw_at_other_sizes(tmp_path):
    print("drawing the core with odd finger counts and an added port")
    result, gds, table = draw(tmp_path, SIZES)
    assert result.returncode == 0, result.stderr
    rows = {row["device"]: row for row in fingers.read_table(str(table))}
    expected = {"M_CG": (9, 7.0, 0.13), "M_A": (33, 8.0, 0.13), "M_B": (8, 7.0, 0.13),
                "M_C": (15, 10.0, 0.15), "M_bl": (15, 6.0, 0.13)}
    for device, (count, width, length) in expected.items():
        row = rows[device]
        assert (row["fingers"], row["finger_width_um"], row["length_um"]) == (count, width, length)
        assert row["contacts_end1"] == row["contacts_end2"] == 2

    # Every port labelled on a pin datatype of the top cell
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("lna_core")
    labels = set()
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == 2:
            labels |= {shape.text_string for shape in top.shapes(index).each() if shape.is_text()}
    assert labels == {"vdd", "vss", "rfin", "ga", "gb", "cgd", "vcg", "vcas", "out", "vbl", "x"}

    # The pmos sits wholly in NWell, with an N+ tie of its own and no P+ tie inside
    nwell = db.Region(top.begin_shapes_rec(layout.layer(31, 0))).merged()
    pmos_active = db.Region(layout.cell("M_bl").begin_shapes_rec(layout.layer(1, 0)))
    assert not pmos_active.is_empty()
    assert (pmos_active - nwell).is_empty()
    def placed_active(prefix):
        found = db.Region()
        for instance in top.each_inst():
            if instance.cell.name.startswith(prefix):
                shapes = db.Region(instance.cell.begin_shapes_rec(layout.layer(1, 0)))
                found += shapes.transformed(instance.cplx_trans)
        return found

    well_ties = placed_active("well_tie")
    assert not well_ties.is_empty()
    assert (well_ties - nwell).is_empty()
    substrate_ties = placed_active("tie_strip") + placed_active("tie_spine")
    assert not substrate_ties.is_empty()
    assert (substrate_ties & nwell).is_empty()

    # The own rule measurements hold at these sizes too
    assert check_rules.run(str(gds), "lna_core", check_rules.default_rules()) == []


REFUSED = [
    ("a port that no device carries stops the script",
     'lna_core.PORTS = lna_core.PORTS + ["bleed"]',
     "port bleed is on no device"),
    ("a device type other than nmos and pmos is refused",
     'lna_core.MOS = lna_core.MOS + '
     '[("M_P", "rfnmos", 10.0, 0.13, 2, "x", "vb", "vss", "vss")]\n'
     'lna_core.ROWS = lna_core.ROWS + [[["M_P"]]]',
     "only nmos and pmos rows are drawn"),
    ("a pmos whose bulk is the substrate is refused",
     'lna_core.MOS = [row if row[0] != "M_bl" else row[:8] + ("vss",) '
     'for row in lna_core.MOS]',
     "M_bl has bulk vss; a pmos sits on vdd"),
    ("nmos and pmos in one group are refused",
     'lna_core.ROWS = [[["M_CG"]], [["M_B"], ["M_A"]], [["M_C", "M_bl"]]]',
     "mixes nmos and pmos"),
    ("a group with vss bars between two others has no spine to reach",
     'lna_core.ROWS = [[["M_CG"]], [["M_C"], ["M_B"], ["M_A"]], [["M_bl"]]]',
     "group ['M_B'] has ground bars but no spine"),
]


@pytest.mark.parametrize("case, sizes, message", REFUSED, ids=[case for case, _, _ in REFUSED])
def test_refused_sizes_fail(tmp_path, case, sizes, message):
    print(case)
    result, gds, _ = draw(tmp_path, sizes)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert not gds.exists()
