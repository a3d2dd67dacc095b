# pipsar core layout
import fnmatch
import os
import sys
import klayout.db as db

NETLIST = globals().get("netlist", "circuits/core.sp")
TOP = globals().get("top", "core")
OUT = globals().get("out", "build/layout/core.gds")

MIRROR = "mirror"

# Rows from the bottom up. An entry names a device, every device under a
# subcircuit instance, or a glob. "NAME@k" draws k fingers of a multi-finger
# device, "dummy:NAME@k" a copy of k fingers with every terminal on its body,
# "flip:" mirrors the entry and "turn:" turns it a quarter. A row that starts with
# MIRROR is wired as its own mirror image about the middle, with the nets of TWINS swapped.
ROWS = [
    # bias resistors and decoupling
    ["xbias.xr1", "xbias.xrv", "xbias.xcc", "xdvcn", "xdvbp", "xdvbc"],

    # bias and trim reference NMOS
    ["xbias.xpdi_n", "xbias.xsu_pd", "xbias.xpd_c", "xbias.xsu_n", "xbias.xsu_d", "xbias.xn1", "xbias.xn2",
     "xbias.xn3", "xbias.xn4", "xbias.xoi_n", "xbias.xov_n", "xbias.xcs_n", "xbias.xcs_q", "xbias.xpd_n",
     "xbias.xoi_pd", "xbias.xsw", "xbias.xci_n", "xbias.xcv_n", "xbias.xok_n*",
     "xtrim.xrn", "xtrim.xrm", "xtrim.xsd", "xtrim.xsm", "xtrim.xbd", "xtrim.xbs1", "xtrim.xbs2"],

    # bias and trim reference PMOS, xm2 in its own well
    ["xbias.xpdi_p", "xbias.xpd_a", "xbias.xpd_b", "xbias.xpd_p", "xbias.xpd_q", "xbias.xm1", "xbias.xsv",
     "xbias.xsu_p", "xbias.xpm", "xbias.xpc", "xbias.xpb", "xbias.xcs_p", "xbias.xcs_c", "xbias.xoi_p",
     "xbias.xoi_c", "xbias.xov_p", "xbias.xci_p", "xbias.xcv_p", "xbias.xok_p*",
     "xtrim.xrf_s", "xtrim.xrf_c", "xtrim.xsp", "xbias.xm2"],

    # trim units, then their steering pairs and segment networks over three rows
    "array",
    ["xtrim.xw*"] + [f"xtrim.xv{k}" for k in range(1, 3)],
    [f"xtrim.xv{k}" for k in range(3, 10)],
    [f"xtrim.xv{k}" for k in range(10, 16)],

    # input pair in common centroid between dummies, its tail source and the bleeds
    ["xcmp.xtl_s", "xcmp.xtl_c",
     "dummy:xcmp.xina@1", "xcmp.xina@2", "xcmp.xinb@2", "xcmp.xinb@2", "xcmp.xina@2",
     "xcmp.xina@2", "xcmp.xinb@2", "xcmp.xinb@2", "xcmp.xina@2", "dummy:xcmp.xina@1",
     "xcmp.xbla_s", "xcmp.xbla_c", "xcmp.xblb_c", "xcmp.xblb_s"],

    # latch units, both sides in common centroid over two rows, mirrored about the middle
    ["xcmp.xdb3", "xcmp.xda3", "xcmp.xxb2", "xcmp.xkxa", "xcmp.xxa3", "flip:xcmp.xkxb", "flip:xcmp.xxb3",
     "flip:xcmp.xda4", "flip:xcmp.xdb4"],
    ["xcmp.xda1", "xcmp.xdb1", "xcmp.xxa1", "xcmp.xcta", "xcmp.xxb1", "flip:xcmp.xctb", "flip:xcmp.xxa2",
     "flip:xcmp.xdb2", "flip:xcmp.xda2"],

    # push-pull units, the clamp replica and the equalizer in the middle
    ["xcmp.xpa1", "xcmp.xpa2", "xcmp.xua", "xcmp.xcr_q", "xcmp.xeq", "flip:xcmp.xub", "flip:xcmp.xpb2",
     "flip:xcmp.xpb1"],

    # push-pull cascodes, loads, mirrors and third stage, mirrored about the third-stage tail,
    # and the halves of the push-pull equalizers on either side of the middle
    [MIRROR, "xcmp.xr3n", "xcmp.xr2a", "xcmp.xm3a", "xcmp.xkua", "xcmp.xkpa", "xcmp.xcla", "xcmp.xmsb",
     "xcmp.xmua", "xcmp.xema", "xcmp.xesa", "xcmp.xb3_s", "xcmp.xt3", "xcmp.xb3_n", "xcmp.xb3_c",
     "flip:xcmp.xesb", "flip:xcmp.xemb", "flip:xcmp.xmub", "flip:xcmp.xmsa", "flip:xcmp.xclb",
     "flip:xcmp.xkpb", "flip:xcmp.xkub", "flip:xcmp.xm3b", "flip:xcmp.xr2b", "flip:xcmp.xr3p"],

    # output latch, one-hot filter and drivers, NMOS then PMOS, the b side on the left under thn
    [MIRROR, "xcmp.xon_n", "xcmp.xfi_nb", "xcmp.xfb_n", "xcmp.xlkd", "xcmp.xlkb", "xcmp.xlxb", "xcmp.xlin",
     "xcmp.xlt", "flip:xcmp.xlip", "flip:xcmp.xlxa", "flip:xcmp.xlka", "flip:xcmp.xlkc", "flip:xcmp.xfa_n",
     "flip:xcmp.xfi_na", "flip:xcmp.xop_n"],
    [MIRROR, "xcmp.xon_p", "xcmp.xfi_pb", "xcmp.xfb_p", "xcmp.xlrb", "xcmp.xlpb", "flip:xcmp.xlrn",
     "xcmp.xlrp", "flip:xcmp.xlpa", "flip:xcmp.xlra", "flip:xcmp.xfa_p", "flip:xcmp.xfi_pa",
     "flip:xcmp.xop_p"],

    # enable delay and reset logic in one row, the ramp's devices side by side
    ["xcmp.xrd_n*", "xcmp.xri_n", "xcmp.xdi_n", "xcmp.xdl_r", "xcmp.xdl_s", "xcmp.xos_n", "xcmp.xrm_s",
     "xcmp.xrm_c", "xcmp.xrm_k", "xcmp.xrm_r", "xcmp.xrm_p", "xcmp.xd1_p", "xcmp.xos_c", "xcmp.xos_s", "xcmp.xdi_p",
     "xcmp.xri_p", "xcmp.xrd_p*", "xcmp.xrs_p*", "xcmp.xpi_p", "xcmp.xpi_n", "xcmp.xrs_n*"],

    # clamp reference, kept out of the mirrored rows
    ["xcmp.xcr_n", "xcmp.xcr_pd", "xcmp.xcr_k", "xcmp.xcr_s", "xcmp.xcr_c"],
]

