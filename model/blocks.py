"""Block figures of one corner"""

import math
import tomllib
from dataclasses import dataclass, field

import numpy as np

F_REF_HZ = 100e6
T_REF_PS = 1e12 / F_REF_HZ
DIVIDE = 32
F_TARGET_HZ = DIVIDE * F_REF_HZ
FINE_BITS = 8
FINE_CODES = 1 << FINE_BITS
# first bit of the bank's unary cells
UNARY_FROM = 4


class BlockError(ValueError):
    """Block figures that are missing, garbled or out of range."""


@dataclass
class Blocks:
    corner: str
    coarse_hz: dict
    band: int
    fine_hz: dict
    carry_kicks_ps: dict = field(default_factory=dict)
    offset_ps: float = 0.0
    window_ps: float = 0.0
    tau_ps: float = 0.0
    # logic edges from the deciding edge to the one that takes the decision, measured, never defaulted
    latency_cycles: int = None
    pn_1mhz_dbc: float = -118.0
    flicker_corner_hz: float = 0.0
    # measured at the corner, never defaulted: a missing one fails check()
    refbuf_jitter_ps: float = None
    divider_jitter_ps: float = None
    detector_jitter_ps: float = None
    source: str = ""

    def check(self):
        """Raise BlockError on any missing or implausible figure."""
        if not self.coarse_hz:
            raise BlockError("no coarse frequencies")
        if self.band not in self.coarse_hz:
            raise BlockError(f"band {self.band} has no coarse frequency")
        if len(self.fine_hz) < 3:
            raise BlockError(f"fine map has {len(self.fine_hz)} codes, needs at least 3")
        for name, table in (("coarse", self.coarse_hz), ("fine", self.fine_hz)):
            for code, f in table.items():
                if not isinstance(code, int) or not math.isfinite(f) or not 2e9 < f < 5e9:
                    raise BlockError(f"{name} code {code!r}: frequency {f!r} Hz")
        for code in self.fine_hz:
            if not 0 <= code < FINE_CODES:
                raise BlockError(f"fine code {code} out of range")
        scalars = dict(offset_ps=(-50, 50), window_ps=(0, 20), tau_ps=(0, 1000),
                       pn_1mhz_dbc=(-160, -60), flicker_corner_hz=(0, 1e8),
                       refbuf_jitter_ps=(0, 10), divider_jitter_ps=(0, 10), detector_jitter_ps=(0, 10))
        for name, (low, high) in scalars.items():
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or not low <= value <= high:
                raise BlockError(f"{name} = {value!r} is outside {low} to {high}")
        if not isinstance(self.latency_cycles, int) or isinstance(self.latency_cycles, bool) \
                or not 1 <= self.latency_cycles <= 4:
            raise BlockError(f"latency_cycles = {self.latency_cycles!r} is not a measured latency of 1 to 4 cycles")
        # a device's noise is never exactly zero, so a zero jitter is a measurement that did not run
        for name in ("refbuf_jitter_ps", "divider_jitter_ps", "detector_jitter_ps"):
            if getattr(self, name) <= 0:
                raise BlockError(f"{name} = {getattr(self, name)!r} is not a measured jitter")
        for bit, kick in self.carry_kicks_ps.items():
            if not 1 <= bit < FINE_BITS or not math.isfinite(kick) or abs(kick) > 100:
                raise BlockError(f"carry kick {bit!r}: {kick!r} ps")
        return self


def carry_bit(name):
    """Return the bit that a carry named 'a-b', 'a_b', 'bitK' or 'K' sets."""
    text = str(name).strip().lower()
    for separator in ("->", "-", "_", " to ", ":"):
        if separator in text:
            left, right = text.split(separator, 1)
            try:
                a, b = int(left.strip().lstrip("c")), int(right.strip())
            except ValueError:
                break
            if a == b or min(a, b) < 0 or max(a, b) >= FINE_CODES:
                raise BlockError(f"carry name {name!r} is not a code pair")
            return (a ^ b).bit_length() - 1
    digits = text.removeprefix("bit").removeprefix("b").removeprefix("c")
    if digits.isdigit() and 0 <= int(digits) < FINE_BITS:
        return int(digits)
    raise BlockError(f"carry name {name!r} is not understood")


def carry_kicks(table):
    """Map carry names from the fine bench to kicks by carry bit."""
    kicks = {}
    for name, kick in table.items():
        # a unary cell against the 15 low units is the carry into bits 4 to 7 alike
        if str(name).strip().lower() == "cell":
            kicks.update({bit: float(kick) for bit in range(UNARY_FROM, FINE_BITS)})
            continue
        bit = carry_bit(name)
        if bit == 0:
            continue
        kicks[bit] = float(kick)
    return kicks


