"""Stand-in cells for the shifter bench"""

import math
from dataclasses import dataclass

PORTS = {"ls_rsc_x1": "A Y VDD VSS", "ls_rsc_x4": "A Y VDD VSS", "ls_bm_x1": "A Y VDD VDDL VSS"}
INNER = {"ls_rsc_x1": ("n1", "n2", "n3", "n4"), "ls_rsc_x4": ("n1", "n2", "n3", "n4"), "ls_bm_x1": ("l", "r")}


@dataclass(frozen=True)
class Standin:
    """An inverter that switches once its input passes trip, with a set delay and output levels.

    The edge from the DC state (before 10 ns) takes delay_dc and every later edge delay_cycle,
    each well under the bench's half period.
    The output swings between low and high, as shares of VDD.
    """

    trip: float = 0.5
    delay_dc: float = 200e-12
    delay_cycle: float = 200e-12
    low: float = 0.0
    high: float = 1.0
    # ls_bm_x1 only: trip on VDDL rather than on A, and switch at half of VDDL
    trip_on_vddl: bool = False


def subcircuit(cell, standin):
    lines = [f".subckt {cell} {PORTS[cell]}"]

    # ideal comparator, high while A is below trip
    if standin.trip_on_vddl:
        compare = "v(VDD,VSS)*(0.5 - 0.5*tanh((v(A,VSS) - v(VDDL,VSS)/2)/1e-4))"
        lines.append(f"Btrip trip VSS V = v(VDDL,VSS) > {standin.trip:g} ? {compare} : v(VDD,VSS)")
    else:
        lines.append(f"Btrip trip VSS V = v(VDD,VSS)*(0.5 - 0.5*tanh((v(A,VSS) - {standin.trip:g})/1e-4))")

    # two RC lags, one for the edge from the DC state and one for the cycle, each crossing half
    # its swing after the set delay
    for name, delay in (("dc", standin.delay_dc), ("cyc", standin.delay_cycle)):
        lines.append(f"R{name} trip late_{name} 1k")
        lines.append(f"C{name} late_{name} VSS {delay / (math.log(2) * 1e3):g}")

    # output between the set levels
    share = "(time < 10e-9 ? v(late_dc,VSS) : v(late_cyc,VSS))/v(VDD,VSS)"
    swing = standin.high - standin.low
    lines.append(f"Bout Y VSS V = v(VDD,VSS)*({standin.low:g} + {swing:g}*{share})")

    # inner nets that the bench sets and probes
    for net in INNER[cell]:
        lines.append(f"R{net} {net} VSS 1meg")
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def netlist(rsc=Standin(), rsc4=Standin(), bm=Standin()):
    cells = {"ls_rsc_x1": rsc, "ls_rsc_x4": rsc4, "ls_bm_x1": bm}
    return "\n".join(subcircuit(cell, standin) for cell, standin in cells.items())
