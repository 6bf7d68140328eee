"""Loop filter and gear controller, bit for bit"""

from dataclasses import dataclass, field

FRAC = 8
ONE = 1 << FRAC
INTEG_MAX = (256 << FRAC) - 1
CODE_MAX = 255
LOSS_RUN = 31
RAIL_CYCLES = 64
LOCK_CYCLES = 64
WINDOW = 16

# Register map of pll_regs
ADDRESS = {
    "kp0": 0x00, "ki0": 0x01, "kp1": 0x02, "ki1": 0x03,
    "kp2": 0x04, "ki2": 0x05, "kp3": 0x06, "ki3": 0x07,
    "length0": 0x08, "length1": 0x09, "length2": 0x0A,
    "mode": 0x0B, "coarse": 0x0C, "preset": 0x0D,
    "load_value": 0x0E, "load": 0x0F, "status": 0x10, "integ": 0x11,
    "bias_wait": 0x12, "aid_offset": 0x13, "found": 0x14, "count": 0x15, "aided": 0x16,
}


def fixed(x):
    """Return x in 8.8 fixed point, rounded to the nearest count."""
    return int(round(x * ONE))


@dataclass
class Registers:
    kp: list = field(default_factory=lambda: [16 * ONE, 4 * ONE, 0x00D0, 0x0050])
    ki: list = field(default_factory=lambda: [ONE, ONE // 8, 0x000E, ONE // 32])
    length: list = field(default_factory=lambda: [16, 32, 32])
    start_gear: int = 0
    fallback: int = 0
    manual: int = 0
    coarse: int = 16
    integ_load: int = 100 * ONE
    preset: int = 0
    bias_wait: int = 12000
    aid_offset: int = 62
    # fixed in the RTL, not host registers
    stage_gears: tuple = (0, 1)
    pair_gears: tuple = (2, 3)


@dataclass
class Outputs:
    fine: int
    gear: int
    locked: int
    fine_rail: int
    integ: int


class Logic:
    """Registers of pi_filter and gear_ctrl, advanced one reference edge a call."""

    def __init__(self, regs=None, handover=True):
        self.regs = regs if regs is not None else Registers()
        self.handover_enabled = handover
        self.reset()

    def reset(self):
        r = self.regs
        self.integ = r.integ_load
        self.fine = r.integ_load >> FRAC
        self.sum = 0
        self.gear = 3 if r.fallback else r.start_gear
        self.count = 0
        self.changes = 0
        self.same = 0
        self.prev = 0
        self.fallback_q = 0
        self.rail = 0
        self.lock = 0
        self.losses = 0
        self.load_pending = 0
        self.dec_q = 0
        self.pair = 0
        self.first = 0
        # as after a held loop
        self.last_kp = ONE // 2
        self.last_dir = 1

    def outputs(self):
        return Outputs(self.fine, self.gear, int(self.lock == LOCK_CYCLES),
                       int(self.rail == RAIL_CYCLES), self.integ)

    def step(self, dec, run=1, load=0, load_value=None):
        """Clock one rising edge with the retimed decision dec.

        A load takes load_value, or the load_value register when it is None.
        Gears in stage_gears take the decision of the edge before. Gears in
        pair_gears step the code by the sum of two decisions on the second
        edge of each pair; on the first edge they repeat the proportional
        step of the edge before, in its direction and without integral gain,
        so that the code holds.
        """
        r = self.regs
        if load_value is None:
            load_value = r.integ_load
        dec_in = int(dec)
        dec = self.dec_q if self.gear in r.stage_gears else dec_in
        self.dec_q = dec_in
        fine_now = self.fine

        # held loop
        if not run:
            if load:
                self.integ = load_value
            self.fine = self.integ >> FRAC
            self.sum = 0
            self.gear = 3 if r.fallback else r.start_gear
            self.count = self.changes = self.same = self.prev = 0
            self.fallback_q = r.fallback
            self.rail = self.lock = 0
            # the first run edge of a paired gear steps half a step down with no integral gain: the floor of I
            self.pair = 0
            self.last_kp, self.last_dir = ONE // 2, 1
            return self.outputs()

        g = self.gear

        # gains and direction of this edge's filter step
        kp, ki, code_dec = r.kp[g], r.ki[g], dec
        if g in r.pair_gears:
            if not self.pair:
                kp, ki, code_dec = self.last_kp, 0, self.last_dir
                self.first = dec
            elif dec == self.first:
                kp, ki = 2 * kp, 2 * ki
            else:
                kp = ki = 0
        self.last_kp, self.last_dir = kp, code_dec
        e = -1 if code_dec else 1

        # decision history
        change = self.same != 0 and dec != self.prev
        if self.same != 0 and dec == self.prev:
            same_new = min(self.same + 1, LOSS_RUN)
        else:
            same_new = 1
        loss = (not r.fallback) and g >= 2 and same_new == LOSS_RUN

        # gear end
        count_next = (self.count + 1) & 0xFF
        changes_next = self.changes
        end = False
        if g == 0:
            if self.changes == 3:
                end = self.count + 1 == r.length[0]
            else:
                count_next = 0
                if change:
                    changes_next = self.changes + 1
        elif g in (1, 2):
            end = self.count + 1 == r.length[g]
        window = g == 2 and self.count + WINDOW >= r.length[2]
        handover = g == 2 and end and r.length[2] >= WINDOW and self.handover_enabled

        # integral path
        integ_new = min(max(self.integ + e * ki, 0), INTEG_MAX)
        sum_new = self.sum + integ_new
        if handover:
            integ_new = sum_new >> 4
        if load:
            integ_new = load_value

        # proportional path
        if load:
            self.fine = integ_new >> FRAC
        else:
            s = integ_new + e * kp
            self.fine = min(max((s + ONE // 2) >> FRAC, 0), CODE_MAX)
        self.integ = integ_new
        self.sum = sum_new if window else 0

        # gear schedule
        if r.fallback:
            gear_next = 3
        elif self.fallback_q:
            gear_next = 1
        elif loss:
            gear_next = 0
            self.losses += 1
        elif end and g < 3:
            gear_next = g + 1
        else:
            gear_next = g
        if gear_next != g:
            self.count = self.changes = self.same = 0
        else:
            self.count = count_next if g != 3 else 0
            self.changes = changes_next
            self.same = same_new
        self.pair = int(gear_next == g and g in r.pair_gears and not self.pair)
        self.prev = dec
        self.fallback_q = r.fallback
        self.gear = gear_next

        # rail and lock status
        if fine_now in (0, CODE_MAX):
            self.rail = min(self.rail + 1, RAIL_CYCLES)
        else:
            self.rail = 0
        if g == 3 and same_new < LOSS_RUN:
            self.lock = min(self.lock + 1, LOCK_CYCLES)
        else:
            self.lock = 0
        return self.outputs()

    def read(self, addr):
        """Return what the read port takes for addr at the next edge."""
        r = self.regs
        table = {ADDRESS[f"kp{g}"]: r.kp[g] for g in range(4)}
        table.update({ADDRESS[f"ki{g}"]: r.ki[g] for g in range(4)})
        table.update({ADDRESS[f"length{g}"]: r.length[g] for g in range(3)})
        o = self.outputs()
        table.update({
            ADDRESS["mode"]: (r.manual << 3) | (r.fallback << 2) | r.start_gear,
            ADDRESS["coarse"]: r.coarse,
            ADDRESS["preset"]: r.preset,
            ADDRESS["load_value"]: r.integ_load,
            ADDRESS["status"]: (o.fine << 8) | (o.fine_rail << 3) | (o.locked << 2) | o.gear,
            ADDRESS["integ"]: o.integ,
            ADDRESS["bias_wait"]: r.bias_wait,
            ADDRESS["aid_offset"]: r.aid_offset,
        })
        return table.get(addr, 0)

    def write(self, addr, data):
        r = self.regs
        for g in range(4):
            if addr == ADDRESS[f"kp{g}"]:
                r.kp[g] = data & 0xFFFF
            if addr == ADDRESS[f"ki{g}"]:
                r.ki[g] = data & 0xFFFF
        for g in range(3):
            if addr == ADDRESS[f"length{g}"]:
                r.length[g] = data & 0xFF
        if addr == ADDRESS["mode"]:
            r.start_gear = data & 3
            r.fallback = (data >> 2) & 1
            r.manual = (data >> 3) & 1
        elif addr == ADDRESS["coarse"]:
            r.coarse = data & 0x1F
        elif addr == ADDRESS["preset"]:
            r.preset = data & 0x1F
        elif addr == ADDRESS["load_value"]:
            r.integ_load = data & 0xFFFF
        elif addr == ADDRESS["bias_wait"]:
            r.bias_wait = data & 0xFFFF
        elif addr == ADDRESS["aid_offset"]:
            r.aid_offset = data & 0xFF

    def clock(self, dec, run=1, we=0, addr=0, wdata=0):
        """Clock one edge of the filter, gears and registers: the loop first, then the register write."""
        out = self.step(dec, run, load=self.load_pending)
        self.load_pending = int(bool(we) and addr == ADDRESS["load"])
        if we:
            self.write(addr, wdata)
        return out
