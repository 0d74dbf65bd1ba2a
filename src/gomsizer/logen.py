import json
import math
from dataclasses import dataclass
from pathlib import Path

PHASES = 8
STAGE_CELLS = ("pc8", "pc8d")
P_TO_N = 2.0


class LogenError(ValueError):
    pass


# CORRECTOR STAGE STRUCTURE

@dataclass(frozen=True)
class Inverter:
    name: str
    set: str
    type: str
    input: str
    output: str


SETS = (
    ("A", "interpolation: the forward ring, Y(k) to Y(k+5)"),
    ("B", "natural-frequency suppression: latches to the complement and the backward ring"),
    ("C", "injection and cascade: X(k+4) to Y(k)"),
)


def stage_inverters():
    inverters = []
    for k in range(PHASES):
        inverters.append(Inverter(f"A{k}", "A", "L", f"Y{k}", f"Y{(k + 5) % PHASES}"))
    for k in range(PHASES):
        inverters.append(Inverter(f"BL{k}", "B", "L", f"Y{k}", f"Y{(k + 4) % PHASES}"))
    for k in range(PHASES):
        inverters.append(Inverter(f"BS{k}", "B", "S", f"Y{k}", f"Y{(k + 3) % PHASES}"))
    for k in range(PHASES):
        inverters.append(Inverter(f"C{k}", "C", "S", f"X{(k + 4) % PHASES}", f"Y{k}"))
    return inverters


def type_widths(stage):
    """NMOS and PMOS widths in nm of the S-type and L-type inverters of a stage section."""
    unit = round(stage["unit_w_um"] * 1000)
    large = round(stage["unit_w_um"] * stage["ratio"] * 1000)
    p_to_n = stage.get("p_to_n", P_TO_N)
    return {"S": (unit, round(unit * p_to_n)), "L": (large, round(large * p_to_n))}
