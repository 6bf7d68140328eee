"""PLL logic with its sequencer, bit for bit"""

import copy
from dataclasses import dataclass

from model.filter import ADDRESS, FRAC, Logic, Registers

MID = 128
TARGET = 2048
WINDOW = 2048
SETTLE = 8
ALIGN_FIRST = 0
AID_TIMEOUT = 2047
MASK16 = 0xFFFF

IDLE, BIAS, SEARCH, ALIGN, AIDED, TRACK, LOCKED, FAIL = range(8)
STATE_NAMES = ("idle", "bias", "search", "align", "aided", "track", "locked", "cal_fail")


def gray(value):
    return value ^ (value >> 1)


def binary(code):
    value = 0
    while code:
        value ^= code
        code >>= 1
    return value


def cells(fine):
    """Thermometer of fine[7:4]: cell i is on when fine[7:4] > i."""
    return (1 << (fine >> 4)) - 1


@dataclass
class PllOutputs:
    bias_en: int
    div_rst_n: int
    preset: int
    coarse: int
    fine: int
    fine_cells: int
    fine_low: int
    gear: int
    locked: int
    fine_rail: int
    cal_fail: int
    state: int
    integ: int
    rdata: int


class FreqCounter:
    """freq_counter: divided edges over WINDOW reference edges, Gray-coded crossing."""

    def __init__(self):
        self.div_count = 0
        self.sync1 = self.sync2 = 0
        self.base = self.timer = 0
        self.busy = self.done = 0
        self.count = 0

    def divided(self, edges):
        self.div_count = (self.div_count + edges) & MASK16

    def clock(self, start):
        now = binary(self.sync2)
        self.sync2 = self.sync1
        self.sync1 = gray(self.div_count)
        self.done = 0
        if start:
            self.base, self.timer, self.busy = now, WINDOW - 1, 1
        elif self.busy:
            if self.timer == 0:
                self.count = (now - self.base) & MASK16
                self.busy, self.done = 0, 1
            else:
                self.timer -= 1


class BandSearch:
    """band_search: codes 0 and 31 first, then halving, then the nearer band."""

    IDLE, SETTLING, COUNTING, CHOOSING = range(4)
    TOP, BOTTOM, MIDDLE = range(3)

    def __init__(self, coarse_reset=16):
        self.phase, self.step, self.timer = self.IDLE, self.TOP, 0
        self.coarse = coarse_reset
        self.low, self.high = 0, 31
        self.count_low = self.count_high = 0
        self.count_start = self.busy = self.done = self.fail = 0

    def clock(self, start, count_done, count):
        self.count_start = 0
        self.done = 0
        if self.phase == self.IDLE:
            if start:
                self.coarse, self.step, self.timer = 0, self.TOP, SETTLE - 1
                self.phase, self.busy, self.fail = self.SETTLING, 1, 0
        elif self.phase == self.SETTLING:
            if self.timer == 0:
                self.count_start, self.phase = 1, self.COUNTING
            else:
                self.timer -= 1
        elif self.phase == self.CHOOSING:
            # a cycle after the last count, from the registered bracket
            nearer_low = self.count_low - TARGET <= TARGET - self.count_high
            self.coarse = self.low if nearer_low else self.high
            self.busy, self.done, self.phase = 0, 1, self.IDLE
        elif count_done:
            self.timer, self.phase = SETTLE - 1, self.SETTLING
            if self.step == self.TOP:
                if count < TARGET:
                    self.fail, self.busy, self.phase = 1, 0, self.IDLE
                else:
                    self.low, self.count_low, self.coarse, self.step = 0, count, 31, self.BOTTOM
            elif self.step == self.BOTTOM:
                if count > TARGET:
                    self.fail, self.busy, self.phase = 1, 0, self.IDLE
                else:
                    self.high, self.count_high, self.coarse, self.step = 31, count, 15, self.MIDDLE
            else:
                if count >= TARGET:
                    self.low, self.count_low = self.coarse, count
                else:
                    self.high, self.count_high = self.coarse, count
                if self.high - self.low > 1:
                    self.coarse = (self.low + self.high) >> 1
                else:
                    self.phase = self.CHOOSING


