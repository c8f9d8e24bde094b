"""Domain and spacing deck cases"""

import datetime
from dataclasses import dataclass

import gdstk

from gatespacing.cells import bm
from gatespacing.devices import Canvas
from gatespacing.template import snap

STEP = 0.005
WELL = 2.0
# Gate regions as drawn in every strip: length along the channel, width, and the poly's reach past Activ
LENGTH = 0.13
WIDTH = 1.0
ENDCAP = 0.18
SOURCE = 0.30
# Gap between gates that a case leaves alone
EASY_GAP = 0.60
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"]


@dataclass
class Case:
    name: str
    expected: frozenset
    draw: object
    about: str = ""


def expect(*pairs):
    return frozenset(pairs)


def square(canvas, layer, x, y, half):
    canvas.rect(layer, x - half, y - half, x + half, y + half)


def stack(canvas, x, y, top):
    """Metal1 up to the given metal at one point, each via under the metal above it."""
    for layer in STACK[:STACK.index(top) + 1]:
        square(canvas, layer, x, y, 0.10 if layer.startswith("Via") else 0.20)


def well(canvas, box, supply=None, layer="Metal1", tie=True):
    """An NWell tied through ntap1 near its lower left corner, labelled with its supply on one metal."""
    x0, y0, x1, y1 = box
    canvas.rect("NWell", *box)
    if not tie:
        return (x0, y0)
    x, y = x0 + 0.60, y0 + 0.60
    square(canvas, "Activ", x, y, 0.30)
    square(canvas, "Cont", x, y, 0.08)
    stack(canvas, x, y, layer)
    if supply:
        canvas.label(layer, supply, x, y)
    return (x, y)


def gates(canvas, x, y, gaps, turned=False):
    """A strip of gates on one Activ, with the given gaps between neighbours; turned strips run up the page."""
    def rect(layer, x0, y0, x1, y1):
        if turned:
            canvas.rect(layer, x + (y0 - y), y + (x0 - x), x + (y1 - y), y + (x1 - x))
        else:
            canvas.rect(layer, x0, y0, x1, y1)

    left = x + SOURCE
    positions = [left]
    for gap in gaps:
        positions.append(snap(positions[-1] + LENGTH + gap))
    rect("Activ", x, y, positions[-1] + LENGTH + SOURCE, y + WIDTH)
    for position in positions:
        rect("GatPoly", position, y - ENDCAP, position + LENGTH, y + WIDTH + ENDCAP)


def well_pair(axis, gap, first, second, first_layer="Metal1"):
    def draw(canvas, *_):
        well(canvas, (0, 0, WELL, WELL), first, first_layer)
        offset = snap(WELL + gap)
        x, y = {"x": (offset, 0), "y": (0, offset), "corner": (offset, offset)}[axis]
        well(canvas, (x, y, x + WELL, y + WELL), second)
    return draw


def facing_islands(joined):
    """Two VDDL islands 0.62 um apart in y, the lower one labelled on Metal3, both lifted to Metal5."""
    def draw(canvas, *_):
        low = well(canvas, (0, 0, 2.88, 2.49), "VDDL", "Metal3")
        high = well(canvas, (0, 3.11, 2.88, 5.60), None, "Metal3")
        for x, y in (low, high):
            square(canvas, "Via3", x, y, 0.10)
            canvas.rect("Metal4", x - 0.20, y - 0.20, x + 1.20, y + 0.20)
            square(canvas, "Via4", x + 1.0, y, 0.10)
        if joined:
            canvas.rect("Metal5", low[0] + 0.80, low[1] - 0.20, low[0] + 1.20, high[1] + 0.20)
        else:
            square(canvas, "Metal5", low[0] + 1.0, low[1], 0.20)
            square(canvas, "Metal5", high[0] + 1.0, high[1], 0.20)
    return draw


def mirrored_rows(canvas, stated, library, context):
    """Two ls_bm_x1 rows sharing their VSS rail, each with its own VDDL track and no strap between them."""
    row = bm.build(context, f"{canvas.cell.name}__row").canvas.cell
    library.add(row)
    canvas.cell.add(gdstk.Reference(row, (0, 0)))
    canvas.cell.add(gdstk.Reference(row, (0, 0), x_reflection=True))


