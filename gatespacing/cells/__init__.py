"""Cell generators by name"""

from dataclasses import dataclass

from . import bm, inverter, rsc, tap

GENERATORS = {
    "gr_inv_x1": lambda context: inverter.build(context, "gr_inv_x1"),
    "gr_tap": lambda context: tap.build(context, "gr_tap"),
    "ls_rsc_x1": lambda context: rsc.build(context, "ls_rsc_x1"),
    "ls_rsc_x4": lambda context: rsc.build(context, "ls_rsc_x4"),
    "ls_bm_x1": lambda context: bm.build(context, "ls_bm_x1"),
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
    "ls_rsc_x1": Logic({"Y": "!A"}, low_inputs=("A",)),
    "ls_rsc_x4": Logic({"Y": "!A"}, low_inputs=("A",), drive=4),
    "ls_bm_x1": Logic({"Y": "!A"}, low_inputs=("A",)),
}
