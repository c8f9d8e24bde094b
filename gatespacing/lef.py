"""LEF abstracts from drawn shapes"""

import math
from decimal import ROUND_HALF_UP, Decimal

import klayout.db as kdb

METALS = ("Metal1", "Metal2", "Metal3")
# Macro classes of LEF 5.8, each with the subclasses it may take
CLASSES = {
    "CORE": ("", "FEEDTHRU", "TIEHIGH", "TIELOW", "SPACER", "ANTENNACELL", "WELLTAP"),
    "BLOCK": ("", "BLACKBOX", "SOFT"),
    "ENDCAP": ("PRE", "POST", "TOPLEFT", "TOPRIGHT", "BOTTOMLEFT", "BOTTOMRIGHT"),
    "PAD": ("", "INPUT", "OUTPUT", "INOUT", "POWER", "SPACER", "AREAIO"),
    "COVER": ("", "BUMP"),
    "RING": ("",),
}
SUPPLY_USES = ("POWER", "GROUND")
# Database unit of the written GDS, in um
DATABASE_UNIT = Decimal("0.001")


def _number(value):
    return f"{value:.3f}"


def _rect(box):
    return "RECT " + " ".join(_number(v) for v in box) + " ;"


def _inside(box, outer):
    return outer[0] <= box[0] and outer[1] <= box[1] and box[2] <= outer[2] and box[3] <= outer[3]


def _area(square_units):
    """An area in database units squared, as um2 with four decimals."""
    value = Decimal(square_units) * DATABASE_UNIT * DATABASE_UNIT
    return str(value.quantize(Decimal("0.0001"), rounding=ROUND_HALF_UP))


def _database_box(cell, layer, box):
    """A drawn box in database units; a garbled one is refused."""
    try:
        x0, y0, x1, y1 = (float(v) for v in box)
    except (TypeError, ValueError):
        raise ValueError(f"{cell}: {layer} shape {box!r} is not a box of four numbers") from None
    if not all(math.isfinite(v) for v in (x0, y0, x1, y1)) or x1 <= x0 or y1 <= y0:
        raise ValueError(f"{cell}: {layer} shape {box!r} is not a box of positive size")
    return kdb.DBox(x0, y0, x1, y1).to_itype(float(DATABASE_UNIT))


class Conductors:
    """A cell's drawn conductors, to follow a pin's net down to the gates and diffusion it reaches."""

    def __init__(self, cell):
        self.name = cell.name
        layers = {}
        for layer in ("Activ", "GatPoly", "Cont", "pSD", "NWell", "Metal1", "Via1", "Metal2", "Via2", "Metal3"):
            region = kdb.Region()
            for box in cell.canvas.boxes.get(layer, []):
                region.insert(_database_box(cell.name, layer, box))
            layers[layer] = region.merged()
        activ, poly, contacts = layers["Activ"], layers["GatPoly"], layers["Cont"]
        self.layers = {"Metal3": layers["Metal3"], "Metal2": layers["Metal2"], "Metal1": layers["Metal1"],
                       "poly": poly, "diffusion": activ - poly}
        self.cuts = [("Metal3", layers["Via2"], "Metal2"),
                     ("Metal2", layers["Via1"], "Metal1"),
                     ("Metal1", contacts.interacting(poly), "poly"),
                     ("Metal1", contacts.not_interacting(poly), "diffusion")]

        # Gates, and diffusion without the ptap1 and ntap1 taps
        ptap = (activ & layers["pSD"]) - layers["NWell"]
        ntap = (activ & layers["NWell"]) - layers["pSD"]
        self.gates = activ & poly
        self.source_drain = activ - poly - ptap - ntap

    def net(self, shapes):
        """Shapes of each conductor that a pin's shapes, as (layer, box), reach."""
        reached = {name: kdb.Region() for name in self.layers}
        for layer, box in shapes:
            pin = kdb.Region(_database_box(self.name, layer + ".pin", box))
            reached[layer] = (reached[layer] + self.layers[layer].interacting(pin)).merged()
        grown = True
        while grown:
            grown = False
            for upper, cut, lower in self.cuts:
                for near, far in ((upper, lower), (lower, upper)):
                    found = self.layers[far].interacting(cut.interacting(reached[near]))
                    joined = (reached[far] + found).merged()
                    if joined.count() > reached[far].count():
                        reached[far] = joined
                        grown = True
        return reached

    def antenna(self, shapes):
        """Gate area and source and drain area of a pin's net, in database units squared."""
        reached = self.net(shapes)
        return (reached["poly"] & self.gates).area(), (reached["diffusion"] & self.source_drain).area()