def labelled_by_parent(gap):
    """A slice's unlabelled well, labelled VDD by its parent, beside a VDDL well drawn in the parent."""
    def draw(canvas, stated, library, context):
        part = Canvas(f"{canvas.cell.name}__well")
        x, y = well(part, (0, 0, WELL, WELL))
        library.add(part.cell)
        canvas.cell.add(gdstk.Reference(part.cell, (0, 0)))
        canvas.label("Metal1", "VDD", x, y)
        offset = snap(WELL + gap)
        well(canvas, (offset, 0, offset + WELL, WELL), "VDDL")
    return draw


def island_moved(shift):
    """ls_bm_x1 with its island's NWell moved towards the band, its ring left in place.

    The island lies below the band's lower edge, so the two meet corner to corner, and the drawn 3.00 um in x
    with 0.39 um in y is 3.025 um apart.
    """
    def draw(canvas, stated, library, context):
        row = bm.build(context, f"{canvas.cell.name}__row").canvas.cell
        island = [polygon for polygon in row.polygons if polygon.layer == 31
                  and polygon.bounding_box()[0][1] < context.template.nwell_lower]
        if len(island) != 1:
            raise ValueError(f"ls_bm_x1 has {len(island)} island NWells, not one")
        island[0].translate(-shift, 0)
        library.add(row)
        canvas.cell.add(gdstk.Reference(row, (0, 0)))
    return draw


def gate_strip(gap, turned):
    def draw(canvas, *_):
        gates(canvas, 0, 0, [gap, EASY_GAP], turned)
    return draw


def mixed_directions(vertical, horizontal):
    """Single-gate strips of each direction, 1.5 um apart."""
    def draw(canvas, *_):
        x = 0.0
        for turned, number in ((False, vertical), (True, horizontal)):
            for _ in range(number):
                gates(canvas, x, 0, [], turned)
                x = snap(x + 2.0)
    return draw


def placed(canvas, library, suffix, draw, *offsets):
    """A cell of the case, drawn by draw and placed at each offset."""
    part = Canvas(f"{canvas.cell.name}__{suffix}")
    drawn = draw(part)
    library.add(part.cell)
    for x, y in offsets or [(0, 0)]:
        canvas.cell.add(gdstk.Reference(part.cell, (x, y)))
    return drawn


def named_well(names, gap=None, other=None):
    """A well whose one Metal1 tie carries every one of names, and a second well gap um to its right."""
    def draw(canvas, *_):
        x, y = well(canvas, (0, 0, WELL, WELL), names[0])
        for name in names[1:]:
            canvas.label("Metal1", name, x, y)
        if other:
            offset = snap(WELL + gap)
            well(canvas, (offset, 0, offset + WELL, WELL), other)
    return draw


def terminal_in_child(parent_label):
    """A diode's well labelled only by its terminal name in its own cell, and by a supply in the parent, if any."""
    def draw(canvas, stated, library, context):
        x, y = placed(canvas, library, "diode", lambda part: well(part, (0, 0, WELL, WELL), "cathode"))
        if parent_label:
            canvas.label("Metal1", parent_label, x, y)
    return draw


def clamp_in_pad(canvas, stated, library, context):
    """A clamp whose well is tied to its terminal "supply" and which labels a VSS rail of its own, placed in a pad
    that names the terminal's net VDD."""
    def clamp(part):
        spot = well(part, (0, 0, WELL, WELL), "supply")
        part.rect("Metal1", 0, -0.60, WELL, -0.20)
        part.label("Metal1", "VSS", 1.0, -0.40)
        return spot
    x, y = placed(canvas, library, "clamp", clamp)
    canvas.label("Metal1", "VDD", x, y)


def untied_cell(part):
    """An NWell with no ntap1, in a cell that labels a VSS rail of its own."""
    part.rect("NWell", 0, 0, WELL, WELL)
    part.rect("Metal1", 0, -0.30, WELL, 0.30)
    part.label("Metal1", "VSS", 1.0, 0.0)


def tied_by_parent(tap):
    """The untied cell placed in a parent, with or without a tap cell whose NWell abuts its own."""
    def draw(canvas, stated, library, context):
        placed(canvas, library, "cell", untied_cell)
        if tap:
            placed(canvas, library, "tap", lambda part: well(part, (WELL, 0, WELL + 1.20, WELL), "VDD"))
    return draw