# Nets of the signal path, whose tracks keep a free track on either side
# against coupling from the reset and from each other.
QUIET = {"lata", "latb", "xcmp.cxa", "xcmp.cxb", "xcmp.cpa", "xcmp.cpb", "xcmp.cua", "xcmp.cub",
         "xcmp.mua", "xcmp.mub", "xcmp.s2a", "xcmp.s2b", "xcmp.thp", "xcmp.thn", "xcmp.rmp"}

# Nets that trade places in the mirrored rows. Their risers are mirrored too, and a
# net with pins on both sides gets a riser on each, joined by a Metal5 bar.
TWINS = dict(p for a, b in [("xcmp.thn", "xcmp.thp"), ("xcmp.s2a", "xcmp.s2b"), ("xcmp.mua", "xcmp.mub"),
                            ("xcmp.cua", "xcmp.cub"), ("xcmp.cpa", "xcmp.cpb"), ("xcmp.lb", "xcmp.la"),
                            ("xcmp.dn", "xcmp.dp"), ("xcmp.lkb", "xcmp.lka"), ("xcmp.fb", "xcmp.fa"),
                            ("xcmp.fbb", "xcmp.fab"), ("outn", "outp")] for p in ((a, b), (b, a)))

# The reset of the output latch rises on the axis of the mirrored rows.
AXIS_NETS = ["xcmp.rdy"]

# Trim units, spread by bit over the rows of one array
ARRAY = (["xtrim.xs0", "xtrim.xs1", "xtrim.xs2", "xtrim.xsen"] + [f"xtrim.xg{k}" for k in range(1, 16)]
         + [f"xtrim.xrd{k}" for k in range(1, 15)])
ARRAY_ROWS = 4

