"""Stand-in for the kit's level shifter"""

import math
from dataclasses import dataclass

INNER = ("i_n", "lvld", "lvld_n")


@dataclass(frozen=True)
class KitStandin:
    """An inverter on iovdd that works once its core supply passes trip, and switches at half of it.

    The rising output from the DC state (before 10 ns), the rising output in the cycle and the falling
    output in the cycle each cross half of VDD after their own delay. The output swings between low
    and high, as shares of VDD. Each input state draws its own current from iovdd and from vdd.
    """

    trip: float = 0.5
    delay_dc: float = 200e-12
    delay_rise: float = 200e-12
    delay_fall: float = 200e-12
    low: float = 0.0
    high: float = 1.0
    io_low: float = 1e-9
    io_high: float = 1e-9
    core_low: float = 0.0
    core_high: float = 0.0


def subcircuit(standin, name="sg13g2_LevelUpInv"):
    lines = [f".subckt {name} vdd iovdd vss i o"]

    # ideal comparator, high while i is below half the core supply; stuck high below trip
    compare = "v(iovdd,vss)*(0.5 - 0.5*tanh((v(i,vss) - v(vdd,vss)/2)/1e-4))"
    lines.append(f"Btrip trip vss V = v(vdd,vss) > {standin.trip:g} ? {compare} : v(iovdd,vss)")

    # one RC lag whose resistor depends on the edge, crossing half its swing after the set delay
    scale = 1e-12 * math.log(2)
    rise = f"(time < 10e-9 ? {standin.delay_dc / scale:g} : {standin.delay_rise / scale:g})"
    fall = f"{standin.delay_fall / scale:g}"
    lines.append(f"Blag vss late I = (v(trip,vss) - v(late,vss)) / (v(trip,vss) > v(late,vss) ? {rise} : {fall})")
    lines.append("Clag late vss 1p")

    # output between the set levels
    swing = standin.high - standin.low
    lines.append(f"Bout o vss V = v(iovdd,vss)*({standin.low:g} + {swing:g}*v(late,vss)/v(iovdd,vss))")

    # supply currents of each input state, the low input being the high output
    state = "v(late,vss) > v(iovdd,vss)/2"
    lines.append(f"Bio iovdd vss I = {state} ? {standin.io_low:g} : {standin.io_high:g}")
    lines.append(f"Bcore vdd vss I = {state} ? {standin.core_low:g} : {standin.core_high:g}")

    # inner nets that the deck sets
    for net in INNER:
        lines.append(f"R{net} {net} vss 1meg")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