def repeated_gates(gap, between):
    """Two gates gap um apart in a cell placed twice, so that its two placements' facing gates are between um apart
    over one shared Activ."""
    def draw(canvas, stated, library, context):
        pitch = snap(2 * LENGTH + gap + between)
        placed(canvas, library, "strip", lambda part: gates(part, 0, 0, [gap]), (0, 0), (pitch, 0))
    return draw


def repeated_wells(gap):
    """A VDD and a VDDL well gap um apart in x in a cell, and a VDDL well of the parent gap um above the VDD well."""
    def draw(canvas, stated, library, context):
        placed(canvas, library, "pair", well_pair("x", gap, "VDD", "VDDL"))
        above = snap(WELL + gap)
        well(canvas, (0, above, WELL, above + WELL), "VDDL")
    return draw


def gates_in_line(gap):
    """One GatPoly finger across two Activ stripes, so that its two gate regions lie gap um apart end to end."""
    def draw(canvas, *_):
        upper = snap(WIDTH + gap)
        canvas.rect("Activ", 0, 0, 2 * SOURCE + LENGTH, WIDTH)
        canvas.rect("Activ", 0, upper, 2 * SOURCE + LENGTH, upper + WIDTH)
        canvas.rect("GatPoly", SOURCE, -ENDCAP, SOURCE + LENGTH, upper + WIDTH + ENDCAP)
    return draw


def bent_gate(canvas, *_):
    canvas.rect("Activ", 0, 0, 2.0, 2.0)
    canvas.rect("GatPoly", 0.60, -ENDCAP, 0.60 + LENGTH, 1.20 + LENGTH)
    canvas.rect("GatPoly", 0.60, 1.20, 2.0 + ENDCAP, 1.20 + LENGTH)


def gate_over_step(canvas, *_):
    canvas.rect("Activ", 0, 0, 0.60, WIDTH)
    canvas.rect("Activ", 0.60, 0, 1.20, 0.80)
    canvas.rect("GatPoly", 0.535, -ENDCAP, 0.535 + LENGTH, WIDTH + ENDCAP)


def poly_bent_outside(canvas, *_):
    canvas.rect("Activ", 0, 0, 1.20, WIDTH)
    canvas.rect("GatPoly", 0.535, -ENDCAP, 0.535 + LENGTH, WIDTH + 0.30)
    canvas.rect("GatPoly", 0.535, WIDTH + 0.17, 1.60, WIDTH + 0.30)


def wells_with_devices(well_gap, gate_gap):
    """A VDD and a VDDL well of 4 um side, each with a PMOS strip of three gates in pSD."""
    def draw(canvas, *_):
        for x, supply, gap in ((0.0, "VDD", gate_gap), (snap(4.0 + well_gap), "VDDL", EASY_GAP)):
            well(canvas, (x, 0, x + 4.0, 4.0), supply)
            gates(canvas, x + 1.20, 1.50, [gap, EASY_GAP])
            canvas.rect("pSD", x + 1.0, 1.20, x + 3.80, 2.80)
    return draw


