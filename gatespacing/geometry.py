"""Template conformance of drawn slices"""

from pathlib import Path

import klayout.db as kdb

from .tech import LAYERS

DBU = 0.001


class GeometryError(Exception):
    pass


def _region(layout, cell, name):
    number, datatype = LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


def _labels(layout, cell, name):
    number, datatype = LAYERS[name + ".text"]
    index = layout.find_layer(number, datatype)
    found = []
    if index is None:
        return found
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text():
            point = shape.text.trans.disp.to_dtype(DBU)
            found.append((shape.text.string, point.x, point.y))
        shapes.next()
    return found


def read(path, name=None):
    path = Path(path)
    if not path.is_file():
        raise GeometryError(f"no such layout: {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GeometryError(f"cannot read {path}: {error}") from error
    tops = [c for c in layout.top_cells()]
    cell = layout.cell(name) if name else (tops[0] if len(tops) == 1 else None)
    if cell is None:
        raise GeometryError(f"{path}: no single top cell{'' if not name else ' named ' + name}")
    if abs(layout.dbu - DBU) > 1e-12:
        raise GeometryError(f"{path}: database unit {layout.dbu} is not {DBU}")
    return layout, cell


def _um(value):
    return round(value * DBU, 3)


def check(path, template, name=None):
    """Return one line for each way in which a drawn slice leaves the template."""
    layout, cell = read(path, name)
    problems = []
    boundary = _region(layout, cell, "prBoundary")
    if boundary.count() != 1:
        return [f"{cell.name}: expected one prBoundary rectangle, found {boundary.count()}"]
    box = boundary.bbox()
    width, height = _um(box.width()), _um(box.height())
    if box.left != 0 or box.bottom != 0:
        problems.append(f"{cell.name}: origin at ({_um(box.left)}, {_um(box.bottom)}), not (0, 0)")
    if abs(width / template.site_width - round(width / template.site_width)) > 1e-6:
        problems.append(f"{cell.name}: width {width} is not a multiple of {template.site_width}")
    if abs(height - template.height) > 1e-6:
        problems.append(f"{cell.name}: height {height} is not {template.height}")

    # Rails
    pins = _region(layout, cell, "Metal1.pin")
    labels = _labels(layout, cell, "Metal1")
    for net, centre in (("VSS", 0.0), ("VDD", template.height)):
        boxes = [p.bbox() for p in pins.each()
                 if any(t == net and p.bbox().contains(kdb.Point(round(x / DBU), round(y / DBU)))
                        for t, x, y in labels)]
        if len(boxes) != 1:
            problems.append(f"{cell.name}: {net} rail pin found {len(boxes)} times")
            continue
        rail = boxes[0]
        if _um(rail.height()) != template.rail_width or abs(_um(rail.center().y) - centre) > 1e-6:
            problems.append(f"{cell.name}: {net} rail is {_um(rail.height())} wide at y = {_um(rail.center().y)}")
        if rail.left > 0 or rail.right < box.right:
            problems.append(f"{cell.name}: {net} rail does not span the slice")

    # Signal pins on their tracks
    for pin in _region(layout, cell, "Metal2.pin").each():
        pin_box = pin.bbox()
        x = _um(pin_box.center().x)
        steps = (x - template.pin_offset) / template.pin_pitch
        if abs(steps - round(steps)) > 1e-6:
            problems.append(f"{cell.name}: Metal2 pin at x = {x} is off the track grid")
        if _um(pin_box.height()) < template.pin_min_length:
            problems.append(f"{cell.name}: Metal2 pin at x = {x} is {_um(pin_box.height())} long")

    # Metal3 only as the VDDL track
    for shape in _region(layout, cell, "Metal3").merged().each():
        shape_box = shape.bbox()
        if (_um(shape_box.height()) != template.vddl_width or abs(_um(shape_box.center().y) - template.vddl_y) > 1e-6
                or not shape.is_box()):
            problems.append(f"{cell.name}: Metal3 at y = {_um(shape_box.center().y)}, "
                            f"{_um(shape_box.height())} high, is not the VDDL track")

    return problems
