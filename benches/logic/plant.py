"""Phase-domain plant around the PLL logic"""

import math
import random

DIVIDE = 32


class Plant:
    """DCO, divide-by-32 and detector in the phase domain, one reference edge a call.

    Times are in seconds. The DCO runs at f_top * (1 - coarse_step)^coarse at
    mid-scale fine, and each fine step lowers it by fine_step. The divider
    releases release_s after the reference edge that raises div_rst_n, and its
    output follows the DCO edge that causes it by ripple_s. The detector decides
    1 (late) when the divided clock lags the reference by more than offset_s.
    """

    def __init__(self, f_top=3.4e9, coarse_step=0.0045, fine_step=312e3, t_ref=10e-9,
                 offset_s=0.0, noise_s=0.0, seed=1, release_s=1.5e-9, ripple_s=1.0e-9):
        self.f_top, self.coarse_step, self.fine_step = f_top, coarse_step, fine_step
        self.t_ref = t_ref
        self.offset_s, self.noise_s = offset_s, noise_s
        self.random = random.Random(seed)
        self.release_s, self.ripple_s = release_s, ripple_s
        self.time = 0.0
        self.dco_fraction = 0.0
        self.running = False
        self.held_high = False
        self.cycles_to_rise = 0.0
        self.pending = []
        self.frequency_now = self.frequency(16, 128)
        self.phase_s = 0.0

    def frequency(self, coarse, fine):
        return self.f_top * (1.0 - self.coarse_step) ** coarse - (fine - 128) * self.fine_step

    def target(self):
        return DIVIDE / self.t_ref

    def ideal_fine(self, coarse):
        """Fine code, as a real number, that puts the DCO on the target."""
        return 128 + (self.frequency(coarse, 128) - self.target()) / self.fine_step

    def ideal_count(self, coarse):
        return 2048 * self.frequency(coarse, 128) / self.target()

    def _next_rise(self):
        f = self.frequency_now
        candidates = [t for t in self.pending if t > self.time + self.offset_s]
        if candidates:
            return min(candidates)
        return self.time + self.cycles_to_rise / f + self.ripple_s

    def detect(self):
        """Decision at the present reference edge, and the phase error in seconds (late positive)."""
        if not self.running:
            self.phase_s = math.nan
            return 0 if self.held_high else 1
        period = DIVIDE / self.frequency_now
        sample = self.time + self.offset_s + self.random.gauss(0.0, self.noise_s)
        ahead = self._next_rise() - sample
        self.phase_s = (ahead if ahead < period / 2 else ahead - period) + self.offset_s
        return int(ahead < period / 2)

    def advance(self, coarse, fine, div_rst_n, preset):
        """Run one reference period with the codes set at the edge; return divided edges in it."""
        f = self.frequency(coarse, fine)
        self.frequency_now = f
        start, end = self.time, self.time + self.t_ref

        # divider reset and release
        if not div_rst_n:
            self.running = False
            self.held_high = preset >= 16
            self.pending = []
        elif not self.running:
            self.running = True
            since_edge = (self.dco_fraction + f * self.release_s) % 1.0
            self.cycles_to_rise = f * self.release_s + (1.0 - since_edge) + preset

        # divided edges in this period
        if self.running:
            cycles = f * self.t_ref
            while self.cycles_to_rise <= cycles:
                self.pending.append(start + self.cycles_to_rise / f + self.ripple_s)
                self.cycles_to_rise += DIVIDE
            self.cycles_to_rise -= cycles
        self.dco_fraction = (self.dco_fraction + f * self.t_ref) % 1.0

        edges = sum(1 for t in self.pending if start < t <= end)
        self.pending = [t for t in self.pending if t > end]
        self.time = end
        return edges
