# Small-signal and noise model of the front end

from dataclasses import dataclass

import control
import numpy as np

from model import fit

s = control.tf("s")


def pole(frequency):
    return 1 / (1 + s / (2 * np.pi * frequency))


@dataclass
class Chain:
    """The blocks' fits, and their noise densities on one frequency grid."""
    core: fit.Core
    buffer: fit.Buffer
    loop: fit.Integrator
    noise_frequency: np.ndarray
    core_noise: np.ndarray          # A^2/Hz at pd, from the core's own .noise
    sink_gate_noise: np.ndarray     # V^2/Hz on sg with the OTA's inputs at rest
    buffer_noise: np.ndarray        # V^2/Hz across outp and outn with the followers' inputs at rest

    # Blocks as transfer functions
    def zcore(self):
        """Zcore(s) = r0 (1 + s tz) / (1 + s/(q wn) + s^2/wn^2) / prod(1 + s/wp)."""
        core = self.core
        wn = 2 * np.pi * core.fn
        zcore = core.r0 * (1 + core.tz * s) / (1 + s / (core.q * wn) + s**2 / wn**2)
        for fp in core.poles:
            zcore = zcore * pole(fp)
        return zcore

    def abuf(self):
        """Abuf(s) = gain / (1 + s/wb)."""
        return self.buffer.gain * pole(self.buffer.fb)

    def sink(self):
        """Y(s) = gm a0 / ((1 + s/wi)(1 + s/w2)), sense voltage to sink current."""
        loop = self.loop
        return loop.gm * loop.a0 * pole(loop.fi) * pole(loop.f2)

    # Responses
    def forward(self, frequency):
        """F = Zcore Abuf, the path with the offset loop open."""
        return _at(self.zcore() * self.abuf(), frequency)

    def loop_gain(self, frequency):
        """T = F Y."""
        return self.forward(frequency) * _at(self.sink(), frequency)

    def transfer(self, frequency):
        """Zt = F / (1 + T)."""
        return self.forward(frequency) / (1 + self.loop_gain(frequency))

    # Noise
    def output_noise(self, frequency):
        """Sout = |Zt|^2 (Score + gm^2 Ssg) + |1/(1 + T)|^2 Sbuf."""
        zt = self.transfer(frequency)
        loop = self.loop_gain(frequency)
        at_pd = self._density(self.core_noise, frequency) + self.loop.gm**2 * self._density(
            self.sink_gate_noise, frequency)
        return np.abs(zt) ** 2 * at_pd + np.abs(1 / (1 + loop)) ** 2 * self._density(self.buffer_noise, frequency)

    def input_noise(self, frequency):
        """Sin = Sout / |Zt|^2, the current density at pd that gives the output noise."""
        return self.output_noise(frequency) / np.abs(self.transfer(frequency)) ** 2

    def _density(self, density, frequency):
        # Interpolate on log axes, held flat beyond the grid's ends
        logf = np.log(np.clip(frequency, self.noise_frequency[0], self.noise_frequency[-1]))
        return np.exp(np.interp(logf, np.log(self.noise_frequency), np.log(density)))


def _at(system, frequency):
    return np.asarray(system(2j * np.pi * np.asarray(frequency, dtype=float)), dtype=complex)
