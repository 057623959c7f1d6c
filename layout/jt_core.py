import math
import os
import sys

PDK_PYTHON = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [PDK_PYTHON, PDK_PYTHON + "/pycell4klayout-api/source/python"]

import gdstk  # noqa: E402
import klayout.db as kdb  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)

OUT_DIR = "build/gds"
GRID = 0.005

# LAYERS
M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
CONT, POLY, ACTIV, NWELL, TGO = (6, 0), (5, 0), (1, 0), (31, 0), (44, 0)
VIA = {M1: (19, 0), M2: (29, 0), M3: (49, 0), M4: (66, 0), M5: (125, 0)}
UP = {M1: M2, M2: M3, M3: M4, M4: M5, M5: TM1}
TEXT = {M1: (8, 25), M2: (10, 25), M3: (30, 25), M4: (50, 25), M5: (67, 25), TM1: (126, 25)}
STUB_WIDTH = {M2: 0.4, M5: 2.0, TM1: 2.0}

# DEVICE GROUPS
# name, PCell, parameters, count, nets by terminal
AMP = [
    ("qa", "npn13G2", {"Nx": 8}, 16, {"C": "C", "B": "B", "E": "E"}),
    ("mc", "nmosHV", {"w": "200u", "l": "0.45u", "ng": 5}, 8, {"D": "OUT", "G": "CG", "S": "C"}),  # 8 x 200 um = xmc's 1600 um
    ("rg", "rppd", {"w": "10u", "l": "1u", "b": 0}, 1, {"1": "VCAS", "2": "CG"}),
    ("cvcas", "cmim", {"w": "40u", "l": "80u"}, 2, {"PLUS": "VCAS", "MINUS": "VSS"}),  # two halves of 80 x 80 um (MIM.g)
]
DET = [
    ("qd", "npn13G2", {"Nx": 1}, 16, {"C": "IBD", "B": "IBD", "E": "VSS"}),
    ("qs", "npn13G2", {"Nx": 1}, 16, {"C": "CS", "B": "DB", "E": "VSS"}),
    ("qrd", "npn13G2", {"Nx": 1}, 8, {"C": "IDET", "B": "NR", "E": "VSS"}),
    ("qrc", "npn13G2", {"Nx": 1}, 8, {"C": "ICOPY", "B": "NR", "E": "VSS"}),
    ("qz", "npn13G2", {"Nx": 1}, 16, {"C": "CZ", "B": "NR", "E": "VSS"}),
    ("qcb", "npn13G2", {"Nx": 1}, 1, {"C": "CB", "B": "NR", "E": "VSS"}),
    ("qdummy", "npn13G2", {"Nx": 1}, 8, {"C": "VSS", "B": "VSS", "E": "VSS"}),  # one at each end of the four rows
    ("rs", "rppd", {"w": "0.5u", "l": "20u", "b": 0}, 1, {"1": "IBD", "2": "DB"}),
    ("rr", "rppd", {"w": "0.5u", "l": "20u", "b": 0}, 1, {"1": "IBD", "2": "NR"}),
    ("rh1", "rppd", {"w": "0.5u", "l": "24.44u", "b": 9}, 1, {"1": "CS", "2": "GF1"}),  # 255 um with its nine bends
    ("rh2", "rppd", {"w": "0.5u", "l": "24.38u", "b": 19}, 1, {"1": "GF1", "2": "GF"}),  # 510 um with its 19 bends
    ("rk", "rppd", {"w": "0.5u", "l": "23.27u", "b": 15}, 1, {"1": "GO", "2": "CZ"}),  # 390 um with its 15 bends
    ("rkc", "rppd", {"w": "0.5u", "l": "23.27u", "b": 15}, 1, {"1": "VDD", "2": "CC"}),  # 390 um with its 15 bends
    ("cd", "cmim", {"w": "5.8u", "l": "5.8u"}, 1, {"PLUS": "B", "MINUS": "DB"}),
    ("ci", "cmim", {"w": "11.5u", "l": "11.5u"}, 1, {"PLUS": "IN1", "MINUS": "DB"}),
    ("c2", "cmim", {"w": "12.7u", "l": "12.7u"}, 1, {"PLUS": "DB", "MINUS": "VSS"}),
    ("ch1", "cmim", {"w": "26u", "l": "26u"}, 1, {"PLUS": "GF1", "MINUS": "CZ"}),
    ("ch2", "cmim", {"w": "18.4u", "l": "18.4u"}, 1, {"PLUS": "GF", "MINUS": "CZ"}),
    ("mpz", "pmosHV", {"w": "10u", "l": "1u", "ng": 2}, 1, {"D": "CZ", "G": "CZ", "S": "VDD"}),
    ("mpd", "pmosHV", {"w": "10u", "l": "1u", "ng": 2}, 1, {"D": "CS", "G": "CS", "S": "VDD"}),
    ("mpo", "pmosHV", {"w": "10u", "l": "1u", "ng": 2}, 1, {"D": "IDET", "G": "GO", "S": "VDD"}),
    ("mpc", "pmosHV", {"w": "10u", "l": "1u", "ng": 2}, 1, {"D": "CC", "G": "CS", "S": "VDD"}),
    ("mcc", "pmosHV", {"w": "40u", "l": "0.5u", "ng": 8}, 1, {"D": "ICOPY", "G": "CB", "S": "CC"}),
    ("mcb", "pmosHV", {"w": "1u", "l": "4u", "ng": 1}, 1, {"D": "CB", "G": "CB", "S": "VDD"}),
    ("mpi", "pmosHV", {"w": "1u", "l": "0.45u", "ng": 1}, 1, {"D": "ENV_L", "G": "ENV_H", "S": "VDD"}),
    ("msp", "pmosHV", {"w": "2u", "l": "0.4u", "ng": 1}, 1, {"D": "CS", "G": "ENV_L", "S": "GO"}),
    ("mzp", "pmosHV", {"w": "2u", "l": "0.4u", "ng": 1}, 1, {"D": "GF", "G": "ENV_H", "S": "GO"}),
    ("mni", "nmosHV", {"w": "0.5u", "l": "0.45u", "ng": 1}, 1, {"D": "ENV_L", "G": "ENV_H", "S": "VSS"}),
    ("msn", "nmosHV", {"w": "1u", "l": "0.45u", "ng": 1}, 1, {"D": "CS", "G": "ENV_H", "S": "GO"}),
    ("mzn", "nmosHV", {"w": "1u", "l": "0.45u", "ng": 1}, 1, {"D": "GF", "G": "ENV_L", "S": "GO"}),
]
LEAD = [
    ("ql1", "npn13G2", {"Nx": 1}, 1, {"C": "IDET", "B": "IDET", "E": "VSS"}),
    ("ql2", "npn13G2", {"Nx": 1}, 1, {"C": "ILB", "B": "ILB", "E": "VSS"}),
    ("qg1", "npn13G2", {"Nx": 8}, 1, {"C": "G1", "B": "IDET", "E": "T"}),
    ("qg2", "npn13G2", {"Nx": 4}, 1, {"C": "R1T", "B": "ILB", "E": "T"}),
    ("qg3", "npn13G2", {"Nx": 4}, 1, {"C": "VDD", "B": "ILB", "E": "T"}),
    ("rt", "rppd", {"w": "1u", "l": "3.2u", "b": 0}, 1, {"1": "T", "2": "VSS"}),
    ("mp1", "pmosHV", {"w": "80u", "l": "0.5u", "ng": 4}, 1, {"D": "G1", "G": "G0", "S": "VDD"}),
    ("mp2", "pmosHV", {"w": "40u", "l": "0.5u", "ng": 2}, 1, {"D": "R1T", "G": "G1", "S": "VDD"}),
    # The extraction counts 2.18 um for a bend at 1 um width (1.18 um at 0.5 um).
    ("rz", "rppd", {"w": "1u", "l": "20.145u", "b": 1}, 1, {"1": "G1", "2": "G0"}),  # 42.47 um with its bend
    ("ct0", "cmim", {"w": "9u", "l": "9u"}, 1, {"PLUS": "G0", "MINUS": "S0"}),
    ("ct1", "cmim", {"w": "9u", "l": "9u"}, 2, {"PLUS": "G0", "MINUS": "S1"}),
    ("ct2", "cmim", {"w": "9u", "l": "9u"}, 4, {"PLUS": "G0", "MINUS": "S2"}),
    ("ct3", "cmim", {"w": "9u", "l": "9u"}, 8, {"PLUS": "G0", "MINUS": "S3"}),
    ("cg", "cmim", {"w": "14u", "l": "14u"}, 1, {"PLUS": "G0", "MINUS": "VSS"}),
    ("ms0", "nmosHV", {"w": "0.5u", "l": "0.45u", "ng": 1}, 1, {"D": "S0", "G": "TRIM0", "S": "VSS"}),
    ("ms1", "nmosHV", {"w": "0.5u", "l": "0.45u", "ng": 1}, 1, {"D": "S1", "G": "TRIM1", "S": "VSS"}),
    ("ms2", "nmosHV", {"w": "1u", "l": "0.45u", "ng": 1}, 1, {"D": "S2", "G": "TRIM2", "S": "VSS"}),
    ("ms3", "nmosHV", {"w": "2u", "l": "0.45u", "ng": 1}, 1, {"D": "S3", "G": "TRIM3", "S": "VSS"}),
    ("rk0", "rhigh", {"w": "0.5u", "l": "22.24u", "b": 8}, 1, {"1": "VSS", "2": "S0"}),  # 209.6 um with its eight bends
    ("rk1", "rhigh", {"w": "0.5u", "l": "20.015u", "b": 4}, 1, {"1": "VSS", "2": "S1"}),  # 104.8 um with its four bends
    ("rk2", "rhigh", {"w": "0.5u", "l": "16.68u", "b": 2}, 1, {"1": "VSS", "2": "S2"}),  # 52.4 um with its two bends
    ("rk3", "rhigh", {"w": "0.5u", "l": "26.2u", "b": 0}, 1, {"1": "VSS", "2": "S3"}),
    ("rsb", "rppd", {"w": "1u", "l": "3.86u", "b": 0}, 1, {"1": "B", "2": "R1T"}),  # jt_lead's xrs (rs is the detector's)
]
PORTS = ["B", "IN1", "C", "E", "OUT", "VCAS", "IBD", "ILB", "ENV_H", "ICOPY",
         "TRIM0", "TRIM1", "TRIM2", "TRIM3", "VDD", "VSS"]

