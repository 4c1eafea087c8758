import klayout.db as db

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2), METAL4: (50, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25)}
VIAS = {METAL1: (VIA1, METAL2), METAL2: (VIA2, METAL3), METAL3: (VIA3, METAL4), METAL4: (VIA4, METAL5)}
GRID = 0.005


# PRIMITIVES
# Coordinates are in um and snapped to the 5 nm drawing grid.

def snap(value):
    return round(value / GRID) * GRID


def pcell(layout, name, **params):
    """One IHP PCell from SG13_dev, parameters as the kit's strings ('2u')."""
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"no PCell {name} in SG13_dev")
    return cell


def place(parent, child, x, y, rotation=0, mirror=False):
    trans = db.DCplxTrans(1, rotation, mirror, snap(x), snap(y))
    parent.insert(db.DCellInstArray(child.cell_index(), trans))
    return trans


def rect(cell, layer, x1, y1, x2, y2):
    box = db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
    cell.shapes(cell.layout().layer(*layer)).insert(box)
    return box


def via(cell, bottom, x, y, cuts=(1, 1)):
    """Via cuts from metal bottom to the next metal up, centred at x, y, with both metals."""
    cut_layer, top = VIAS[bottom]
    size, space = 0.19, 0.22
    columns, rows = cuts
    width = columns * size + (columns - 1) * space
    height = rows * size + (rows - 1) * space
    x0, y0 = x - width / 2, y - height / 2
    for column in range(columns):
        for row in range(rows):
            cx, cy = x0 + column * (size + space), y0 + row * (size + space)
            rect(cell, cut_layer, cx, cy, cx + size, cy + size)
    for layer in (bottom, top):
        rect(cell, layer, x0 - 0.05, y0 - 0.05, x0 + width + 0.05, y0 + height + 0.05)


def label(cell, layer, name, box):
    """A port: text and pin shape on a metal, inside box (a db.DBox)."""
    layout = cell.layout()
    cell.shapes(layout.layer(*PIN[layer])).insert(box)
    cell.shapes(layout.layer(*TEXT[layer])).insert(db.DText(name, box.center().x, box.center().y))


# BLOCKS
# Each block returns its cell and its pins, {net: (metal, db.DBox)}, on the block's edge
# for the top level to reach. Pins are labelled only where the block is drawn alone.


# BIAS AND MIRROR
# Metal1 runs vertical and Metal2 horizontal. The nets between the NWell and the NMOS
# ring use seven lanes at the right, which cross the two tie rings on Metal2.

