# Rail resistance of the drawn switch

import sys

import klayout.db as db

# kit sheet resistances (ohm/sq) and cut resistances (ohm), typical
SHEET = {"Metal1": 0.110, "TopMetal1": 0.018, "TopMetal2": 0.011}
CUT = {"Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2}
LAYERS = {"Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0), "TopVia1": (125, 0)}

# drawing of layout/pa_switch.tcl, in um
COLUMNS, ROWS = 14, 2
PITCH_X, PITCH_Y = 10.0, 13.0
BAR_INNER, BAR_OUTER = 0.75, 4.85
STRIP_END, STRIP_WIDTH = 4.925, 0.30
STRIPE_TM1, STRIPE_TM2 = 3.36, 3.0
DRAIN_PLATE, DRAIN_RAIL = (14.14, 22.0), 25.0
PGND_PLATE, PGND_RAIL = (-6.0, -1.14), -9.0
RAIL_WIDTH = 24.0
PORT_X = {"drain": 67.5, "pgnd": 72.5}
STRIPE_OFFSET = {"drain": -2.5, "pgnd": 2.5}


def per_um(tm1_width, tm2_width):
    """Resistance of one um of TopMetal1 and TopMetal2 side by side, in ohm."""
    return 1.0 / (tm1_width / SHEET["TopMetal1"] + tm2_width / SHEET["TopMetal2"])


def rail_profile(net, tap_current):
    """Drop from the port to each column's stripe along a rail, in V."""
    taps = [column * PITCH_X + 5.0 + STRIPE_OFFSET[net] for column in range(COLUMNS)]
    port = PORT_X[net]
    drops = {}
    for side in (-1, 1):
        beyond = sorted((x for x in taps if (x - port) * side > 0), key=lambda x: abs(x - port))
        drop, position = 0.0, port
        for index, x in enumerate(beyond):
            drop += (len(beyond) - index) * tap_current * abs(x - position) * per_um(RAIL_WIDTH, RAIL_WIDTH)
            drops[x] = drop
            position = x
    return [drops.get(x, 0.0) for x in taps]


def main(gds):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    print(f"rails: reading {gds}, cell {top.name}")

    # flatten the cuts of each via layer once
    cuts = {}
    for name, (number, datatype) in LAYERS.items():
        cuts[name] = db.Region(top.begin_shapes_rec(layout.layer(number, datatype)))
        cuts[name].merged_semantics = False
        print(f"rails: {cuts[name].count()} {name} cuts")

    def inside(name, x1, y1, x2, y2):
        box = db.Region(db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)))
        return [shape.bbox() for shape in cuts[name].inside(box).each()]

    # add up each device's drops at 1 A into the whole switch
    current = 1.0 / (COLUMNS * ROWS)
    rails = {net: rail_profile(net, ROWS * current) for net in ("drain", "pgnd")}
    results = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            xc, yc = column * PITCH_X + 5.0, row * PITCH_Y
            terms = {}
            for net, sign, strips in (("drain", 1, 5), ("pgnd", -1, 6)):
                near, far = yc + sign * BAR_INNER, yc + sign * BAR_OUTER
                low, high = min(near, far), max(near, far)

                # strip end beyond the last Via1, Metal1 alone
                half = inside("Via1", xc - 4.3, min(yc, yc + sign * 4.95), xc + 4.3, max(yc, yc + sign * 4.95))
                reach = min(abs((box.bottom if sign > 0 else box.top) / 1000 - yc) for box in half)
                bare = STRIP_END + reach
                strip_current = current / strips
                terms[f"{net} strip"] = strip_current * bare / (2 * STRIP_END) * bare * SHEET["Metal1"] / STRIP_WIDTH / 2
                terms[f"{net} Via1"] = current * CUT["Via1"] / len(half)

                # cuts from Metal2 up to TopMetal1 over this device's bar
                for name in ("Via2", "Via3", "Via4", "TopVia1"):
                    terms[f"{net} {name}"] = current * CUT[name] / len(inside(name, xc - 5.0, low - 0.05, xc + 5.0, high + 0.05))

                # top metal: stripe to the plate, plate, stripes across the gap, rail
                plate = DRAIN_PLATE if net == "drain" else PGND_PLATE
                rail = DRAIN_RAIL if net == "drain" else PGND_RAIL
                entry = (low + high) / 2
                plate_edge = plate[0] if net == "drain" else plate[1]
                plate_far = plate[1] if net == "drain" else plate[0]
                inside_plate = plate[0] <= entry <= plate[1]
                stripe = 0.0 if inside_plate else abs(plate_edge - entry)
                terms[f"{net} stripe"] = current * stripe * per_um(STRIPE_TM1, STRIPE_TM2)
                start = entry if inside_plate else plate_edge
                terms[f"{net} plate"] = ROWS * current * abs(plate_far - start) * per_um(PITCH_X, PITCH_X)
                terms[f"{net} gap"] = ROWS * current * abs(rail - plate_far) * per_um(STRIPE_TM1, STRIPE_TM2)
                terms[f"{net} rail"] = rails[net][column]
            results.append((sum(terms.values()), row, column, terms))

    # print the worst device term by term, in mohm at 1 A
    total, row, column, terms = max(results, key=lambda result: result[0])
    print(f"rails: mean over the 28 devices {sum(result[0] for result in results) / len(results) * 1e3:.1f} mohm")
    print(f"rails: worst device is in row {row + 1}, column {column + 1}")
    for name, value in terms.items():
        print(f"rails: {name:15s} {value * 1e3:6.2f} mohm")
    print(f"rail_mohm = {total * 1e3:.1f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/pa_switch.gds")
