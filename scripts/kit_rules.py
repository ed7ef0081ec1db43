import math
import os
import sys

import klayout.db as db

# drawing layers of the IHP SG13G2 KLayout layer table and DRC deck
LAYERS = {
    "Activ": (1, 0), "Cont": (6, 0), "nSDblock": (7, 21), "pSD": (14, 0), "NWell": (31, 0),
    "PWellblock": (46, 21), "DigiSub": (60, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0),
}

CIRCLE_POINTS = 256


def fail(message):
    sys.stderr.write("kit_rules.py: " + message + "\n")
    sys.exit(2)


def region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    result = db.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


def circle(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


# N+ is Activ outside pSD and nSD block. A tie is pSD Activ that carries a Cont, which is stricter than the kit's
# deck (any pSD Activ). Both are kept to the kit's PWell, outside NWell and PWell block and off the DigiSub edge.
def lu_b(layout, cell):
    get = lambda name: region(layout, cell, name)
    digisub = get("DigiSub")
    outside = get("NWell") + get("PWellblock") + (digisub - digisub.sized(-1))
    activ = get("Activ")
    nplus = activ - get("pSD") - get("nSDblock") - outside
    ties = ((activ & get("pSD")) - outside).interacting(get("Cont"))
    nplus.merge()
    ties.merge()
    if nplus.is_empty():
        return "lu_b nplus 0"
    head = "lu_b nplus %d ties %d" % (nplus.count(), ties.count())
    if ties.is_empty():
        return head + " distance none"

    # The circle is inscribed, so the figure is an upper bound and at most 0.01 % above the true distance.
    box = nplus.bbox() + ties.bbox()
    low, high = 0, int(1.01 * math.hypot(box.width(), box.height())) + 2
    left = nplus
    while high - low > 1:
        middle = (low + high) // 2
        rest = nplus - ties.minkowski_sum(circle(middle))
        if rest.is_empty():
            high = middle
        else:
            low, left = middle, rest
    where = next(left.each()).bbox().center()
    return head + " distance %.3f at %.3f %.3f" % (high * layout.dbu, where.x * layout.dbu, where.y * layout.dbu)


# Wide parts are the opening by half the width, so a line of exactly that width is not wide. Pairs need a
# projection above the run, and the search reaches WINDOW so a space beyond the limit is still measured.
def space(layout, cell, name, width, run, window):
    metal = region(layout, cell, name)
    half = int(round(float(width) / 2 / layout.dbu))
    wide = metal.sized(-half).sized(half)
    head = "space %s %s %s wide %d" % (name, width, run, wide.count())
    if wide.is_empty():
        return head + " min none"
    pairs = metal.separation_check(wide, int(round(float(window) / layout.dbu)), False, db.Metrics.Euclidian,
                                   None, int(round(float(run) / layout.dbu)) + 1, None)
    distances = [pair.distance() for pair in pairs.each()]
    if not distances:
        return head + " min none"
    return head + " min %.3f" % (min(distances) * layout.dbu)


def main(arguments):
    if len(arguments) < 3:
        fail("usage: kit_rules.py GDS TOP TASK...")
    path, top = arguments[0], arguments[1]
    if not os.path.isfile(path):
        fail("no such file: " + path)
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        fail("cannot read %s: %s" % (path, str(error).splitlines()[0]))
    if not layout.has_cell(top):
        fail("no cell %s in %s" % (top, path))
    cell = layout.cell(top)
    shapes = sum(region(layout, cell, name).count() for name in LAYERS)
    print("layers %d" % shapes)
    tasks = arguments[2:]
    while tasks:
        if tasks[0] == "lu_b":
            print(lu_b(layout, cell))
            tasks = tasks[1:]
        elif tasks[0] == "space" and len(tasks) >= 5 and tasks[1] in LAYERS:
            print(space(layout, cell, *tasks[1:5]))
            tasks = tasks[5:]
        else:
            fail("bad task: " + " ".join(tasks))


main(sys.argv[1:])