# Bent resistors: legs per resistor, odd so the ends lie at the bottom and top.
LEGS = {"xbias.xr1": 47, "xbias.xrv": 61, "xcmp.xr2a": 3, "xcmp.xr2b": 3, "xcmp.xr3p": 3, "xcmp.xr3n": 3}
LEGS.update({f"xcmp.x{u}.xr": 7 for u in ("da1 da2 da3 da4 db1 db2 db3 db4 xa1 xa2 xa3 xb1 xb2 xb3 "
                                         "pa1 pa2 pb1 pb2 ua ub cr_q").split()})

# layers
GATPOLY, CONT, NWELL, TGO = (5, 0), (6, 0), (31, 0), (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)

# wiring grid, nm
PITCH = 1200         # tracks and risers
WIRE = 300           # straps, tracks and risers
CUT = 190            # via1 to via4
BEND = 1180          # poly length that Magic adds for each bend of an rppd or rhigh
TALL = 16000         # devices taller than this get a second tie above them

MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
TERMINALS = {
    "sg13_hv_nmos": "dgsb", "sg13_hv_pmos": "dgsb",
    "rppd": ("p", "m", "bn"), "rhigh": ("p", "m", "bn"),
    "npn13G2": ("c", "b", "e", "bn"), "cap_cmim": ("p", "m"),
}


def fail(message):
    print(f"core.py: {message}", file=sys.stderr)
    sys.exit(1)


def um(value):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    if value[-1] in scale:
        return float(value[:-1]) * scale[value[-1]] * 1e6
    return float(value) * 1e6


# read the schematic
def read_lines(path):
    lines = []
    for raw in open(path):
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        elif line.lower().startswith(".include"):
            name = line.split()[1].strip("\"'")
            lines += read_lines(os.path.join(os.path.dirname(path), name))
        else:
            lines.append(line)
    return lines


def read_subckts(path):
    subckts, body = {}, None
    for line in read_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt":
            body = []
            subckts[words[1]] = ([w for w in words[2:] if "=" not in w], body)
        elif words[0].lower() == ".ends":
            body = None
        elif body is not None:
            body.append(words)
    return subckts


def flatten(subckts, name, prefix, netmap, devices):
    for words in subckts[name][1]:
        nodes = [w for w in words[1:] if "=" not in w]
        params = dict(w.split("=") for w in words[1:] if "=" in w)
        model, nodes = nodes[-1], nodes[:-1]
        nets = [netmap.get(n, prefix + n) for n in nodes]
        path = prefix + words[0]
        if model in subckts:
            flatten(subckts, model, path + ".", dict(zip(subckts[model][0], nets)), devices)
        elif model in TERMINALS:
            devices[path] = dict(name=path, model=model, nets=dict(zip(TERMINALS[model], nets)), params=params)
        else:
            fail(f"{path} is a {model}, which has no layout")
    return devices


# draw shapes and kit cells
def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(layout.layer(*layer)).insert(db.Box(int(x0), int(y0), int(x1), int(y1)))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def via(cell, level, x, y):
    square(cell, VIA[level], x, y, CUT)


def pcell(name, **params):
    cell = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    if cell is None:
        fail(f"no PCell {name}")
    return cell


def boxes(cell, layer):
    found = []
    iterator = cell.begin_shapes_rec(layout.layer(*layer))
    while not iterator.at_end():
        shape = iterator.shape()
        if not shape.is_text():
            found.append(shape.bbox().transformed(iterator.trans()))
        iterator.next()
    return sorted(found, key=lambda b: (b.left, b.bottom))


# a drawn device with its pins (net, x, y, side, layer); each pin is strapped to its side's channel
class Piece:

    def __init__(self, name, cell, pins, well, mos=False, stacks=()):
        self.name, self.cell, self.pins, self.well, self.mos, self.stacks = name, cell, pins, well, mos, stacks
        self.bbox = cell.bbox()