def save(blocks, path):
    """Write block figures as a TOML case file that load() reads back."""
    def table(values):
        return "\n".join(f'"{key}" = {float(value)!r}' for key, value in sorted(values.items()))
    text = f"""# Block figures measured by the model bench ({blocks.source})
corner = "{blocks.corner}"

[dco]
band = {blocks.band}

[dco.coarse_hz]
{table(blocks.coarse_hz)}

[dco.fine_hz]
{table(blocks.fine_hz)}

[dco.carry_kicks_ps]
{table({f"bit{bit}": kick for bit, kick in blocks.carry_kicks_ps.items()})}

[detector]
offset_ps = {blocks.offset_ps!r}
window_ps = {blocks.window_ps!r}
tau_ps = {blocks.tau_ps!r}
latency_cycles = {blocks.latency_cycles!r}

[noise]
pn_1mhz_dbc = {blocks.pn_1mhz_dbc!r}
flicker_corner_hz = {blocks.flicker_corner_hz!r}
refbuf_jitter_ps = {blocks.refbuf_jitter_ps!r}
divider_jitter_ps = {blocks.divider_jitter_ps!r}
detector_jitter_ps = {blocks.detector_jitter_ps!r}
"""
    with open(path, "w") as handle:
        handle.write(text)


def load(path):
    """Read block figures from a TOML case file."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise BlockError(f"no block figures at {path}")
    except tomllib.TOMLDecodeError as error:
        raise BlockError(f"{path}: {error}")
    try:
        dco, detector, noise = data["dco"], data["detector"], data["noise"]
        blocks = Blocks(
            corner=data["corner"],
            coarse_hz={int(k): float(v) for k, v in dco["coarse_hz"].items()},
            band=int(dco["band"]),
            fine_hz={int(k): float(v) for k, v in dco["fine_hz"].items()},
            carry_kicks_ps=carry_kicks(dco.get("carry_kicks_ps", {})),
            offset_ps=float(detector["offset_ps"]),
            window_ps=float(detector["window_ps"]),
            tau_ps=float(detector["tau_ps"]),
            latency_cycles=detector["latency_cycles"],
            pn_1mhz_dbc=float(noise["pn_1mhz_dbc"]),
            flicker_corner_hz=float(noise["flicker_corner_hz"]),
            refbuf_jitter_ps=float(noise["refbuf_jitter_ps"]),
            divider_jitter_ps=float(noise["divider_jitter_ps"]),
            detector_jitter_ps=float(noise["detector_jitter_ps"]),
            source=str(path),
        )
    except (KeyError, TypeError, ValueError) as error:
        raise BlockError(f"{path}: missing or garbled figure {error}")
    return blocks.check()


def bits(code):
    return np.array([(code >> k) & 1 for k in range(FINE_BITS)], dtype=float)


def fine_weights(fine_hz):
    """Frequency at code 0 and one weight a bit, fitted to the measured codes.

    The bank is a line of equal units plus an extra jump on each bit whose
    carry the codes measure directly (codes c and c + 1 across it).
    """
    codes = sorted(fine_hz)
    if len(codes) < 3 or codes[-1] - codes[0] < FINE_CODES // 2:
        raise BlockError(f"fine codes {codes} do not span the bank")
    carries = sorted({(c ^ (c + 1)).bit_length() - 1 for c in codes if c + 1 in fine_hz} - {0})
    table = np.array([[1.0, c] + [bits(c)[k] for k in carries] for c in codes])
    f = np.array([fine_hz[c] for c in codes])
    solution, *_ = np.linalg.lstsq(table, f, rcond=None)
    weights = solution[1] * 2.0 ** np.arange(FINE_BITS)
    for k, jump in zip(carries, solution[2:]):
        weights[k] += jump
    return solution[0], weights


def fine_map(fine_hz):
    """Frequency at every fine code, from the bit weights."""
    f0, weights = fine_weights(fine_hz)
    return np.array([f0 + bits(c) @ weights for c in range(FINE_CODES)])


def bit_kicks(kicks_ps):
    """Kick of setting each bit alone, from the carry kicks, with bit 0 as the reference.

    A carry into bit k sets k and clears every bit below it, so its kick is
    s[k] - sum(s[:k]). Clearing a bit gives the opposite kick.
    """
    s = np.zeros(FINE_BITS)
    for k in range(1, FINE_BITS):
        s[k] = kicks_ps.get(k, 0.0) + s[:k].sum()
    return s


def budget_case(corner="tt", step_hz=312e3, coarse_step=0.0045, band_hz=F_TARGET_HZ):
    """Block figures typed in from the architecture's budgets."""
    coarse = {c: band_hz * (1 + coarse_step) ** (16 - c) for c in range(32)}
    fine = {c: band_hz - (c - 128) * step_hz for c in [0] + [1 << k for k in range(FINE_BITS)] + [255]}
    return Blocks(corner=corner, coarse_hz=coarse, band=16, fine_hz=fine, offset_ps=1.0, window_ps=0.1,
                  tau_ps=47.0, latency_cycles=1, pn_1mhz_dbc=-118.0, flicker_corner_hz=0.0,
                  refbuf_jitter_ps=0.15, divider_jitter_ps=0.15, detector_jitter_ps=0.1, source="budget").check()