def bias_mirror(layout):
    cell = layout.create_cell("bias_mirror")
    right, top = 73.0, 73.6
    tracks = {}
    lanes = {"ITAIL": 67.7, "D1": 68.3, "NC": 68.9, "ENB": 69.5, "OUT": 70.1, "EN": 70.7, "SNS": 71.3}
    lane_taps = {net: [] for net in lanes}
    cross_top, cross_bottom = 41.05, 37.3

    # HELPERS
    def boxes(child, layer, x, y):
        region = db.Region(child.begin_shapes_rec(layout.layer(*layer))).merged()
        shift = db.DVector(x, y)
        found = (polygon.bbox().to_dtype(layout.dbu).moved(shift) for polygon in region.each())
        return sorted(found, key=lambda box: box.left)

    def mos(kind, w, l, x, y, ng=1):
        child = pcell(layout, kind, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
        place(cell, child, x, y)
        strips = [box.center().x for box in boxes(child, METAL1, x, y)]
        return strips, boxes(child, GATPOLY, x, y), boxes(child, ACTIV, x, y)[0]

    def wire(x, y1, y2, width=0.16):
        if abs(y2 - y1) > 0.001:
            rect(cell, METAL1, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))

    def track(net, y, *xs, width=0.38):
        entry = tracks.setdefault((net, round(y, 3)), [width, []])
        entry[0] = max(entry[0], width)
        entry[1].extend(xs)

    def tap(net, x, y_from, y_track, width=0.38):
        wire(x, y_from, y_track)
        via(cell, METAL1, x, y_track)
        track(net, y_track, x, width=width)

    def to_lane(net, y):
        tap(net, lanes[net], y, y)
        lane_taps[net].append(y)

    def gate(box, up=True):
        cx = box.center().x
        y1, y2 = (box.top, box.top + 0.32) if up else (box.bottom - 0.32, box.bottom)
        cy = (y1 + y2) / 2
        rect(cell, GATPOLY, min(box.left, cx - 0.15), y1, max(box.right, cx + 0.15), y2)
        rect(cell, CONT, cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
        rect(cell, METAL1, cx - 0.15, cy - 0.15, cx + 0.15, cy + 0.15)
        return cx, cy

    def dummy(device, up=True):
        strips, gates, active = device
        cx, cy = gate(gates[0], up)
        for x in strips:
            wire(x, active.top if up else active.bottom, cy)
        rect(cell, METAL1, strips[0] - 0.08, cy - 0.15, strips[-1] + 0.08, cy + 0.15)
        return cx, cy

    def tie_strip(kind, x1, y1, x2, y2):
        child = pcell(layout, kind, w=f"{x2 - x1:g}u", l=f"{y2 - y1:g}u")
        place(cell, child, x1, y1)

    # MIRROR TOP AND CASCODE ROWS
    # One column per unit: the 10u/2u top over a 5u/0.5u quarter of its branch's cascode,
    # with IREF and IFUSE interleaved at the centre of each half.
    x0, pitch = 2.7, 3.0
    upper, lower = 71.1, 58.0
    gate_line, ring_top = upper + 0.34, 72.3
    channel = {"M": 60.65, "B": 59.95, "R": 59.25, "F": 58.55}
    bundle = {"NC": 52.66, "NG": 51.86, "IB": 51.06, "IREF": 50.26, "IFUSE": 49.46}
    output = {"M": "NG", "B": "IB", "R": "IREF", "F": "IFUSE"}
    columns = "D" + "MBFRRFBMMBFRRFBM" + "D"
    for k, branch in enumerate(columns):
        x = x0 + pitch * k
        unit = mos("pmos", 10, 2, x, upper - 10)
        cascode = mos("pmos", 5, 0.5, x + 2.38, lower - 5)   # source under the unit's drain
        (source, drain), gates, _ = unit
        wire(source, upper, ring_top + 0.1)
        wire(drain, upper - 10, lower)
        if branch == "D":
            dummy(unit)
            wire(drain, upper, ring_top + 0.1)
            dummy(cascode, up=False)
            continue
        cx, cy = gate(gates[0])
        via(cell, METAL1, cx, cy)
        track("NG", cy, cx)
        via(cell, METAL1, drain, channel[branch])
        track("X" + branch, channel[branch], drain)
        (_, cascode_drain), cascode_gates, _ = cascode
        cx, cy = gate(cascode_gates[0], up=False)
        via(cell, METAL1, cx, cy)
        track("NC", cy, cx, width=0.5)
        net = output[branch]
        tap(net, cascode_drain, lower - 5, bundle[net], width=0.5)

    # OTA tail and start-up sense copy
    for k, w, net, y in ((18, 5, "ITAIL", 60.65), (19, 2, "SNS", 59.95)):
        (source, drain), gates, _ = mos("pmos", w, 2, x0 + pitch * k, upper - w)
        wire(source, upper, ring_top + 0.1)
        cx, cy = gate(gates[0])
        via(cell, METAL1, cx, cy)
        track("NG", cy, cx)
        tap(net, drain, upper - w, y)
        to_lane(net, y)

    # NG from the master cascode up to the gate line
    tap("NG", 2.1, bundle["NG"], gate_line)
    tap("NG", 2.1, bundle["NG"], bundle["NG"])
    for net, y in bundle.items():
        track(net, y, 0.0, width=0.5)
    to_lane("NC", bundle["NC"])

    # ENABLE AND START-UP PMOS
    logic_low = {"NC": 52.66, "NG": 51.86, "VDD": 51.06, "ENB": 50.26, "SNS": 49.46, "OUT": 48.66}
    logic_high = {"EN": 56.0, "SNS": 56.7}
    logic = ((0.5, 0.13, 58.0, "EN", "ENB"),      # xminvp
             (1, 0.13, 59.5, "EN", "NG"),         # xmoffng
             (1, 0.13, 61.0, "EN", "NC"),         # xmoffnc
             (0.3, 0.13, 62.5, "EN", "SNS"),      # xmhold
             (0.5, 1, 64.0, "SNS", "OUT"))        # xmkick
    for w, l, x, gate_net, drain_net in logic:
        (source, drain), gates, _ = mos("pmos", w, l, x, 54.0)
        cx, cy = gate(gates[0])
        tap(gate_net, cx, cy, logic_high[gate_net])
        tap("VDD", source, 54.0, logic_low["VDD"])
        tap(drain_net, drain, 54.0, logic_low[drain_net])
    for net in ("ENB", "SNS", "OUT"):
        to_lane(net, logic_low[net])
    for net, y in logic_high.items():
        to_lane(net, y)
    via(cell, METAL1, 72.2, logic_low["VDD"])
    track("VDD", logic_low["VDD"], 72.2)
    track("EN", logic_high["EN"], right, width=0.5)

    # OTA INPUT PAIR
    # xmin1 (A) and xmin2 (B) as two 4u halves each, ABBA between dummies.
    ota_y = 42.2
    ota_tracks = {"ITAIL": 42.8, "D1": 44.2, "OUT": 45.6}
    ib_gates = []
    for j, role in enumerate("DABBAD"):
        x = 49.6 + 3.0 * j
        device = mos("pmos", 4, 2, x, ota_y)
        (source, drain), gates, _ = device
        if role == "D":
            cx, cy = dummy(device)
            if j == 0:
                rect(cell, METAL1, 48.5, cy - 0.15, source, cy + 0.15)
            else:
                via(cell, METAL1, cx, cy)
                via(cell, METAL1, 72.2, cy)
                track("VDD", cy, cx, 72.2)
            continue
        via(cell, METAL1, source, ota_tracks["ITAIL"])
        track("ITAIL", ota_tracks["ITAIL"], source)
        net = "D1" if role == "A" else "OUT"
        via(cell, METAL1, drain, ota_tracks[net])
        track(net, ota_tracks[net], drain)
        cx, cy = gate(gates[0], up=(role == "B"))
        via(cell, METAL1, cx, cy)
        if role == "A":
            vref_y = cy
            track("VREF", cy, cx, right, width=0.5)
        else:
            ib_gates.append((cx, cy))
            track("IB", cy, cx)
    for net, y in ota_tracks.items():
        to_lane(net, y)
    tap("IB", *ib_gates[0], bundle["IB"], width=0.5)   # left of the enable PMOS

    # NMOS: ENABLE AND OFF-STATE
    small_low = {"VSS": 31.5, "ENB": 30.8, "OUT": 30.1, "ITAIL": 29.4, "D1": 28.7}
    small_high = {"EN": 34.1, "ENB": 34.8}
    small = ((0.3, 49.6, "EN", "ENB"),            # xminvn
             (1, 51.0, "ENB", "OUT"),             # xmoffout
             (0.3, 52.4, "ENB", "ITAIL"),         # xmofftail
             (0.3, 53.8, "ENB", "D1"))            # xmoffd1
    for w, x, gate_net, drain_net in small:
        (source, drain), gates, _ = mos("nmos", w, 0.13, x, 33.0 - w)
        cx, cy = gate(gates[0])
        tap(gate_net, cx, cy, small_high[gate_net])
        tap("VSS", source, 33.0 - w, small_low["VSS"])
        tap(drain_net, drain, 33.0 - w, small_low[drain_net])
    for net in ("ENB", "OUT", "ITAIL", "D1"):
        to_lane(net, small_low[net])
    for net, y in small_high.items():
        to_lane(net, y)

    # OTA LOADS
    # Cross-coupled quad of 1u/3u halves, xmld1 (A) and xmld2 (B), dummies at the row ends.
    for row_y, order in ((26.0, "DABD"), (20.0, "DBAD")):
        for k, role in enumerate(order):
            device = mos("nmos", 1, 3, 49.6 + 4.0 * k, row_y)
            (source, drain), gates, _ = device
            tap("VSS", source, row_y, row_y - 0.7)
            if role == "D":
                dummy(device)
                continue
            cx, cy = gate(gates[0])
            via(cell, METAL1, cx, cy)
            track("D1", cy, cx)
            tap("D1" if role == "A" else "OUT", drain, row_y, row_y - (1.4 if role == "A" else 2.1))
        to_lane("D1", row_y + 1.34)
        to_lane("D1", row_y - 1.4)
        to_lane("OUT", row_y - 2.1)

    # COMMON-SOURCE STAGE
    (source_left, drain, source_right), gates, _ = mos("nmos", 10, 1, 49.6, 9.0, ng=2)
    for box in gates:
        cx, cy = gate(box)
        via(cell, METAL1, cx, cy)
        track("OUT", cy, cx)
    to_lane("OUT", cy)
    tap("VSS", source_left, 9.0, 8.3)
    tap("VSS", source_right, 9.0, 8.3)
    tap("NC", drain, 9.0, 7.6)
    to_lane("NC", 7.6)

    # START-UP SINK
    (source, drain), gates, _ = mos("nmos", 0.15, 20, 49.45, 3.0)
    wire(source, 3.15, 1.15)
    tap("SNS", drain, 3.0, 5.0)
    to_lane("SNS", 5.0)
    cx, cy = gate(gates[0])
    tap("EN", cx, cy, 4.3)
    to_lane("EN", 4.3)

    # NMOS sources to the ring
    for y in (31.5, 25.3, 19.3, 8.3):
        via(cell, METAL1, 48.5, y)
        track("VSS", y, 48.5)

    # LANES
    for net, x in lanes.items():
        upper_end, lower_end = max(lane_taps[net]), min(lane_taps[net])
        wire(x, upper_end, cross_top)
        via(cell, METAL1, x, cross_top)
        rect(cell, METAL2, x - 0.15, cross_bottom, x + 0.15, cross_top)
        via(cell, METAL1, x, cross_bottom)
        wire(x, cross_bottom, lower_end)

    # COMPENSATION CAPACITOR
    # OUT is the top plate, brought out on TopMetal1 to the right and down to Metal2.
    cap_out = small_low["OUT"]
    place(cell, pcell(layout, "cmim", w="44u", l="44u"), 1.0, 2.3)
    rect(cell, TOPMETAL1, 44.0, cap_out - 1.0, 47.6, cap_out + 1.0)
    rect(cell, METAL5, 45.9, cap_out - 0.6, 47.1, cap_out + 0.6)
    rect(cell, TOPVIA1, 46.29, cap_out - 0.21, 46.71, cap_out + 0.21)
    for metal in (METAL4, METAL3, METAL2):
        via(cell, metal, 46.5, cap_out, cuts=(2, 2))
    track("OUT", cap_out, 46.5)
    rect(cell, METAL5, 10.0, 0.2, 16.0, 1.8)   # bottom plate tab over the VSS rail
    for metal in (METAL4, METAL3, METAL2):
        via(cell, metal, 13.0, 0.8, cuts=(9, 2))

    # WELL AND SUBSTRATE TIES
    # The tie strips stop 0.3 short of each other at the corners, where Metal1 (and pSD
    # for the ptap ring) joins them.
    rect(cell, NWELL, 0.0, 47.5, right, top)
    rect(cell, NWELL, 47.6, 39.3, right, 47.5)
    for x1, y1, x2, y2 in ((0.3, 72.3, 72.7, 73.3), (0.3, 49.1, 1.3, 72.0),
                           (0.3, 47.8, 49.0, 48.8), (48.0, 40.9, 49.0, 47.5),
                           (48.0, 39.6, 72.7, 40.6), (71.7, 40.9, 72.7, 72.0)):
        tie_strip("ntap1", x1, y1, x2, y2)
    for x1, y1, x2, y2 in ((0.3, 72.3, 72.7, 73.3), (0.3, 47.8, 1.3, 73.3),
                           (0.3, 47.8, 49.0, 48.8), (48.0, 39.6, 49.0, 48.8),
                           (48.0, 39.6, 72.7, 40.6), (71.7, 39.6, 72.7, 73.3)):
        rect(cell, METAL1, x1 + 0.08, y1 + 0.08, x2 - 0.08, y2 - 0.08)
    for x1, y1, x2, y2 in ((48.0, 0.3, 72.7, 1.3), (48.0, 37.8, 72.7, 38.8),
                           (48.0, 1.6, 49.0, 37.5), (71.7, 1.6, 72.7, 37.5)):
        tie_strip("ptap1", x1, y1, x2, y2)
    for x1, y1, x2, y2 in ((48.0, 0.3, 72.7, 1.3), (48.0, 37.8, 72.7, 38.8),
                           (48.0, 0.3, 49.0, 38.8), (71.7, 0.3, 72.7, 38.8)):
        rect(cell, METAL1, x1 + 0.08, y1 + 0.08, x2 - 0.08, y2 - 0.08)
        rect(cell, PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)

    # RAILS
    rect(cell, METAL2, 0.0, ring_top, right, ring_top + 1.0)
    for k in range(36):
        via(cell, METAL1, 1.0 + 2.0 * k, ring_top + 0.5)
    rect(cell, METAL2, 0.0, 0.0, right, 1.6)
    for k in range(12):
        via(cell, METAL1, 49.5 + 2.0 * k, 0.8)

    # TRACKS
    for (net, y), (width, xs) in tracks.items():
        x1, x2 = max(0.0, min(xs) - 0.2), min(right, max(xs) + 0.2)
        rect(cell, METAL2, x1, y - width / 2, x2, y + width / 2)

    pins = {
        "VDD": (METAL2, db.DBox(0.0, ring_top, 1.0, ring_top + 1.0)),
        "VSS": (METAL2, db.DBox(0.0, 0.0, 1.0, 1.6)),
        "VREF": (METAL2, db.DBox(right - 1.0, vref_y - 0.25, right, vref_y + 0.25)),
        "EN": (METAL2, db.DBox(right - 1.0, logic_high["EN"] - 0.25, right, logic_high["EN"] + 0.25)),
    }
    for net, y in bundle.items():
        pins[net] = (METAL2, db.DBox(0.0, y - 0.25, 1.0, y + 0.25))
    return cell, pins



def resistors_refleg(layout):
    cell = layout.create_cell("resistors_refleg")
    unit = pcell(layout, "rppd", w="2u", l="1.655u")
    segment = pcell(layout, "rppd", w="2u", l="1.655u")   # R_REF
    select = pcell(layout, "nmos", w="8u", l="0.13u", ng="1")
    cascode = pcell(layout, "nmosHV", w="20u", l="0.45u", ng="2")       # two 10 um fingers
    isolation = pcell(layout, "nmosHV", w="40u", l="0.45u", ng="4")     # four 10 um fingers
    precharge = pcell(layout, "nmos", w="2u", l="0.13u", ng="1")

    # ARRAY PLAN
    # Rows from the bottom, B for R_B, C for R_C, R for R_REF. Every row is mirror
    # symmetric and the array is symmetric top to bottom, so all three centroids coincide.
    # A chain is its first net, the channel of its first head, and its units in series
    # order. A name after a unit takes the node after that unit out of the array.
    rows = ("CBCBBBBBCBC", "CBCRRBRRCBC", "CBCRRBRRCBC", "CBCBBBBBCBC")
    chains = (
        ("IB", 4, [(3, 1), (2, 1), (1, 1), (0, 1), (0, 3), (0, 4), (0, 5), (1, 5), (2, 5), (3, 5),
                   (3, 4), (3, 3), (3, 6), (3, 7), (3, 9), (2, 9), (1, 9), (0, 9), (0, 7), (0, 6), "VSS"]),
        ("NG", 0, [(0, 0), (1, 0), (2, 0), (3, 0), (3, 2), (2, 2), (1, 2), (0, 2),
                   (0, 8), (1, 8), (2, 8), (3, 8), (3, 10), (2, 10), (1, 10), (0, 10), "NC"]),
        # The first two, the first four and all eight R_REF units each have their centroid
        # at the array's centre.
        ("RT", 1, [(1, 4), (2, 6), "TLO", (2, 4), (1, 6), "TNOM", (1, 3), (2, 7), (2, 3), (1, 7), "THI"]),
    )
    for kind, (_, _, items) in zip("BCR", chains):
        units = [item for item in items if isinstance(item, tuple)]
        assert sorted(units) == [(row, position) for row, line in enumerate(rows)
                                 for position, unit in enumerate(line) if unit == kind]

    pitch_x = 2.35                     # pSD and EXTBlock of neighbours overlap
    track_pitch, track_width = 0.8, 0.5
    ring_width = 1.0
    unit_gap = 0.5                     # unit pSD to the ring's pSD
    head_low, head_high = -0.43, 2.085
    column_x0 = 0.03 + ring_width + 0.8
    columns = len(rows[0]) + 2

    def column_x(position):
        return column_x0 + (position + 1) * pitch_x

    # LOAD PLAN
    # A column per tap with its switch under its cascode, then the isolation replica over the
    # precharge copy. Positions are the left edges of the devices' active areas.
    separator = column_x0 + (columns - 1) * pitch_x + 2.0 + 0.8
    taps = {"TLO": "TAP_LO", "TNOM": "TAP_NOM", "THI": "TAP_HI"}   # cascode drain net, switch gate port
    finger_pitch = 0.83                # hv strips
    cascode_pitch = 2.3
    cascode_x = {node: separator + ring_width + 0.8 + cascode_pitch * k for k, node in enumerate(taps)}
    isolation_x = cascode_x["THI"] + cascode_pitch
    enable_x = isolation_x + 3.92      # gate contact right of the last finger
    supply_x = isolation_x + 4.4
    width = supply_x + 0.8 + ring_width + 0.03

    # NODES
    # A node joins heads in one channel. Channel k lies below row k.
    nodes = []
    for start, channel, items in chains:
        node = {"channel": channel, "heads": [], "exit": start}
        nodes.append(node)
        for item in items:
            if isinstance(item, str):
                node["exit"] = item
                continue
            row, position = item
            assert channel in (row, row + 1)
            node["heads"].append(item)
            channel = row + 1 if channel == row else row
            node = {"channel": channel, "heads": [item], "exit": None}
            nodes.append(node)

    def stub_x(node, head):
        row, position = head
        return column_x(position) + (1.55 if node["channel"] == row else 0.45)

    exits = {"IB": 0.0, "NG": 0.0, "NC": 0.0, "RT": isolation_x + 0.15}
    exits.update((node, x + 0.15) for node, x in cascode_x.items())
    tracks = {channel: [] for channel in range(len(rows) + 1)}
    for node in nodes:
        (row, position), *others = node["heads"]
        if node["exit"] is None and others[0][1] == position:
            node["kind"] = "strap"
        elif node["exit"] is None and others[0][0] == row and abs(others[0][1] - position) == 1:
            node["kind"] = "bridge"
        elif node["exit"] == "VSS":
            assert node["channel"] == 0
            node["kind"] = "drop"
        else:
            node["kind"] = "track"
            xs = [stub_x(node, head) for head in node["heads"]]
            if node["exit"]:
                xs.append(exits[node["exit"]])
            node["span"] = (max(min(xs) - 0.35, 0.0), max(xs) + 0.35)

    # Left-edge track assignment
    for node in sorted((node for node in nodes if node["kind"] == "track"), key=lambda node: node["span"][0]):
        left, right = node["span"]
        used = tracks[node["channel"]]
        index = next((i for i, last in enumerate(used) if last + 0.3 <= left), len(used))
        if index == len(used):
            used.append(right)
        else:
            used[index] = right
        node["track"] = index

    # ROW HEIGHTS
    # Inner channels share one height so the active rows sit on an even pitch.
    inner = max(len(tracks[channel]) for channel in range(1, len(rows)))
    heights = [len(tracks[0])] + [inner] * (len(rows) - 1) + [len(tracks[len(rows)])]
    row_y = [0.03 + ring_width + unit_gap + 0.61]
    for count in heights:
        row_y.append(row_y[-1] + head_high + max(count, 1) * track_pitch - head_low)
    height = row_y[-1] + 2.265 + unit_gap + ring_width + 0.03

    def y_of(row):
        return row_y[row + 1]

    def track_y(channel, index):
        return y_of(channel - 1) + head_high + track_pitch / 2 + index * track_pitch

    # RESISTOR ARRAY
    # A dummy row lies below and above the array and every row ends in a dummy unit.
    # Dummy heads sit on VSS, so LVS drops them.
    for line in range(len(rows) + 2):
        for column in range(columns):
            active = 0 < line <= len(rows) and 0 < column <= len(rows[0])
            kind = rows[line - 1][column - 1] if active else "dummy"
            x, y = column_x0 + column * pitch_x, row_y[line]
            place(cell, segment if kind == "R" else unit, x, y)
            # R_REF heads are strapped over the whole column, so a segment of another
            # width still meets its stubs.
            if kind == "R":
                rect(cell, METAL1, x + 0.02, y + head_low, x + 1.98, y - 0.13)
                rect(cell, METAL1, x + 0.02, y + 1.785, x + 1.98, y + head_high)

    inside_left, inside_right = 0.03 + ring_width - 0.2, separator + 0.2
    for row in range(len(rows)):
        y = y_of(row)
        for low, high in ((y + head_low, y - 0.13), (y + 1.785, y + head_high)):
            rect(cell, METAL1, inside_left, low, column_x0 + 1.0, high)
            rect(cell, METAL1, column_x(len(rows[0])) + 1.0, low, inside_right, high)
    bottom, top = row_y[0], row_y[-1]
    rect(cell, METAL1, inside_left, 0.5, inside_right, bottom - 0.13)
    rect(cell, METAL1, inside_left, bottom + 1.785, inside_right, bottom + head_high)
    rect(cell, METAL1, inside_left, top + head_low, inside_right, top - 0.13)
    rect(cell, METAL1, inside_left, top + 1.785, inside_right, height - 0.5)

    # ARRAY WIRING
    pins = {}
    for node in nodes:
        channel, heads = node["channel"], node["heads"]
        if node["kind"] == "strap":
            x = column_x(heads[0][1])
            rect(cell, METAL1, x + 0.3, y_of(channel - 1) + 2.0, x + 1.7, y_of(channel) - 0.2)
            continue
        if node["kind"] == "bridge":
            row = heads[0][0]
            low = y_of(row) + (head_low if channel == row else 1.785)
            x = column_x(min(position for row, position in heads))
            rect(cell, METAL1, x + 1.5, low, x + pitch_x + 0.5, low + 0.3)
            continue
        if node["kind"] == "drop":
            x = stub_x(node, heads[0])
            rect(cell, METAL1, x - 0.15, bottom + 2.0, x + 0.15, y_of(channel) - 0.2)
            continue
        y = track_y(channel, node["track"])
        left, right = node["span"]
        rect(cell, METAL2, left, y - track_width / 2, right, y + track_width / 2)
        for head in heads:
            x = stub_x(node, head)
            if channel == head[0]:
                rect(cell, METAL1, x - 0.15, y - 0.145, x + 0.15, y_of(channel) - 0.2)
            else:
                rect(cell, METAL1, x - 0.15, y_of(channel - 1) + 2.0, x + 0.15, y + 0.145)
            via(cell, METAL1, x, y, cuts=(2, 1))
        if left == 0.0:
            pins[node["exit"]] = (METAL2, db.DBox(0.0, y - track_width / 2, 1.0, y + track_width / 2))
        node["y"] = y
    routed = {node["exit"]: node for node in nodes if node["kind"] == "track" and node["exit"]}

    # GUARD RING
    def tie(x1, y1, x2, y2):
        rect(cell, ACTIV, x1, y1, x2, y2)
        rect(cell, PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
        rect(cell, METAL1, x1, y1, x2, y2)
        along_x = x2 - x1 > y2 - y1
        length = (x2 - x1) if along_x else (y2 - y1)
        count = int((length - 0.6) / 0.4) + 1
        start = (length - (count - 1) * 0.4) / 2
        for i in range(count):
            if along_x:
                cx, cy = x1 + start + i * 0.4, (y1 + y2) / 2
            else:
                cx, cy = (x1 + x2) / 2, y1 + start + i * 0.4
            rect(cell, CONT, cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)

    edge = 0.03
    tie(edge, edge, width - edge, edge + ring_width)
    tie(edge, height - edge - ring_width, width - edge, height - edge)
    for x in (edge, separator, width - edge - ring_width):
        tie(x, edge + ring_width, x + ring_width, height - edge - ring_width)
    ring_top = edge + ring_width

    # TAP SWITCHES
    # Drain on the left strip, under the cascode's middle strip, source strapped down to the
    # ring. The gate is contacted under the drain to keep clear of the source strap.
    device_y = ring_top + 1.5
    hv_y = device_y + 8.0 + 0.92       # thick oxide 0.4 above the switches
    hv_top = hv_y + 10.0
    for node, gate in taps.items():
        x = cascode_x[node] + finger_pitch
        place(cell, select, x, device_y)
        rect(cell, METAL1, x + 0.53, ring_top - 0.1, x + 0.79, device_y + 0.1)
        drain_x = x + 0.15
        rect(cell, METAL1, drain_x - 0.08, device_y + 7.9, drain_x + 0.08, hv_y + 0.1)
        rect(cell, GATPOLY, x - 0.01, device_y - 0.6, x + 0.47, device_y - 0.18)
        rect(cell, CONT, drain_x - 0.08, device_y - 0.5, drain_x + 0.08, device_y - 0.34)
        rect(cell, METAL1, drain_x - 0.145, device_y - 1.045, drain_x + 0.145, device_y - 0.29)
        via(cell, METAL1, drain_x, device_y - 0.9)
        rect(cell, METAL2, drain_x - 0.25, 0.0, drain_x + 0.25, device_y - 0.755)
        pins[gate] = (METAL2, db.DBox(drain_x - 0.25, 0.0, drain_x + 0.25, 1.0))

    # HV DEVICES
    # Strips of one net are joined on Metal2 across the fingers. A track below the devices
    # reaches its strip on Metal1 past the lv row, one above them on Metal2.
    def hv_strips(x, fingers):
        return [x + 0.15 + k * finger_pitch for k in range(fingers + 1)]

    def gate_bar(x, fingers, side, contact_x):
        """Poly across every finger beyond the bottom (side -1) or top (+1), contacted at contact_x."""
        edge = hv_top if side > 0 else hv_y
        y = edge + side * 0.34
        gates = [x + 0.34 + k * finger_pitch for k in range(fingers)]
        for gate in gates:
            rect(cell, GATPOLY, gate, min(edge, y + side * 0.15), gate + 0.45, max(edge, y + side * 0.15))
        rect(cell, GATPOLY, min(gates[0], contact_x - 0.15), min(edge + side * 0.1, y + side * 0.15),
             max(gates[-1] + 0.45, contact_x + 0.15), max(edge + side * 0.1, y + side * 0.15))
        rect(cell, CONT, contact_x - 0.08, y - 0.08, contact_x + 0.08, y + 0.08)
        rect(cell, METAL1, contact_x - 0.13, y - 0.13, contact_x + 0.13, y + 0.13)
        return y

    def join(xs, y):
        for x in xs:
            via(cell, METAL1, x, y)
        rect(cell, METAL2, xs[0] - 0.145, y - 0.145, xs[-1] + 0.145, y + 0.145)

    def to_track(net, x):
        """Strip at x to its net's track, and the height inside the device to join the strips at."""
        y = routed[net]["y"]
        inside = min(max(y, hv_y + 0.4), hv_top - 0.4)
        if y < hv_y:
            rect(cell, METAL1, x - 0.08, y, x + 0.08, hv_y + 0.1)
            via(cell, METAL1, x, y)
        elif y > hv_top:
            rect(cell, METAL2, x - 0.145, inside, x + 0.145, y)
        return inside

    # Cascodes, drain on the outer strips, gates on one Metal1 line to VDD
    for node in taps:
        x = cascode_x[node]
        place(cell, cascode, x, hv_y)
        outer = hv_strips(x, 2)[::2]
        join(outer, to_track(node, outer[0]))
        supply_y = gate_bar(x, 2, +1, x + 0.565)
    rect(cell, METAL1, cascode_x["TLO"] + 0.565, supply_y - 0.13, supply_x, supply_y + 0.13)
    via(cell, METAL1, supply_x, supply_y)
    rect(cell, METAL2, supply_x - 0.145, supply_y - 0.25, width, supply_y + 0.25)
    pins["VDD"] = (METAL2, db.DBox(width - 1.0, supply_y - 0.25, width, supply_y + 0.25))

    # Isolation replica, RT on the outer and middle strips, REF on the other two, gate on EN
    place(cell, isolation, isolation_x, hv_y)
    strips = hv_strips(isolation_x, 4)
    join(strips[::2], to_track("RT", strips[0]))
    join(strips[1::2], hv_top - 0.4)
    trunk_x = strips[3]
    rect(cell, METAL2, trunk_x - 0.25, hv_top - 0.4, trunk_x + 0.25, height)
    pins["REF"] = (METAL2, db.DBox(trunk_x - 0.25, height - 1.0, trunk_x + 0.25, height))
    enable_y = gate_bar(isolation_x, 4, -1, enable_x)
    via(cell, METAL1, enable_x, enable_y)
    rect(cell, METAL1, enable_x - 0.145, enable_y - 0.3, enable_x + 0.145, enable_y + 0.13)   # pad grown for M1.d
    rect(cell, METAL2, enable_x - 0.25, 0.0, enable_x + 0.25, enable_y + 0.145)
    pins["EN"] = (METAL2, db.DBox(enable_x - 0.25, 0.0, enable_x + 0.25, 1.0))
    rt_x = strips[0]
    rect(cell, METAL2, rt_x - 0.25, 0.0, rt_x + 0.25, routed["RT"]["y"])
    pins["RT"] = (METAL2, db.DBox(rt_x - 0.25, 0.0, rt_x + 0.25, 1.0))

    # One thick-oxide region over the hv devices and their gate contacts
    rect(cell, THICKGATEOX, cascode_x["TLO"] - 0.27, hv_y - 0.52, enable_x + 0.25, hv_top + 0.52)

    # PRECHARGE COPY
    # Under the isolation replica's first REF strip, gate tied to the source through a bar
    # under the device.
    x, y = isolation_x + finger_pitch, hv_y - 0.92 - 2.0
    place(cell, precharge, x, y)
    rect(cell, GATPOLY, x + 0.34, y - 0.6, x + 0.81, y - 0.18)
    rect(cell, CONT, x + 0.58, y - 0.5, x + 0.74, y - 0.34)
    rect(cell, METAL1, x + 0.53, ring_top - 0.1, x + 0.79, y + 0.1)
    rect(cell, METAL1, x + 0.07, y + 1.9, x + 0.23, hv_y + 0.1)

    # GROUND PIN
    for x in (3.0, 5.0):
        via(cell, METAL1, x, edge + ring_width / 2, cuts=(3, 2))
    rect(cell, METAL2, 2.0, 0.0, 6.0, edge + ring_width)
    pins["VSS"] = (METAL2, db.DBox(2.0, 0.0, 6.0, edge + ring_width))
    return cell, pins


def latch(layout):
    cell = layout.create_cell("dulfuse_latch")

    # DRAWING HELPERS
    def box(layer, x1, y1, x2, y2):
        rect(cell, layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def hline(layer, y, x1, x2, width=0.3):
        box(layer, x1, y - width / 2, x2, y + width / 2)

    def vline(layer, x, y1, y2, width=0.16):
        box(layer, x - width / 2, y1, x + width / 2, y2)

    def via1(x, y, cuts=(1, 1)):
        via(cell, METAL1, x, y, cuts)

    def size(value):
        return f"{round(value, 3):g}u"

    def mos(kind, x, top, w, l, ng=1):
        """A transistor with its first strip centred at x and its active top at top."""
        finger = w / ng
        place(cell, pcell(layout, kind, w=size(w), l=size(l), ng=str(ng)), x - 0.15, top - finger)
        pitch = l + 0.38
        return {
            "strips": [x + k * pitch for k in range(ng + 1)],
            "gates": [x + 0.19 + l / 2 + k * pitch for k in range(ng)],
            "l": l,
            "top": top,
            "bottom": top - finger,
        }

    def gate_contact(device, k, side):
        """Poly pad, contact and Metal1 beyond one end of finger k (side +1 top, -1 bottom)."""
        x, l = device["gates"][k], device["l"]
        edge = device["top"] if side > 0 else device["bottom"]
        y = edge + side * 0.34
        half = max(l, 0.3) / 2
        box(GATPOLY, x - l / 2, edge, x + l / 2, y + side * 0.15)
        box(GATPOLY, x - half, edge + side * 0.1, x + half, y + side * 0.15)
        box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        box(METAL1, x - 0.13, y - 0.13, x + 0.13, y + 0.13)
        return x, y

    def gate_bar(device, side, x):
        """One poly bar across every finger, contacted at x."""
        l = device["l"]
        edge = device["top"] if side > 0 else device["bottom"]
        y = edge + side * 0.34
        for gate in device["gates"]:
            box(GATPOLY, gate - l / 2, edge, gate + l / 2, y + side * 0.15)
        box(GATPOLY, min(device["gates"][0] - l / 2, x - 0.15), edge + side * 0.1,
            max(device["gates"][-1] + l / 2, x + 0.15), y + side * 0.15)
        box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        box(METAL1, x - 0.13, y - 0.13, x + 0.13, y + 0.13)
        return y

    def strip(device, k, y):
        """Strip k carried on Metal1 from the active to y."""
        x = device["strips"][k]
        vline(METAL1, x, device["top"] if y > device["top"] else device["bottom"], y)
        return x

    def tap(name, x1, y1, x2, y2):
        place(cell, pcell(layout, name, w=size(x2 - x1), l=size(y2 - y1)), x1, y1)

    # FLOORPLAN
    # Drawn about the axis x = 0, top edge at y = top, then moved to the origin.
    left, right, top, bottom = -9.5, 9.5, 8.5, -32.2
    vdd_x, vss_x = left + 0.5, right - 0.5
    en_b_x, strobe_b_x = left + 1.65, right - 1.65

    # SUPPLY RAILS
    vss_rails = [(top - 1.0, top), (-11.5, -10.7), (-17.6, -16.8), (-22.2, -21.3), (bottom, bottom + 1.0)]
    vdd_rails = [(5.1, 6.1), (-23.7, -22.7)]
    for y1, y2 in vss_rails:
        box(METAL1, left, y1, right, y2)
        tap("ptap1", left + 0.3, y1 + 0.05, right - 0.3, y2 - 0.05)
        via1(vss_x, (y1 + y2) / 2, (2, 1))
    for y1, y2 in vdd_rails:
        box(METAL1, left, y1, right, y2)
        tap("ntap1", -7.0, y1, 7.0, y2)
        via1(vdd_x, (y1 + y2) / 2, (2, 2))
    vline(METAL2, vdd_x, bottom, top, 1.0)
    vline(METAL2, vss_x, bottom, top, 1.0)
    # The corner under the left tail half is left out of the well for xofft.
    box(NWELL, -8.2, -7.76, 8.2, 6.34)
    box(NWELL, -4.8, -9.6, 8.2, -7.76)
    box(NWELL, -7.2, -26.45, 7.2, -22.46)

    # INPUT PULL-DOWNS
    # INP, VSS, INN on one diffusion under the input pins.
    off = mos("nmos", -0.51, 7.1, 0.6, 0.13, ng=2)
    strip(off, 1, top - 1.0)
    for x in (-0.51, 0.51):
        box(METAL1, x - 0.145, 6.74, x + 0.145, 7.3)
    for x in (-1.2, 1.2):
        via1(x, 6.95)
    hline(METAL1, 6.95, -1.345, -0.365, 0.29)
    hline(METAL1, 6.95, 0.365, 1.345, 0.29)
    en_b_y = gate_bar(off, -1, 0.0)
    # en_b is carried on past INN to give both inputs the same coupling to it.
    hline(METAL1, en_b_y, en_b_x - 0.15, 2.05, 0.2)
    via1(en_b_x, en_b_y)

    # INPUT PAIR
    # ABBA over three diffusions (tail A out_p, out_n B tail B out_n, out_p A tail), so each
    # output has two end strips and the same drain area. The B (xinn) stubs cross the lower
    # INP track to the upper one. The VDD rail above and the VDD shield below give both
    # tracks the same neighbours.
    inn_y, inp_y, shield_y = 4.715, 4.185, 3.65
    left_a = mos("pmos", -2.86, 2.8, 12.0, 0.5)
    centre_b = mos("pmos", -0.88, 2.8, 24.0, 0.5, ng=2)
    right_a = mos("pmos", 1.98, 2.8, 12.0, 0.5)
    for device, k, track in ((left_a, 0, inp_y), (centre_b, 0, inn_y), (centre_b, 1, inn_y), (right_a, 0, inp_y)):
        x, y = gate_contact(device, k, +1)
        via1(x, y)
        box(METAL1, x - 0.145, y - 0.2, x + 0.145, y + 0.145)
        vline(METAL2, x, y, track, 0.2)
        via1(x, track)
    hline(METAL1, inp_y, -2.565, 2.565, 0.29)
    hline(METAL1, inn_y, -2.565, 2.565, 0.29)
    hline(METAL1, shield_y, -3.5, 3.5, 0.3)
    via1(-1.2, inp_y)
    via1(1.2, inn_y)
    vline(METAL2, -1.2, inp_y - 0.145, top, 0.5)
    vline(METAL2, 1.2, inn_y - 0.145, top, 0.5)

    # dummies, every terminal on VDD
    for x in (-4.34, 3.46):
        dummy = mos("pmos", x, 2.8, 12.0, 0.5)
        gate_contact(dummy, 0, +1)
        box(METAL1, x - 0.08, 2.8, x + 0.96, 5.1)

    # TAIL
    # Split in two halves at the ends of the row so the tail node stays symmetric.
    tail_y, strobe_b_top = -7.2, -10.2
    for x, outer, inner in ((-7.69, 0, 1), (5.31, 1, 0)):
        half = mos("pmos", x, tail_y + 0.25, 0.5, 2.0)
        strip(half, outer, 5.1)
        via1(half["strips"][inner], tail_y)
        gx, gy = gate_contact(half, 0, -1)
        vline(METAL1, gx, strobe_b_top, gy, 0.2)
    hline(METAL2, tail_y, -5.455, 5.455)
    for x in (-2.86, 0.0, 2.86):
        via1(x, tail_y)
    hline(METAL1, strobe_b_top, -6.6, strobe_b_x + 0.15, 0.2)
    via1(strobe_b_x, strobe_b_top)

    # TAIL PULL-DOWN
    # xofft sits below the left half, drain on the left. The drain steps over to the half's
    # tail strip on Metal1, and the source drops on Metal2 past the strobe_b line to VSS.
    tail_off = mos("nmos", -5.82, -8.35, 0.3, 0.13)
    drain_x, source_x = tail_off["strips"]
    vline(METAL1, drain_x, -8.35, -7.6)
    hline(METAL1, -7.6, drain_x - 0.08, -5.165, 0.2)
    box(METAL1, -5.455, -7.6, -5.165, -7.2)
    via1(source_x, -8.5)
    box(METAL1, source_x - 0.145, -8.645, -5.05, -8.355)
    vline(METAL2, source_x, -11.1, -8.5, 0.2)
    via1(source_x, -11.1)
    gx, gy = gate_contact(tail_off, 0, -1)
    hline(METAL1, gy, -6.05, gx, 0.26)
    via1(-6.05, gy)
    hline(METAL2, gy, en_b_x, -6.05)

    # OUTPUT TRACKS
    # out_n on the upper track leaves to the right and out_p on the lower one to the left,
    # and the tracks are equally long. out_p drops on Metal1 straight into its regeneration
    # drains.
    out_n_y, out_p_y, jump_y = -12.6, -13.2, -12.0
    for x in (-1.98, -0.88, 0.88, 1.98):
        vline(METAL1, x, -9.7, -9.2)
        via1(x, -9.7)
    for x in (-0.88, 0.88):
        vline(METAL2, x, -9.7, out_n_y, 0.2)
    for x in (-1.98, 1.98):
        vline(METAL2, x, -9.7, jump_y, 0.2)
        via1(x, jump_y)
        vline(METAL1, x, -14.2, jump_y)
        via1(x, out_p_y)
    hline(METAL2, out_n_y, -2.815, 3.75)
    hline(METAL2, out_p_y, -3.75, 2.815)

    # REGENERATION PAIR
    # The same three diffusions (VSS A out_p, out_n B VSS B out_n, out_p A VSS). The A
    # (xrgp) gates are on out_n and the B (xrgn) gates on out_p.
    left_a = mos("nmos", -3.36, -14.2, 2.0, 1.0)
    centre_b = mos("nmos", -1.38, -14.2, 4.0, 1.0, ng=2)
    right_a = mos("nmos", 1.98, -14.2, 2.0, 1.0)
    for x in (-3.36, 0.0, 3.36):
        vline(METAL1, x, -16.8, -16.2)
    for x in (-1.38, 1.38):
        vline(METAL1, x, -14.2, out_n_y)
        via1(x, out_n_y)
    for device, k, track in ((left_a, 0, out_n_y), (centre_b, 0, out_p_y), (centre_b, 1, out_p_y), (right_a, 0, out_n_y)):
        x, y = gate_contact(device, k, +1)
        vline(METAL1, x, y, track)
        via1(x, track)
    # dummies, every terminal on VSS
    for x in (-5.34, 3.96):
        dummy = mos("nmos", x, -14.2, 2.0, 1.0)
        gate_contact(dummy, 0, -1)
        box(METAL1, x - 0.08, -16.8, x + 1.46, -16.2)

    # guard ring sides
    for x in (-7.0, 6.0):
        tap("ptap1", x, -16.6, x + 1.0, -11.7)
        box(PSD, x - 0.03, -16.85, x + 1.03, -11.45)
        box(METAL1, x, -16.8, x + 1.0, -11.5)

    # RESET AND EQUALISE
    # VSS, out_p, out_n, VSS on one diffusion, with the equaliser as the middle finger.
    drop_y, strobe_b_mid = -18.2, -20.85
    vline(METAL2, -3.6, out_p_y, drop_y, 0.3)
    vline(METAL2, 3.6, out_n_y, drop_y, 0.3)
    hline(METAL2, drop_y, -3.75, -0.11)
    hline(METAL2, drop_y, 0.11, 3.75)
    reset = mos("nmos", -0.765, -18.6, 1.5, 0.13, ng=3)
    for k in (1, 2):
        x = strip(reset, k, drop_y)
        via1(x, drop_y)
    for k in (0, 3):
        x = reset["strips"][k]
        via1(x, -18.85)
        vline(METAL2, x, -18.85, -21.75, 0.2)
        via1(x, -21.75)
    y = gate_bar(reset, -1, 0.0)
    vline(METAL1, 0.0, strobe_b_mid, y, 0.2)
    hline(METAL1, strobe_b_mid, -0.1, strobe_b_x + 0.15, 0.2)
    via1(strobe_b_x, strobe_b_mid)

    # DECISION STAGE
    # xdsn on the left (drain on clr_b), xdsp mirrored on the right (drain on set_b). Two
    # fingers each, sources outside.
    clr_b_y, set_b_y, strobe_y, bit_y, bit_b_y = -26.0, -26.6, -27.2, -27.8, -28.4
    for x, track in ((-2.805, clr_b_y), (1.785, set_b_y)):
        pull = mos("nmos", x, -18.54, 4.0, 0.13, ng=2)
        drain_x = pull["strips"][1]
        gy = gate_bar(pull, +1, drain_x)
        via1(drain_x, gy)
        box(METAL1, drain_x - 0.145, gy - 0.145, drain_x + 0.145, gy + 0.3)
        for source_x in pull["strips"][::2]:
            via1(source_x, -20.2)
            vline(METAL2, source_x, -20.2, -21.75, 0.2)
            via1(source_x, -21.75)
        via1(drain_x, -20.2)
        vline(METAL2, drain_x, -20.2, track, 0.2)

    # PRECHARGE AND KEEPERS
    # Keepers in the middle (clr_b, VDD, set_b, each gate on the far node), one precharge
    # device at each end with its VDD strip inside.
    keeper = mos("pmos", -1.38, -24.1, 0.6, 1.0, ng=2)
    strip(keeper, 1, -23.7)
    for k, track in ((0, set_b_y), (1, clr_b_y)):
        x, y = gate_contact(keeper, k, -1)
        vline(METAL1, x, track, y)
        via1(x, track)
    for side in (-1, 1):
        outer, inner = side * 2.4, side * 1.89
        precharge = mos("pmos", min(outer, inner), -24.1, 0.5, 0.13)
        # pSD is bridged to the NAND next door to avoid a 0.24 um gap (pSD.b).
        box(PSD, side * 2.98, -24.9, side * 2.72, -23.8)
        vline(METAL1, inner, -24.1, -23.7)
        x, y = gate_contact(precharge, 0, -1)
        vline(METAL1, x, strobe_y, y)
        via1(x, strobe_y)

        # keeper strip, precharge strip and pull-down drain on one Metal2 line
        node_x = side * 1.38
        via1(node_x, -24.25)
        box(METAL1, node_x - 0.145, -24.395, node_x + 0.145, -23.95)
        via1(outer, -24.25)
        hline(METAL2, -24.25, outer - side * 0.145, node_x + side * 0.145)

    # LOGIC
    # Each gate is a PMOS row above an NMOS row, joined by Metal1 stubs across the tracks.
    def gate_stubs(upper, lower, tracks):
        for k, track in enumerate(tracks):
            x, y1 = gate_contact(upper, k, -1)
            _, y2 = gate_contact(lower, k, +1)
            vline(METAL1, x, y2, y1)
            if track is not None:
                via1(x, track)
        return upper["gates"]

    logic_top, logic_nmos_top = -24.1, -29.34

    # EN inverter, output on the left
    en_p = mos("pmos", -6.35, logic_top, 0.5, 0.13)
    en_n = mos("nmos", -6.35, logic_nmos_top, 0.3, 0.13)
    strip(en_p, 1, -23.7)
    strip(en_n, 1, bottom + 1.0)
    en_gate = gate_stubs(en_p, en_n, [None])[0]
    for y in (-24.35, -29.49):
        via1(-6.35, y)
        hline(METAL2, y, en_b_x - 0.15, -6.205)
    box(METAL1, -6.495, -29.8, -6.205, -29.345)
    vline(METAL2, en_b_x, -29.49, en_b_y, 0.3)

    # clear side NAND3 (EN, BIT, clr_b), output on the right
    clear_p = mos("pmos", -4.83, logic_top, 3.0, 0.13, ng=3)
    clear_n = mos("nmos", -4.83, logic_nmos_top, 4.5, 0.13, ng=3)
    for k in (0, 2):
        strip(clear_p, k, -23.7)
    strip(clear_n, 0, bottom + 1.0)
    clear_gates = gate_stubs(clear_p, clear_n, [None, bit_y, clr_b_y])
    for x in (-4.32, -3.3):
        via1(x, -24.6)
    hline(METAL2, -24.6, -4.465, -3.155)
    box(METAL1, -3.38, -25.1, -3.0, -24.1)
    box(METAL1, -3.38, -30.84, -3.0, -29.34)
    vline(METAL1, -3.1, -30.84, -24.1, 0.2)
    via1(-3.1, bit_b_y)

    # EN to the inverter and the NAND3
    hline(METAL1, -28.0, en_gate, clear_gates[0], 0.2)
    via1(-5.26, -28.0)
    vline(METAL2, -5.26, bottom + 1.0, -28.0, 0.2)

    # BIT side NAND2 (bit_b, set_b), output on the right
    bit_p = mos("pmos", 3.3, logic_top, 2.0, 0.13, ng=2)
    bit_n = mos("nmos", 3.3, logic_nmos_top, 2.0, 0.13, ng=2)
    for k in (0, 2):
        strip(bit_p, k, -23.7)
    strip(bit_n, 0, bottom + 1.0)
    gate_stubs(bit_p, bit_n, [bit_b_y, set_b_y])
    via1(3.81, -24.6)
    hline(METAL2, -24.6, 3.665, 4.895)
    via1(4.75, -24.6)
    box(METAL1, 4.24, -30.0, 4.85, -29.7)
    vline(METAL1, 4.75, -30.0, -24.6, 0.2)
    via1(4.75, bit_y)
    vline(METAL2, 4.75, bottom + 1.0, bit_y, 0.2)

    # STROBE inverter, output on the right
    strobe_p = mos("pmos", 5.6, logic_top, 2.0, 0.13)
    strobe_n = mos("nmos", 5.6, logic_nmos_top, 1.0, 0.13)
    strip(strobe_p, 0, -23.7)
    strip(strobe_n, 0, bottom + 1.0)
    gate_stubs(strobe_p, strobe_n, [strobe_y])
    box(METAL1, 6.03, -26.1, 6.5, -24.1)
    box(METAL1, 6.03, -30.34, 6.5, -29.34)
    vline(METAL1, 6.4, -30.34, -24.1, 0.2)
    via1(6.4, -24.5)
    hline(METAL2, -24.5, 6.255, strobe_b_x + 0.15)
    vline(METAL2, strobe_b_x, -24.5 - 0.15, strobe_b_top, 0.3)
    vline(METAL2, 6.9, bottom + 1.0, strobe_y, 0.2)

    # LOGIC TRACKS
    hline(METAL2, clr_b_y, clear_gates[2] - 0.145, 0.835)
    hline(METAL2, set_b_y, -0.835, 4.21)
    hline(METAL2, strobe_y, -2.29, 7.0)
    hline(METAL2, bit_y, clear_gates[1] - 0.145, 4.895)
    hline(METAL2, bit_b_y, -3.245, 3.7)

    # PINS
    edge = bottom + 1.0
    pins = {
        "VDD": (METAL2, db.DBox(left, bottom, left + 1.0, top)),
        "VSS": (METAL2, db.DBox(right - 1.0, bottom, right, top)),
        "INP": (METAL2, db.DBox(-1.45, top - 1.0, -0.95, top)),
        "INN": (METAL2, db.DBox(0.95, top - 1.0, 1.45, top)),
        "EN": (METAL2, db.DBox(-5.51, bottom, -5.01, edge)),
        "BIT": (METAL2, db.DBox(4.5, bottom, 5.0, edge)),
        "STROBE": (METAL2, db.DBox(6.65, bottom, 7.15, edge)),
    }
    for name in ("EN", "BIT", "STROBE"):
        layer, pin = pins[name]
        box(layer, pin.left, pin.bottom, pin.right, pin.top)

    shift = db.DTrans(-left, -bottom)
    cell.transform(shift)
    return cell, {name: (layer, pin.transformed(shift)) for name, (layer, pin) in pins.items()}


# TOP CELL

def core(layout):
    """Blocks placed and joined on Metal3 (vertical) and Metal4 (horizontal), ports labelled."""
    top = layout.create_cell("dulfuse_core")

    # FLOORPLAN
    # Resistor array and reference leg at the origin, latch to its right, bias and mirror
    # above both. FS and REF run as a pair in the channel between the rows.
    at = {"resistors_refleg": (0.0, 0.0), "dulfuse_latch": (60.0, -8.0), "bias_mirror": (0.0, 40.0)}
    pins = {}
    for name, (x, y) in at.items():
        cell, block_pins = BLOCKS[name](layout)
        place(top, cell, x, y)
        pins[name] = {net: (metal, box.moved(x, y)) for net, (metal, box) in block_pins.items()}
    refleg, latch_pins, bias = pins["resistors_refleg"], pins["dulfuse_latch"], pins["bias_mirror"]

    def centre(pin):
        return pin[1].center()

    def vertical(layer, x, y1, y2, width=0.4):
        rect(top, layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    def horizontal(layer, y, x1, x2, width=0.4):
        rect(top, layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def drop(pin, x=None, cuts=(1, 1)):
        """Metal3 down onto a Metal2 pin, at the pin's centre or at x along it."""
        point = centre(pin)
        x = point.x if x is None else x
        via(top, METAL2, x, point.y, cuts)
        return x, point.y

    def port(layer, name, x, y, size=0.4):
        label(top, layer, name, db.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2))

    # LEFT CHANNEL
    # R_B and R_C ends, and the two legs, leave both blocks on their left edge.
    channel = {"IB": -1.5, "NG": -2.3, "NC": -3.1, "IREF": -3.9, "IFUSE": -4.7}
    for net in ("IB", "NG", "NC"):
        x = channel[net]
        for pin in (bias[net], refleg[net]):
            y = centre(pin).y
            horizontal(METAL2, y, x, pin[1].right - 0.2, width=0.5)
            via(top, METAL2, x, y)
        vertical(METAL3, x, centre(refleg[net]).y, centre(bias[net]).y)

    # FS AND REF
    # A matched pair: the same layers and lengths from the mirror to the latch inputs.
    pair = {"IREF": (35.0, "INN", "REF"), "IFUSE": (36.0, "INP", "FS")}
    for net, (y, latch_net, name) in pair.items():
        x = channel[net]
        start = centre(bias[net]).y
        horizontal(METAL2, start, x, bias[net][1].right - 0.2, width=0.5)
        via(top, METAL2, x, start)
        vertical(METAL3, x, start, y)
        via(top, METAL3, x, y)
        end = centre(latch_pins[latch_net])
        horizontal(METAL4, y, x, end.x)
        via(top, METAL3, end.x, y)
        vertical(METAL3, end.x, y, end.y)
        drop(latch_pins[latch_net])
        port(METAL4, name, x + 2.0, y)
    ref_pin = centre(refleg["REF"])
    via(top, METAL3, ref_pin.x, 35.0)
    vertical(METAL3, ref_pin.x, 35.0, ref_pin.y)
    drop(refleg["REF"])

    # ENABLE
    enable_y, enable_x = -3.0, 82.0
    for pin in (refleg["EN"], latch_pins["EN"]):
        x, y = drop(pin)
        vertical(METAL3, x, y, enable_y)
        via(top, METAL3, x, enable_y)
    horizontal(METAL4, enable_y, centre(refleg["EN"]).x, enable_x)
    via(top, METAL3, enable_x, enable_y)
    bias_enable = centre(bias["EN"])
    vertical(METAL3, enable_x, enable_y, bias_enable.y)
    horizontal(METAL2, bias_enable.y, bias["EN"][1].left + 0.2, enable_x, width=0.5)
    via(top, METAL2, enable_x, bias_enable.y)
    port(METAL4, "EN", enable_x - 2.0, enable_y)

    # STROBE, BIT, TAP LINES, RT AND VREF
    for block, net in ((latch_pins, "STROBE"), (latch_pins, "BIT"),
                       (refleg, "TAP_LO"), (refleg, "TAP_NOM"), (refleg, "TAP_HI"), (refleg, "RT")):
        x, y = drop(block[net])
        vertical(METAL3, x, y, -7.0)
        port(METAL3, net, x, -7.0)
    reference = centre(bias["VREF"])
    horizontal(METAL2, reference.y, bias["VREF"][1].left + 0.2, bias["VREF"][1].right + 2.0, width=0.5)
    port(METAL2, "VREF", bias["VREF"][1].right + 1.5, reference.y)

    # SUPPLIES
    # VSS on a wide Metal4 line under the blocks, VDD on a wide Metal3 line over the
    # latch's strap up to the bias rail.
    ground_y = -5.0
    horizontal(METAL4, ground_y, centre(refleg["VSS"]).x, centre(latch_pins["VSS"]).x, width=1.5)
    for pin in (refleg["VSS"], latch_pins["VSS"]):
        x, y = drop(pin, cuts=(2, 2))
        vertical(METAL3, x, y, ground_y, width=1.0)
        via(top, METAL3, x, ground_y, (2, 2))
    bias_ground = centre(bias["VSS"])
    ground_x = 72.0
    via(top, METAL2, ground_x, bias_ground.y, (2, 2))
    vertical(METAL3, ground_x, bias_ground.y, ground_y, width=1.0)
    via(top, METAL3, ground_x, ground_y, (2, 2))
    port(METAL4, "VSS", 40.0, ground_y, size=1.0)

    supply_x = centre(latch_pins["VDD"]).x
    supply_low = centre(latch_pins["VDD"]).y
    supply_high = bias["VDD"][1].center().y
    via(top, METAL2, supply_x, supply_low, (1, 2))
    via(top, METAL2, supply_x, supply_high, (1, 2))
    vertical(METAL3, supply_x, supply_low, supply_high, width=1.0)
    port(METAL3, "VDD", supply_x, 20.0, size=0.8)
    cascode_gates = refleg["VDD"][1]
    horizontal(METAL2, cascode_gates.center().y, cascode_gates.left + 0.2, supply_x, width=0.5)
    return top


def main(path, block=None):
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    if block:
        cell, pins = BLOCKS[block](layout)
        for name, (layer, box) in pins.items():
            label(cell, layer, name, box)
    else:
        core(layout)
    layout.write(path)


BLOCKS = {
    "bias_mirror": bias_mirror,
    "resistors_refleg": resistors_refleg,
    "dulfuse_latch": latch,
}

# klayout -zz -r layout/core.py -rd out=PATH [-rd block=NAME]
main(globals()["out"], globals().get("block"))
