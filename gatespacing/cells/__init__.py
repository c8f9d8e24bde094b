"""Cell generators by name"""

from dataclasses import dataclass

from ..devices import DrawError
from . import antenna, bank, bm, ends, gates, inverter, rsc, tap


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
    "gr_antenna": fixed(antenna.build, "gr_antenna"),
    "gr_inv_x4": fixed(gates.build, "gr_inv_x4"),
    "gr_buf_x2": fixed(gates.build, "gr_buf_x2"),
    "gr_nand2_x1": fixed(gates.build, "gr_nand2_x1"),
    "gr_nor2_x1": fixed(gates.build, "gr_nor2_x1"),
    "ls_rsc_x1": lambda context, changes=None: rsc.build(context, "ls_rsc_x1", changes),
    "ls_rsc_x4": lambda context, changes=None: rsc.build(context, "ls_rsc_x4", changes),
    "ls_bm_x1": fixed(bm.build, "ls_bm_x1"),
}
GENERATORS["ls_bank8"] = fixed(lambda context, name: bank.build(context, name, GENERATORS), "ls_bank8")


@dataclass(frozen=True)
class Logic:
    """Each output's Liberty function, and the inputs that swing only to VDDL."""

    functions: dict
    low_inputs: tuple = ()
    drive: int = 1
    # Independent bits, characterised all together in one transient for each grid point
    parallel: bool = False


LOGIC = {
    "gr_inv_x1": Logic({"Y": "!A"}),
    "gr_tap": Logic({}),
    "gr_fill": Logic({}),
    "gr_end": Logic({}),
    "gr_antenna": Logic({}),
    "gr_inv_x4": Logic({"Y": "!A"}, drive=4),
    "gr_buf_x2": Logic({"Y": "A"}, drive=2),
    "gr_nand2_x1": Logic({"Y": "!(A & B)"}),
    "gr_nor2_x1": Logic({"Y": "!(A | B)"}),
    "ls_rsc_x1": Logic({"Y": "!A"}, low_inputs=("A",)),
    "ls_rsc_x4": Logic({"Y": "!A"}, low_inputs=("A",), drive=4),
    "ls_bm_x1": Logic({"Y": "!A"}, low_inputs=("A",)),
    "ls_bank8": Logic({f"Y[{bit}]": f"!A[{bit}]" for bit in range(bank.BITS)},
                      low_inputs=tuple(f"A[{bit}]" for bit in range(bank.BITS)), parallel=True),
}