class Align:
    """align: preset search on the detector's sign, keeping the lagging preset."""

    IDLE, HOLD, WAIT, FINAL = range(4)

    def __init__(self, preset_reset=0):
        self.phase = self.IDLE
        self.preset = preset_reset
        self.div_rst_n = 0
        self.first_trial = self.first_dec = 0
        self.timer = 0
        self.low, self.high = 0, 16
        self.busy = self.done = 0

    def clock(self, start, dec, divider_on):
        self.done = 0
        if self.phase == self.IDLE:
            if start:
                self.preset, self.div_rst_n, self.first_trial = ALIGN_FIRST, 0, 1
                self.low, self.high, self.timer = 0, 16, 1
                self.phase, self.busy = self.HOLD, 1
            else:
                self.div_rst_n = int(divider_on)
        elif self.phase == self.HOLD:
            if self.timer:
                self.timer = 0
            else:
                self.div_rst_n, self.timer, self.phase = 1, 1, self.WAIT
        elif self.phase == self.WAIT:
            if self.timer:
                self.timer = 0
            else:
                self.div_rst_n, self.timer, self.phase = 0, 1, self.HOLD
                if self.first_trial:
                    self.first_trial, self.first_dec = 0, dec
                    self.preset = (ALIGN_FIRST - 8 if dec else ALIGN_FIRST + 8) & 31
                else:
                    middle = (self.low + self.high) >> 1
                    if dec == self.first_dec:
                        self.low = middle
                    else:
                        self.high = middle
                    sign = -1 if self.first_dec else 1
                    if self.high - self.low > 1:
                        self.preset = (ALIGN_FIRST + sign * ((self.low + self.high) >> 1)) & 31
                    else:
                        k = self.low if self.first_dec else self.high
                        self.preset = (ALIGN_FIRST + sign * k) & 31
                        self.phase = self.FINAL
        else:
            if self.timer:
                self.timer = 0
            else:
                self.div_rst_n, self.busy, self.done, self.phase = 1, 0, 1, self.IDLE