# FLOORPLAN
def count(name):
    return next(group[3] for group in AMP + DET + LEAD if group[0] == name)


def interleave(names, rows):
    """Spreads the instances of several groups evenly over rows, with a dummy at each row end."""
    total = sum(count(name) for name in names)
    placed = {name: 0 for name in names}
    sequence = []
    for k in range(total):
        name = max(names, key=lambda n: count(n) * (k + 1) / total - placed[n])
        placed[name] += 1
        sequence.append(name)
    size = math.ceil(total / rows)
    return [["qdummy"] + sequence[i:i + size] + ["qdummy"] for i in range(0, total, size)]


# Rows from the bottom up; an entry is an instance name, "ptap", "ntap" or "tie"
# (a substrate tie as tall as the cascode's fingers, LU.b).
# A row mirrored in y ("flip") turns its pins the other way.
DET_ROWS = interleave(["qd", "qs", "qz", "qrd", "qrc", "qcb"], 4)
# Every bit of the trim bank is centred on the middle unit, so that a linear
# gradient across the bank leaves the bits binary weighted.
TRIM_BANK = [
    ["ct3", "ct2", "ct1", "ct2", "ct3"],
    ["ct3", "ct3", "ct0", "ct3", "ct3", "cg"],
    ["ct3", "ct2", "ct1", "ct2", "ct3"],
]
QA_FIRST_ROW = count("qa") // 2
ROWS = [
    ("det_res", False, ["rs", "rr", "rh1", "rh2", "rk", "rkc"]),
    ("det_nmos", False, ["ptap", "mni", "msn", "mzn", "ptap"]),
    ("det_pmos", False, ["ntap", "mpz", "mpd", "mpo", "mpc", "ntap", "mcc", "mcb", "ntap", "mpi", "msp", "mzp", "ntap"]),
    ("det1", True, DET_ROWS[0]),
    ("det2", False, DET_ROWS[1][::-1]),
    ("det3", True, DET_ROWS[2]),
    ("det4", False, DET_ROWS[3][::-1]),
    ("qa1", False, ["qa"] * QA_FIRST_ROW),
    # A tie on each side of every cascode device keeps each part of its 40 um fingers
    # within 5.5 um of a substrate tie (tie_reach; LU.b asks 20 um). The QA rings above
    # and below the row alone would leave the fingers' middles 27.5 um from one.
    ("mc", False, ["tie"] + ["mc", "tie"] * count("mc") + ["rg"]),
    ("qa2", True, ["qa"] * (count("qa") - QA_FIRST_ROW)),
    ("caps", False, ["cvcas"] * count("cvcas") + ["c2", "rsb", "cd", "ci", "ch1", "ch2"]),  # RS beside Cd, on B's track
    ("trim_switches", False, ["ptap", "ms0", "ms1", "ms2", "ms3", "ptap", "rk0", "rk1", "rk2", "rk3"]),
    ("trim_bank1", False, TRIM_BANK[0]),
    ("trim_bank2", True, TRIM_BANK[1]),  # top plates face the first row's, on one G0 track
    ("trim_bank3", False, TRIM_BANK[2]),
    ("lead_pmos", True, ["ntap", "mp1", "ntap", "mp2", "ntap"]),  # a tap each side of mp2, over 20 um wide (LU.a)
    ("lead_npn", False, ["ql1", "ql2", "qg2", "qg1", "qg3"]),  # QG1 centred between QG2 and QG3
    ("lead_res", False, ["rt", "rz"]),
]
ROW_FLIPPED_CAPS = {"cd", "ci"}  # top plate down, onto the B and IN1 tracks
LEAD_ROWS = ["trim_switches", "trim_bank1", "trim_bank2", "trim_bank3", "lead_pmos", "lead_npn", "lead_res"]
ROW_ALIGN = {row: "c2" for row in LEAD_ROWS}  # the lead block starts above C2, right of the VCAS bypass


