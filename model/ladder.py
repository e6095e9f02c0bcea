"""The column: an R-first ladder of equal sections, read at its far end."""

from dataclasses import dataclass

import numpy as np

SECTIONS = 10
SECTION_RESISTANCE = 100.0
SECTION_CAPACITANCE = 68e-12


@dataclass(frozen=True)
class Ladder:
    sections: int = SECTIONS
    resistance: float = SECTION_RESISTANCE
    capacitance: float = SECTION_CAPACITANCE

    def matrices(self):
        """G and b of C dn/dt = -G n + b v(near), nodes n1 .. far."""
        n = self.sections
        g = 1.0 / self.resistance
        conductance = np.zeros((n, n))
        for k in range(n):
            conductance[k, k] += g
            if k > 0:
                conductance[k, k - 1] -= g
                conductance[k - 1, k] -= g
                conductance[k - 1, k - 1] += g
        drive = np.zeros(n)
        drive[0] = g
        return conductance, drive

    def modes(self):
        """Rates (1/s) and far-end weights of the step response from an ideal source."""
        conductance, drive = self.matrices()
        rates, vectors = np.linalg.eigh(conductance / self.capacitance)
        # deviation from the final value starts at -1 on every node
        weights = vectors[-1, :] * (vectors.T @ -np.ones(self.sections))
        return rates, weights

    def far_step(self, time):
        """Far-end voltage for a 1 V step at the near end from an ideal source."""
        rates, weights = self.modes()
        time = np.asarray(time, dtype=float)
        return 1.0 + np.exp(-np.multiply.outer(time, rates)) @ weights

    def total_resistance(self):
        return self.sections * self.resistance

    def total_capacitance(self):
        return self.sections * self.capacitance
