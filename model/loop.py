"""The channel's small-signal loop as two poles and a zero, at rest at one level.

The loop gain of the unity-gain buffer is

    L(s) = A0 (1 + s/wz) / ((1 + s/p1) (1 + s/p2))

with A0 = gm1 gm10 / (g1 g2), the dominant pole p1 = g1 g2 / (gm10 Cc), so that the
crossover is near gm1/Cc, the output pole p2 = gm10 / C_L and the zero of Rz,
wz = 1 / (Cc (Rz - 1/gm10)), in the left half plane once Rz exceeds 1/gm10. g1 is the
first stage's output conductance, g2 the output's (M10's less M9's).
"""

import cmath
import math
from dataclasses import dataclass

import numpy as np

from .channel import Channel


@dataclass(frozen=True)
class Loop:
    gm1: float
    gm10: float
    g1: float
    g2: float
    cc: float
    rz: float
    c_load: float

    @classmethod
    def at_rest(cls, parameters, level, load_capacitance):
        """Small-signal values of the channel at rest at a DAC level, into a lumped load."""
        channel = Channel(parameters, ladder=None, load_capacitance=load_capacitance)
        point = channel.operating_point(level)
        out, stage1 = point[2], point[0]
        _, m10_out, m10_stage1 = channel.m10.evaluate(out, stage1)
        _, m9_out = channel.m9.evaluate(out)
        return cls(gm1=channel.gm1, gm10=m10_stage1, g1=channel.conductance, g2=m10_out - m9_out,
                   cc=channel.cc, rz=channel.rz, c_load=channel.c_out)

    # Poles and zero, rad/s

    @property
    def gain(self):
        return self.gm1 * self.gm10 / (self.g1 * self.g2)

    @property
    def p1(self):
        return self.g1 * self.g2 / (self.gm10 * self.cc)

    @property
    def p2(self):
        return self.gm10 / self.c_load

    @property
    def zero(self):
        """Rz's zero, infinite when Rz is exactly 1/gm10."""
        span = self.rz - 1.0 / self.gm10
        return math.inf if span == 0 else 1.0 / (self.cc * span)

    @property
    def crossover(self):
        return self.gm1 / self.cc

    def loop_gain(self, s):
        return self.gain * (1 + s / self.zero) / ((1 + s / self.p1) * (1 + s / self.p2))

    def phase_margin(self):
        """Phase margin in degrees at the unity-gain crossing of |L|, found by bisection."""
        low, high = self.p1, 1e3 * self.crossover
        for _ in range(200):
            middle = math.sqrt(low * high)
            if abs(self.loop_gain(1j * middle)) > 1:
                low = middle
            else:
                high = middle
        return 180.0 + math.degrees(cmath.phase(self.loop_gain(1j * low)))

    # Closed loop

    def closed_poles(self):
        """Roots of s^2 + b s + c, the closed loop's denominator."""
        b = self.p1 + self.p2 + self.gain * self.p1 * self.p2 / self.zero
        c = (1 + self.gain) * self.p1 * self.p2
        root = cmath.sqrt(b * b - 4 * c)
        return (-b + root) / 2, (-b - root) / 2

    def step(self, time):
        """Output for a 1 V input step at t = 0, by partial fractions of H(s)/s."""
        a = self.gain * self.p1 * self.p2
        r1, r2 = self.closed_poles()
        final = a / (r1 * r2)
        k1 = a * (1 + r1 / self.zero) / (r1 * (r1 - r2))
        k2 = a * (1 + r2 / self.zero) / (r2 * (r2 - r1))
        time = np.asarray(time, dtype=float)
        return np.real(final + k1 * np.exp(r1 * time) + k2 * np.exp(r2 * time))