def snap(value):
    return round(value / GRID) * GRID


# DEVICE CELLS
class Device:
    """One kit device variant: its GDS cell and the geometry that the wiring needs."""

    def __init__(self, pcell, params):
        self.pcell = pcell
        self.params = params
        key = "_".join(f"{k}{v}" for k, v in sorted(params.items()))
        self.name = f"{pcell}_{key}".replace(".", "p") if key else f"{pcell}_cell"
        layout = kdb.Layout()
        layout.dbu = 0.001
        variant = layout.create_cell(pcell, "SG13_dev", params)
        cell = layout.create_cell(self.name)
        cell.insert(kdb.CellInstArray(variant.cell_index(), kdb.Trans()))
        cell.flatten(True)
        self.boxes = {}
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            region = kdb.Region(cell.begin_shapes_rec(index))
            self.boxes[(info.layer, info.datatype)] = [
                (b.left * 0.001, b.bottom * 0.001, b.right * 0.001, b.top * 0.001) for b in (p.bbox() for p in region.each())
            ]
        box = cell.bbox()
        self.bbox = (box.left * 0.001, box.bottom * 0.001, box.right * 0.001, box.top * 0.001)
        os.makedirs(f"{OUT_DIR}/cells", exist_ok=True)
        self.path = f"{OUT_DIR}/cells/{self.name}.gds"
        layout.write(self.path, kdb.SaveLayoutOptions())
        self.cell = None


DEVICES = {}


def device(pcell, params):
    key = (pcell, tuple(sorted(params.items())))
    if key not in DEVICES:
        DEVICES[key] = Device(pcell, params)
    return DEVICES[key]


# DRAWING
class Drawing:
    def __init__(self, top):
        self.top = top
        self.shapes = []  # (layer, box, net)

    def rect(self, layer, x0, y0, x1, y1, net=None):
        box = (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.top.add(gdstk.rectangle(box[:2], box[2:], layer=layer[0], datatype=layer[1]))
        if net is not None:
            self.shapes.append((layer, box, net))

    def square(self, layer, x, y, size, net=None):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)

    def via(self, lower, x, y, net, upper_pad=None):
        """One via from lower to the metal above it, with pads on both."""
        upper = UP[lower]
        if lower == M5:
            self.square(VIA[M5], x, y, 0.42)
            self.square(M5, x, y, 0.84, net)
            self.square(TM1, x, y, upper_pad or 2.0, net)
            return
        self.square(VIA[lower], x, y, 0.19)
        self.square(lower, x, y, 0.40, net)
        self.square(upper, x, y, upper_pad or 0.40, net)

    def stack(self, lower, upper, x, y, net):
        layers = [M1, M2, M3, M4, M5, TM1]
        a, b = sorted((layers.index(lower), layers.index(upper)))
        for layer in layers[a:b]:
            self.via(layer, x, y, net)

    def label(self, layer, x, y, text):
        self.top.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


