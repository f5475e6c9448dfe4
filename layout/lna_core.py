# LNA core layout
import argparse
import math
import os
import sys
import tempfile

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fingers  # noqa: E402

# Sizes (um): device, type, w, l, ng, drain, gate, source, bulk
MOS = [
    ("M_CG", "nmos", 72.0, 0.13, 12, "cgd", "vcg", "rfin", "vss"),
    ("M_A", "nmos", 360.0, 0.13, 36, "x", "ga", "vss", "vss"),
    ("M_B", "nmos", 60.0, 0.13, 10, "x", "gb", "vss", "vss"),
    ("M_C", "nmos", 200.0, 0.13, 20, "out", "vcas", "x", "vss"),
]

# Resistors (um): device, type, w, l, first net, second net
RES = [
    ("R_CG", "rppd", 4.0, 2.8, "vdd", "cgd"),
]

# Port order of the schematic
PORTS = ["vdd", "vss", "rfin", "ga", "gb", "cgd", "vcg", "vcas", "out"]

# Rows from the bottom up, the devices of a row interdigitated
ROWS = [["M_CG"], ["M_A", "M_B"], ["M_C"]]

# Devices with a dummy unit at each end of their row
DUMMY_ROWS = [["M_A", "M_B"]]

# Largest DC current of each S/D net (mA), for wire widths
CURRENT_MA = {"vss": 10.0, "x": 8.0, "out": 8.0, "cgd": 2.0, "rfin": 2.0}

GROUND = "vss"
GATE_CONTACTS = 2      # poly contacts at each end of every finger
CURRENT_DENSITY = 1.0  # mA per um of Metal1 to Metal3 width

# Layers (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}

# Drawing rules used by the script (um)
GRID = 0.005
CUT = 0.19           # Via1 and Via2 size
CUT_SPACE = 0.29     # V1.b1 and V2.b1 hold for any array size
CUT_ENCLOSURE = 0.05
CONTACT = 0.16
CONTACT_SPACE = 0.18
POLY_ENCLOSURE = 0.07
POLY_PAD_GAP = 0.10  # poly pad to the active edge
GATE_METAL_GAP = 0.20  # gate Metal1 to the end of the S/D strips
UNIT_GAP = 0.60
BAR_SPACE = 0.60
BUS_WIDTH = 0.60
BUS_SPACE = 0.40
BUS_CLEARANCE = 0.80  # first gate bus to the S/D bars
TIE_WIDTH = 0.80
TIE_CLEARANCE = 0.60
SPINE_WIDTH = 2.0
JOIN_WIDTH = 0.80
JOIN_SPACE = 0.60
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
    count = int((stop - start + space) // (size + space))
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
    """Bounding boxes of the cell's own polygons on one layer, sorted by x."""
    found = []
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1], depth=0):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append((snap(x0), snap(y0), snap(x1), snap(y1)))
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


