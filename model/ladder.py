"""Ladder as a chain of ABCD sections."""

import math
from dataclasses import dataclass, field

import numpy as np

from netlist import ModelError


@dataclass
class Ladder:
    """Series sections between shunt nodes, per side, with the far-end load.

    capacitance holds the n+1 node capacitances from near end to far end, in farads;
    far_conductance is the termination at the far node; far_admittance adds the
    inputs that hang there, as a function of omega.
    """
    sections: list
    capacitance: list
    far_conductance: float = 0.0
    near_conductance: float = 0.0
    far_admittance: object = field(default=None, repr=False)

    def __post_init__(self):
        if len(self.capacitance) != len(self.sections) + 1:
            raise ModelError(f"{len(self.sections)} sections need {len(self.sections) + 1} node "
                             f"capacitances, not {len(self.capacitance)}")
        if any(not math.isfinite(c) or c < 0 for c in self.capacitance):
            raise ModelError(f"node capacitances {self.capacitance} are not all finite and positive")

    def shunt(self, index, omega):
        admittance = 1j * omega * self.capacitance[index]
        if index == 0:
            admittance = admittance + self.near_conductance
        if index == len(self.sections):
            admittance = admittance + self.far_conductance
            if self.far_admittance is not None:
                admittance = admittance + self.far_admittance(omega)
        return admittance

    def abcd(self, omega, mode="differential"):
        """Chain matrix from the near node to the far node, every shunt included."""
        omega = np.asarray(omega, dtype=float)
        a, b = np.ones_like(omega, dtype=complex), np.zeros_like(omega, dtype=complex)
        c, d = np.zeros_like(omega, dtype=complex), np.ones_like(omega, dtype=complex)
        for index in range(len(self.sections) + 1):
            y = self.shunt(index, omega)
            a, b, c, d = a + b * y, b, c + d * y, d
            if index < len(self.sections):
                z = self.sections[index].series_impedance(omega, mode)
                a, b, c, d = a, a * z + b, c, c * z + d
        return a, b, c, d

    def transfer(self, omega, mode="differential"):
        """Far-node voltage over near-node voltage."""
        a, _, _, _ = self.abcd(omega, mode)
        return 1.0 / a

    def phase_lag(self, omega, mode="differential", points=600):
        """Unwrapped phase lag of the transfer at omega, followed up from near DC."""
        if omega <= 0:
            raise ModelError("phase lag needs a positive frequency")
        grid = np.linspace(omega / points, omega, points)
        lag = -np.unwrap(np.angle(self.transfer(grid, mode)))
        return float(lag[-1])

    def cutoff(self, mode="differential"):
        """Constant-k cutoff 2/sqrt(LC) of an inner section, in rad/s."""
        section = self.sections[len(self.sections) // 2]
        inductance = section.series_impedance(1.0, mode).imag
        return 2.0 / math.sqrt(inductance * self.capacitance[len(self.sections) // 2])
