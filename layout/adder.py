# Adder with its OTA, drawn with klayout.db: python3 layout/adder.py build/layout/adder.gds
import sys
import klayout.db as db

# device sizes: W and L of one schematic instance, its copies, and the fingers drawn for all copies
# Mirror fingers keep the width of the fingers they copy, because the kit's models are not
# linear in W: two 4 um fingers of the VBP mirror carry 17% more than one 8 um device at ss_cold.
# The copies of the tail diode (ld_src, cm_ref_src) are therefore 20 um fingers like the diode's
# own, which also keeps them within 15 um of a tap.
SIZES = {
    # ota_add
    "tb_sink": (2, 1, 1, 1),
    "tb_diode": (40, 1, 1, 2),
    "tail_fix": (40, 1, 14, 28),
    "in": (800, 1.5, 1, 32),
    "ld_src": (80, 1, 1, 4),
    "ld_diode": (8, 8, 1, 1),
    "ld": (56, 8, 1, 4),
    "out": (80, 1.5, 1, 4),
    "src": (8, 1, 8, 8),
    "cm_ref_src": (80, 1, 1, 4),
    "cm_ref": (2, 2, 1, 1),
    "cm_sense": (2, 2, 1, 1),
    "cm_mirror": (20, 0.5, 1, 2),
    "tail_cm": (20, 0.5, 7, 14),
    "tr_n": (1, 0.15, 1, 1),
    "tr_p": (2, 0.15, 1, 1),
    "tr_c": (1, 0.15, 1, 1),
    "tr_cp": (2, 0.15, 1, 1),
    "rf_o": (1, 0.15, 1, 1),
    "rf_b": (1, 0.15, 1, 1),
    "rf_bp": (2, 0.15, 1, 1),
    "buf_n": (0.5, 0.15, 1, 1),
    "buf_p": (1, 0.15, 1, 1),
    # sc_cell
    "sample": (20, 0.15, 1, 1),
    "join": (20, 0.15, 1, 2),
    "park": (10, 0.15, 1, 1),
    "park_rst": (2, 0.15, 1, 1),
    "reset": (8, 0.15, 1, 2),
    "fb_park": (4, 0.15, 1, 1),
    "short": (4, 0.15, 1, 1),
    "fb": (10, 0.15, 1, 1),
    "ch_n": (0.5, 0.15, 1, 1),
    "ch_p": (1, 0.15, 1, 1),
    "drv_n": (2, 0.15, 1, 1),
    "drv_p": (2, 0.15, 1, 1),
    "drv_out_p": (4, 0.15, 1, 1),
}
CAPS = {"unit": 22.21, "cc": 31.41, "cm_fix": 9.93, "cm_div": 17.2}
RZ_L = 1.5

PORTS = ("IN1P IN1N IN2P IN2N OUTP OUTN PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB "
         "CH VCMI VCMO VBN VBP VDD VSS").split()

# layers
L = {name: (layer, dt) for name, layer, dt in [
    ("nwell", 64, 20), ("diff", 65, 20), ("tap", 65, 44), ("poly", 66, 20), ("licon", 66, 44),
    ("polyres", 66, 13), ("li", 67, 20), ("mcon", 67, 44), ("met1", 68, 20), ("via1", 68, 44),
    ("met2", 69, 20), ("via2", 69, 44), ("met3", 70, 20), ("via3", 70, 44), ("met4", 71, 20),
    ("capm", 89, 44), ("nsdm", 93, 44), ("psdm", 94, 20), ("npc", 95, 20), ("lvtn", 125, 44),
    ("rpm", 86, 20), ("met3_label", 70, 5)]}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("adder")
index = {name: layout.layer(*spec) for name, spec in L.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2, cell=None):
    (cell or top).shapes(index[layer]).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                                      snap(max(x1, x2)), snap(max(y1, y2))))


def cuts(layer, x1, y1, x2, y2, size, space, cell=None):
    # centred array of square cuts inside the given box
    pitch = size + space
    nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    x0 = (x1 + x2) / 2 - ((nx - 1) * pitch + size) / 2
    y0 = (y1 + y2) / 2 - ((ny - 1) * pitch + size) / 2
    for i in range(nx):
        for j in range(ny):
            box(layer, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size, cell)