# draw each kind of device
def draw_mos(device, fingers, dummy, turned):
    params, nets = device["params"], device["nets"]
    ng = int(params.get("ng", "1"))
    width = um(params["w"]) / ng * fingers
    kind = "nmosHV" if device["model"] == "sg13_hv_nmos" else "pmosHV"
    core = pcell(kind, w=f"{width:.3f}u", l=params["l"], ng=fingers)
    cell = layout.create_cell(device["name"] + ("_dummy" if dummy else ""))
    cell.insert(db.CellInstArray(core.cell_index(), db.Trans()))
    if dummy:
        nets = dict(d=nets["b"], g=nets["b"], s=nets["b"], b=nets["b"])
    pins = []

    # join the gates under the channel, one contact per finger, at its end if the device is turned
    gates = boxes(core, GATPOLY)
    left, right = gates[0].left, gates[-1].right
    box(cell, GATPOLY, left, -620, right, -180)
    centres = [g.left + 250 if turned else (g.left + g.right) // 2 for g in gates]
    for x in centres:
        square(cell, CONT, x, -470, 160)
    box(cell, METAL[1], centres[0] - 200, -600, centres[-1] + 200, -340)
    gate_x = centres[len(centres) // 2]
    via(cell, 1, gate_x, -470)
    pins.append((nets["g"], gate_x, -470, "bottom", 1))

    # strap the source and drain stripes, sources outside
    for index, stripe in enumerate(b for b in boxes(core, METAL[1]) if b.bottom == 0):
        x = (stripe.left + stripe.right) // 2
        y = stripe.top - 160
        box(cell, METAL[1], x - 145, y - 160, x + 145, y + 160)
        via(cell, 1, x, y)
        pins.append((nets["s" if index % 2 == 0 else "d"], x, y, "top", 1))

    # turn the device a quarter if asked: source and gate then leave downwards, the drain upwards
    if turned:
        outer = layout.create_cell(cell.name + "_turned")
        outer.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.R90)))
        middle = outer.bbox().center().y
        pins = [(net, -y, x, "top" if x > middle else "bottom", layer) for net, x, y, side, layer in pins]
        cell = outer

    well = ("n", nets["b"]) if kind == "pmosHV" else ("p", "sub")
    return Piece(device["name"], cell, pins, well, mos=True)


def draw_resistor(device):
    params, nets = device["params"], device["nets"]
    length, legs = um(params["l"]), LEGS.get(device["name"], 1)
    # shorten the legs by the bends, which Magic counts in the length
    leg = round((length - (legs - 1) * BEND / 1000) / legs * 200) / 200
    kind = "rppd" if device["model"] == "rppd" else "rhigh"
    core = pcell(kind, w=params["w"], l=f"{leg:.3f}u", b=legs - 1, ps="0.18u")
    cell = layout.create_cell(device["name"])
    cell.insert(db.CellInstArray(core.cell_index(), db.Trans()))
    heads = sorted(boxes(core, (8, 2)), key=lambda b: (b.bottom, b.left))
    pins = []
    for net, head in zip((nets["p"], nets["m"]), heads):
        x, y = head.center().x, head.center().y
        via(cell, 1, x, y)
        pins.append((net, x, y, "bottom" if y < 0 else "top", 1))
    return Piece(device["name"], cell, pins, ("p", "sub"))


def draw_npn(device):
    nets = device["nets"]
    core = pcell("npn13G2", Nx=1)
    cell = layout.create_cell(device["name"])
    cell.insert(db.CellInstArray(core.cell_index(), db.Trans()))
    base, collector = sorted(boxes(core, (8, 2)), key=lambda b: b.bottom)
    emitter = boxes(core, (10, 2))[0]

    # strap every pin upwards: collector on the left, emitter on the right, and the
    # base from a Metal1 tab out past the emitter's Metal2
    x = base.left - 500
    box(cell, METAL[1], x - 145, base.bottom, base.left + 50, base.top)
    via(cell, 1, collector.left + 325, collector.center().y)
    via(cell, 1, x, base.center().y)
    pins = [(nets["c"], collector.left + 325, collector.center().y, "top", 1),
            (nets["b"], x, base.center().y, "top", 1),
            (nets["e"], emitter.right - 145, emitter.top, "top", 2)]
    return Piece(device["name"], cell, pins, ("p", "sub"))


def stack(cell, x, y, top):
    for level in range(top - 1, 1, -1):
        via(cell, level, x, y)
    for level in range(2, top):
        box(cell, METAL[level], x - 190, y - 200, x + 190, y + 200)