class Pin:
    def __init__(self, net, x, y, layer, direction, spare=False, group=None):
        self.net, self.x, self.y, self.layer, self.direction = net, x, y, layer, direction
        self.spare = spare  # may be dropped where it would crowd another stub
        self.group = group  # spare stubs of one terminal, of which at least one is drawn


def npn_wiring(draw, dev, nets, x0, y0, sign, offset):
    """Collector stubs up and base stubs down (before the row's flip), the emitter strap and the ring tie."""
    pins = []
    nx = dev.params["Nx"]
    c_box = max(dev.boxes[(8, 2)], key=lambda b: b[3])
    b_box = min(dev.boxes[(8, 2)], key=lambda b: b[1])
    for k in range(nx):
        x = x0 + k * 1.85 + offset
        draw.rect(M1, x - 0.2, y0 + sign * c_box[1], x + 0.2, y0 + sign * (c_box[3] + 0.6), nets["C"])
        draw.via(M1, x, y0 + sign * (c_box[3] + 0.35), nets["C"])
        pins.append(Pin(nets["C"], x, y0 + sign * (c_box[3] + 0.35), M2, sign, nx > 1, (x0, y0, "C")))
        draw.rect(M1, x - 0.2, y0 + sign * b_box[3], x + 0.2, y0 + sign * (b_box[1] - 0.6), nets["B"])
        draw.via(M1, x, y0 + sign * (b_box[1] - 0.35), nets["B"])
        pins.append(Pin(nets["B"], x, y0 + sign * (b_box[1] - 0.35), M2, -sign, nx > 1, (x0, y0, "B")))
        for dx in (-0.55, 0.55):
            for dy in (-0.45, 0.0, 0.45):
                draw.square(VIA[M2], x - offset + dx, y0 + sign * dy, 0.19)
    # substrate tie: contacts on the device's own p+ ring, top and bottom sides
    ring = [b for b in dev.boxes[ACTIV] if b[3] - b[1] > 5]
    left, bottom, right, top = ring[0] if ring else dev.bbox
    for side in (top - 0.25, bottom + 0.25):
        x = left + 0.7
        while x < right - 0.7:
            draw.square(CONT, x0 + x, y0 + sign * side, 0.16)
            x += 0.5
    return pins


def mos_wiring(draw, dev, nets, x0, y0, sign, style):
    """Source stubs down, drain stubs up, gate strap on a poly bar above the fingers."""
    pins = []
    ws = max(b[3] for b in dev.boxes[M1] if b[1] == 0)
    strips = sorted((b for b in dev.boxes[M1] if abs(b[1]) < 1e-6 and abs(b[3] - ws) < 1e-6), key=lambda b: b[0])
    fingers = sorted((b for b in dev.boxes[POLY] if b[3] > ws), key=lambda b: b[0])
    centers = [(b[0] + b[2]) / 2 for b in strips]
    y = lambda v: y0 + sign * v  # noqa: E731
    for k, cx in enumerate(centers):
        x = x0 + cx
        if k % 4 == 2 and style == "cascode":
            # every other source strip of the cascode leaves upwards, to the second QA row
            draw.rect(M1, x - 0.145, y(ws - 0.45), x + 0.145, y(ws - 0.05), nets["S"])
            draw.via(M1, x, y(ws - 0.25), nets["S"])
            pins.append(Pin(nets["S"], x, y(ws - 0.25), M2, sign))
        elif k % 2 == 0:
            draw.rect(M1, x - 0.145, y(0.05), x + 0.145, y(0.45), nets["S"])
            draw.via(M1, x, y(0.25), nets["S"])
            pins.append(Pin(nets["S"], x, y(0.25), M2, -sign))
        elif style == "cascode":
            draw.rect(M1, x - 0.145, y(ws / 2 - 0.2), x + 0.145, y(ws / 2 + 0.2), nets["D"])
            draw.via(M1, x, y(ws / 2), nets["D"])
            draw.via(M2, x, y(ws / 2), nets["D"])
        else:
            draw.rect(M1, x - 0.145, y(ws - 0.45), x + 0.145, y(ws - 0.05), nets["D"])
            draw.via(M1, x, y(ws - 0.25), nets["D"])
            pins.append(Pin(nets["D"], x, y(ws - 0.25), M2, sign))
    draw.rect(POLY, x0 + fingers[0][0], y(ws + 0.18), x0 + fingers[-1][2], y(ws + 0.62))
    for f in fingers:
        draw.square(CONT, x0 + (f[0] + f[2]) / 2, y(ws + 0.42), 0.16)
    gate_x = x0 + (centers[1] if style == "cascode" else centers[0])
    draw.rect(M1, min(gate_x - 0.2, x0 + fingers[0][0]), y(ws + 0.24), max(gate_x + 0.2, x0 + fingers[-1][2]), y(ws + 0.60),
              nets["G"])
    draw.via(M1, gate_x, y(ws + 0.42), nets["G"])
    pins.append(Pin(nets["G"], gate_x, y(ws + 0.42), M2, sign))
    return pins