def finger(name):
    w, length, copies, count = SIZES[name]
    return w * copies / count, length


class Row:
    """Devices side by side above a channel of met2 tracks, one track per net."""

    def __init__(self, kind):
        self.kind = kind
        self.items = []
        self.stubs = []

    def stub(self, net, x, y_top, width):
        self.stubs.append((net, x, y_top, width))


# stub endpoints are filled in once the channel's tracks are placed
PITCH = 0.8
TRACK = 0.4


# MOS strip
def mos_strip(row, x0, y0, kind, lvt, contacts, fingers):
    """fingers: (size name, gate net); finger i lies between contacts i and i + 1."""
    gap = 0.33
    sizes = [finger(name) for name, _ in fingers]
    length = sizes[0][1]
    widths = [w for w, _ in sizes]
    wmax = max(widths)
    # one gate bar above and one below, so at most two gate nets, and one finger width
    assert len(set(widths)) == 1 and len(set(g for _, g in fingers)) <= 2, contacts
    gates = []
    for _, gate in fingers:
        if gate not in gates:
            gates.append(gate)
    top_gate = gates[0]
    bottom_gate = gates[1] if len(gates) > 1 else None
    left = x0 + 1.0
    xs = [left + gap / 2 + i * (gap + length) for i in range(len(contacts))]
    right = xs[-1] + gap / 2

    for i, w in enumerate(widths):
        box("diff", xs[i] - gap / 2, y0, xs[i + 1] + gap / 2, y0 + w)
        px = xs[i] + gap / 2
        gate = fingers[i][1]
        if gate == top_gate:
            box("poly", px, y0 - 0.13, px + length, y0 + wmax + 0.85)
        else:
            box("poly", px, y0 - 0.85, px + length, y0 + w + 0.13)

    # source and drain columns
    for i, net in enumerate(contacts):
        h = min(widths[max(i - 1, 0)], widths[min(i, len(widths) - 1)])
        n = max(1, int((h - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
        span = (n - 1) * 0.34 + 0.17
        yb = y0 + (h - span) / 2
        for k in range(n):
            box("licon", xs[i] - 0.085, yb + k * 0.34, xs[i] + 0.085, yb + k * 0.34 + 0.17)
        box("li", xs[i] - 0.085, yb - 0.085, xs[i] + 0.085, yb + span + 0.085)
        m = max(1, int((span + 0.16 - 0.17) / 0.36 + 1e-6) + 1)
        cuts("mcon", xs[i] - 0.085, yb - 0.08, xs[i] + 0.085, yb + span + 0.08, 0.17, 0.19)
        mspan = (m - 1) * 0.36 + 0.17
        mtop = yb + span / 2 + mspan / 2 + 0.06
        row.stub(net, xs[i], mtop, 0.26)

    # gate bars with their contacts
    bar_top = y0 + wmax + 0.4
    box("poly", xs[0] + gap / 2, bar_top, xs[-1] - gap / 2, bar_top + 0.45)
    pad = left - 0.55
    box("poly", pad - 0.25, bar_top, xs[0] + gap / 2 + 0.01, bar_top + 0.45)
    gate_contact(row, pad, bar_top + 0.225, top_gate)
    if bottom_gate:
        bar_bottom = y0 - 0.85
        bottom = [xs[i] + gap / 2 for i, (_, g) in enumerate(fingers) if g == bottom_gate]
        pad_bottom = right + 0.55
        box("poly", bottom[0], bar_bottom, pad_bottom + 0.25, bar_bottom + 0.45)
        gate_contact(row, pad_bottom, bar_bottom + 0.225, bottom_gate)

    # implants and wells
    implant = "nsdm" if kind == "n" else "psdm"
    box(implant, left - 0.125, y0 - 0.125, right + 0.125, y0 + wmax + 0.125)
    if lvt:
        box("lvtn", left - 0.18, y0 - 0.18, right + 0.18, y0 + wmax + 0.18)
    end = right + (1.0 if bottom_gate else 0.3)
    return end, y0 + wmax + 0.85


def gate_contact(row, x, y, net):
    box("poly", x - 0.25, y - 0.225, x + 0.25, y + 0.225)
    box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box("li", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    row.stub(net, x, y + 0.145, 0.29)


# high-resistance poly resistor, 0.35 um wide, laid vertically
def resistor(row, x0, y0, length, net_bottom, net_top):
    x = x0 + 0.9
    head = 2.08
    y1, y2 = y0, y0 + 2 * head + length
    box("poly", x - 0.175, y1, x + 0.175, y2)
    box("rpm", x - 0.635, y1 - 0.2, x + 0.635, y2 + 0.2)
    box("psdm", x - 0.285, y1 - 0.11, x + 0.285, y2 + 0.11)
    box("npc", x - 0.27, y1 - 0.095, x + 0.27, y2 + 0.095)
    box("polyres", x - 0.175, y1 + head, x + 0.175, y2 - head)
    for ya, net in ((y1 + 0.08, net_bottom), (y2 - head, net_top)):
        box("licon", x - 0.095, ya, x + 0.095, ya + 2.0)
        box("li", x - 0.175, ya - 0.08, x + 0.175, ya + 2.08)
        cuts("mcon", x - 0.085, ya, x + 0.085, ya + 2.0, 0.17, 0.19)
        box("met1", x - 0.145, ya - 0.03, x + 0.145, ya + 2.03)
    row.stub(net_bottom, x, y1 + 0.1, 0.29)
    # the top end comes down beside the body
    box("met1", x - 0.145, y2 - 0.5, x + 1.2, y2 - 0.21)
    row.stub(net_top, x + 1.055, y2 - 0.21, 0.29)
    return x + 2.0, y2 + 0.3


# MIM unit with its plates brought down into the channel
def mim_cell(size):
    cell = layout.create_cell(f"mim_{str(size).replace('.', 'p')}")
    box("capm", 0, 0, size, size, cell)
    box("met3", -0.2, -0.2, size + 0.2, size + 0.2, cell)
    box("met4", 0.195, 0.195, size - 0.195, size - 0.195, cell)
    cuts("via3", 0.4, 0.4, size - 0.4, size - 0.4, 0.2, 0.2, cell)
    return cell


mim_cells = {}


def mim(row, x0, y0, size, net_top, net_bottom):
    if size not in mim_cells:
        mim_cells[size] = mim_cell(size)
    top.insert(db.DCellInstArray(mim_cells[size].cell_index(), db.DTrans(snap(x0 + 0.2), snap(y0))))
    # bottom plate on met3 at the left, top plate on met4 at the right
    row.mim_tabs.append((net_bottom, x0 + 0.9, y0 - 0.2, "met3"))
    row.mim_tabs.append((net_top, x0 + 0.2 + size - 0.9, y0 + 0.4, "met4"))
    return x0 + size + 2.2, y0 + size + 0.2


def tap_strip(row, x1, x2, y, kind, net):
    box("tap", x1, y, x2, y + 0.53)
    box("psdm" if kind == "n" else "nsdm", x1 - 0.125, y - 0.125, x2 + 0.125, y + 0.655)
    cuts("licon", x1 + 0.12, y + 0.18, x2 - 0.12, y + 0.35, 0.17, 0.34)
    box("li", x1, y + 0.1, x2, y + 0.43)
    box("mcon", x1 + 0.2, y + 0.18, x1 + 0.37, y + 0.35)
    box("met1", x1 + 0.14, y + 0.12, x1 + 0.43, y + 0.41)
    row.stub(net, x1 + 0.285, y + 0.41, 0.29)


# placement
def pairs(pattern, names, shared):
    """Fingers in pairs around shared drains: pattern letters pick (size, gate, drain) from names."""
    contacts = [shared]
    fingers = []
    for letter in pattern:
        size, gate, drain = names[letter]
        contacts += [drain, shared]
        fingers += [(size, gate), (size, gate)]
    return contacts, fingers


def build():
    rows = []

    # caps: 6 x 6 core in a ring of dummies, each group point-symmetric about the centre
    core = ["ABCDAB",
            "CDABCD",
            "ABFECD",
            "DCEGBA",
            "DCBADC",
            "BADCBA"]
    groups = {"A": ("b1n", "XN"), "B": ("b1p", "XP"), "C": ("b2n", "XN"), "D": ("b2p", "XP"),
              "F": ("XN", "frp"), "G": ("XP", "frn"), "E": ("VSS", "VSS")}
    array = ["E" * 8] + ["E" + line + "E" for line in core] + ["E" * 8]
    for line in reversed(array):
        rows.append(("caps", [("mim", CAPS["unit"]) + groups[letter] for letter in line]))
    rows.append(("caps", [("mim", CAPS["unit"], "park", "VSS")] * 4
                 + [("mim", CAPS["unit"], "sa_p", "sb_p"), ("mim", CAPS["unit"], "sa_n", "sb_n"),
                    ("mim", CAPS["cc"], "zp", "OUTN"), ("mim", CAPS["cc"], "zn", "OUTP"),
                    ("mim", CAPS["cm_fix"], "OUTP", "cmc"), ("mim", CAPS["cm_fix"], "OUTN", "cmc"),
                    ("mim", CAPS["cm_div"], "cmc", "VSS")]))

    # sc_cell switches, lvt
    rows.append(("n", [
        ("mos", True, ["IN1P", "b1n", "IN1N", "b1p", "IN1P"],
         [("sample", "g_str"), ("sample", "g_chp"), ("sample", "g_str"), ("sample", "g_chp")]),
        ("mos", True, ["IN2P", "b2n", "IN2N", "b2p", "IN2P"],
         [("sample", "g_str"), ("sample", "g_chp"), ("sample", "g_str"), ("sample", "g_chp")]),
        ("mos", True, ["b1p", "park", "b1n", "b1p", "b1n"],
         [("park", "g_amp"), ("park", "g_amp"), ("join", "g_amp"), ("join", "g_amp")]),
        ("mos", True, ["b2p", "park", "b2n", "b2p", "b2n"],
         [("park", "g_amp"), ("park", "g_amp"), ("join", "g_amp"), ("join", "g_amp")]),
        ("mos", True, ["OUTP", "frp"], [("fb", "g_amp")]),
        ("mos", True, ["OUTN", "frn"], [("fb", "g_amp")]),
    ]))

    # sc_cell resets and drivers
    rows.append(("n", [
        # summing nodes inside, with the gate line beside VCMI, so g_rst couples equally to both
        ("mos", False, ["VCMI", "XN", "VCMI", "XP", "VCMI"], [("reset", "g_rst")] * 4),
        ("mos", False, ["frp", "VCMO", "frn"], [("fb_park", "g_ph1"), ("fb_park", "g_ph1")]),
        ("mos", False, ["OUTP", "OUTN"], [("short", "g_ph1")]),
        ("mos", False, ["park", "VCMO"], [("park_rst", "g_ph1")]),
        ("mos", False, ["ch_n", "VSS", "ch_p"], [("ch_n", "CH"), ("ch_n", "ch_n")]),
        ("mos", False, ["g_str_b", "str_mid", "VSS"], [("drv_n", "PH1"), ("drv_n", "ch_p")]),
        ("mos", False, ["VSS", "g_str"], [("drv_n", "g_str_b")]),
        ("mos", False, ["g_chp_b", "chp_mid", "VSS"], [("drv_n", "PH1"), ("drv_n", "ch_n")]),
        ("mos", False, ["VSS", "g_chp"], [("drv_n", "g_chp_b")]),
        ("mos", False, ["g_rst", "VSS", "g_ph1"], [("drv_n", "PH1EB"), ("drv_n", "PH1B")]),
        ("mos", False, ["VSS", "g_amp"], [("drv_n", "PH2B")]),
    ]))
    rows.append(("p", [
        ("mos", False, ["ch_n", "VDD", "ch_p"], [("ch_p", "CH"), ("ch_p", "ch_n")]),
        ("mos", False, ["g_str_b", "VDD", "g_str_b"], [("drv_p", "PH1"), ("drv_p", "ch_p")]),
        ("mos", False, ["g_chp_b", "VDD", "g_chp_b"], [("drv_p", "PH1"), ("drv_p", "ch_n")]),
        ("mos", False, ["g_str", "VDD", "g_chp"], [("drv_out_p", "g_str_b"), ("drv_out_p", "g_chp_b")]),
        ("mos", False, ["g_rst", "VDD", "g_ph1"], [("drv_out_p", "PH1EB"), ("drv_out_p", "PH1B")]),
        ("mos", False, ["VDD", "g_amp"], [("drv_out_p", "PH2B")]),
    ]))

    # OTA, NMOS side
    ld_contacts, ld_fingers = pairs("ABBA", {"A": ("ld", "vld", "d1p"), "B": ("ld", "vld", "d1n")}, "VSS")
    out_contacts, out_fingers = pairs("ABBA", {"A": ("out", "d1p", "OUTN"), "B": ("out", "d1n", "OUTP")}, "VSS")
    rows.append(("n", [
        ("mos", False, ld_contacts, ld_fingers),
        ("mos", False, ["vld", "VSS"], [("ld_diode", "vld")]),
        ("mos", True, out_contacts, out_fingers),
        ("mos", False, ["vbt", "VSS"], [("tb_sink", "VBN")]),
        ("mos", True, ["cmref", "VSS", "pg"], [("cm_ref", "cmref"), ("cm_sense", "cmc")]),
        ("mos", False, ["OUTP", "sa_p", "VCMO", "sa_n", "OUTN"],
         [("tr_n", "tr"), ("rf_o", "rf"), ("rf_o", "rf"), ("tr_n", "tr")]),
        ("mos", True, ["cmc", "sb_p", "cmref", "sb_n", "cmc"],
         [("tr_c", "tr"), ("rf_b", "rf"), ("rf_b", "rf"), ("tr_c", "tr")]),
        ("mos", False, ["tr", "VSS", "trb"], [("buf_n", "PH1B"), ("buf_n", "PH1")]),
        ("mos", False, ["rf", "VSS", "rfb"], [("buf_n", "PH2B"), ("buf_n", "PH2")]),
        ("res", "d1p", "zp"),
        ("res", "d1n", "zn"),
    ]))

    # OTA, PMOS side on VDD
    # the diode's copies sit symmetrically about it at the ends of the tail
    tail_contacts, tail_fingers = pairs("LC" + "T" * 7 + "D" + "T" * 7 + "CL",
                                        {"T": ("tail_fix", "vbt", "tail"), "D": ("tb_diode", "vbt", "vbt"),
                                         "L": ("ld_src", "vbt", "vld"), "C": ("cm_ref_src", "vbt", "cmref")},
                                        "VDD")
    src_contacts, src_fingers = pairs("PNNP" * 2, {"P": ("src", "VBP", "OUTP"), "N": ("src", "VBP", "OUTN")}, "VDD")
    cm_contacts, cm_fingers = pairs("TTTMTTTT", {"T": ("tail_cm", "pg", "tail"), "M": ("cm_mirror", "pg", "pg")}, "VDD")
    rows.append(("p", [
        ("mos", False, tail_contacts, tail_fingers),
        ("mos", False, src_contacts, src_fingers),
        ("mos", False, cm_contacts, cm_fingers),
        ("mos", False, ["OUTP", "sa_p"], [("tr_p", "trb")]),
        ("mos", False, ["OUTN", "sa_n"], [("tr_p", "trb")]),
        ("mos", False, ["cmc", "sb_p", "cmref", "sb_n", "cmc"],
         [("tr_cp", "trb"), ("rf_bp", "rfb"), ("rf_bp", "rfb"), ("tr_cp", "trb")]),
        ("mos", False, ["tr", "VDD", "trb"], [("buf_p", "PH1B"), ("buf_p", "PH1")]),
        ("mos", False, ["rf", "VDD", "rfb"], [("buf_p", "PH2B"), ("buf_p", "PH2")]),
    ]))

    # input pair in its own well on the tail
    # Two halves, the second with the gate bars swapped, so XN and XP each have one bar above
    # and one below the fingers and see the same neighbours.
    pair = {"A": ("in", "XP", "d1n"), "B": ("in", "XN", "d1p")}
    first_contacts, first_fingers = pairs("ABBA" * 4, pair, "tail")
    second_contacts, second_fingers = pairs("BAAB" * 4, pair, "tail")
    rows.append(("p_tail", [("mos", True, first_contacts, first_fingers),
                            ("mos", True, second_contacts, second_fingers)]))
    return rows


# The summing nodes pick up charge from any neighbour that moves while the OTA amplifies (the
# bottom plates' common mode, the chop lines), so every XN and XP track and spine line runs
# between VSS shields and never beside another net. The outputs get the same, against PH1, and
# so do the bias lines, because a clock edge on VBN or VBP recovers through the bias block
# slowly enough to move the OTA's gain error inside the settling window. The tail diode's line
# vbt is one of them, because it also sets the first-stage loads and the CMFB reference.
SUMMING = ("XN", "XP", "OUTP", "OUTN", "VBN", "VBP", "vbt", "VCMI", "VCMO")
PAIRS = {"XN": "XP", "XP": "XN", "OUTP": "OUTN", "OUTN": "OUTP"}
BALANCED = SUMMING + ("frp", "frn", "b1n", "b1p", "b2n", "b2p")


def track_order(nets):
    order = ["VSS"]
    for net in SUMMING:
        if net in nets or PAIRS.get(net) in nets:
            order += [net, "VSS"]
    if order == ["VSS"] and "VSS" not in nets:
        order = []
    return order + sorted(n for n in nets if n not in SUMMING and n != "VSS")


def draw(rows):
    y = 0.0
    channels = []
    for kind, items in rows:
        row = Row(kind)
        row.mim_tabs = []
        nets = set()
        for item in items:
            if item[0] == "mos":
                for c in item[2]:
                    nets.add(c)
                for _, g in item[3]:
                    nets.add(g)
            elif item[0] == "res":
                nets.update(item[1:3])
            else:
                nets.update(item[2:4])
        if kind != "caps":
            nets.add("VSS" if kind == "n" else "tail" if kind == "p_tail" else "VDD")
        tracks = track_order(nets)
        channel_y = y + 1.0
        track_y = {}
        for i, net in enumerate(tracks):
            track_y.setdefault(net, channel_y + i * PITCH)
        row.shields = [channel_y + i * PITCH for i, net in enumerate(tracks) if net == "VSS"]
        y = channel_y + len(tracks) * PITCH + (1.6 if kind == "caps" else 1.2)

        x = 0.0
        if kind != "caps":
            x = 1.0
        top_y = y
        if kind == "caps":
            for _, size, net_top, net_bottom in items:
                x, t = mim(row, x, y, size, net_top, net_bottom)
                top_y = max(top_y, t)
        else:
            device_kind = "n" if kind == "n" else "p"
            y0 = y + 2.2
            for item in items:
                if item[0] == "mos":
                    x, t = mos_strip(row, x, y0, device_kind, item[1], item[2], item[3])
                else:
                    x, t = resistor(row, x, y0 - 0.3, RZ_L, item[1], item[2])
                x += 1.2
                top_y = max(top_y, t)
            tap_y = top_y + 0.4
            tap_net = "VSS" if kind == "n" else "tail" if kind == "p_tail" else "VDD"
            # taps above and below the devices, so that no diffusion is 15 um from one
            tap_strip(row, 0.3, x, tap_y, device_kind, tap_net)
            tap_strip(row, 0.3, x, y0 - 1.78, device_kind, tap_net)
            top_y = tap_y + 0.53
            if device_kind == "p":
                box("nwell", 0.0, y, x + 0.3, top_y + 0.18 + 0.2)
                top_y += 0.4
        row.tracks = track_y
        row.net_x = {}
        channels.append(row)

        # stubs down to the tracks
        # Stubs of either side of a pair run to the bottom of the channel, so that both cross
        # the same tracks whatever their own track's place.
        for net, sx, s_top, width in row.stubs:
            ty = track_y[net]
            end = channel_y if net in BALANCED else ty
            box("met1", sx - width / 2, end - 0.075 - 0.085, sx + width / 2, s_top)
            box("via1", sx - 0.075, ty - 0.075, sx + 0.075, ty + 0.075)
            row.net_x.setdefault(net, []).append(sx)
        for net, sx, s_top, layer in row.mim_tabs:
            ty = track_y[net]
            end = channel_y if net in BALANCED else ty
            if layer == "met3":
                box("met3", sx - 0.2, end - 0.2, sx + 0.2, s_top)
                box("via2", sx - 0.1, ty - 0.1, sx + 0.1, ty + 0.1)
            else:
                box("met4", sx - 0.2, end - 0.2, sx + 0.2, s_top)
                box("met3", sx - 0.2, ty - 0.2, sx + 0.2, ty + 0.75)
                box("via2", sx - 0.1, ty - 0.1, sx + 0.1, ty + 0.1)
                box("via3", sx - 0.1, ty + 0.4, sx + 0.1, ty + 0.6)
            row.net_x.setdefault(net, []).append(sx)
        y = top_y + 0.5

    # spine: one met3 line per net shared by channels or brought out as a port
    count = {}
    for row in channels:
        for net in row.net_x:
            count[net] = count.get(net, 0) + 1
    inner = sorted(n for n, c in count.items() if c > 1 and n not in PORTS and n not in SUMMING)
    shielded = []
    for k, net in enumerate(SUMMING):
        shielded += [f"VSS:{k}", net]
    spine_nets = shielded + ["VSS:end"] + [n for n in PORTS if n not in SUMMING] + inner
    # spine on the left, next to the OTA, summing nodes and outputs closest
    spine_x = {net: -3.0 - i * 0.9 for i, net in enumerate(spine_nets)}
    ground = [spine_x[n] for n in spine_nets if n.split(":")[0] == "VSS"]
    spine_span = {}
    # Each side of a differential pair gets the same track span and spine height as the other,
    # so that its capacitance to the shields matches. Common-mode steps of the summing nodes
    # otherwise turn into a slow differential tail.
    for row in channels:
        for net in SUMMING:
            both = row.net_x.get(net, []) + row.net_x.get(PAIRS.get(net), [])
            if both:
                row.span = getattr(row, "span", {})
                row.span[net] = [min(both), max(both)]
    for row in channels:
        summing_xs = [x for net in SUMMING for x in row.net_x.get(net, [])]
        for net, xs in list(row.net_x.items()) + [(n, []) for n in SUMMING if n in row.tracks and n not in row.net_x]:
            if net == "VSS":
                continue
            if net in SUMMING:
                xs = row.span[net]
            ty = row.tracks[net]
            x_end = spine_x.get(net, min(xs))
            box("met2", x_end - 0.2, ty - TRACK / 2, max(xs) + 0.2, ty + TRACK / 2)
            if net in spine_x:
                box("via2", x_end - 0.1, ty - 0.1, x_end + 0.1, ty + 0.1)
                low, high = spine_span.get(net, (ty, ty))
                spine_span[net] = (min(low, ty), max(high, ty))
        for ty in row.shields:
            xs = row.net_x.get("VSS", []) + summing_xs
            box("met2", min(ground) - 0.2, ty - TRACK / 2, max(xs) + 0.5, ty + TRACK / 2)
            for gx in ground:
                box("via2", gx - 0.1, ty - 0.1, gx + 0.1, ty + 0.1)
            low, high = spine_span.get("VSS", (ty, ty))
            spine_span["VSS"] = (min(low, ty), max(high, ty))
    for net in spine_nets:
        name = net.split(":")[0]
        low, high = spine_span.get(name, (y, y))
        if name in PAIRS and PAIRS[name] in spine_span:
            other = spine_span[PAIRS[name]]
            low, high = min(low, other[0]), max(high, other[1])
        sx = spine_x[net]
        if net in PORTS:
            box("met3", sx - 0.2, low - 0.2, sx + 0.2, y + 2.0)
            top.shapes(index["met3_label"]).insert(db.DText(net, db.DTrans(db.DVector(sx, y + 1.5))))
        else:
            box("met3", sx - 0.2, low - 0.2, sx + 0.2, high + 0.2)

draw(build())
layout.write(sys.argv[1] if len(sys.argv) > 1 else "adder.gds")