class AidedStart:
    """aided_start: half beats at base - offset and base + offset, then the corrected code."""

    IDLE, FAST, SLOW, PREPARE, SCALE, DIVIDE, WAIT = range(7)

    def __init__(self, base=MID):
        self.base = base
        self.phase = self.IDLE
        self.previous = self.seen = 0
        self.settle = self.timer = 0
        self.fast = self.slow = 0
        self.dividend = self.remainder = self.quotient = self.bits = 0
        self.product_low = self.product_middle = self.product_high = 0
        self.fine = base
        self.load_value = (base << FRAC) | 0x80
        self.busy = self.done = 0

    def codes(self, offset):
        return max(self.base - offset, 0), min(self.base + offset, 255)

    def corrected(self):
        step = (self.quotient + 1) >> 1
        if self.slow > self.fast:
            return min(self.base + step, 255)
        return max(self.base - step, 0)

    def fine_d(self, start, dec, offset):
        """Code that the bank register takes at this edge."""
        fast_code, slow_code = self.codes(offset)
        change = dec != self.previous
        expired = self.timer == AID_TIMEOUT
        if self.phase == self.IDLE:
            return fast_code if start else self.fine
        if self.phase == self.FAST:
            if expired:
                return self.base
            return slow_code if self.settle == 0 and change and self.seen else fast_code
        if self.phase == self.SLOW:
            return self.base if expired else slow_code
        if self.phase == self.WAIT:
            crossing = not self.previous and dec
            return self.corrected() if crossing or expired else slow_code
        return slow_code

    def clock(self, start, dec, offset):
        fine_d = self.fine_d(start, dec, offset)
        change = dec != self.previous
        crossing = not self.previous and dec
        expired = self.timer == AID_TIMEOUT
        settle, timer = self.settle, self.timer
        half_sum = self.fast + self.slow
        corrected = self.corrected()

        self.fine = fine_d
        self.previous = dec
        self.done = 0
        if settle:
            self.settle = settle - 1
        if not expired:
            self.timer += 1

        if self.phase == self.IDLE:
            if start:
                self.phase, self.seen, self.timer, self.settle, self.busy = self.FAST, 0, 0, 2, 1
        elif self.phase in (self.FAST, self.SLOW):
            # time one half beat, from one sign change to the next
            if expired:
                self.phase, self.busy, self.done = self.IDLE, 0, 1
                self.load_value = (self.base << FRAC) | 0x80
            elif settle == 0 and change:
                if not self.seen:
                    self.seen, self.timer = 1, 1
                elif self.phase == self.FAST:
                    self.fast, self.seen, self.timer, self.settle = timer, 0, 0, 2
                    self.phase = self.SLOW
                else:
                    self.slow, self.phase = timer, self.PREPARE
        elif self.phase == self.PREPARE:
            # the product takes two edges: digit products, then their sum
            half_diff = abs(self.slow - self.fast)
            self.product_low = offset * (half_diff & 0xF)
            self.product_middle = offset * ((half_diff >> 4) & 0xF)
            self.product_high = offset * (half_diff >> 8)
            self.phase = self.SCALE
        elif self.phase == self.SCALE:
            product = (self.product_high << 8) + (self.product_middle << 4) + self.product_low
            self.dividend = (2 * product) & 0xFFFFF
            self.remainder = self.quotient = 0
            self.bits, self.phase = 19, self.DIVIDE
        elif self.phase == self.DIVIDE:
            # restoring division, one quotient bit an edge
            trial = (self.remainder << 1) | (self.dividend >> 19)
            if trial >= half_sum:
                self.remainder = (trial - half_sum) & 0xFFF
                self.quotient = ((self.quotient << 1) | 1) & 0x1FF
            else:
                self.remainder = trial & 0xFFF
                self.quotient = (self.quotient << 1) & 0x1FF
            self.dividend = (self.dividend << 1) & 0xFFFFF
            if self.bits == 0:
                self.phase, self.timer = self.WAIT, 0
            self.bits = (self.bits - 1) & 31
        elif crossing or expired:
            # close on a zero crossing of the slow mode
            self.load_value = (corrected << FRAC) | 0x80
            self.phase, self.busy, self.done = self.IDLE, 0, 1