def draw_cap(device):
    params, nets = device["params"], device["nets"]
    width, length = um(params["w"]), um(params["l"])
    core = pcell("cmim", w=params["w"], l=params["l"])
    cell = layout.create_cell(device["name"])
    cell.insert(db.CellInstArray(core.cell_index(), db.Trans()))
    right, top = int(round(width * 1000)), int(round(length * 1000))

    # bring the top plate out past the bottom plate in TopMetal1
    # The TopMetal1 covers the whole plate, because Magic puts a tab that covers only part
    # of it on a net of its own.
    middle = right // 2
    box(cell, TOPMETAL1, min(220, middle - 820), 220, max(right - 220, middle + 820), top + 2010)
    box(cell, METAL[5], middle - 500, top + 870, middle + 500, top + 1870)
    square(cell, TOPVIA1, middle, top + 1370, 420)
    via(cell, 4, middle, top + 1370)
    stack(cell, middle, top + 1370, 5)

    # reach the bottom plate in its Metal5 margin
    via(cell, 4, 300, -300)
    stack(cell, 300, -300, 5)
    pins = [(nets["p"], middle, top + 1370, "top", 2), (nets["m"], 300, -300, "bottom", 2)]
    return Piece(device["name"], cell, pins, ("p", "sub"), stacks=(middle, 300))


def draw(device, fingers=None, dummy=False, turned=False):
    model = device["model"]
    if model in MOS:
        return draw_mos(device, fingers or int(device["params"].get("ng", "1")), dummy, turned)
    if model in ("rppd", "rhigh"):
        return draw_resistor(device)
    if model == "npn13G2":
        return draw_npn(device)
    return draw_cap(device)


# place devices
def mirror(piece):
    outer = layout.create_cell(piece.cell.name + "_mirrored")
    outer.insert(db.CellInstArray(piece.cell.cell_index(), db.Trans(db.Trans.M90)))
    pins = [(net, -x, y, side, layer) for net, x, y, side, layer in piece.pins]
    return Piece(piece.name, outer, pins, piece.well, piece.mos, tuple(-x for x in piece.stacks))


def expand(entry, devices, used):
    mirrored = entry.startswith("flip:")
    entry = entry[5:] if mirrored else entry
    turned = entry.startswith("turn:")
    name = entry[5:] if turned else entry
    dummy = name.startswith("dummy:")
    name = name[6:] if dummy else name
    name, _, fingers = name.partition("@")
    fingers = int(fingers) if fingers else None
    if name in devices:
        names = [name]
    else:
        names = [n for n in devices if n.startswith(name + ".") or fnmatch.fnmatchcase(n, name)]
    if not names:
        fail(f"{entry} names no device of {TOP}")
    pieces = []
    for n in names:
        if not dummy:
            used[n] = used.get(n, 0) + (fingers or int(devices[n]["params"].get("ng", "1")))
        pieces.append(draw(devices[n], fingers, dummy, turned))
    return [mirror(p) for p in pieces] if mirrored else pieces