def rppd_wiring(draw, dev, nets, x0, y0, sign):
    """End contacts of an rppd or an rhigh, which the kit draws alike."""
    pins = []
    ends = sorted(dev.boxes[(8, 2)], key=lambda b: b[1])
    folded = abs(ends[0][1] - ends[1][1]) < 1.0  # an odd number of bends brings both ends to the bottom
    for terminal, box, direction in (("1", ends[0], -1), ("2", ends[1], -1 if folded else 1)):
        x, yc = x0 + (box[0] + box[2]) / 2, y0 + sign * (box[1] + box[3]) / 2
        draw.via(M1, x, yc, nets[terminal])
        pins.append(Pin(nets[terminal], x, yc, M2, direction * sign))
    return pins


def mim_wiring(draw, dev, nets, x0, y0, sign, turned):
    """Top plate (PLUS) up on TopMetal1, bottom plate (MINUS) down on Metal5, before the row's flip; turned swaps them."""
    top = dev.boxes[TM1][0]
    bottom = dev.boxes[M5][0]
    xc = x0 + (bottom[0] + bottom[2]) / 2
    y = lambda v: y0 + sign * v  # noqa: E731
    if not turned:
        return [Pin(nets["PLUS"], xc, y(top[3] - 1.0), TM1, sign), Pin(nets["MINUS"], xc, y(bottom[1] + 1.0), M5, -sign)]
    return [Pin(nets["PLUS"], xc, y(top[1] + 1.0), TM1, -sign), Pin(nets["MINUS"], xc, y(bottom[3] - 1.0), M5, sign)]


def tap_pin(draw, x0, y0, net, sign):
    draw.via(M1, x0 + 0.39, y0 + sign * 0.39, net)
    return [Pin(net, x0 + 0.39, y0 + sign * 0.39, M2, -sign)]


# TRACKS AND SPINES
TRACK_WIDTH = {"B": 1.0, "C": 2.0, "OUT": 2.0, "VSS": 2.0, "VDD": 1.2, "VCAS": 1.0}
SPINE_WIDTH = {"B": 1.5, "OUT": 2.0, "C": 2.0, "VSS": 2.0, "VDD": 2.0, "VCAS": 1.5}
PLANE_HALF_WIDTH = 1.0  # emitter plane kept off the base and collector strips
LOCAL_SPINES = {"G0", "G1", "R1T", "T", "S0", "S1", "S2", "S3"}  # baseband nets of the lead block


def track_width(net):
    return TRACK_WIDTH.get(net, 0.6)


class NullDrawing(Drawing):
    """Collects pins without drawing, for the first placement pass."""

    def __init__(self):
        self.shapes = []

    def rect(self, *args, **kwargs):
        pass

    def label(self, *args, **kwargs):
        pass


GAP = {"npn13G2": 0.0, "nmosHV": 1.0, "pmosHV": 1.0, "rppd": 1.5, "rhigh": 1.5, "cmim": 3.0, "ptap1": 1.0, "ntap1": 2.5}


def place_rows(groups, ptap, ntap, tie):
    """Instances of every row with their x origin, in table order."""
    used = {name: 0 for name in groups}
    rows = []
    starts = {}
    for row_name, flip, entries in ROWS:
        cursor = starts.get(ROW_ALIGN.get(row_name), 0.0)
        items = []
        for entry in entries:
            if entry in ("ptap", "ntap", "tie"):
                dev, nets = {"ptap": (ptap, {"1": "VSS"}), "ntap": (ntap, {"1": "VDD"}), "tie": (tie, {"1": "VSS"})}[entry]
                name = entry
            else:
                dev, nets, _ = groups[entry]
                used[entry] += 1
                name = f"{entry}{used[entry]}"
            gap = GAP[dev.pcell] if items else 0.0
            x0 = cursor + gap - dev.bbox[0]
            items.append((name, entry, dev, nets, snap(x0)))
            starts.setdefault(entry, x0 + dev.bbox[0])
            cursor = x0 + dev.bbox[2]
        rows.append((row_name, -1 if flip else 1, items))
    for name, (dev, nets, count) in groups.items():
        assert used[name] == count, f"{name}: {used[name]} placed, {count} in the table"
    return rows


def wire_row(draw, row, y0, real):
    """Draws one row at y0; returns its pins, its strips (net, layer, x0, x1, y, width) and its extent."""
    row_name, sign, items = row
    pins, strips = [], []
    offset = -0.5 if sign > 0 else 0.5
    lows, highs = [], []
    for name, entry, dev, nets, x0 in items:
        lo, hi = dev.bbox[1], dev.bbox[3]
        if dev.pcell in ("nmosHV", "pmosHV"):
            hi += 0.9
        if dev.pcell in ("pmosHV", "ntap1"):
            lo, hi = lo - 1.5, hi + 1.5
        lows.append(y0 + (lo if sign > 0 else -hi))
        highs.append(y0 + (hi if sign > 0 else -lo))
        if real:
            draw.top.add(gdstk.Reference(dev.cell, (x0, y0), x_reflection=sign < 0))
        if dev.pcell == "npn13G2":
            pins += npn_wiring(draw, dev, nets, x0, y0, sign, offset)
            emitter = dev.boxes[M2][0]
            strips.append((nets["E"], M3, x0 + emitter[0], x0 + emitter[2], y0, 1.4))
            ring = [b for b in dev.boxes[ACTIV] if b[3] - b[1] > 5][0]
            for side in (ring[3] - 0.25, ring[1] + 0.25):
                strips.append(("VSS", M1, x0 + ring[0] + 0.4, x0 + ring[2] - 0.4, y0 + sign * side, 0.36))
        elif dev.pcell in ("nmosHV", "pmosHV"):
            pins += mos_wiring(draw, dev, nets, x0, y0, sign, "cascode" if entry == "mc" else "plain")
            if entry == "mc":
                ws = float(dev.params["w"][:-1]) / dev.params["ng"]
                strips.append((nets["D"], M3, x0, x0 + dev.bbox[2] - 0.3, y0 + sign * ws / 2, 1.0))
        elif dev.pcell in ("rppd", "rhigh"):
            pins += rppd_wiring(draw, dev, nets, x0, y0, sign)
        elif dev.pcell == "cmim":
            pins += mim_wiring(draw, dev, nets, x0, y0, sign, entry in ROW_FLIPPED_CAPS)
        elif entry == "tie":
            pass  # joined on Metal1 to the QA rows' ring ties by tie_links
        else:
            pins += tap_pin(draw, x0, y0, nets["1"], sign)
    return pins, strips, (min(lows), max(highs))


