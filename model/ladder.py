"""Ladder as a chain of ABCD sections."""

import math
from dataclasses import dataclass, field

import numpy as np

from netlist import ModelError


@dataclass
class Admittance:
    """Shunt admittance tabulated over frequency.

    Holds Y / (j omega), a complex capacitance: C (1 - j omega R C) for an RC branch
    well below its corner, so it is interpolated linearly in frequency, and held flat
    beyond the table.
    """
    omega: np.ndarray
    capacitance: np.ndarray

    def __post_init__(self):
        self.omega = np.asarray(self.omega, dtype=float)
        self.capacitance = np.asarray(self.capacitance, dtype=complex)
        if self.omega.ndim != 1 or self.omega.shape != self.capacitance.shape or self.omega.size < 2:
            raise ModelError("an admittance table needs two or more frequencies, each with a value")
        if np.any(np.diff(self.omega) <= 0) or self.omega[0] <= 0:
            raise ModelError("an admittance table's frequencies must be positive and rise")
        if not np.all(np.isfinite(self.capacitance)):
            raise ModelError("an admittance table holds nan or inf")

    @classmethod
    def from_admittance(cls, omega, admittance):
        omega = np.asarray(omega, dtype=float)
        return cls(omega, np.asarray(admittance, dtype=complex) / (1j * omega))

    def __call__(self, omega):
        where = np.asarray(omega, dtype=float)
        value = (np.interp(where, self.omega, self.capacitance.real)
                 + 1j * np.interp(where, self.omega, self.capacitance.imag))
        return 1j * np.asarray(omega) * value

    def __add__(self, other):
        if not np.array_equal(self.omega, other.omega):
            raise ModelError("admittance tables on different frequencies do not add")
        return Admittance(self.omega, self.capacitance + other.capacitance)

    def scaled(self, factor):
        return Admittance(self.omega, self.capacitance * factor)


@dataclass
class Ladder:
    """Series sections between shunt nodes, per side, with the far-end load.

    capacitance holds the n+1 node capacitances from near end to far end, in farads;
    admittance optionally holds a further shunt at each node (an Admittance, or None);
    far_conductance is the termination at the far node; far_admittance adds the
    inputs that hang there, as a function of omega.
    """
    sections: list
    capacitance: list
    far_conductance: float = 0.0
    near_conductance: float = 0.0
    far_admittance: object = field(default=None, repr=False)
    admittance: list = field(default=None, repr=False)

    def __post_init__(self):
        if len(self.capacitance) != len(self.sections) + 1:
            raise ModelError(f"{len(self.sections)} sections need {len(self.sections) + 1} node "
                             f"capacitances, not {len(self.capacitance)}")
        if any(not math.isfinite(c) or c < 0 for c in self.capacitance):
            raise ModelError(f"node capacitances {self.capacitance} are not all finite and positive")
        if self.admittance is not None and len(self.admittance) != len(self.capacitance):
            raise ModelError(f"{len(self.capacitance)} nodes need as many shunt admittances, "
                             f"not {len(self.admittance)}")

    def shunt(self, index, omega):
        admittance = 1j * omega * self.capacitance[index]
        if self.admittance is not None and self.admittance[index] is not None:
            admittance = admittance + self.admittance[index](omega)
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

    def input_admittance(self, omega, mode="differential"):
        """Admittance into the near node, its own shunt included."""
        a, _, c, _ = self.abcd(omega, mode)
        return c / a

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
