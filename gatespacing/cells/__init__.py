"""Cell generators by name"""

from . import inverter, rsc, tap

GENERATORS = {
    "gr_inv_x1": lambda context: inverter.build(context, "gr_inv_x1"),
    "gr_tap": lambda context: tap.build(context, "gr_tap"),
    "ls_rsc_x1": lambda context: rsc.build(context, "ls_rsc_x1"),
    "ls_rsc_x4": lambda context: rsc.build(context, "ls_rsc_x4"),
}