class PllLogic:
    """pll_ctrl, advanced one rising edge of the reference a call.

    regs gives the reset values of the registers (the RTL's parameters); the
    defaults are those of pll_ctrl. Call clock() once for every reference edge.
    """

    def __init__(self, regs=None):
        if regs is None:
            regs = Registers(integ_load=MID << FRAC)
        self.initial = copy.deepcopy(regs)
        self.reset()

    def reset(self):
        """Assert the asynchronous reset; the next two edges release it."""
        regs = copy.deepcopy(self.initial)
        self.logic = Logic(regs)
        self.regs = regs
        self.sync = 0
        self.state = IDLE
        self.bias_timer = 0
        self.bias_en = 0
        self.load_pending = 0
        self.counter = FreqCounter()
        self.search = BandSearch(regs.coarse)
        self.align = Align(regs.preset)
        self.aid = AidedStart(MID)
        self.fine = regs.integ_load >> FRAC
        self.coarse = regs.coarse
        self.rdata = 0

    def outputs(self):
        r = self.regs
        flags = self.logic.outputs()
        return PllOutputs(
            bias_en=self.bias_en,
            div_rst_n=self.align.div_rst_n,
            preset=r.preset if r.manual else self.align.preset,
            coarse=self.coarse,
            fine=self.fine,
            fine_cells=cells(self.fine),
            fine_low=self.fine & 15,
            gear=flags.gear,
            locked=flags.locked,
            fine_rail=flags.fine_rail,
            cal_fail=self.search.fail,
            state=self.state,
            integ=flags.integ,
            rdata=self.rdata,
        )

    def read(self, addr):
        """Return what the read port takes for addr at the next edge."""
        o = self.outputs()
        r = self.regs
        if addr == ADDRESS["status"]:
            return ((o.fine << 8) | (o.state << 5) | (o.cal_fail << 4) | (o.fine_rail << 3)
                    | (o.locked << 2) | o.gear)
        if addr == ADDRESS["found"]:
            return (self.align.preset << 8) | self.search.coarse
        if addr == ADDRESS["count"]:
            return self.counter.count
        if addr == ADDRESS["aided"]:
            return self.aid.load_value >> FRAC
        if addr == ADDRESS["mode"]:
            return (r.manual << 3) | (r.fallback << 2) | r.start_gear
        return self.logic.read(addr)

    def clock(self, dec, div_edges=0, run=0, we=0, addr=0, wdata=0):
        """Clock one reference edge and return the outputs after it.

        dec is the retimed decision that the edge samples, div_edges the number
        of rising edges of the divided clock since the previous reference edge,
        run the loop's run input (manual mode only), and we, addr, wdata the
        register access that the edge samples. The read data of addr appears
        after the edge.
        """
        for name, value, top in (("dec", dec, 1), ("div_edges", div_edges, 15), ("run", run, 1),
                                 ("we", we, 1), ("addr", addr, 31), ("wdata", wdata, MASK16)):
            if isinstance(value, bool):
                value = int(value)
            if not isinstance(value, int) or not 0 <= value <= top:
                raise ValueError(f"{name} must be an integer from 0 to {top}, not {value!r}")
        if self.sync < 2:
            self.sync += 1
            return self.outputs()
        dec = int(dec)
        self.counter.divided(div_edges)
        r = self.regs
        rdata = self.read(addr)

        # signals from the registers before the edge
        state = self.state
        manual, fallback = r.manual, r.fallback
        tracking = state in (TRACK, LOCKED)
        loop_run = int(run) if manual else int(tracking)
        divider_on = manual or state not in (IDLE, BIAS)
        search_start = state == BIAS and self.bias_timer == 0
        align_start = state == SEARCH and self.search.done
        aided_start = state == ALIGN and self.align.done and fallback
        locked = self.logic.outputs().locked
        search_done, search_fail = self.search.done, self.search.fail
        align_done, aided_done = self.align.done, self.aid.done
        if manual:
            load, load_value = self.load_pending, r.integ_load
        else:
            load = int(not tracking)
            load_value = self.aid.load_value if state == AIDED else MID << FRAC
        aided_fine_d = self.aid.fine_d(aided_start, dec, r.aid_offset)
        coarse_d = r.coarse if manual else self.search.coarse
        count_start, count_done, count = self.search.count_start, self.counter.done, self.counter.count

        # sequencer
        if manual:
            self.state, self.bias_en = IDLE, 1
        elif state == IDLE:
            self.state, self.bias_timer, self.bias_en = BIAS, r.bias_wait, 1
        elif state == BIAS:
            if self.bias_timer == 0:
                self.state = SEARCH
            else:
                self.bias_timer -= 1
        elif state == SEARCH:
            if search_fail:
                self.state = FAIL
            elif search_done:
                self.state = ALIGN
        elif state == ALIGN:
            if align_done:
                self.state = AIDED if fallback else TRACK
        elif state == AIDED:
            if aided_done:
                self.state = TRACK
        elif state == TRACK:
            if locked:
                self.state = LOCKED
        elif state == LOCKED:
            if not locked:
                self.state = TRACK

        # blocks
        self.counter.clock(count_start)
        self.search.clock(search_start, count_done, count)
        self.align.clock(align_start, dec, divider_on)
        self.aid.clock(aided_start, dec, r.aid_offset)
        self.logic.step(dec, loop_run, load, load_value)

        # bank register
        if manual or tracking:
            self.fine = self.logic.fine
        elif state == AIDED:
            self.fine = aided_fine_d
        else:
            self.fine = MID
        self.coarse = coarse_d

        # register write and read
        self.rdata = rdata
        self.load_pending = int(bool(we) and addr == ADDRESS["load"])
        if we:
            self.logic.write(addr, wdata)
        return self.outputs()
