# LNA core layout
import argparse
import math
import os
import sys
import tempfile

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fingers  # noqa: E402
from layers import (ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4,  # noqa: E402
                    NWELL, PIN, VIA1, VIA2, VIA3)

# Sizes (um): device, type, w, l, ng, drain, gate, source, bulk
MOS = [
    ("M_CG", "nmos", 72.0, 0.13, 36, "cgd", "vcg", "rfin", "vss"),
    ("M_A", "nmos", 360.0, 0.13, 60, "x", "ga", "vss", "vss"),
    ("M_B", "nmos", 80.0, 0.13, 10, "x", "gb", "vss", "vss"),
    ("M_C", "nmos", 160.0, 0.13, 64, "out", "vcas", "x", "vss"),
    ("M_bl", "pmos", 16.0, 0.13, 8, "x", "vbl", "sbl", "vdd"),
]

# Resistors (um): device, type, w, l, first net, second net
RES = [
    ("R_CG", "rppd", 4.0, 3.1, "vdd", "cgd"),
    ("R_bl", "rppd", 4.0, 1.6, "vdd", "sbl"),
]

# Port order of the schematic
PORTS = ["vdd", "vss", "rfin", "ga", "gb", "cgd", "vcg", "vcas", "out", "vbl"]

# Bands from the bottom up, each a list of groups placed side by side from the left; the
# devices of a group are interdigitated
ROWS = [[["M_CG"]], [["M_B"], ["M_A"]], [["M_C"], ["M_bl"]]]

# Groups with a dummy unit at each end
DUMMY_ROWS = [["M_B"], ["M_A"]]

# Largest DC current of each S/D and supply net (mA), for wire widths
CURRENT_MA = {"vss": 10.0, "x": 8.0, "out": 8.0, "cgd": 2.0, "rfin": 2.0, "sbl": 1.0,
              "vdd": 8.0}

GROUND = "vss"
SUPPLY = "vdd"
GATE_CONTACTS = 2      # poly contacts at each end of every finger
CURRENT_DENSITY = 1.0  # mA per um of Metal1 to Metal3 width


# Drain bars run in Metal3 and source bars in Metal2, so the two nets of a group never sit
# side by side on one metal
SOURCE_METAL = METAL2
DRAIN_METAL = METAL3

# Straps between bands cross the gate buses in Metal4, two levels above them
STRAP_METAL = METAL4

# Drawing rules used by the script (um)
GRID = 0.005
CUT = 0.19           # Via1 and Via2 size
CUT_SPACE = 0.29     # V1.b1 and V2.b1 hold for any array size
CUT_ENCLOSURE = 0.05
STRIP_ENCLOSURE = 0.01  # V1.c, V2.c on the two sides across a strip
PAD_WIDTH = 0.20        # M2.a
PAD_AREA = 0.144        # M2.d
CONTACT = 0.16
CONTACT_SPACE = 0.18
POLY_ENCLOSURE = 0.07
POLY_PAD_GAP = 0.10  # poly pad to the active edge
GATE_METAL_GAP = 0.20  # gate Metal1 to the end of the S/D strips
UNIT_GAP = 0.60
BAR_WIDTH = 1.0
BAR_SPACE = 0.60
BAR_REACH = 0.35     # least overlap of a bar with the strips it contacts
BAR_INSET = 0.60     # bar to the gate metal at the finger ends, where the row is tall enough
BAR_SPREAD = 1.0     # least room kept between the bars before any inset
BUS_WIDTH = 0.60
BUS_SPACE = 0.40
BUS_CLEARANCE = 0.80  # first gate bus to the S/D bars
TIE_WIDTH = 0.80
TIE_CLEARANCE = 0.60
WELL_TIE_WIDTH = 1.0  # NBL.a needs an ntap1 of 1 um
WELL_TIE_GAP = 0.60
WELL_MARGIN = 0.60
SPINE_WIDTH = 2.0
JOIN_WIDTH = 0.80
JOIN_SPACE = 1.20
STRAP_PITCH = 8.0
STRAP_SPACE = 1.0
SIDE_GAP = 0.80


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


