"""The 31 read vectors of the column and their read order."""
from __future__ import annotations

from dataclasses import dataclass

ROWS = 15
V_REF = 0.4
V_SL = 0.2
R_ON = 20e3
R_OFF = 1e6


@dataclass(frozen=True)
class Vector:
    s: int            # the sum
    all_on: bool      # all 15 word lines on (most off cells)
    wl: tuple[int, ...]  # word line of row i (1 = on), rows 1..15
    w: tuple[int, ...]   # weight of row i (1 = R_on)

    @property
    def name(self) -> str:
        return f"S{self.s}{'b' if self.all_on and self.s < ROWS else 'a'}"

    @property
    def conductance(self) -> float:
        """sum_i x_i / R_i: the rows on, through ideal access switches."""
        return sum(x * (1 / R_ON if wi else 1 / R_OFF) for x, wi in zip(self.wl, self.w))

    def ideal_level(self, rf: float) -> float:
        """V_ideal = V_REF + R_F * sum_i x_i (V_REF - V_SL) / R_i (ideal access switches)."""
        return V_REF + rf * (V_REF - V_SL) * self.conductance


def vector(s: int, all_on: bool) -> Vector:
    w = tuple(1 if i < s else 0 for i in range(ROWS))
    wl = tuple(1 for _ in range(ROWS)) if all_on else w
    return Vector(s, all_on or s == ROWS, wl, w)


def lsb(rf: float) -> float:
    """LSB = R_F (V_REF - V_SL) (1/R_on - 1/R_off)."""
    return rf * (V_REF - V_SL) * (1 / R_ON - 1 / R_OFF)


def read_order() -> list[Vector]:
    """0 (no line on), 15, 0 (all lines on), then for k = 1..7: k+7, k, k+7, k (no other line on,
    then all lines on): every vector is read at least 7 sums away from the one before it."""
    order = [vector(0, False), vector(15, True), vector(0, True)]
    for k in range(1, 8):
        order += [vector(k + 7, False), vector(k, False), vector(k + 7, True), vector(k, True)]
    return order


def thermometer(s: int) -> tuple[int, ...]:
    """The exact code of sum s: the lowest s comparator outputs are 1, the rest 0."""
    return tuple(1 if k < s else 0 for k in range(ROWS))
