"""Gate direction cases of the domain and spacing deck"""

import datetime

import gdstk

from gatespacing.devices import Canvas
from gatespacing.template import snap

from .domain_spacing import STEP, Case, expect, gates, mixed_directions

BLOCK_HEIGHT = 60.0


def outlined_gates(vertical, horizontal, height):
    """Single-gate strips of each direction under a prBoundary of the given height."""
    def draw(canvas, *_):
        mixed_directions(vertical, horizontal)(canvas)
        canvas.rect("prBoundary", -0.5, -0.5, snap(2.0 * (vertical + horizontal)), snap(height - 0.5))
    return draw


def block_of_slice(vertical, horizontal, periphery, height, outline=None):
    """A block that places a slice of single-gate strips and draws a row of horizontal single-gate strips of its
    own above it, with a prBoundary of the given height or none."""
    def draw(canvas, library):
        if outline:
            canvas.rect("prBoundary", -0.5, -0.5, snap(2.0 * max(vertical + horizontal, periphery)), snap(outline - 0.5))
        part = Canvas(f"{canvas.cell.name}__slice")
        outlined_gates(vertical, horizontal, height)(part)
        library.add(part.cell)
        canvas.cell.add(gdstk.Reference(part.cell, (0, 0)))
        x = 0.0
        for _ in range(periphery):
            gates(canvas, x, snap(height + 2.0), [], True)
            x = snap(x + 2.0)
    return draw


def slices_drawn_flat(height):
    """Two slices drawn flat into one cell, side by side, each with its own prBoundary."""
    def draw(canvas, *_):
        mixed_directions(3, 1)(canvas)
        canvas.rect("prBoundary", -0.5, -0.5, 3.5, snap(height - 0.5))
        canvas.rect("prBoundary", 4.0, -0.5, 7.5, snap(height - 0.5))
    return draw


def cases(template):
    """Every gate direction case, with the findings it must give."""
    height, step = template.height, template.height_step
    found = [
        Case("direction_block_of_slices", expect(), block_of_slice(2, 0, 3, height),
             about="a block that places a slice of two vertical gates and draws three horizontal gates of its own"),
        Case("direction_block_of_slices_turned", expect(("DS.gate_direction", "horizontal")),
             block_of_slice(3, 1, 5, height),
             about="the same with three vertical gates and one horizontal in the slice, and five of its own"),
        Case("direction_outlined_block_of_slices", expect(), block_of_slice(2, 0, 3, height, BLOCK_HEIGHT),
             about=f"a block as above under a prBoundary {BLOCK_HEIGHT:g} um tall"),
        Case("direction_slices_drawn_flat", expect(("DS.gate_direction", "horizontal")), slices_drawn_flat(height),
             about="three vertical gates and one horizontal under two slice outlines drawn into one cell"),
        Case("direction_outlined_block", expect(), outlined_gates(3, 1, BLOCK_HEIGHT),
             about=f"one horizontal gate among three vertical ones under a prBoundary {BLOCK_HEIGHT:g} um tall"),
    ]

    # A prBoundary one height step taller than the slice is a slice of the wrong height, and 5 nm more is none
    for tag, tall, judged in (("direction_slice_step_taller", snap(height + step), True),
                              ("direction_slice_past_step_taller", snap(height + step + STEP), False)):
        found.append(Case(tag, expect(("DS.gate_direction", "horizontal")) if judged else expect(),
                          outlined_gates(3, 1, tall),
                          about=f"one horizontal gate among three vertical ones under a prBoundary {tall:g} um tall"))
    return found


def write(path, template):
    """Write every case as a top cell of one GDS, with the slices of a block below it."""
    library = gdstk.Library("domain_direction_cases", unit=1e-6, precision=1e-9)
    for case in cases(template):
        top = Canvas(case.name)
        case.draw(top, library)
        library.add(top.cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path, timestamp=datetime.datetime(1970, 1, 1))
    return path