def tie_links(draw, rows, row_y):
    """Metal1 from each tie of the cascode row to the VSS ring strips of the QA rows below and above it.

    The links cross only the channels' Metal2 stubs and Metal3 tracks.
    """
    names = [r[0] for r in rows]
    mc = names.index("mc")
    y_mc = row_y[mc]
    edges = []
    for index in (names.index("qa1"), names.index("qa2")):
        _, sign, items = rows[index]
        dev = items[0][2]
        ring = [b for b in dev.boxes[ACTIV] if b[3] - b[1] > 5][0]
        side = ring[3] - 0.25 if (index < mc) == (sign > 0) else ring[1] + 0.25  # the ring strip facing the cascode
        edges.append(row_y[index] + sign * side)
    for _, entry, dev, _, x0 in rows[mc][2]:
        if entry != "tie":
            continue
        metal = dev.boxes[M1][0]
        x = x0 + (metal[0] + metal[2]) / 2
        draw.rect(M1, x - 0.25, edges[0], x + 0.25, y_mc + metal[1] + 0.5, "VSS")
        draw.rect(M1, x - 0.25, y_mc + metal[3] - 0.5, x + 0.25, edges[1], "VSS")


def merge_strips(strips):
    """Joins the strips of one net at one height into single bars."""
    merged = {}
    for net, layer, x0, x1, y, width in strips:
        key = (net, layer, round(y, 3), width)
        lo, hi = merged.get(key, (x0, x1))
        merged[key] = (min(lo, x0), max(hi, x1))
    return [(net, layer, lo, hi, y, width) for (net, layer, y, width), (lo, hi) in merged.items()]


def channel_tracks(below, above):
    """Track order in a channel: nets of the lower row only, shared nets, nets of the upper row only.

    Shared nets fed mostly from below take the lower tracks, so that fewer
    stubs from the two rows overlap on their way past each other's tracks.
    """
    low = [p.net for p in below]
    high = [p.net for p in above]
    order = []
    for net in low:
        if net not in high and net not in order:
            order.append(net)
    shared = []
    for net in low + high:
        if net in low and net in high and net not in shared:
            shared.append(net)
    order += sorted(shared, key=lambda net: high.count(net) - low.count(net))
    for net in high:
        if net not in order:
            order.append(net)
    return order