def check_table():
    names = [row[0] for row in MOS] + [row[0] for row in RES]
    if len(set(names)) != len(names):
        raise SystemExit("layout: device names repeat in the sizes table")
    for name, kind, w, l, ng, drain, gate, source, bulk in MOS:
        if kind != "nmos":
            raise SystemExit(f"layout: {name} is {kind}; only nmos rows are drawn")
        if bulk != GROUND:
            raise SystemExit(f"layout: {name} has bulk {bulk}; the substrate is {GROUND}")
    placed = [name for row in ROWS for name in row]
    mos_names = [row[0] for row in MOS]
    if sorted(placed) != sorted(mos_names):
        raise SystemExit(f"layout: ROWS place {placed}, the table holds {mos_names}")
    nets = {net for row in MOS for net in row[5:8]} | {net for row in RES for net in row[4:6]}
    for port in PORTS:
        if port not in nets:
            raise SystemExit(f"layout: port {port} is on no device")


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
            requests[cell_name] = ("nmos", {"w": count * finger * 1e-6, "l": l * 1e-6, "ng": count})
    dummy_names = {}
    for row in DUMMY_ROWS:
        tallest = max(row, key=lambda name: mos[name][2] / mos[name][4])
        finger = mos[tallest][2] / mos[tallest][4]
        dummy_names[tuple(row)] = f"dummy_{tallest.lower()}_ng2"
        requests[dummy_names[tuple(row)]] = ("nmos", {"w": 2 * finger * 1e-6,
                                                      "l": mos[tallest][3] * 1e-6, "ng": 2})
    for name, kind, w, l, *_ in RES:
        requests[name.lower()] = (kind, {"w": w * 1e-6, "l": l * 1e-6})
    kit = kit_cells(requests)

    library = gdstk.Library("lna_core", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("lna_core")
    device_cells = {name: gdstk.Cell(name) for name in mos}
    dummy_cell = gdstk.Cell("dummy")

    # Interleave each row's units, the smaller devices spread evenly
    row_units = []
    for row in ROWS:
        cells = {name: [kit[cell_name] for cell_name, _ in unit_plan[name]] for name in row}
        major = max(row, key=lambda name: len(cells[name]))
        total = sum(len(cells[name]) for name in row)
        order = [major] * total
        for name in row:
            if name == major:
                continue
            count = len(cells[name])
            for index in range(count):
                slot = int((index + 0.5) * total / count)
                while order[slot] != major:
                    slot = (slot + 1) % total
                order[slot] = name
        queues = {name: list(cells[name]) for name in row}
        if row in DUMMY_ROWS:
            order = ["dummy"] + order + ["dummy"]
            queues["dummy"] = [kit[dummy_names[tuple(row)]]] * 2
        row_units.append([(name, queues[name].pop(0)) for name in order])

    # Reserve the left margin for the spine, the gate joins and a comb
    most_gates = max(len({mos[name][6] for name in row}) for row in ROWS)
    x_joins = SPINE_WIDTH + SIDE_GAP
    x_comb = x_joins + most_gates * (JOIN_WIDTH + JOIN_SPACE) + SIDE_GAP
    sd_rows = {}
    for index, row in enumerate(ROWS):
        for net in {mos[name][5] for name in row} | {mos[name][7] for name in row}:
            sd_rows.setdefault(net, set()).add(index)
    left_combs = [mos[row[0]][7] for row in ROWS
                  if mos[row[0]][7] != GROUND and len(sd_rows[mos[row[0]][7]]) == 1]
    comb_width = max([wire_width(net) for net in left_combs] + [BUS_WIDTH])
    x_row = x_comb + comb_width + SIDE_GAP

    # Place rows from the bottom up
    tie_rows = [0.0]
    y = TIE_WIDTH
    rows = []
    for row, units in zip(ROWS, row_units):
        gates = []
        for name in row:
            if mos[name][6] not in gates:
                gates.append(mos[name][6])
        height = max(unit.finger_width for unit in (Unit(name, cell, 0, 0) for name, cell in units))
        bus_span = BUS_CLEARANCE + len(gates) * BUS_WIDTH + (len(gates) - 1) * BUS_SPACE
        base = snap(y + TIE_CLEARANCE + bus_span)
        placed = []
        x = x_row
        for name, cell in units:
            probe = Unit(name, cell, 0, 0)

            # Let units of one device share their outer strips, as the schematic's areas assume
            previous = placed[-1] if placed else None
            shared = previous is not None and previous.device == name != "dummy"
            if shared:
                x = snap((previous.strips[-1][0] + previous.strips[-1][1]) / 2
                         - (probe.strips[0][0] + probe.strips[0][1]) / 2)
            unit = Unit(name, cell, x, snap(base + (height - probe.finger_width) / 2))
            if shared:
                previous.metal_right = snap((unit.polys[0][0] + unit.polys[0][1]) / 2
                                            - CONTACT / 2 - POLY_ENCLOSURE)
            placed.append(unit)
            x = snap(x + unit.width + UNIT_GAP)
        rows.append({"names": row, "gates": gates, "base": base, "height": height,
                     "units": placed, "x0": x_row, "x1": snap(x - UNIT_GAP)})
        y = snap(base + height + bus_span + TIE_CLEARANCE)
        tie_rows.append(y)
        y = snap(y + TIE_WIDTH)
    frame_top = y

    # Put the units and their gate straps into the device cells
    for row in rows:
        for unit in row["units"]:
            owner = dummy_cell if unit.device == "dummy" else device_cells[unit.device]
            owner.add(gdstk.Reference(unit.cell, (unit.x, unit.y)))
            draw_gate_ends(owner, unit, row)

    # Lay one S/D bar a net over each row, source below, drain above
    net_rows = {}
    for index, row in enumerate(rows):
        first = mos[row["names"][0]]
        source, drain = first[7], first[5]
        for name in row["names"]:
            if (mos[name][7], mos[name][5]) != (source, drain):
                raise SystemExit(f"layout: {name} does not share the S/D nets of its row")
        row["source"], row["drain"] = source, drain
        count = 2
        bar = (row["height"] - (count - 1) * BAR_SPACE) / count
        row["bars"] = []
        for slot in range(count):
            y0 = snap(row["base"] + slot * (bar + BAR_SPACE))
            net = source if slot % 2 == 0 else drain
            row["bars"].append((net, y0, snap(y0 + bar)))
        for net in (source, drain):
            net_rows.setdefault(net, []).append(index)

    # Place drain combs, then resistors, on the right
    comb_right = {}
    x_right = max(row["x1"] for row in rows)
    for index, row in enumerate(rows):
        if row["drain"] == GROUND:
            raise SystemExit("layout: a drain on the ground net is not drawn")
        if len(net_rows[row["drain"]]) == 1:
            x0 = row["x1"] + SIDE_GAP
            comb_right[index] = (x0, snap(x0 + wire_width(row["drain"])))
    labels = {}
    resistor_boxes = []
    for name, kind, w, l, net_a, net_b in RES:
        index = next((i for i in comb_right if rows[i]["drain"] in (net_a, net_b)), None)
        if index is None:
            raise SystemExit(f"layout: {name} meets no drain comb")
        near = rows[index]["drain"]
        far = net_b if near == net_a else net_a
        box, far_pin = place_resistor(top, kit[name.lower()], rows[index], comb_right[index], name)
        resistor_boxes.append(box)
        labels.setdefault(far, far_pin)
    for index in comb_right:
        x_right = max(x_right, comb_right[index][1])
    for box in resistor_boxes:
        x_right = max(x_right, box[2])
    x_spine_right = snap(x_right + SIDE_GAP + 1.0)

    # Tie the substrate: strips between the rows, spines at both sides
    strip_length = snap(x_spine_right - SIDE_GAP - (SPINE_WIDTH + SIDE_GAP))
    ties = kit_cells({
        "tie_strip": ("ptap1", {"w": strip_length * 1e-6, "l": TIE_WIDTH * 1e-6}),
        "tie_spine": ("ptap1", {"w": frame_top * 1e-6, "l": TIE_WIDTH * 1e-6}),
    })
    draw_ties(top, ties, tie_rows, frame_top, x_spine_right)

    for index, row in enumerate(rows):
        draw_bars(top, row, index, net_rows, comb_right, x_comb, comb_width, x_spine_right,
                  labels)
        draw_gate_buses(top, row, x_joins, labels)
    draw_straps(top, rows, net_rows, labels)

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


def draw_gate_ends(cell, unit, row):
    """Poly pads with contacts at both ends of every finger, joined in Metal1."""
    pad_half = CONTACT / 2 + POLY_ENCLOSURE
    stack = GATE_CONTACTS * CONTACT + (GATE_CONTACTS - 1) * CONTACT_SPACE
    first_contact = GATE_METAL_GAP + CUT_ENCLOSURE
    pads = []
    for x0, x1 in unit.polys:
        centre = (x0 + x1) / 2
        pads.append((centre - pad_half, centre + pad_half))
    reach = BUS_CLEARANCE + len(row["gates"]) * BUS_WIDTH + (len(row["gates"]) - 1) * BUS_SPACE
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


def bus_tracks(row):
    """Gate bus boxes (y0, y1) above and below the row, per gate net."""
    tracks = {}
    for index, net in enumerate(row["gates"]):
        offset = BUS_CLEARANCE + index * (BUS_WIDTH + BUS_SPACE)
        above = row["base"] + row["height"] + offset
        below = row["base"] - offset
        tracks[net] = ((snap(above), snap(above + BUS_WIDTH)), (snap(below - BUS_WIDTH), snap(below)))
    return tracks


def draw_gate_buses(top, row, x_joins, labels):
    mos = {entry[0]: entry for entry in MOS}
    tracks = bus_tracks(row)
    for index, net in enumerate(row["gates"]):
        join_x0 = snap(x_joins + index * (JOIN_WIDTH + JOIN_SPACE))
        join_x1 = snap(join_x0 + JOIN_WIDTH)
        units = [unit for unit in row["units"]
                 if unit.device != "dummy" and mos[unit.device][6] == net]
        right = max(unit.gate_top[2] for unit in units)
        for y0, y1 in tracks[net]:
            rect(top, METAL2, join_x0, y0, right, y1)
            via_array(top, VIA2, join_x0, y0, join_x1, y1)
            for unit in units:
                metal = unit.gate_top if y0 > row["base"] else unit.gate_bottom
                via_array(top, VIA1, metal[0], y0, metal[2], y1)
        (top_y0, top_y1), (bottom_y0, bottom_y1) = tracks[net]
        rect(top, METAL3, join_x0, bottom_y0, join_x1, top_y1)
        labels.setdefault(net, (METAL2, join_x0, top_y0, join_x1 + SIDE_GAP, top_y1))

    # Tie the dummy gates to the ground spines in Metal1
    for unit in row["units"]:
        if unit.device != "dummy":
            continue
        left_side = unit.x < (row["x0"] + row["x1"]) / 2
        for metal in (unit.gate_top, unit.gate_bottom):
            if left_side:
                rect(top, METAL1, SPINE_WIDTH / 2, metal[1], metal[2], metal[3])
            else:
                rect(top, METAL1, metal[0], metal[1], row["spine_right"] + SPINE_WIDTH / 2, metal[3])


def draw_bars(top, row, index, net_rows, comb_right, x_comb, comb_width, x_spine_right, labels):
    row["spine_right"] = x_spine_right
    for net, y0, y1 in row["bars"]:
        x0, x1 = row["x0"], row["x1"]
        if net == GROUND:
            x0 = 0.0
            if index not in comb_right:
                x1 = x_spine_right + SPINE_WIDTH
        elif len(net_rows[net]) == 1 and net == row["source"]:
            x0 = x_comb
        elif len(net_rows[net]) == 1:
            x1 = comb_right[index][1]
        rect(top, METAL2, x0, y0, x1, y1)
        if net == GROUND:
            via_array(top, VIA1, 0.0, y0, SPINE_WIDTH, y1)
            if x1 > x_spine_right:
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
                half = CUT / 2 + CUT_ENCLOSURE
                ys = cut_positions(low + CUT_ENCLOSURE, high - CUT_ENCLOSURE)
                rect(top, METAL1, centre - half, ys[0] - half, centre + half, ys[-1] + half)
                for yc in ys:
                    rect(top, VIA1, centre - CUT / 2, yc - CUT / 2, centre + CUT / 2, yc + CUT / 2)

    # Join the bars of a net that leaves at one side in a comb
    y0 = row["base"]
    y1 = snap(row["base"] + row["height"])
    if row["source"] != GROUND and len(net_rows[row["source"]]) == 1:
        rect(top, METAL2, x_comb, y0, x_comb + comb_width, y1)
        labels.setdefault(row["source"], (METAL2, x_comb, y0, x_comb + comb_width, y1))
    if index in comb_right:
        cx0, cx1 = comb_right[index]
        rect(top, METAL2, cx0, y0, cx1, y1)
        labels.setdefault(row["drain"], (METAL2, cx0, y0, cx1, y1))


def draw_straps(top, rows, net_rows, labels):
    """Metal3 straps for an S/D net shared by several rows."""
    for net, indexes in net_rows.items():
        if net == GROUND or len(indexes) < 2:
            continue
        x0 = max(rows[index]["x0"] for index in indexes)
        x1 = min(rows[index]["x1"] for index in indexes)
        count = max(1, math.ceil((x1 - x0) / STRAP_PITCH))
        share = snap(min(max(2 * JOIN_WIDTH, wire_width(net) / count),
                         (x1 - x0 - (count - 1) * STRAP_SPACE) / count))
        bars = [(y0, y1) for index in indexes for bar_net, y0, y1 in rows[index]["bars"]
                if bar_net == net]
        low = min(y0 for y0, _ in bars)
        high = max(y1 for _, y1 in bars)
        step = (x1 - x0 - share) / (count - 1) if count > 1 else 0.0
        for number in range(count):
            sx0 = snap(x0 + number * step)
            rect(top, METAL3, sx0, low, sx0 + share, high)
            labels.setdefault(net, (METAL3, sx0, low, sx0 + share, high))
            for y0, y1 in bars:
                via_array(top, VIA2, sx0, y0, sx0 + share, y1)


def place_resistor(top, cell, row, comb, name):
    """Resistor turned so that its terminals face the comb and the far side."""
    pins = boxes(cell, PIN[METAL1])
    if len(pins) != 2:
        raise SystemExit(f"layout: {name} PCell has {len(pins)} Metal1 pins, not 2")
    (bx0, by0), (bx1, by1) = cell.bounding_box()

    # Turn by 90 degrees, so the PCell's y becomes -x
    width = by1 - by0
    x = snap(comb[1] + SIDE_GAP + 1.0 + by1)
    y = snap(row["base"] + row["height"] / 2 - (bx0 + bx1) / 2)
    top.add(gdstk.Reference(cell, (x, y), rotation=math.pi / 2))
    placed = []
    for px0, py0, px1, py1 in pins:
        placed.append((snap(x - py1), snap(y + px0), snap(x - py0), snap(y + px1)))
    placed.sort()
    near_pin, far_pin = placed[0], placed[1]

    # Connect the near terminal to the comb in Metal2
    rect(top, METAL2, comb[0], near_pin[1], near_pin[2], near_pin[3])
    via_array(top, VIA1, *near_pin)
    return (snap(x - by1), snap(y + bx0), snap(x - by0), snap(y + bx1)), (METAL1,) + far_pin


def draw_ties(top, kit, tie_rows, frame_top, x_spine_right):
    """Substrate ties between the rows and along both sides, joined in Metal1."""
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
