"""Logic gates in two rows"""

from collections import Counter

from ..devices import DrawError
from .rsc import Gate, Rows, route_rows
from .slice import SUPPLIES, Slice

# Drawn sizes in um, as the kit's cells of the same drive: NMOS 0.74 and PMOS 1.12 for drive 1. Strips list
# their column nets and gates in turn on grid columns, so that each input meets its PMOS gate in one column.
# A series node is contacted, so that the gates of a series pair keep the stated gate spacing; it is no pin.
N, P = 0.74, 1.12
STRIPS = {
    "gr_inv_x4": {
        "nmos": [(1, ["VSS", Gate("A", N), "Y", Gate("A", N), "VSS", Gate("A", N), "Y", Gate("A", N), "VSS"])],
        "pmos": [(1, ["VDD", Gate("A", P), "Y", Gate("A", P), "VDD", Gate("A", P), "Y", Gate("A", P), "VDD"])],
    },
    "gr_buf_x2": {
        "nmos": [(1, ["n1", Gate("A", N), "VSS", Gate("n1", N), "Y", Gate("n1", N), "VSS"])],
        "pmos": [(1, ["n1", Gate("A", P), "VDD", Gate("n1", P), "Y", Gate("n1", P), "VDD"])],
    },
    "gr_nand2_x1": {
        "nmos": [(1, ["Y", Gate("A", N), "n1", Gate("B", N), "VSS"])],
        "pmos": [(1, ["VDD", Gate("A", P), "Y", Gate("B", P), "VDD"])],
    },
    "gr_nor2_x1": {
        "nmos": [(1, ["VSS", Gate("A", N), "Y", Gate("B", N), "VSS"])],
        "pmos": [(1, ["Y", Gate("A", P), "n1", Gate("B", P), "VDD"])],
    },
}
INPUTS = {"gr_inv_x4": ["A"], "gr_buf_x2": ["A"], "gr_nand2_x1": ["A", "B"], "gr_nor2_x1": ["A", "B"]}


def draw(context, name, sites):
    ports = [(pin, "INPUT", "SIGNAL") for pin in INPUTS[name]] + [("Y", "OUTPUT", "SIGNAL")] + SUPPLIES
    cell = Slice(context, name, sites, ports)
    cell.ringed_frame()
    rows = Rows(cell)
    for kind in ("nmos", "pmos"):
        for first, items in STRIPS[name][kind]:
            rows.row(kind, first, items)
    return cell, rows


def build(context, name):
    # Draw once on a wide slice to find the last column, then again on a slice that ends one column past it
    _, rows = draw(context, name, 100)
    cell, rows = draw(context, name, rows.last + 2)

    # A contacted series node has one pin, which the router would refuse
    count = Counter(pin.net for pin in rows.pins)
    inner = {net for net, pins in count.items() if pins == 1 and net not in ("VDD", "VSS")}
    if inner - {"n1"}:
        raise DrawError(f"{name}: nets {', '.join(sorted(inner))} have one pin")
    route_rows(cell, rows, [pin for pin in rows.pins if pin.net not in inner], INPUTS[name] + ["Y"])
    return cell