def cut_positions(start, stop, size=CUT, space=CUT_SPACE):
    """Centres of as many cuts as fit between start and stop, centred."""
    count = int((stop - start + space + 1e-6) // (size + space))
    if count < 1:
        return []
    span = count * size + (count - 1) * space
    first = start + (stop - start - span) / 2 + size / 2
    return [snap(first + index * (size + space)) for index in range(count)]


def via_array(cell, layer, x0, y0, x1, y1):
    """Cuts inside the box, each enclosed by CUT_ENCLOSURE."""
    margin = CUT_ENCLOSURE
    xs = cut_positions(x0 + margin, x1 - margin)
    ys = cut_positions(y0 + margin, y1 - margin)
    if not xs or not ys:
        raise SystemExit(f"layout: no room for {layer} cuts in ({x0}, {y0}, {x1}, {y1})")
    for x in xs:
        for y in ys:
            rect(cell, layer, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def via_stack(cell, bottom, top, x0, y0, x1, y1):
    """Vias and landing metal from one metal up to another inside the box."""
    order = [METAL1, METAL2, METAL3, METAL4]
    cuts = {METAL1: VIA1, METAL2: VIA2, METAL3: VIA3}
    for lower, upper in zip(order[order.index(bottom):order.index(top)],
                            order[order.index(bottom) + 1:order.index(top) + 1]):
        via_array(cell, cuts[lower], x0, y0, x1, y1)
        rect(cell, upper, x0, y0, x1, y1)


def wire_width(net):
    return max(BUS_WIDTH, snap(CURRENT_MA.get(net, 1.0) / CURRENT_DENSITY))


def kit_cells(requests):
    """Create each PCell once through KLayout and return gdstk cells by name."""
    pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                       "klayout", "python")
    sys.path[:0] = [pdk, os.path.join(pdk, "pycell4klayout-api", "source", "python")]
    import pya
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    layout = pya.Layout()
    layout.dbu = 0.001
    for name, (kind, params) in requests.items():
        print(f"layout: PCell {kind} {params} as {name}")
        proxy = layout.create_cell(kind, "SG13_dev", params)
        if proxy is None:
            raise SystemExit(f"layout: the kit has no PCell {kind}")
        index = layout.convert_cell_to_static(proxy.cell_index())
        layout.cell(index).name = name
        layout.delete_cell(proxy.cell_index())

    # Write without context info, or a renamed PCell can vanish from the GDS
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "kit.gds")
        layout.write(path, options)
        library = gdstk.read_gds(path)
    cells = {cell.name: cell for cell in library.cells}
    missing = [name for name in requests if name not in cells]
    if missing:
        raise SystemExit(f"layout: PCells missing after conversion: {missing}")
    return cells


def boxes(cell, layer):
    """Bounding boxes of the cell's own polygons on one layer, sorted by x.

    The pmos PCell draws its first finger and strips twice, so repeats are dropped.
    """
    found = set()
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1], depth=0):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.add((snap(x0), snap(y0), snap(x1), snap(y1)))
    return sorted(found)