def build():
    groups = {}
    for table in (AMP, DET, LEAD):
        for name, pcell, params, count, nets in table:
            groups[name] = (device(pcell, params), nets, count)
    ptap = device("ptap1", {})
    ntap = device("ntap1", {"w": "1u", "l": "1u"})
    mc = groups["mc"][0].params
    tie = device("ptap1", {"w": "0.78u", "l": f"{float(mc['w'][:-1]) / mc['ng']:g}u"})  # one finger's height
    rows = place_rows(groups, ptap, ntap, tie)

    # VERTICAL PLACEMENT
    # Each row is first wired at y = 0 to learn its pins and extent; the
    # channel below it then gets one track per net.
    null = NullDrawing()
    row_y, channels = [], []
    cursor = 0.0
    previous_pins = []
    for index, row in enumerate(rows):
        pins, _, (lo, hi) = wire_row(null, row, 0.0, False)
        below = [p for p in previous_pins if p.direction > 0]
        above = [p for p in pins if p.direction < 0]
        nets = channel_tracks(below, above)
        y = cursor + 0.8
        tracks = {}
        for net in nets:
            tracks[net] = y + track_width(net) / 2
            y += track_width(net) + 1.0
        channels.append(tracks)
        row_y.append(snap(y + 0.2 - lo))
        cursor = row_y[-1] + hi
        previous_pins = pins
    tracks = {}
    y = cursor + 0.8
    for net in channel_tracks([p for p in previous_pins if p.direction > 0], []):
        tracks[net] = y + track_width(net) / 2
        y += track_width(net) + 1.0
    channels.append(tracks)

    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    for dev in DEVICES.values():
        source = gdstk.read_gds(dev.path)
        for cell in source.cells:
            lib.add(cell)
        dev.cell = [c for c in source.cells if c.name == dev.name][0]
    top = lib.new_cell("jt_core")
    draw = Drawing(top)

    # DEVICES, STUBS AND TRACKS
    elements = {}  # net -> list of (layer, x at the left end, y, width)
    track_spans = {}
    all_pins = []
    for index, row in enumerate(rows):
        pins, strips, _ = wire_row(draw, row, row_y[index], True)
        for pin in pins:
            channel = channels[index + (1 if pin.direction > 0 else 0)]
            all_pins.append((pin, index + (1 if pin.direction > 0 else 0), channel[pin.net]))
        # A second emitter net in one row (the gain cell's T beside VSS) would
        # cross the first strip on its way to the spines, so it leaves on a
        # Metal3 link 2 um above the row centre, which is free inside npn rows.
        levels = {}
        for net, layer, x0, x1, y, width in sorted(merge_strips(strips), key=lambda strip: strip[2]):
            draw.rect(layer, x0, y - width / 2, x1, y + width / 2, net)
            if net == "E":
                continue
            shift = 2.0 * levels.get((layer, y), 0)
            levels[(layer, y)] = levels.get((layer, y), 0) + 1
            if shift:
                draw.rect(layer, x0, y, x0 + 0.6, y + shift + 0.3, net)
                elements.setdefault(net, []).append((layer, x0, y + shift, 0.6))
            else:
                elements.setdefault(net, []).append((layer, x0, y, width))
    tie_links(draw, rows, row_y)

    # STUBS: spare stubs give way to any stub closer than 0.8 um in the same channel
    kept = {}
    reached = set()
    spare = [entry for entry in all_pins if entry[0].spare]
    chosen = [entry for entry in all_pins if not entry[0].spare]
    for entry in chosen:
        kept.setdefault(entry[1], []).append(entry[0].x)
    for entry in spare:
        if not any(abs(entry[0].x - x) < 0.8 for x in kept.get(entry[1], [])):
            kept.setdefault(entry[1], []).append(entry[0].x)
            chosen.append(entry)
            reached.add(entry[0].group)
    for entry in spare:
        if entry[0].group is not None and entry[0].group not in reached:
            chosen.append(entry)
            reached.add(entry[0].group)
    for pin, channel_index, track_y in chosen:
        width = STUB_WIDTH[pin.layer]
        draw.rect(pin.layer, pin.x - width / 2, pin.y, pin.x + width / 2, track_y, pin.net)
        draw.stack(pin.layer, M3, pin.x, track_y, pin.net)
        lo, hi = track_spans.get((channel_index, pin.net), (pin.x, pin.x))
        track_spans[(channel_index, pin.net)] = (min(lo, pin.x), max(hi, pin.x))
    for (channel_index, net), (lo, hi) in track_spans.items():
        y = channels[channel_index][net]
        width = track_width(net)
        draw.rect(M3, lo - 0.3, y - width / 2, hi + 0.3, y + width / 2, net)
        elements.setdefault(net, []).append((M3, lo - 0.3, y, width))

    # SPINES: nets with more than one track or strip meet on Metal4 at the left
    # The lead block's baseband nets meet at its own left edge instead, in the
    # free space above the caps row, so that G0, G1 and R1T stay short and off the RF spines.
    spine_x = {}
    x = -3.0
    lead_left = min(x0 + dev.bbox[0] for name, _, items in rows if name in LEAD_ROWS for _, _, dev, _, x0 in items)
    local_x = lead_left - 3.0
    for net in sorted(elements, key=lambda n: (n not in ("VSS", "VDD"), n)):
        if len(elements[net]) < 2:
            continue
        width = SPINE_WIDTH.get(net, 0.8)
        if net in LOCAL_SPINES:
            assert all(left > local_x for _, left, _, _ in elements[net]), f"{net} reaches left of the lead block"
            spine_x[net] = local_x - width / 2
            local_x -= width + 1.0
            continue
        spine_x[net] = x - width / 2
        x -= width + 1.0
    for net, xs in spine_x.items():
        width = SPINE_WIDTH.get(net, 0.8)
        ys = []
        for layer, left, y, element_width in elements[net]:
            draw.rect(layer, xs - 0.3, y - element_width / 2, left, y + element_width / 2, net)
            draw.stack(layer, M4, xs, y, net)
            ys.append(y)
        draw.rect(M4, xs - width / 2, min(ys) - 0.3, xs + width / 2, max(ys) + 0.3, net)

    # EMITTER PLANE: Metal4 and Metal5 over both QA rows, joined across the cascode
    qa_rows = [i for i, row in enumerate(rows) if row[0] in ("qa1", "qa2")]
    planes = []
    for index in qa_rows:
        _, sign, items = rows[index]
        y0 = row_y[index]
        left = min(x0 + dev.bbox[0] for _, _, dev, _, x0 in items)
        right = max(x0 + dev.bbox[2] for _, _, dev, _, x0 in items)
        for layer in (M4, M5):
            draw.rect(layer, left + 1, y0 - PLANE_HALF_WIDTH, right - 1, y0 + PLANE_HALF_WIDTH, "E")
        for _, _, dev, _, x0 in items:
            for k in range(dev.params["Nx"]):
                for dy in (-0.3, 0.3):
                    draw.square(VIA[M3], x0 + k * 1.85, y0 + dy, 0.19)
                    draw.square(VIA[M4], x0 + k * 1.85 + 0.6, y0 + dy, 0.19)
        planes.append((left, right, y0))
    middle = (planes[0][0] + planes[0][1]) / 2
    for layer in (M4, M5):
        draw.rect(layer, middle - 6, planes[0][2], middle + 6, planes[1][2], "E")
    draw.label(M5, middle, (planes[0][2] + planes[1][2]) / 2, "E")

    # WELLS
    for row_name, sign, items in rows:
        mos = [(x0, dev) for _, _, dev, _, x0 in items if dev.pcell in ("nmosHV", "pmosHV", "ntap1")]
        if not mos:
            continue
        index = [r[0] for r in rows].index(row_name)
        left = min(x0 + dev.bbox[0] for x0, dev in mos)
        right = max(x0 + dev.bbox[2] for x0, dev in mos)
        low = min(dev.bbox[1] for _, dev in mos)
        high = max(dev.bbox[3] for _, dev in mos)
        low, high = (row_y[index] + low, row_y[index] + high) if sign > 0 else (row_y[index] - high, row_y[index] - low)
        if any(dev.pcell == "pmosHV" for _, dev in mos):
            left, low, right, high = left - 1.3, low - 1.3, right + 1.3, high + 1.3
            draw.rect(NWELL, left, low, right, high)
        draw.rect(TGO, left, low, right, high)

    # PORTS
    # VSS is labelled on its spine level with E, where the ground end of Le lands
    e_label_y = (planes[0][2] + planes[1][2]) / 2
    draw.label(M4, spine_x["VSS"], e_label_y, "VSS")
    for net in PORTS:
        if net in ("E", "VSS"):
            continue
        if net in spine_x:
            ys = [y for _, _, y, _ in elements[net]]
            draw.label(M4, spine_x[net], (min(ys) + max(ys)) / 2, net)
        else:
            layer, left, y, width = elements[net][0]
            draw.label(layer, left + 0.5, y, net)

    os.makedirs(OUT_DIR, exist_ok=True)
    lib.write_gds(f"{OUT_DIR}/jt_core.gds")

    # STRAP GEOMETRY for the inductance estimate
    caps_index = [r[0] for r in rows].index("caps")
    bypass_x = [x0 + (dev.bbox[0] + dev.bbox[2]) / 2 for _, entry, dev, _, x0 in rows[caps_index][2] if entry == "cvcas"]
    geometry = {
        "row_half_length": (planes[0][1] - planes[0][0] - 2) / 2,
        "row_width": 2 * PLANE_HALF_WIDTH,
        "bridge_half_length": (planes[1][2] - planes[0][2]) / 2,
        "bridge_width": 12.0,
        "spine_length": abs(channels[caps_index]["VSS"] - e_label_y),
        "spine_width": SPINE_WIDTH["VSS"],
        "track_length": sum(bypass_x) / len(bypass_x) - spine_x["VSS"],
        "track_width": track_width("VSS"),
    }
    return draw, geometry