def antenna_lines(conductors, shapes):
    """A signal pin's ANTENNA statements, with the areas that its net reaches in the drawn layout."""
    gate, diffusion = conductors.antenna(shapes)
    lines = []
    if diffusion:
        lines.append(f"    ANTENNADIFFAREA {_area(diffusion)} ;")
    if gate:
        lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {_area(gate)} ;"]
    return lines


def macro(cell, template):
    """Write one MACRO: size and site from the slice, pins from the pin shapes, OBS for all other metal."""
    lef_class = getattr(cell, "lef_class", None)
    words = lef_class.split() if isinstance(lef_class, str) else []
    if not 1 <= len(words) <= 2 or (words + [""])[1] not in CLASSES.get(words[0], ()):
        raise ValueError(f"{cell.name}: LEF class {lef_class!r} is unknown to LEF 5.8")
    canvas = cell.canvas
    pins = {}
    for layer in METALS:
        labels = [(text, x, y) for (label_layer, text, x, y) in canvas.labels if label_layer == layer]
        for box in canvas.boxes.get(layer + ".pin", []):
            names = [text for text, x, y in labels if box[0] <= x <= box[2] and box[1] <= y <= box[3]]
            if len(names) != 1:
                raise ValueError(f"{cell.name}: pin shape {box} on {layer} has labels {names}")
            pins.setdefault(names[0], []).append((layer, box))

    declared = [name for name, _, _ in cell.ports]
    if sorted(declared) != sorted(pins):
        raise ValueError(f"{cell.name}: ports {declared} but pin shapes for {sorted(pins)}")
    conductors = Conductors(cell)

    lines = [f"MACRO {cell.name}",
             f"  CLASS {lef_class} ;",
             "  ORIGIN 0 0 ;",
             f"  FOREIGN {cell.name} 0 0 ;",
             f"  SIZE {_number(cell.width)} BY {_number(cell.height)} ;",
             "  SYMMETRY X Y ;"]
    # A block sits on no site
    if lef_class != "BLOCK":
        lines.append(f"  SITE {template.site_name} ;")
    for name, direction, use in cell.ports:
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use in SUPPLY_USES:
            lines.append("    SHAPE ABUTMENT ;")
        else:
            lines += antenna_lines(conductors, pins[name])
        lines.append("    PORT")
        for layer, box in pins[name]:
            lines += [f"      LAYER {layer} ;", f"        {_rect(box)}"]
        lines += ["    END", f"  END {name}"]

    obstructions = []
    for layer in METALS:
        pin_boxes = [box for shapes in pins.values() for pin_layer, box in shapes if pin_layer == layer]
        boxes = [b for b in canvas.boxes.get(layer, []) if not any(_inside(b, p) for p in pin_boxes)]
        if boxes:
            obstructions.append(f"    LAYER {layer} ;")
            obstructions += [f"      {_rect(b)}" for b in sorted(set(boxes))]
    if obstructions:
        lines += ["  OBS"] + obstructions + ["  END"]
    lines.append(f"END {cell.name}")
    return lines


def write_cell(path, cell, template):
    header = ["# Generated by python -m gatespacing build; do not edit", "VERSION 5.8 ;",
              'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    path.write_text("\n".join(header + macro(cell, template) + ["", "END LIBRARY", ""]))


def write_site(path, template):
    lines = ["# Generated by python -m gatespacing build; do not edit", "VERSION 5.8 ;", "",
             f"SITE {template.site_name}",
             "  CLASS CORE ;",
             "  SYMMETRY X Y ;",
             f"  SIZE {_number(template.site_width)} BY {_number(template.height)} ;",
             f"END {template.site_name}", "", "END LIBRARY", ""]
    path.write_text("\n".join(lines))
