"""Cell generators by name"""

from dataclasses import dataclass

from ..devices import DrawError
from . import bm, ends, inverter, rsc, tap


def fixed(build, name):
    def generate(context, changes=None):
        if changes:
            raise DrawError(f"{name} has no device values to change")
        return build(context, name)
    return generate


GENERATORS = {
    "gr_inv_x1": fixed(inverter.build, "gr_inv_x1"),
    "gr_tap": fixed(tap.build, "gr_tap"),
    "gr_fill": fixed(ends.fill, "gr_fill"),
    "gr_end": fixed(ends.end, "gr_end"),
    "ls_rsc_x1": lambda context, changes=None: rsc.build(context, "ls_rsc_x1", changes),
    "ls_rsc_x4": lambda context, changes=None: rsc.build(context, "ls_rsc_x4", changes),
    "ls_bm_x1": fixed(bm.build, "ls_bm_x1"),
}


@dataclass(frozen=True)
class Logic:
    """Each output's Liberty function, and the inputs that swing only to VDDL."""

    functions: dict
    low_inputs: tuple = ()
    drive: int = 1


LOGIC = {
    "gr_inv_x1": Logic({"Y": "!A"}),
    "gr_tap": Logic({}),
    "gr_fill": Logic({}),
    "gr_end": Logic({}),
    "ls_rsc_x1": Logic({"Y": "!A"}, low_inputs=("A",)),
    "ls_rsc_x4": Logic({"Y": "!A"}, low_inputs=("A",), drive=4),
    "ls_bm_x1": Logic({"Y": "!A"}, low_inputs=("A",)),
}