def strap_nh(length, width, thickness=2.0):
    """Partial self-inductance of a flat strap (Ruehli), lengths in um, result in nH."""
    l, s = length * 1e-6, (width + thickness) * 1e-6
    return 2e-7 * l * (math.log(2 * l / s) + 0.5 + 0.2235 * s / l) * 1e9


def straps(geometry):
    """Emitter strap from the QA emitters to the E label, and the ground strap from VSS to the VCAS bypass.

    Each QA row half is fed evenly along its length, which gives a third of the
    strap's inductance; the four row halves and the two bridge halves are in
    parallel. A bridge half shorter than it is wide is taken as square.
    Metal4 and Metal5 are taken as one strap 2 um thick. Mutual inductance is
    ignored, so the figures are estimates.
    """
    rows = strap_nh(geometry["row_half_length"], geometry["row_width"]) / 3 / 4
    bridge = strap_nh(max(geometry["bridge_half_length"], geometry["bridge_width"]), geometry["bridge_width"]) / 2
    ground = strap_nh(geometry["spine_length"], geometry["spine_width"], 1.0) + \
        strap_nh(geometry["track_length"], geometry["track_width"], 0.5)
    return rows + bridge, ground


def check(draw):
    """Shorts and spacing between different nets, from the shapes drawn with a net."""
    space = {M1: 0.18, M2: 0.21, M3: 0.21, M4: 0.21, M5: 0.21, TM1: 1.64}
    problems = 0
    for layer, gap in space.items():
        regions = {}
        for shape_layer, box, net in draw.shapes:
            if shape_layer == layer:
                regions.setdefault(net, kdb.Region()).insert(
                    kdb.Box(*(int(round(v * 1000)) for v in box)))
        nets = sorted(regions)
        grown = {net: regions[net].sized(int(gap * 500)) for net in nets}
        for i, a in enumerate(nets):
            for b in nets[i + 1:]:
                clash = grown[a] & grown[b]
                if not clash.is_empty():
                    problems += 1
                    box = clash.bbox()
                    print(f"{layer}: {a} / {b} near ({box.center().x / 1000:.2f}, {box.center().y / 1000:.2f})")
    return problems


def tie_reach(path, step=0.5, limit=20.0):
    """Distance in which every part of the N+ active outside NWell has a substrate tie (LU.b asks 20 um).

    Ties grow by step at a time with cut corners, as the kit's deck grows them; the kit's
    deck then flags only N+ regions that no grown tie touches, so a long finger with a tie
    near one end passes there. Here each part of the region must be reached.
    """
    layout = kdb.Layout()
    layout.read(path)
    top = layout.cell("jt_core")

    def layer(number, datatype=0):
        return kdb.Region(top.begin_shapes_rec(layout.layer(number, datatype))).merged()

    activ, psd = layer(*ACTIV), layer(14)
    pwell = kdb.Region(top.bbox()) - layer(46, 21) - layer(*NWELL)
    n_active = (activ - psd - layer(7, 21)) & pwell
    reached = (activ & psd & pwell).merged()
    distance = 0.0
    while not (n_active - reached).is_empty():
        if distance >= limit + step:
            return None
        reached = reached.sized(int(step * 1000), int(step * 1000), 1)
        distance += step
    return distance


if __name__ == "__main__":
    drawing, geometry = build()
    emitter, ground = straps(geometry)
    area = sum((b[2] - b[0]) * (b[3] - b[1]) for layer, b, net in drawing.shapes if net == "B")
    print(f"emitter strap {emitter:.4f} nH, ground strap {ground:.4f} nH, B drawn metal {area:.0f} um2")
    reach = tie_reach(f"{OUT_DIR}/jt_core.gds")
    print(f"every part of the N+ active is within {reach} um of a substrate tie" if reach is not None and reach <= 20
          else "N+ active over 20 um from a substrate tie (LU.b)")
    sys.exit(1 if check(drawing) or reach is None or reach > 20 else 0)
