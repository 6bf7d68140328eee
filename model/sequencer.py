"""Filter and sequencer around the loop"""

from model import filter as rtl
from model import pll_ctrl as rtl_sequencer
from model.filter import FRAC

MID = rtl_sequencer.MID << FRAC


class Filter:
    """pi_filter and gear_ctrl alone, from a loaded integrator, as the transistor loop runs them."""

    band_searches = 0

    def __init__(self, regs, integ=MID):
        regs.integ_load = integ
        self.logic = rtl.Logic(regs)

    def edge(self, dec):
        if dec is None:
            return self.logic.step(0, run=0).fine
        return self.logic.step(dec).fine

    @property
    def gear(self):
        return self.logic.gear


class Sequencer:
    """pll_ctrl from the end of its alignment, with the band found.

    With gears the loop then starts in gear 0 from mid-scale. In the fallback
    the sequencer first runs its frequency-aided start.
    """

    def __init__(self, regs, fallback=False):
        regs.fallback = int(fallback)
        regs.manual = 0
        regs.integ_load = MID
        self.pll = rtl_sequencer.PllLogic(regs)
        # skip reset, bias wait, band search and alignment
        self.pll.sync = 2
        self.pll.state = rtl_sequencer.ALIGN
        self.pll.align.done = 1
        self.band_searches = 0
        self.closed_at = None
        self.cycle = 0

    @property
    def logic(self):
        return self.pll.logic

    def edge(self, dec):
        self.cycle += 1
        if dec is None:
            return self.pll.fine
        before = self.pll.state
        out = self.pll.clock(dec, div_edges=1)
        if out.state == rtl_sequencer.SEARCH and before != rtl_sequencer.SEARCH:
            self.band_searches += 1
        if self.closed_at is None and out.state in (rtl_sequencer.TRACK, rtl_sequencer.LOCKED):
            self.closed_at = self.cycle
        return out.fine

    @property
    def gear(self):
        if self.pll.state in (rtl_sequencer.TRACK, rtl_sequencer.LOCKED):
            return self.pll.logic.gear
        return -1

    @property
    def target(self):
        """Integrator value that the aided start loaded, 8.8."""
        return self.pll.aid.load_value
