import os
import sys

import klayout.db as db

kit = os.environ["KLAYOUT_PATH"]
sys.path.append(os.path.join(kit, "python"))
sys.path.append(os.path.join(kit, "python/pycell4klayout-api/source/python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

layout = db.Layout()
layout.dbu = 0.001


def layer(number, datatype=0):
    return layout.layer(number, datatype)


ACTIV = layer(1)
POLY = layer(5)
CONT = layer(6)
METAL1 = layer(8)
VIA1 = layer(19)
METAL2 = layer(10)
VIA2 = layer(29)
METAL3 = layer(30)
METAL3_PIN = layer(30, 2)
METAL3_TEXT = layer(30, 25)
NWELL = layer(31)
PSD = layer(14)

PITCH = 0.42
WIRE = 0.2
STUB = 0.21
CUT = 0.19
END = 0.145
GAP = 0.3
TAP_GAP = 0.5

# Each row is drawn from its outer end to the axis of the slice, with the device on the axis, and the other half is
# its mirror image with the two sides' nets swapped, so that DP and DN, OA and OB and the pairs around them see the
# same wiring. Devices are (name, pcell, w, l, pads from left to right, gates); w is over all fingers.
SWAP = {"DP": "DN", "OA": "OB", "SP": "SN", "MP": "MN", "Q": "QB", "QX": "BX"}
SWAP.update({value: key for key, value in SWAP.items()})

PTAP = ("tap", "ptap1", None, None, ["VSSA"], [])
NTAP = ("tap", "ntap1", None, None, ["VDDA"], [])
# own-diffusion dummy, gate, source, drain and body on VSSA, so that LVS drops it as shorted
DUMMY = ("dummy", "nmos", 0.15, 0.13, ["VSSA", "VSSA"], ["VSSA"])

# The flag inverter's NMOS is at minimum width and can't be halved, so an own-diffusion dummy takes its mirrored
# place at the other end of the row. The switch XSW and the flag inverter's PMOS are drawn as two halves, one on
# each side, that LVS merges.
NMOS_HALF = [
    PTAP,
    ("XNV", "nmos", 0.15, 0.13, ["V", "VSSA"], ["VB"]),
    ("XNQ1", "nmos", 0.15, 0.13, ["Q", "VSSA"], ["OB"]),
    ("XNQ2", "nmos", 0.15, 0.13, ["VSSA", "Q"], ["QB"]),
    ("XNV1", "nmos", 0.15, 0.13, ["VB", "VSSA"], ["OA"]),
    PTAP,
    ("XNXA1", "nmos", 0.35, 0.7, ["OA", "VSSA"], ["OB"]),
    ("XNXB1", "nmos", 0.35, 0.7, ["VSSA", "OB"], ["OA"]),
    PTAP,
    ("XSW", "nmos", 0.5, 0.13, ["VSSA", "S"], ["CK"]),
    ("XSP", "nmos", 0.15, 0.13, ["S", "SP"], ["MP"]),
    ("XMP", "nmos", 0.3, 2.0, ["SP", "DP"], ["VBM"]),
    ("XNIA1", "nmos", 0.35, 0.7, ["OA", "VSSA"], ["DP"]),
    ("XNIB1", "nmos", 0.35, 0.7, ["VSSA", "OB"], ["DN"]),
    DUMMY,
]
NMOS_AXIS = ("XM1 XM2", "nmos", 0.3, 0.13, ["DP", "S", "DN"], ["VBC", "VBC"])
NMOS_ENDS = {"XNV": DUMMY}

PMOS_HALF = [
    NTAP,
    ("XPV", "pmos", 0.15, 0.13, ["V", "VDDA"], ["VB"]),
    ("XPQ1", "pmos", 0.3, 0.13, ["QX", "VDDA"], ["OB"]),
    ("XPQ2", "pmos", 0.3, 0.13, ["Q", "QX"], ["QB"]),
    ("XPV1", "pmos", 0.3, 0.13, ["VX", "VDDA"], ["OA"]),
    NTAP,
    ("XPXA1", "pmos", 0.35, 0.7, ["OA", "T"], ["OB"]),
    ("XPXB1", "pmos", 0.35, 0.7, ["T", "OB"], ["OA"]),
    ("XPDP1", "pmos", 0.35, 0.7, ["VDDA", "DP"], ["CK"]),
    ("XPDN1", "pmos", 0.35, 0.7, ["DN", "VDDA"], ["CK"]),
    ("XPEB", "pmos", 0.15, 1.0, ["VDDA", "T"], ["DN"]),
]
PMOS_AXIS = ("XPT", "pmos", 0.3, 3.2, ["VDDA", "T", "VDDA"], ["VB", "VB"])
PMOS_ENDS = {"XPV1": ("XPV2", "pmos", 0.3, 0.13, ["VX", "VB"], ["OB"])}

SHARED = ["VSSA", "VDDA", "VBC", "VBM", "MP", "MN"]
SHIELDED = ["DP", "OA"]
# The flag net VB swings at every decision, and on the track beside VBM it put about 4 fC a decision onto the
# margin bias from each slice, so the bias nets run between supply tracks.
QUIET = ["VBC", "VBM"]
# The net of a pair on the track nearer the devices has the shorter stubs, so the order alternates by channel
# (NMOS diffusion, NMOS gate, PMOS gate, PMOS diffusion).
FLIPPED = [[], ["DP", "OA"], [], ["DP", "OA"]]
PORTS = ["CK", "Q", "V"]
CORE_PORTS = "CK0 CK1 CK2 CK3 MP MN VBC VBM Q0 Q1 Q2 Q3 V0 V1 V2 V3 VDDA VSSA".split()


def box(cell, layer_index, left, bottom, right, top):
    cell.shapes(layer_index).insert(db.DBox(left, bottom, right, top))


def via(cell, cut_layer, x, y):
    box(cell, cut_layer, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def swapped(net):
    return SWAP.get(net, net)


def mirrored(device):
    name, kind, width, length, pads, gates = device
    return name, kind, width, length, [swapped(n) for n in reversed(pads)], [swapped(n) for n in reversed(gates)]


def pcell(kind, width, length, fingers):
    if kind == "ptap1":
        return layout.create_cell(kind, "SG13_dev", {"w": "0.78u", "l": "0.78u"})
    if kind == "ntap1":
        # one micrometre square, the least that NBL.a takes
        return layout.create_cell(kind, "SG13_dev", {"w": "1u", "l": "1u"})
    return layout.create_cell(kind, "SG13_dev", {"w": f"{width}u", "l": f"{length}u", "ng": fingers})


def boxes(cell, layer_index):
    found = {(round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3))
             for b in (s.shape().dbbox().transformed(s.dtrans()) for s in cell.begin_shapes_rec(layer_index))}
    return sorted(found)


def extent(device):
    _, kind, width, length, _, gates = device
    active = boxes(pcell(kind, width, length, max(len(gates), 1)), ACTIV)
    return max(a[2] for a in active) - min(a[0] for a in active)


def gate_contact(cell, shift, gate, top, upward):
    middle = shift + (gate[0] + gate[2]) / 2
    half = max((gate[2] - gate[0]) / 2, 0.15)
    if upward:
        cut = top + 0.25
        box(cell, POLY, shift + gate[0], gate[3] - 0.05, shift + gate[2], cut)
    else:
        cut = -0.41
        box(cell, POLY, shift + gate[0], cut + 0.16, shift + gate[2], gate[1] + 0.05)
    box(cell, POLY, middle - half, cut - 0.07, middle + half, cut + 0.23)
    box(cell, CONT, middle - 0.08, cut, middle + 0.08, cut + 0.16)
    box(cell, METAL1, middle - STUB / 2, cut - 0.05, middle + STUB / 2, cut + 0.21)
    return middle, cut + 0.08


def put(cell, device, x, upward):
    """Place a device with its diffusion from x and return its terminals as (net, x, y, kind)."""
    _, kind, width, length, pads, gates = device
    pcell_cell = pcell(kind, width, length, max(len(gates), 1))
    active = boxes(pcell_cell, ACTIV)
    shift = x - min(a[0] for a in active)
    top = max(a[3] for a in active)
    cell.insert(db.DCellInstArray(pcell_cell.cell_index(), db.DTrans(shift, 0)))
    metal = boxes(pcell_cell, METAL1)
    if kind.endswith("tap1"):
        metal = metal[:1]
    terminals = [(net, shift + (pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2, "diffusion")
                 for net, pad in zip(pads, metal)]
    for net, gate in zip(gates, boxes(pcell_cell, POLY)):
        terminals.append((net, *gate_contact(cell, shift, gate, top, upward), "gate"))
    return terminals


def draw_row(name, half, axis, ends, upward):
    """Place one row, symmetric about x = 0, and return the cell and its terminals."""
    cell = layout.create_cell(name)
    width = extent(axis)
    terminals = put(cell, axis, -width / 2, upward)
    placed = [(axis[1], -width / 2, width / 2)]
    edge = -width / 2
    previous = axis
    for device in reversed(half):
        edge -= TAP_GAP if "tap" in (device[0], previous[0]) else GAP
        size = extent(device)
        terminals += put(cell, device, edge - size, upward)
        other = ends.get(device[0], mirrored(device))
        terminals += put(cell, other, -edge, upward)
        placed += [(device[1], edge - size, edge), (other[1], -edge, -edge + size)]
        edge -= size
        previous = device

    # one well over the row, and one implant over each run of PMOS devices between the well ties
    if not upward:
        box(cell, NWELL, edge - 0.31, -0.31, -edge + 0.31, 1.24)
        run = None
        for kind, left, right in sorted(placed, key=lambda item: item[1]) + [("ntap1", 0, 0)]:
            if kind == "pmos":
                run = (run[0] if run else left, right)
            elif run:
                box(cell, PSD, run[0] - 0.18, -0.3, run[1] + 0.18, 0.65)
                run = None
    return cell, terminals


def sides_of(terminals):
    """Sort nets into axis nets, nets of one side (with its sign) and pairs whose nets reach both sides."""
    signs = {}
    for net, x, _, _ in terminals:
        signs.setdefault(net, set()).add(x < 0)
    kinds = {}
    for net, found in signs.items():
        if swapped(net) == net:
            kinds[net] = "axis"
        elif len(found) > 1 or len(signs.get(swapped(net), found)) > 1:
            kinds[net] = "pair"
        else:
            kinds[net] = -1 if True in found else 1
    return kinds


def spans_of(terminals, trunks, kinds):
    spans = {}
    for net, x, _, _ in terminals:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x, *trunks.get(net, [])), max(high, x, *trunks.get(net, [])))
    for net, (low, high) in spans.items():
        if kinds[net] == "axis":
            reach = max(-low, high, 0.3)
            spans[net] = (-reach, reach)
    return spans


def pack(spans, kinds):
    """Give each net of a channel a track, packed from the left; a net of the right side takes its partner's."""
    ends = []
    tracks = {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
        if kinds[net] == 1:
            continue
        high = min(high, -0.3) if kinds[net] == -1 else 0.5
        for index, end in enumerate(ends):
            if low - END - 0.3 > end + END:
                ends[index] = high
                tracks[net] = index
                break
        else:
            tracks[net] = len(ends)
            ends.append(high)
    for net in spans:
        if net not in tracks:
            tracks[net] = tracks[swapped(net)]
    return tracks, len(ends)


def plan(terminals, trunks, kinds, shield, flipped):
    """Order the tracks of a channel: the supply, then each pair between supply tracks, then the rest."""
    spans = spans_of(terminals, trunks, kinds)
    pairs = [net for net in SHIELDED if net in spans]
    shielded = pairs + [swapped(net) for net in pairs]

    # a net that reaches both sides elsewhere may keep to one side here
    kinds = dict(kinds)
    for net, (low, high) in spans.items():
        if kinds[net] == "pair" and net not in shielded and (high < 0 or low > 0):
            kinds[net] = -1 if high < 0 else 1
        if kinds[net] in (-1, 1) and high - low < 0.6:
            spans[net] = (low, low + 0.6) if low < 0 else (high - 0.6, high)

    quiet = [net for net in QUIET if net in spans]
    reach = max([max(-spans[net][0], spans[net][1]) for net in pairs + quiet] + [trunks[shield][1]])
    supply = max(reach, spans[shield][1]) if shield in spans else reach
    rows = [[(shield, -supply, supply)]]
    for net in quiet:
        rows += [[(net, *spans[net])], [(shield, -reach, reach)]]
    for first in pairs:
        near, far = (swapped(first), first) if first in flipped else (first, swapped(first))
        # An empty track between the two nets of a pair cuts their coupling to a third.
        rows += [[(near, *spans[near])], [], [(far, *spans[far])], [(shield, -reach, reach)]]
    rows += [[(net, *spans[net])] for net in sorted(spans) if kinds[net] == "pair" and net not in shielded]
    rest = {net: span for net, span in spans.items() if kinds[net] != "pair" and net != shield and net not in quiet}
    tracks, count = pack(rest, kinds)
    rows += [[] for _ in range(count)]
    for net, index in tracks.items():
        rows[len(rows) - count + index].append((net, *rest[net]))
    return rows


def channel(cell, terminals, trunks, kinds, shield, flipped, row_y, start, step):
    """Draw one channel of Metal2 tracks with the Metal1 stubs to them, and return each net's heights."""
    levels = {}
    for index, row in enumerate(plan(terminals, trunks, kinds, shield, flipped)):
        y = start + step * index
        for net, low, high in row:
            levels.setdefault(net, []).append(y)
            box(cell, METAL2, low - END, y - WIRE / 2, high + END, y + WIRE / 2)
    for net, x, y, _ in terminals:
        y += row_y
        track = levels[net][0]
        low, high = (track - END, y) if track < y else (y, track + END)
        box(cell, METAL1, x - STUB / 2, low, x + STUB / 2, high)
        via(cell, VIA1, x, track)
    return levels


def draw_slice():
    cell = layout.create_cell("slice")
    nmos_row, nmos = draw_row("nmos_row", NMOS_HALF, NMOS_AXIS, NMOS_ENDS, upward=True)
    pmos_row, pmos = draw_row("pmos_row", PMOS_HALF, PMOS_AXIS, PMOS_ENDS, upward=False)
    groups = {
        "nmos_diffusion": [t for t in nmos if t[3] == "diffusion"],
        "nmos_gate": [t for t in nmos if t[3] == "gate"],
        "pmos_gate": [t for t in pmos if t[3] == "gate"],
        "pmos_diffusion": [t for t in pmos if t[3] == "diffusion"],
    }
    kinds = sides_of(nmos + pmos)

    # Metal3 trunk columns in mirrored pairs, a side's net and its partner or an axis net on both.
    # The supplies take the innermost columns, where the pairs' shield tracks can reach them, and the shielded
    # pairs the next ones, each with an empty column on either side.
    distances = {}
    for net, x, _, _ in nmos + pmos:
        distances.setdefault(net, []).append(abs(x))
    spread = {net: sum(any(t[0] == net for t in group) for group in groups.values()) for net in kinds}
    order = SHARED[:2] + SHIELDED + SHARED + PORTS + sorted(kinds)
    needed = [net for net in order if spread[net] > 1 or net in SHARED + PORTS]
    free = [0.4 + PITCH * index for index in range(80)]
    trunks = {}
    for net in dict.fromkeys(needed):
        if net in trunks:
            continue
        near = distances[net] + distances.get(swapped(net), [])
        column = free[0] if net in SHARED[:2] + SHIELDED else min(free, key=lambda x: abs(x - sum(near) / len(near)))
        free.remove(column)
        if net in SHIELDED:
            free = [x for x in free if abs(x - column) > PITCH * 1.5]
        if kinds[net] == "axis":
            trunks[net] = [-column, column]
        else:
            side = kinds[net] if kinds[net] != "pair" else (-1 if net < swapped(net) else 1)
            trunks[net], trunks[swapped(net)] = [side * column], [-side * column]

    # rows and channels, from the bottom
    cell.insert(db.DCellInstArray(nmos_row.cell_index(), db.DTrans(0, 0)))
    levels = {}
    channels = [channel(cell, groups["nmos_diffusion"], trunks, kinds, "VSSA", FLIPPED[0], 0, -0.6, -PITCH)]
    gate_start = max(t[2] for t in groups["nmos_gate"]) + 0.45
    channels.append(channel(cell, groups["nmos_gate"], trunks, kinds, "VSSA", FLIPPED[1], 0, gate_start, PITCH))
    gate_tracks = sum(len(plan(groups[group], trunks, kinds, shield, []))
                      for group, shield in (("nmos_gate", "VSSA"), ("pmos_gate", "VDDA")))
    pmos_y = gate_start + PITCH * gate_tracks + 0.85
    cell.insert(db.DCellInstArray(pmos_row.cell_index(), db.DTrans(0, pmos_y)))
    channels.append(channel(cell, groups["pmos_gate"], trunks, kinds, "VDDA", FLIPPED[2], pmos_y, pmos_y - 0.75,
                            -PITCH))
    channels.append(channel(cell, groups["pmos_diffusion"], trunks, kinds, "VDDA", FLIPPED[3], pmos_y, pmos_y + 1.45,
                            PITCH))
    for found in channels:
        for net, heights in found.items():
            levels.setdefault(net, []).extend(heights)

    # trunks, the shared ones from edge to edge so that stacked slices join
    bottom = min(min(heights) for heights in channels[0].values()) - PITCH
    top = max(max(heights) for heights in channels[-1].values()) + PITCH
    for net, columns in trunks.items():
        low, high = (bottom, top) if net in SHARED else (min(levels[net]) - END, max(levels[net]) + END)
        for x in columns:
            box(cell, METAL3, x - WIRE / 2, low, x + WIRE / 2, high)
            for level in levels[net]:
                via(cell, VIA2, x, level)
    return cell, trunks, levels, bottom, top


def draw_core():
    core = layout.create_cell("core4")
    slice_cell, trunks, levels, bottom, top = draw_slice()
    height = top - bottom
    for index in range(4):
        core.insert(db.DCellInstArray(slice_cell.cell_index(), db.DTrans(0, index * height - bottom)))

    # pins, in the schematic's port order
    for port in CORE_PORTS:
        net, index = (port[:-1], int(port[-1])) if port[-1].isdigit() else (port, 0)
        x = trunks[net][0]
        y = levels[net][0] + index * height - bottom
        box(core, METAL3_PIN, x - WIRE / 2, y - 0.1, x + WIRE / 2, y + 0.1)
        core.shapes(METAL3_TEXT).insert(db.DText(port, db.DTrans(x, y)))
    return core


def picture(path, image):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(path, True)
    view.load_layer_props(os.path.join(kit, "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(image, 500, 1080)


if __name__ == "__main__":
    draw_core()
    layout.write(sys.argv[1])
    if len(sys.argv) > 2:
        picture(sys.argv[1], sys.argv[2])