class Unit:
    """One placed PCell of a MOS device: up to two fingers, S D S."""

    def __init__(self, device, cell, x, y):
        self.device = device
        self.cell = cell
        self.x = x
        self.y = y
        active = max(boxes(cell, ACTIV), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
        self.width = active[2] - active[0]
        self.finger_width = active[3] - active[1]
        self.polys = [(x + box[0], x + box[2]) for box in boxes(cell, GATPOLY)]
        self.strips = [(x + box[0], x + box[2]) for box in boxes(cell, METAL1)]
        self.metal_right = None

    @property
    def top(self):
        return snap(self.y + self.finger_width)


def groups_of(rows):
    return [group for band in rows for group in band]


def check_table():
    names = [row[0] for row in MOS] + [row[0] for row in RES]
    if len(set(names)) != len(names):
        raise SystemExit("layout: device names repeat in the sizes table")
    for name, kind, w, l, ng, drain, gate, source, bulk in MOS:
        if kind not in ("nmos", "pmos"):
            raise SystemExit(f"layout: {name} is {kind}; only nmos and pmos rows are drawn")
        well = GROUND if kind == "nmos" else SUPPLY
        if bulk != well:
            raise SystemExit(f"layout: {name} has bulk {bulk}; a {kind} sits on {well}")
    for band in ROWS:
        if not band or any(not group or isinstance(group, str) for group in band):
            raise SystemExit(f"layout: ROWS band {band} is not a list of device groups")
    mos = {row[0]: row for row in MOS}
    placed = [name for group in groups_of(ROWS) for name in group]
    if sorted(placed) != sorted(mos):
        raise SystemExit(f"layout: ROWS place {placed}, the table holds {sorted(mos)}")
    for group in groups_of(ROWS):
        if len({mos[name][1] for name in group}) > 1:
            raise SystemExit(f"layout: group {group} mixes nmos and pmos")
    nets = {net for row in MOS for net in row[5:8]} | {net for row in RES for net in row[4:6]}
    for port in PORTS:
        if port not in nets:
            raise SystemExit(f"layout: port {port} is on no device")


def interleave(names, cells):
    """Order of a group's units, the smaller devices spread evenly among the largest."""
    major = max(names, key=lambda name: len(cells[name]))
    total = sum(len(cells[name]) for name in names)
    order = [major] * total
    for name in names:
        if name == major:
            continue
        count = len(cells[name])
        for index in range(count):
            slot = int((index + 0.5) * total / count)
            while order[slot] != major:
                slot = (slot + 1) % total
            order[slot] = name
    return order


def bus_tracks(row):
    """Gate bus boxes (y0, y1) above and below the row, per gate net."""
    tracks = {}
    for index, net in enumerate(row["gates"]):
        offset = BUS_CLEARANCE + index * (BUS_WIDTH + BUS_SPACE)
        above = row["base"] + row["height"] + offset
        below = row["base"] - offset
        tracks[net] = ((snap(above), snap(above + BUS_WIDTH)), (snap(below - BUS_WIDTH), snap(below)))
    return tracks


def build(out_gds, out_csv):
    check_table()
    mos = {row[0]: row for row in MOS}

    # Request every PCell once
    requests = {}
    unit_plan = {}
    for name, kind, w, l, ng, *_ in MOS:
        finger = w / ng
        plan = [2] * (ng // 2) + [1] * (ng % 2)
        unit_plan[name] = [(f"{name.lower()}_ng{count}", count) for count in plan]
        for cell_name, count in unit_plan[name]:
            requests[cell_name] = (kind, {"w": count * finger * 1e-6, "l": l * 1e-6, "ng": count})
    dummy_names = {}
    for group in DUMMY_ROWS:
        tallest = max(group, key=lambda name: mos[name][2] / mos[name][4])
        finger = mos[tallest][2] / mos[tallest][4]
        dummy_names[tuple(group)] = f"dummy_{tallest.lower()}_ng2"
        requests[dummy_names[tuple(group)]] = (mos[tallest][1], {
            "w": 2 * finger * 1e-6, "l": mos[tallest][3] * 1e-6, "ng": 2})
    for name, kind, w, l, *_ in RES:
        requests[name.lower()] = (kind, {"w": w * 1e-6, "l": l * 1e-6})
    kit = kit_cells(requests)

    library = gdstk.Library("lna_core", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("lna_core")
    device_cells = {name: gdstk.Cell(name) for name in mos}
    dummy_cell = gdstk.Cell("dummy")

    # Find the bands that hold each S/D net
    net_bands = {}
    for band_index, band in enumerate(ROWS):
        for group in band:
            for name in group:
                for net in (mos[name][5], mos[name][7]):
                    net_bands.setdefault(net, set()).add(band_index)

    # Describe each group: units, gates, bar order, combs
    rows = []
    for band_index, band in enumerate(ROWS):
        for group in band:
            cells = {name: [kit[cell_name] for cell_name, _ in unit_plan[name]] for name in group}
            order = interleave(group, cells)
            queues = {name: list(cells[name]) for name in group}
            if group in DUMMY_ROWS:
                order = ["dummy"] + order + ["dummy"]
                queues["dummy"] = [kit[dummy_names[tuple(group)]]] * 2
            first = mos[group[0]]
            source, drain = first[7], first[5]
            for name in group:
                if (mos[name][7], mos[name][5]) != (source, drain):
                    raise SystemExit(f"layout: {name} does not share the S/D nets of its group")
            if drain == GROUND:
                raise SystemExit("layout: a drain on the ground net is not drawn")
            gates = []
            for name in group:
                if mos[name][6] not in gates:
                    gates.append(mos[name][6])
            units = [(name, queues[name].pop(0)) for name in order]
            height = max(Unit(name, cell, 0, 0).finger_width for name, cell in units)

            # Face a net shared with another band towards that band
            lower = source
            if any(other > band_index for other in net_bands[source] - {band_index}):
                lower = drain
            if any(other < band_index for other in net_bands[drain] - {band_index}):
                lower = drain
            upper = drain if lower == source else source

            # Give a net found in one band only a comb, on the right if it is the only one
            single = [net for net in (source, drain)
                      if net != GROUND and net_bands[net] == {band_index}
                      and sum(net in (mos[n][5], mos[n][7]) for g in band for n in g) == len(group)]
            left_comb = source if len(single) == 2 else None
            right_comb = drain if len(single) == 2 else (single[0] if single else None)
            rows.append({"names": group, "band": band_index, "kind": first[1], "units": units,
                         "first": group is band[0], "last": group is band[-1],
                         "gates": gates, "height": height,
                         "source": source, "drain": drain, "lower": lower, "upper": upper,
                         "left_comb": left_comb, "right_comb": right_comb,
                         "bus_span": BUS_CLEARANCE + len(gates) * BUS_WIDTH
                         + (len(gates) - 1) * BUS_SPACE})

    # Stack the bands from the bottom up, each group on the band's floor
    tie_rows = [0.0]
    y = TIE_WIDTH
    for band_index in range(len(ROWS)):
        members = [row for row in rows if row["band"] == band_index]
        inner = 0.0
        for row in members:
            above = row["bus_span"] + TIE_CLEARANCE
            if row["kind"] == "pmos":
                above += WELL_TIE_GAP + WELL_TIE_WIDTH + WELL_MARGIN
            row["base"] = snap(y + TIE_CLEARANCE + row["bus_span"])
            inner = max(inner, row["base"] - y + row["height"] + above)
        y = snap(y + inner)
        tie_rows.append(y)
        y = snap(y + TIE_WIDTH)
    frame_top = y

    # Place the groups of each band from the left
    labels = {}
    supply_pins = []
    resistor_boxes = []
    x_right = 0.0
    for band_index in range(len(ROWS)):
        x = SPINE_WIDTH + SIDE_GAP
        for row in [row for row in rows if row["band"] == band_index]:
            row["x_joins"] = x
            x = snap(x + len(row["gates"]) * (JOIN_WIDTH + JOIN_SPACE) - JOIN_SPACE + SIDE_GAP)
            if row["kind"] == "pmos":
                x = snap(x + WELL_MARGIN)
            if row["left_comb"]:
                row["left_comb_box"] = (x, snap(x + wire_width(row["left_comb"])))
                x = snap(row["left_comb_box"][1] + SIDE_GAP)
            x = place_units(row, x)
            if row["kind"] == "pmos":
                x = snap(x + WELL_MARGIN)
            if row["right_comb"]:
                x0 = snap(x + SIDE_GAP)
                row["right_comb_box"] = (x0, snap(x0 + wire_width(row["right_comb"])))
                x = row["right_comb_box"][1]
            for name, kind, w, l, net_a, net_b in RES:
                if row["right_comb"] not in (net_a, net_b):
                    continue
                far = net_b if row["right_comb"] == net_a else net_a
                box, far_pin = place_resistor(top, kit[name.lower()], row, name)
                resistor_boxes.append(box)
                x = box[2]
                if far == SUPPLY:
                    supply_pins.append(far_pin)
                else:
                    labels.setdefault(far, (METAL1,) + far_pin)
            x = snap(x + 2 * SIDE_GAP)
        x_right = max(x_right, x)
    for name, *_ in RES:
        if not any(name.lower() == box[4] for box in resistor_boxes):
            raise SystemExit(f"layout: {name} meets no comb")

    # Run the supply up the right side in Metal3
    supply_x0 = snap(x_right)
    supply_x1 = snap(supply_x0 + wire_width(SUPPLY))
    x_spine_right = snap(supply_x1 + SIDE_GAP + 1.0)

    # Put the units and their gate straps into the device cells
    for row in rows:
        for unit in row["units"]:
            owner = dummy_cell if unit.device == "dummy" else device_cells[unit.device]
            owner.add(gdstk.Reference(unit.cell, (unit.x, unit.y)))
            draw_gate_ends(owner, unit, row)

    # Tie the substrate: strips between the bands, spines at both sides
    strip_length = snap(x_spine_right - SIDE_GAP - (SPINE_WIDTH + SIDE_GAP))
    well_ties = {f"well_tie_{index}": ("ntap1", {"w": snap(row["x1"] - row["x0"]) * 1e-6,
                                                 "l": WELL_TIE_WIDTH * 1e-6})
                 for index, row in enumerate(rows) if row["kind"] == "pmos"}
    ties = kit_cells({
        "tie_strip": ("ptap1", {"w": strip_length * 1e-6, "l": TIE_WIDTH * 1e-6}),
        "tie_spine": ("ptap1", {"w": frame_top * 1e-6, "l": TIE_WIDTH * 1e-6}),
        **well_ties,
    })
    draw_ties(top, ties, tie_rows, frame_top, x_spine_right)
    for index, row in enumerate(rows):
        if row["kind"] == "pmos":
            supply_pins.append(draw_well(top, ties[f"well_tie_{index}"], row, supply_x1))

    for row in rows:
        draw_bars(top, row, x_spine_right, labels)
        draw_gate_buses(top, row, labels, x_spine_right)
    draw_straps(top, rows, labels)

    # Join every supply pin to the Metal3 line
    if supply_pins:
        low = min(pin[1] for pin in supply_pins)
        high = max(pin[3] for pin in supply_pins)
        rect(top, METAL3, supply_x0, low, supply_x1, high)
        spans = []
        for x0, y0, x1, y1 in sorted(supply_pins, key=lambda pin: pin[1]):
            rect(top, METAL1, x0, y0, supply_x1, y1)
            if spans and y0 <= spans[-1][1]:
                spans[-1][1] = max(spans[-1][1], y1)
            else:
                spans.append([y0, y1])
        for y0, y1 in spans:
            via_stack(top, METAL1, METAL3, supply_x0, y0, supply_x1, y1)
        labels.setdefault(SUPPLY, (METAL3, supply_x0, low, supply_x1, high))

    # Label every port on its metal's pin datatype in the top cell
    labels.setdefault(GROUND, (METAL1, 0.0, 0.0, SPINE_WIDTH, frame_top))
    for port in PORTS:
        if port not in labels:
            raise SystemExit(f"layout: port {port} has no metal to label")
        layer, x0, y0, x1, y1 = labels[port]
        pin = PIN[layer]
        top.add(gdstk.Label(port, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=pin[0],
                            texttype=pin[1]))
        print(f"layout: port {port} on layer {pin[0]}/{pin[1]}")

    for cell in device_cells.values():
        top.add(gdstk.Reference(cell))
    if dummy_cell.references:
        top.add(gdstk.Reference(dummy_cell))
    library.add(top, *top.dependencies(True))
    os.makedirs(os.path.dirname(out_gds) or ".", exist_ok=True)
    library.write_gds(out_gds)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"layout: wrote {out_gds}, {x1 - x0:.2f} x {y1 - y0:.2f} um")

    # Measure the finger table back from the written GDS
    table = fingers.measure(out_gds, "lna_core",
                            list(mos) + (["dummy"] if dummy_cell.references else []))
    fingers.write_table(table, out_csv)
    for row in table:
        print("layout: fingers " + ", ".join(f"{key}={value}" for key, value in row.items()))
    print(f"layout: wrote {out_csv}")


def place_units(row, x):
    """Place a group's units from x on its base; return the right edge."""
    placed = []
    x_start = x
    for name, cell in row["units"]:
        probe = Unit(name, cell, 0, 0)

        # Let units of one device share their outer strips, as the schematic's areas assume
        previous = placed[-1] if placed else None
        shared = previous is not None and previous.device == name != "dummy"
        if shared:
            x = snap((previous.strips[-1][0] + previous.strips[-1][1]) / 2
                     - (probe.strips[0][0] + probe.strips[0][1]) / 2)
        unit = Unit(name, cell, x, snap(row["base"] + (row["height"] - probe.finger_width) / 2))
        if shared:
            previous.metal_right = snap((unit.polys[0][0] + unit.polys[0][1]) / 2
                                        - CONTACT / 2 - POLY_ENCLOSURE)
        placed.append(unit)
        x = snap(x + unit.width + UNIT_GAP)
    row["units"] = placed
    row["x0"] = x_start
    row["x1"] = snap(x - UNIT_GAP)
    return row["x1"]


def draw_gate_ends(cell, unit, row):
    """Poly pads with contacts at both ends of every finger, joined in Metal1 to its bus."""
    pad_half = CONTACT / 2 + POLY_ENCLOSURE
    stack = GATE_CONTACTS * CONTACT + (GATE_CONTACTS - 1) * CONTACT_SPACE
    first_contact = GATE_METAL_GAP + CUT_ENCLOSURE
    pads = []
    for x0, x1 in unit.polys:
        centre = (x0 + x1) / 2
        pads.append((centre - pad_half, centre + pad_half))
    net = None if unit.device == "dummy" else next(entry[6] for entry in MOS
                                                    if entry[0] == unit.device)
    reach = row["bus_span"]
    if net is not None:
        track = row["gates"].index(net)
        reach = BUS_CLEARANCE + track * (BUS_WIDTH + BUS_SPACE) + BUS_WIDTH
    for side in (1, -1):
        edge = unit.top if side == 1 else unit.y
        outer = row["base"] + row["height"] + reach if side == 1 else row["base"] - reach
        for left, right in pads:
            near = edge + side * POLY_PAD_GAP
            far = edge + side * (first_contact + stack + POLY_ENCLOSURE)
            rect(cell, GATPOLY, left, min(near, far), right, max(near, far))
            for index in range(GATE_CONTACTS):
                start = edge + side * (first_contact + index * (CONTACT + CONTACT_SPACE))
                stop = start + side * CONTACT
                rect(cell, CONT, (left + right) / 2 - CONTACT / 2, min(start, stop),
                     (left + right) / 2 + CONTACT / 2, max(start, stop))
        near = edge + side * GATE_METAL_GAP
        if unit.device == "dummy":
            outer = edge + side * (first_contact + stack + CUT_ENCLOSURE)
        right = max(pads[-1][1], unit.metal_right or 0.0)
        rect(cell, METAL1, pads[0][0], min(near, outer), right, max(near, outer))
        unit_gate_metal = (pads[0][0], min(near, outer), right, max(near, outer))
        if side == 1:
            unit.gate_top = unit_gate_metal
        else:
            unit.gate_bottom = unit_gate_metal


def draw_gate_buses(top, row, labels, x_spine_right):
    mos = {entry[0]: entry for entry in MOS}
    tracks = bus_tracks(row)
    for index, net in enumerate(row["gates"]):
        join_x0 = snap(row["x_joins"] + index * (JOIN_WIDTH + JOIN_SPACE))
        join_x1 = snap(join_x0 + JOIN_WIDTH)
        units = [unit for unit in row["units"]
                 if unit.device != "dummy" and mos[unit.device][6] == net]
        right = max(unit.gate_top[2] for unit in units)
        upper, lower = tracks[net]
        for y0, y1 in (upper, lower):
            rect(top, METAL2, join_x0, y0, right, y1)
            via_array(top, VIA2, join_x0, y0, join_x1, y1)
            for unit in units:
                metal = unit.gate_top if y0 > row["base"] else unit.gate_bottom
                via_array(top, VIA1, metal[0], y0, metal[2], y1)
        rect(top, METAL3, join_x0, lower[0], join_x1, upper[1])
        labels.setdefault(net, (METAL2, join_x0, upper[0], join_x1 + SIDE_GAP, upper[1]))

    # Tie each dummy gate to the dummy's own outer strip in Metal1
    for unit in row["units"]:
        if unit.device != "dummy":
            continue
        strip = unit.strips[0]
        for metal in (unit.gate_top, unit.gate_bottom):
            rect(top, METAL1, strip[0], metal[1], metal[2], metal[3])
            if metal[1] > unit.y:
                rect(top, METAL1, strip[0], unit.top - 0.2, strip[1], metal[1])
            else:
                rect(top, METAL1, strip[0], metal[3], strip[1], unit.y + 0.2)


def bar_boxes(row):
    """Lower and upper S/D bar (y0, y1), each reaching every unit's strips."""
    units = [unit for unit in row["units"]]
    bottom = max(unit.y for unit in units)
    ceiling = min(unit.top for unit in units)
    width = min(BAR_WIDTH, (row["height"] - BAR_SPACE) / 2)
    inset = max(0.0, min(BAR_INSET, (row["height"] - 2 * width - BAR_SPACE - BAR_SPREAD) / 2))
    low_top = max(row["base"] + inset + width, bottom + BAR_REACH)
    high_bottom = min(row["base"] + row["height"] - inset - width, ceiling - BAR_REACH)
    if high_bottom - low_top < BAR_SPACE - 1e-6:
        raise SystemExit(f"layout: no room for two S/D bars on group {row['names']}")
    return (snap(low_top - width), snap(low_top)), (snap(high_bottom), snap(high_bottom + width))


def draw_bars(top, row, x_spine_right, labels):
    (low0, low1), (high0, high1) = bar_boxes(row)
    row["bars"] = []
    for net, (y0, y1) in ((row["lower"], (low0, low1)), (row["upper"], (high0, high1))):
        metal = DRAIN_METAL if net == row["drain"] else SOURCE_METAL
        row["bars"].append((net, y0, y1, metal))
        x0, x1 = row["x0"], row["x1"]
        if net == GROUND:
            if not (row["first"] or row["last"]):
                raise SystemExit(f"layout: group {row['names']} has ground bars but no spine")
            if row["first"]:
                x0 = 0.0
            if row["last"]:
                x1 = x_spine_right + SPINE_WIDTH
        elif net == row["left_comb"]:
            x0 = row["left_comb_box"][0]
        elif net == row["right_comb"]:
            x1 = row["right_comb_box"][1]
        rect(top, metal, x0, y0, x1, y1)
        if net == GROUND and row["first"]:
            via_array(top, VIA1, 0.0, y0, SPINE_WIDTH, y1)
        if net == GROUND and row["last"]:
            via_array(top, VIA1, x_spine_right, y0, x_spine_right + SPINE_WIDTH, y1)

        # Drop vias on every strip of this net that crosses the bar
        for unit in row["units"]:
            for position, (sx0, sx1) in enumerate(unit.strips):
                outer = position % 2 == 0
                if unit.device != "dummy" and outer != (net == row["source"]):
                    continue
                if unit.device == "dummy" and net != GROUND:
                    continue
                low = max(y0, unit.y + 0.01)
                high = min(y1, unit.top - 0.01)
                if high - low < CUT + 2 * CUT_ENCLOSURE:
                    continue
                centre = (sx0 + sx1) / 2
                # Keep the Metal1 round a via as narrow as V1.c allows, since every widening
                # of a strip adds to its coupling with the next strip
                ys = cut_positions(low + CUT_ENCLOSURE, high - CUT_ENCLOSURE)
                side = CUT / 2 + STRIP_ENCLOSURE
                end = CUT / 2 + CUT_ENCLOSURE
                rect(top, METAL1, centre - side, ys[0] - end, centre + side, ys[-1] + end)
                for yc in ys:
                    rect(top, VIA1, centre - CUT / 2, yc - CUT / 2, centre + CUT / 2, yc + CUT / 2)

                # Land a drain on its Metal3 bar through a Metal2 pad as tall as the bar,
                # which meets the Metal2 area rule where only one Via1 fits
                if metal == METAL3:
                    pad = snap(max(side, PAD_WIDTH / 2, PAD_AREA / (2 * (y1 - y0))) + GRID / 2)
                    rect(top, METAL2, centre - pad, y0, centre + pad, y1)
                    for yc in cut_positions(y0 + CUT_ENCLOSURE, y1 - CUT_ENCLOSURE):
                        rect(top, VIA2, centre - CUT / 2, yc - CUT / 2, centre + CUT / 2,
                             yc + CUT / 2)

    # Join the bars of a net that leaves at one side in a comb
    y0 = row["base"]
    y1 = snap(row["base"] + row["height"])
    for net, key in ((row["left_comb"], "left_comb_box"), (row["right_comb"], "right_comb_box")):
        if not net:
            continue
        metal = DRAIN_METAL if net == row["drain"] else SOURCE_METAL
        cx0, cx1 = row[key]
        low, high = row.get(key + "_span", (y0, y1))
        rect(top, metal, cx0, min(y0, low), cx1, max(y1, high))
        labels.setdefault(net, (metal, cx0, y0, cx1, y1))


def draw_straps(top, rows, labels):
    """Straps between the bars of an S/D net in two bands, over their common span."""
    nets = {}
    for row in rows:
        for net, y0, y1, metal in row["bars"]:
            nets.setdefault(net, []).append((row, y0, y1, metal))
    for net, bars in nets.items():
        if net == GROUND:
            continue
        for index, (lower, *lower_bar) in enumerate(bars):
            for upper, *upper_bar in bars[index + 1:]:
                if lower["band"] == upper["band"]:
                    continue
                x0 = max(lower["x0"], upper["x0"])
                x1 = min(lower["x1"], upper["x1"])
                if x1 - x0 < 2 * JOIN_WIDTH:
                    continue
                count = max(1, math.ceil((x1 - x0) / STRAP_PITCH))
                share = snap(min(max(2 * JOIN_WIDTH, wire_width(net) / count),
                                 (x1 - x0 - (count - 1) * STRAP_SPACE) / count))
                ends = [lower_bar, upper_bar]
                low = min(y0 for y0, _, _ in ends)
                high = max(y1 for _, y1, _ in ends)
                step = (x1 - x0 - share) / (count - 1) if count > 1 else 0.0
                for number in range(count):
                    sx0 = snap(x0 + number * step)
                    rect(top, STRAP_METAL, sx0, low, sx0 + share, high)
                    labels.setdefault(net, (STRAP_METAL, sx0, low, sx0 + share, high))
                    for y0, y1, metal in ends:
                        via_stack(top, metal, STRAP_METAL, sx0, y0, sx0 + share, y1)


def place_resistor(top, cell, row, name):
    """Resistor right of the group's comb, near terminal joined to it.

    A resistor that fits the group's height when turned is turned, so that its terminals
    face the comb and the far side; a wider one stays upright, its lower terminal level with
    the comb.
    """
    pins = boxes(cell, PIN[METAL1])
    if len(pins) != 2:
        raise SystemExit(f"layout: {name} PCell has {len(pins)} Metal1 pins, not 2")
    (bx0, by0), (bx1, by1) = cell.bounding_box()
    comb = row["right_comb_box"]
    net = row["right_comb"]
    metal = DRAIN_METAL if net == row["drain"] else SOURCE_METAL
    span = row["height"] + 2 * row["bus_span"]
    if bx1 - bx0 <= span:
        # Turn by 90 degrees, so the PCell's y becomes -x
        x = snap(comb[1] + SIDE_GAP + 1.0 + by1)
        y = snap(row["base"] + row["height"] / 2 - (bx0 + bx1) / 2)
        top.add(gdstk.Reference(cell, (x, y), rotation=math.pi / 2))
        placed = [(snap(x - py1), snap(y + px0), snap(x - py0), snap(y + px1))
                  for px0, py0, px1, py1 in pins]
        box = (snap(x - by1), snap(y + bx0), snap(x - by0), snap(y + bx1))
        placed.sort()
    else:
        # Put the upper terminal level with the top of the group's well tie, or with the
        # group's top edge where there is no well
        upper = max(pins, key=lambda pin: pin[3])
        level = row["base"] + row["height"]
        if row["kind"] == "pmos":
            level += row["bus_span"] + WELL_TIE_GAP + WELL_TIE_WIDTH - 0.1
        x = snap(comb[1] + SIDE_GAP + 1.0 - bx0)
        y = snap(level - upper[3])
        top.add(gdstk.Reference(cell, (x, y)))
        placed = [(snap(x + px0), snap(y + py0), snap(x + px1), snap(y + py1))
                  for px0, py0, px1, py1 in pins]
        box = (snap(x + bx0), snap(y + by0), snap(x + bx1), snap(y + by1))
        placed.sort(key=lambda pin: pin[1])
    near_pin, far_pin = placed[0], placed[1]

    # Connect the near terminal to the comb
    rect(top, metal, comb[0], near_pin[1], near_pin[2], near_pin[3])
    via_stack(top, METAL1, metal, *near_pin)
    row["right_comb_box_span"] = (near_pin[1], near_pin[3])
    return box + (name.lower(),), far_pin


def draw_well(top, tie, row, supply_x1):
    """NWell over a pmos group with an ntap strip above its gate buses; return its pin."""
    (ax0, ay0, ax1, ay1) = max(boxes(tie, ACTIV), key=lambda box: box[2] - box[0])
    y = snap(row["base"] + row["height"] + row["bus_span"] + WELL_TIE_GAP)
    top.add(gdstk.Reference(tie, (row["x0"] - ax0, y - ay0)))
    rect(top, NWELL, row["x0"] - WELL_MARGIN, row["base"] - row["bus_span"],
         row["x1"] + WELL_MARGIN, y + WELL_TIE_WIDTH + WELL_MARGIN)
    (mx0, my0, mx1, my1) = max(boxes(tie, PIN[METAL1]), key=lambda box: box[3] - box[1])
    return (snap(row["x0"] - ax0 + mx0), snap(y - ay0 + my0), snap(supply_x1),
            snap(y - ay0 + my1))


def draw_ties(top, kit, tie_rows, frame_top, x_spine_right):
    """Substrate ties between the bands and along both sides, joined in Metal1."""
    frame_right = x_spine_right + SPINE_WIDTH
    strip = kit["tie_strip"]
    (ax0, ay0), (ax1, ay1) = max(((box[0], box[1]), (box[2], box[3])) for box in boxes(strip, ACTIV))
    for y in tie_rows:
        top.add(gdstk.Reference(strip, (SPINE_WIDTH + SIDE_GAP - ax0, y - ay0)))
        rect(top, METAL1, 0.0, y + 0.1, frame_right, y + TIE_WIDTH - 0.1)

    # Turn the spine strips by 90 degrees, so y becomes -x
    spine = kit["tie_spine"]
    (sx0, sy0, sx1, sy1) = max(boxes(spine, ACTIV), key=lambda box: box[2] - box[0])
    for x in (0.0, x_spine_right):
        centre = x + SPINE_WIDTH / 2
        top.add(gdstk.Reference(spine, (centre + (sy0 + sy1) / 2, -sx0), rotation=math.pi / 2))
        rect(top, METAL1, x, 0.0, x + SPINE_WIDTH, frame_top)


def main():
    parser = argparse.ArgumentParser(description="Draw the LNA core")
    parser.add_argument("--gds", default="build/gds/lna_core.gds")
    parser.add_argument("--fingers", default="build/gds/lna_core_fingers.csv")
    args = parser.parse_args()
    build(args.gds, args.fingers)


if __name__ == "__main__":
    main()
