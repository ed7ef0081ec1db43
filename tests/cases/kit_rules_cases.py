import os
import re
import sys

import klayout.db as db

# Layer numbers come from the kit's own DRC deck, not from the script under test, so a wrong number in either
# shows up as a failing case.
DECK = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "rule_decks",
                    "layers_def.drc")
LAYERS = {}
for line in open(DECK):
    match = re.match(r"^(\w+) = get_polygons\((\d+), (\d+)\)", line)
    if match:
        LAYERS[match.group(1)] = (int(match.group(2)), int(match.group(3)))


class Case:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("top")

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.top.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def nplus(self, x1, y1, x2, y2):
        self.box("activ_drw", x1, y1, x2, y2)

    def tie(self, x1, y1, x2, y2, contact=True):
        self.box("activ_drw", x1, y1, x2, y2)
        self.box("psd_drw", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
        if contact:
            self.box("cont_drw", x1 + 0.17, y1 + 0.17, x2 - 0.17, y2 - 0.17)

    def write(self, folder):
        self.layout.write(os.path.join(folder, self.name + ".gds"))


# ties 0.5 um square, placed 3-4-5 off the farthest N+ corner so that a square or Manhattan metric misses
def lu_pass():
    case = Case("lu_pass")
    case.nplus(0, 0, 2, 0.5)
    case.tie(-9.9, -15.2, -9.4, -14.7)
    case.nplus(40, 0, 42, 0.5)
    case.tie(50, 0, 50.5, 0.5)
    case.box("nwell_drw", 0, 40, 10, 50)
    case.nplus(2, 42, 4, 44)
    return case


def lu_fail():
    case = Case("lu_fail")
    case.nplus(0, 0, 2, 0.5)
    case.tie(-10.5, 0, -10, 0.5)
    case.nplus(40, 0, 42, 0.5)
    case.tie(52.6, -16.8, 53.1, -16.3)
    case.tie(44, 0, 44.5, 0.5, contact=False)
    case.box("nwell_drw", 36, 2, 39, 5)
    case.tie(37, 3, 37.5, 3.5)
    return case


def lu_notie():
    case = Case("lu_notie")
    case.nplus(0, 0, 2, 0.5)
    case.tie(3, 0, 3.5, 0.5, contact=False)
    return case


def line(case, layer, x, y, width, length):
    case.box(layer, x, y, x + width, y + length)


def spacing_pass():
    case = Case("spacing_pass")
    line(case, "metal2_drw", 0, 0, 0.5, 2)
    line(case, "metal2_drw", 0.75, 0, 0.2, 2)
    line(case, "metal2_drw", -0.6, 0, 0.2, 2)
    line(case, "metal2_drw", 0, 10, 0.5, 0.8)
    line(case, "metal2_drw", 0.73, 10, 0.2, 0.8)
    line(case, "metal2_drw", 0, 20, 0.39, 2)
    line(case, "metal2_drw", 0.62, 20, 0.2, 2)
    line(case, "metal2_drw", 0, 30, 0.2, 2)
    line(case, "metal2_drw", 0.43, 30, 0.2, 2)
    line(case, "metal1_drw", 10, 0, 0.35, 2)
    line(case, "metal1_drw", 10.58, 0, 0.2, 2)
    line(case, "metal3_drw", 20, 0, 12, 12)
    line(case, "metal3_drw", 32.62, 0, 0.2, 12)
    line(case, "metal3_drw", 19.3, 2, 0.2, 8)
    line(case, "topmetal2_drw", 50, 0, 6, 60)
    line(case, "topmetal2_drw", 61.2, 0, 2, 60)
    return case


def spacing_metal2(name, left, right):
    case = Case(name)
    line(case, "metal2_drw", 0, 0, 0.5, 2)
    line(case, "metal2_drw", -left - 0.2, 0, 0.2, 2)
    line(case, "metal2_drw", 0.5 + right, 0, 0.2, 2)
    return case


def spacing_one(name, layer, width, length, space):
    case = Case(name)
    line(case, layer, 0, 0, width, length)
    line(case, layer, width + space, 0, 0.2, length)
    return case


def spacing_upper():
    case = Case("spacing_upper_fail")
    for offset, layer in enumerate(["metal3_drw", "metal4_drw", "metal5_drw"]):
        line(case, layer, 10 * offset, 0, 0.5, 2)
        line(case, layer, 10 * offset + 0.73, 0, 0.2, 2)
    return case


def metal_only():
    case = Case("metal_only")
    line(case, "metal2_drw", 0, 0, 0.2, 2)
    return case


def wrong_layers():
    case = Case("wrong_layers")
    case.layout.layer(99, 0)
    case.top.shapes(case.layout.layer(99, 0)).insert(db.DBox(0, 0, 2, 2))
    return case


def empty():
    return Case("empty")


folder = sys.argv[1]
cases = [lu_pass(), lu_fail(), lu_notie(), spacing_pass(),
         spacing_metal2("spacing_m2_left", 0.23, 0.3), spacing_metal2("spacing_m2_right", 0.3, 0.23),
         spacing_one("spacing_m1_fail", "metal1_drw", 0.35, 2, 0.21),
         spacing_upper(),
         spacing_one("spacing_m3_broad_fail", "metal3_drw", 12, 12, 0.55),
         spacing_one("spacing_tm2_fail", "topmetal2_drw", 6, 60, 4.8),
         metal_only(), wrong_layers(), empty()]
for case in cases:
    case.write(folder)
