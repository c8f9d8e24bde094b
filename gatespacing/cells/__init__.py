"""Cell generators by name"""

from . import inverter, tap

GENERATORS = {
    "gr_inv_x1": lambda context: inverter.build(context, "gr_inv_x1"),
    "gr_tap": lambda context: tap.build(context, "gr_tap"),
}