# order the units so that each group is spread evenly, then cut the order into rows
def spread(groups, count):
    total = sum(len(g) for g in groups)
    free, slots = list(range(total)), {}
    for group in sorted(groups, key=len):
        for k, unit in enumerate(group):
            want = (k + 0.5) * total / len(group)
            slot = min(free, key=lambda s: abs(s + 0.5 - want))
            free.remove(slot)
            slots[slot] = unit
    order = [slots[s] for s in range(total)]
    length = -(-total // count)
    return [order[i:i + length] for i in range(0, total, length)]


def tap(well, width):
    kind = "ntap1" if well[0] == "n" else "ptap1"
    return pcell(kind, w=f"{width / 1000:.3f}u", l="1u")


# assign tracks by left edge, quiet nets first: nets whose spans keep 1 um apart share
# a track, and a quiet net keeps the tracks on either side of it free
def tracks(spans):
    ends, assigned = [], {}
    for net, (x0, x1) in sorted(spans.items(), key=lambda item: (item[0] not in QUIET, item[1])):
        reach = 1 if net in QUIET else 0
        index = 0
        while any(ends[i] + 1000 >= x0 for i in range(max(0, index - reach), min(len(ends), index + reach + 1))):
            index += 1
        ends += [-10 ** 9] * (index + reach + 1 - len(ends))
        for i in range(max(0, index - reach), index + reach + 1):
            ends[i] = max(ends[i], x1)
        assigned[net] = index
    return assigned, len(ends)


def build():
    subckts = read_subckts(NETLIST)
    ports = subckts[TOP][0]
    devices = flatten(subckts, TOP, "", {p: p for p in ports}, {})
    top = layout.create_cell(TOP)

    # expand the trim array: units turned upright, spread by bit, a dummy at each end of a row
    table, mirrored = [], set()
    for entries in ROWS:
        if entries != "array":
            if entries[0] == MIRROR:
                mirrored.add(len(table))
                entries = entries[1:]
            table.append(entries)
            continue
        groups = [[n for n in devices if n.startswith(prefix + ".")] for prefix in ARRAY]
        for line in spread(groups, ARRAY_ROWS):
            ends = ["turn:dummy:" + line[0]]
            table.append(ends + ["turn:" + n for n in line] + ends)

    # place each row from the left, with a gap between wells (NBL.c and NBL.e)
    rows, used = [], {}
    for entries in table:
        groups, x = [], 0
        for piece in (p for e in entries for p in expand(e, devices, used)):
            if groups and groups[-1]["well"] != piece.well:
                x += 5500 if groups[-1]["well"][0] == piece.well[0] == "n" else 3000
            elif groups:
                x += 600
            if not groups or groups[-1]["well"] != piece.well:
                groups.append(dict(well=piece.well, members=[]))
            groups[-1]["members"].append((piece, x - piece.bbox.left))
            x += piece.bbox.width()
        rows.append((groups, x))

    # centre the rows on one axis
    width = max(x for _, x in rows)
    axis = width // 2
    axes = {r: 2 * (axis - x // 2) + x for r, (_, x) in enumerate(rows) if r in mirrored}
    rows = [(groups, axis - x // 2 if r in mirrored else (width - x) // 10 * 5) for r, (groups, x) in enumerate(rows)]
    for groups, shift in rows:
        for group in groups:
            group["members"] = [(piece, dx + shift) for piece, dx in group["members"]]
            members = group["members"]
            group["first"] = members[0][1] + members[0][0].bbox.left
            group["last"] = members[-1][1] + members[-1][0].bbox.right
            group["tie"] = tap(group["well"], group["last"] - group["first"] + 1200)
            pad = boxes(group["tie"], (8, 2))[0]
            net = group["well"][1] if group["well"][0] == "n" else "vss"
            group["pin"] = (net, group["first"] - 1200 + pad.left + 200)
            group["crown"] = max(piece.bbox.height() for piece, _ in members) > TALL
    rows = [groups for groups, _ in rows]

    # check that every device of the schematic is placed once, in full
    for name, device in devices.items():
        want = int(device["params"].get("ng", "1"))
        if used.get(name, 0) != want:
            fail(f"{name} has {used.get(name, 0)} of {want} fingers placed")

    # collect the pin columns of each channel, two per row
    channels = []
    for groups in rows:
        for side in ("bottom", "top"):
            columns = {}
            for group in groups:
                for piece, dx in group["members"]:
                    for net, px, py, pin_side, layer in piece.pins:
                        if pin_side == side:
                            columns.setdefault(net, []).append(px + dx)
                if side == "bottom" or group["crown"]:
                    columns.setdefault(group["pin"][0], []).append(group["pin"][1])
            channels.append(columns)

    # give each net in more than one channel a Metal4 riser near the middle of its pins
    presence = {}
    for index, columns in enumerate(channels):
        for net, xs in columns.items():
            presence.setdefault(net, []).append((index, xs))
    taken = [(dx + x, 2 * r, 2 * r + 1) for r, groups in enumerate(rows)
             for group in groups for piece, dx in group["members"] for x in piece.stacks]
    block = {2 * r + k for r in mirrored for k in (0, 1)}
    reach = max(abs(2 * x - 2 * axis) // 2 for r in mirrored for group in rows[r] for x in (group["first"] - 1200, group["last"]))
    reach += PITCH

    def sides(net):
        found = {-1 if 2 * x < axes[c // 2] else 1 for c, xs in presence.get(net, []) if c in block for x in xs}
        return sorted(found) or [0]

    def free(x, low, high):
        return all(abs(x - other) >= PITCH or high < start or low > end for other, start, end in taken)

    def search(xs, accept):
        for step in range(4000):
            x = xs[len(xs) // 2] + (step + 1) // 2 * PITCH * (1 if step % 2 else -1)
            if accept(x):
                return x
        fail(f"no room for a riser near {xs[len(xs) // 2]}")

    # place the risers: the axis nets, then twin pairs mirrored, then the rest clear of the mirrored rows
    riser_x = {}
    order = sorted(presence, key=lambda n: presence[n][0][0] - presence[n][-1][0])
    order = [n for n in AXIS_NETS if n in presence] + [n for n in order if n not in AXIS_NETS]
    for net in order:
        if net in riser_x or (len(presence[net]) < 2 and len(sides(net)) < 2):
            continue
        low, high = presence[net][0][0], presence[net][-1][0]
        xs = sorted(x for _, column in presence[net] for x in column)
        if net in AXIS_NETS:
            if not free(axis, low, high):
                fail(f"the axis is taken where {net} rises")
            riser_x[net] = [axis]
            taken.append((axis, low, high))
            continue
        if net in TWINS:
            twin = TWINS[net]
            low = min(low, presence[twin][0][0])
            high = max(high, presence[twin][-1][0])
            riser_x[net], riser_x[twin] = [], []
            for side in sides(net):
                near = sorted(x for c, column in presence[net] for x in column
                              if c not in block or side * (2 * x - axes[c // 2]) > 0) or xs
                x = search(near, lambda x: side * (x - axis) >= PITCH and free(x, low, high)
                           and free(2 * axis - x, low, high) and abs(2 * x - 2 * axis) >= PITCH)
                riser_x[net].append(x)
                riser_x[twin].append(2 * axis - x)
                taken += [(x, low, high), (2 * axis - x, low, high)]
            continue
        crosses = any(low <= c <= high for c in block)
        x = search(xs, lambda x: free(x, low, high) and not (crosses and abs(x - axis) < reach))
        riser_x[net] = [x]
        taken.append((x, low, high))

    # draw a channel's tracks from y up, track 0 next to the devices, and label each net once
    # In a mirrored row each twin net is cut at the axis, its left part packed with the
    # left halves of the other nets, and its right part drawn as the mirror of its twin's left part.
    riser_ys, labelled = {}, set()

    def channel(columns, y, below, axis2=None):
        spans, parts = {}, {}
        for net, xs in columns.items():
            xs = xs + riser_x.get(net, [])
            if axis2 is None:
                spans[net] = (min(xs), max(max(xs), min(xs) + 1000))
            elif net in TWINS:
                for side in (-1, 1):
                    pins_here = [x for x in columns[net] if side * (2 * x - axis2) > 0]
                    if not pins_here:
                        continue
                    here = pins_here + [x for x in riser_x.get(net, []) if side * (2 * x - axis2) > 0]
                    parts[net, side] = (min(here), max(max(here), min(here) + 1000))
                    if min(abs(2 * x - axis2) for x in here) < 2 * PITCH:
                        fail(f"{net} comes within {PITCH} of the axis")
            else:
                far = max(abs(2 * x - axis2) for x in xs)
                spans[net] = ((axis2 - far) // 2, (axis2 + far + 1) // 2)
        if axis2 is not None:
            for net, side in parts:
                if (TWINS[net], -side) not in parts:
                    fail(f"{net} has no mirror image in its row")
            spans.update({net: span for (net, side), span in parts.items() if side < 0})
            packed = {net: (x0, (axis2 + 1) // 2 if net not in TWINS else x1) for net, (x0, x1) in spans.items()}
            assigned, count = tracks(packed)
        else:
            assigned, count = tracks(spans)
        track_y = {}
        drawn = []
        for net, index in assigned.items():
            track = y + 500 + (count - 1 - index if below else index) * PITCH
            if axis2 is not None and net in TWINS:
                x0, x1 = spans[net]
                drawn.append((net, -1, x0, x1, track))
                twin = TWINS[net]
                if (twin, 1) in parts:
                    drawn.append((twin, 1, axis2 - x1, axis2 - x0, track))
            else:
                drawn.append((net, 0) + spans[net] + (track,))
        for net, side, x0, x1, track in drawn:
            track_y[net, side] = track
            box(top, METAL[3], x0 - WIRE // 2, track - WIRE // 2, x1 + WIRE // 2, track + WIRE // 2)
            for x in riser_x.get(net, []):
                if x0 <= x <= x1:
                    via(top, 3, x, track)
                    riser_ys.setdefault((net, x), []).append(track)
            if net not in labelled:
                if net in ports:
                    box(top, (30, 2), x0 - WIRE // 2, track - WIRE // 2, x0 + 1000, track + WIRE // 2)
                text = db.Text(net.replace(".", "/"), db.Trans(db.Point(x0 + 400, track)))
                top.shapes(layout.layer(30, 25)).insert(text)
                labelled.add(net)
        if axis2 is not None:
            for net, xs in columns.items():
                for x in xs:
                    side = 0 if (net, 0) in track_y else (-1 if 2 * x < axis2 else 1)
                    if (net, side) not in track_y:
                        fail(f"{net} at {x} has no track")
                    x0, x1 = next((a, b) for n, s, a, b, t in drawn if n == net and s == side)
                    if not x0 <= x <= x1:
                        fail(f"the mirrored track of {net} misses its pin at {x}")

        def find(net, x):
            return track_y.get((net, 0)) or track_y[net, -1 if 2 * x < axis2 else 1]
        return find, y + 500 + count * PITCH


    # stack each row: bottom channel, tie, devices, top channel
    y = 0
    for index, groups in enumerate(rows):
        below, y = channel(channels[2 * index], y, True, axes.get(index))
        tie_y = y + 400
        base = tie_y + 1400
        height = max(piece.bbox.height() for group in groups for piece, _ in group["members"])
        crown_y = base + height + 400
        crowned = any(group["crown"] for group in groups)
        above, y = channel(channels[2 * index + 1], crown_y + 1000 if crowned else base + height, False, axes.get(index))
        y += 1200
        track_y = (below, above)

        for group in groups:
            well, members, first, last = group["well"], group["members"], group["first"], group["last"]
            for piece, dx in members:
                dy = base - piece.bbox.bottom
                top.insert(db.CellInstArray(piece.cell.cell_index(), db.Trans(db.Point(dx, dy))))
                for net, px, py, side, layer in piece.pins:
                    px, py = px + dx, py + dy
                    track = track_y[side == "top"](net, px)
                    box(top, METAL[2], px - WIRE // 2, min(py, track) - 145, px + WIRE // 2, max(py, track) + 145)
                    via(top, 2, px, track)

            # tie the group's substrate or well from below
            top.insert(db.CellInstArray(group["tie"].cell_index(), db.Trans(db.Point(first - 1200, tie_y))))
            net, px = group["pin"]
            track = below(net, px)
            via(top, 1, px, tie_y + 500)
            box(top, METAL[2], px - WIRE // 2, track - 145, px + WIRE // 2, tie_y + 645)
            via(top, 2, px, track)

            # tie a tall group from above as well (LU.a and LU.b)
            well_top = base + height
            if group["crown"]:
                top.insert(db.CellInstArray(group["tie"].cell_index(), db.Trans(db.Point(first - 1200, crown_y))))
                track = above(net, px)
                via(top, 1, px, crown_y + 500)
                box(top, METAL[2], px - WIRE // 2, crown_y + 355, px + WIRE // 2, track + 145)
                via(top, 2, px, track)
                well_top = crown_y + 1240

            # draw one well per group and thick oxide over each transistor
            if well[0] == "n":
                box(top, NWELL, first - 1440, tie_y - 240, last + 240, well_top)
            for piece, dx in members:
                if piece.mos:
                    box(top, TGO, dx + piece.bbox.left - 300, base, dx + piece.bbox.right + 300, base + height)

    # draw the risers, and join the risers of one net with a Metal5 bar
    bars = []
    for net, xs in riser_x.items():
        bar = None
        if len(xs) > 1:
            x0, x1 = min(xs), max(xs)
            choices = sorted(riser_ys.get((net, x0), []) + [y for x in xs for y in riser_ys.get((net, x), [])], reverse=True)
            bar = next((c for c in choices if all(abs(c - y) >= PITCH or x1 < a or x0 > b for y, a, b in bars)), None)
            if bar is None:
                fail(f"no room for the bar of {net}")
            bars.append((bar, x0, x1))
            box(top, METAL[5], x0 - WIRE // 2, bar - WIRE // 2, x1 + WIRE // 2, bar + WIRE // 2)
        for x in xs:
            here = riser_ys.get((net, x), []) + ([bar] if bar is not None else [])
            if not here:
                continue
            # stretch a riser with a single via to the Metal4 area (M4.d)
            end = WIRE if min(here) == max(here) else WIRE // 2
            box(top, METAL[4], x - WIRE // 2, min(here) - end, x + WIRE // 2, max(here) + end)
            if bar is not None:
                via(top, 4, x, bar)
    return top


# build and write the core
layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
cell = build()
os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
print(f"core.py: wrote {OUT}, {cell.bbox().width() / 1000:.1f} um by {cell.bbox().height() / 1000:.1f} um")