def cases(stated):
    """Every case of the domain and spacing deck, with the findings it must give."""
    spacing, gate_gap = stated["well_spacing"], stated["gate_spacing"]
    found = []

    # Wells of two supplies at the stated spacing and one grid step closer, in x and in y, each supply first
    for axis in ("x", "y"):
        for legal in (True, False):
            gap = spacing if legal else snap(spacing - STEP)
            for first, second in (("VDD", "VDDL"), ("VDDL", "VDD")):
                found.append(Case(f"well_{axis}_{'legal' if legal else 'past'}_{first.lower()}_first",
                                  expect() if legal else expect(("DS.well_space", axis)),
                                  well_pair(axis, gap, first, second),
                                  about=f"{first} and {second} wells {gap} um apart in {axis}"))

    # Corner to corner, 2.125 um apart in x and in y (3.005 um) and one grid step less (2.998 um)
    for legal, gap in ((True, 2.125), (False, 2.12)):
        found.append(Case(f"well_corner_{'legal' if legal else 'past'}",
                          expect() if legal else expect(("DS.well_space", "corner")),
                          well_pair("corner", gap, "VDD", "VDDL"),
                          about=f"VDD and VDDL wells corner to corner, {gap} um apart in x and in y"))

    # Wells of one supply, joined or not
    found.append(Case("well_same_supply_close", expect(), well_pair("x", 1.0, "VDD", "VDD"),
                      about="two VDD wells 1.0 um apart, each labelled on its own"))
    found.append(Case("islands_joined_metal45", expect(), facing_islands(joined=True),
                      about="two VDDL islands 0.62 um apart, the upper one tied to the label through Metal4 and Metal5"))
    found.append(Case("islands_metal5_cut", expect(("DS.well_supply", "no label")), facing_islands(joined=False),
                      about="the same islands with the Metal5 strap cut, so the upper one reaches no label"))
    found.append(Case("bm_rows_mirrored", expect(), mirrored_rows,
                      about="two ls_bm_x1 rows mirrored across VSS, their VDDL tracks not strapped"))
    # 2.975 um in x is 3.0004 um corner to corner, and 2.97 um is 2.9955 um
    for legal, shift in ((True, 0.025), (False, 0.030)):
        found.append(Case(f"bm_island_moved_{'legal' if legal else 'past'}",
                          expect() if legal else expect(("DS.well_space", "corner")), island_moved(shift),
                          about=f"ls_bm_x1 with its island's NWell {shift} um nearer the band"))
    found.append(Case("metal5_label_own_supply", expect(), well_pair("x", 1.0, "VDDL", "VDDL", "Metal5"),
                      about="a well labelled VDDL only on Metal5, 1.0 um from a VDDL well labelled on Metal1"))
    past = snap(spacing - STEP)
    found.append(Case("metal5_label_other_supply", expect(("DS.well_space", "x")),
                      well_pair("x", past, "VDDL", "VDD", "Metal5"),
                      about=f"a well labelled VDDL only on Metal5, {past} um from a VDD well"))
    found.append(Case("well_labelled_by_parent", expect(), labelled_by_parent(spacing),
                      about=f"a slice's unlabelled well labelled VDD by its parent, {spacing} um from a VDDL well"))
    found.append(Case("well_labelled_by_parent_past", expect(("DS.well_space", "x")), labelled_by_parent(past),
                      about=f"the same, {past} um from the VDDL well"))
    found.append(Case("wells_touching", expect(("DS.well_supply", "several labels")), well_pair("x", 0.0, "VDD", "VDDL"),
                      about="a VDD and a VDDL well that abut, so one NWell reaches both labels"))
    found.append(Case("well_unlabelled", expect(("DS.well_supply", "no label")),
                      lambda canvas, *_: well(canvas, (0, 0, WELL, WELL)),
                      about="a well tied to Metal1 that carries no label"))
    found.append(Case("well_untied", expect(("DS.well_supply", "no label")),
                      lambda canvas, *_: well(canvas, (0, 0, WELL, WELL), tie=False),
                      about="a well with no ntap1"))

    # Labels that name no supply, and several names of one supply
    found.append(Case("terminal_label_in_child", expect(), terminal_in_child("iovdd"),
                      about="a well labelled cathode in its own cell and iovdd by its parent, on one net"))
    found.append(Case("terminal_label_only", expect(("DS.well_supply", "no label")), terminal_in_child(None),
                      about="a well labelled cathode in its own cell, and by no supply above it"))
    found.append(Case("terminal_label_beside_other_supply", expect(("DS.well_space", "x")),
                      named_well(["cathode", "iovdd"], past, "vdd"),
                      about=f"a well labelled cathode and iovdd, {past} um from a well labelled vdd"))
    found.append(Case("terminal_net_named_by_parent", expect(), clamp_in_pad,
                      about="a cell that labels a VSS rail and ties its well to a net labelled supply, which its "
                            "parent labels VDD"))
    found.append(Case("two_names_one_net", expect(), named_well(["VDD", "VDD!"]),
                      about="a well whose tie carries the texts VDD and VDD!"))
    found.append(Case("two_names_two_supplies", expect(("DS.well_supply", "several labels")),
                      named_well(["VDD!", "VDDL"]), about="a well whose tie carries the texts VDD! and VDDL"))
    found.append(Case("names_of_one_supply_close", expect(), named_well(["VDD!"], 1.0, "VDD"),
                      about="a well labelled VDD! 1.0 um from a well labelled VDD"))
    found.append(Case("names_of_two_supplies_past", expect(("DS.well_space", "x")), named_well(["VDD!"], past, "VDDL"),
                      about=f"a well labelled VDD! {past} um from a well labelled VDDL"))

    # Wells tied only by the parent
    found.append(Case("well_tied_by_parent", expect(), tied_by_parent(tap=True),
                      about="a cell's untied NWell, with a VSS label of its own, tied by the parent's tap cell"))
    found.append(Case("well_untied_in_parent", expect(("DS.well_supply", "no label")), tied_by_parent(tap=False),
                      about="the same cell placed with no tap cell, so that no level ties its NWell"))

    # Findings of a cell below the top, and what its placements add
    found.append(Case("repeated_gates", expect(("DS.gate_space", "x")), repeated_gates(snap(gate_gap - STEP), 0.45),
                      about=f"a cell with two gates {snap(gate_gap - STEP)} um apart, placed twice with 0.45 um "
                            "between the placements' gates"))
    found.append(Case("repeated_wells", expect(("DS.well_space", "x"), ("DS.well_space", "y")),
                      repeated_wells(past),
                      about=f"a cell with a VDD and a VDDL well {past} um apart in x, and a VDDL well of the parent "
                            f"{past} um above the VDD well"))

    # Gate regions at the stated spacing and one grid step closer, in strips of each direction
    for turned, name, axis in ((False, "vertical", "x"), (True, "horizontal", "y")):
        for legal in (True, False):
            gap = gate_gap if legal else snap(gate_gap - STEP)
            found.append(Case(f"gates_{name}_{'legal' if legal else 'past'}",
                              expect() if legal else expect(("DS.gate_space", axis)),
                              gate_strip(gap, turned), about=f"{name} gates {gap} um apart"))

    # Gates in line on one poly finger are held to the gate spacing as gates side by side are
    found.append(Case("gates_in_line_finger", expect(("DS.gate_space", "y")), gates_in_line(0.44),
                      about="one GatPoly finger across two Activ stripes, its gate regions 0.44 um apart end to end"))
    found.append(Case("gates_side_by_side", expect(("DS.gate_space", "x")), gate_strip(0.44, False),
                      about="two gates side by side 0.44 um apart"))

    # Directions and shapes
    found.append(Case("direction_one_horizontal", expect(("DS.gate_direction", "horizontal")),
                      mixed_directions(3, 1), about="one horizontal gate among three vertical ones"))
    found.append(Case("direction_one_vertical", expect(("DS.gate_direction", "vertical")),
                      mixed_directions(1, 3), about="one vertical gate among three horizontal ones"))
    found.append(Case("direction_tie", expect(("DS.gate_direction", "vertical"), ("DS.gate_direction", "horizontal")),
                      mixed_directions(2, 2), about="two gates of each direction"))
    found.append(Case("gate_bent", expect(("DS.gate_shape", "not a rectangle")), bent_gate,
                      about="GatPoly bent over Activ"))
    found.append(Case("gate_over_step", expect(("DS.gate_shape", "not a rectangle")), gate_over_step,
                      about="a straight gate over a step in the Activ edge"))
    found.append(Case("poly_bent_outside", expect(), poly_bent_outside, about="GatPoly bent beyond Activ"))

    # One rule fails while the others pass
    found.append(Case("only_wells_fail", expect(("DS.well_space", "x")),
                      wells_with_devices(snap(spacing - STEP), EASY_GAP),
                      about="wells of two supplies one step too close, gates legal"))
    found.append(Case("only_gates_fail", expect(("DS.gate_space", "x")),
                      wells_with_devices(spacing, snap(gate_gap - STEP)),
                      about="wells at the stated spacing, two gates one step too close"))
    return found


def write(path, stated, context):
    """Write every case as a top cell of one GDS; the cells of slices sit below their case."""
    library = gdstk.Library("domain_spacing_cases", unit=1e-6, precision=1e-9)
    for case in cases(stated):
        top = Canvas(case.name)
        case.draw(top, stated, library, context)
        library.add(top.cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path, timestamp=datetime.datetime(1970, 1, 1))
    return path
