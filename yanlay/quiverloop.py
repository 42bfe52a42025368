"""The quiver loop with the code held: comparator, proportional segment, quiver count and the 1 nF output,
stepped as the behavioural regulator testbench steps them.

The comparator samples VOUT on each rising CLK edge and UP takes the decision DECISION_DELAY_NS later. The
proportional segment follows UP at once. On each LCLK edge the count moves by the UP that the quiver
register captured on the LCLK edge before, and captures the UP present at this edge, so with LCLK = CLK the
count moves two CLK periods after the comparator fired.
"""

import math
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from yanlay.controlsim import CLOCK_PERIOD_NS, CORNERS, DECISION_DELAY_NS, UNIT_TABLES, read_unit_tables

ROOT = Path(__file__).resolve().parent.parent
STEP_NS = 0.5
STEPS = round(CLOCK_PERIOD_NS / STEP_NS)
VREF = 0.6
C_OUT_NF = 1.0
COUNTS = 32
TARGET_COUNT = 16
COUNTS_PER_WQ = 4
QUIVER_WQ = (COUNTS - 1) / COUNTS_PER_WQ
# the held code moves in fine segments of 4 Wq up to a full coarse, medium and fine bank
CODE_STEP_WQ = 4
CODE_LIMIT_WQ = 4 * 64 + 4 * 16 + 4 * 4
SETTLE = 400
PERIODS = 600


class LoopError(ValueError):
    pass


class PeriodError(LoopError):
    pass


class Dropout(LoopError):
    """The load needs more current than the whole array carries at the comparator's threshold."""


@dataclass(frozen=True)
class Sample:
    """One CLK period, named by its closing edge. vmin and vmax span the period up to that edge, and count
    and UP are as the testbench's trace shows them just after the edge: the count already moved, UP still
    the decision of the edge before."""
    t_ns: int
    vout_mv: float
    vmin_mv: float
    vmax_mv: float
    count: int
    up: int


@dataclass(frozen=True)
class Prediction:
    corner: str
    load_ua: float
    every: int
    segment_wq: float
    code_wq: int
    amplitude_mv: float
    period_clk: float
    mean_count: float
    mean_vout_mv: float
    up_share: float


# unit tables
@lru_cache(maxsize=None)
def default_tables():
    return read_unit_tables(ROOT / UNIT_TABLES)


def table_of(corner, tables=None):
    tables = default_tables() if tables is None else tables
    if corner not in CORNERS or corner not in tables:
        raise LoopError(f"unknown corner {corner!r}; the corners are {', '.join(CORNERS)}")
    return tables[corner]


def array_wq(segment_wq):
    return CODE_LIMIT_WQ + QUIVER_WQ + segment_wq


# arguments
def finite(value, name, low=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LoopError(f"{name} {value!r} is not a finite number")
    if low is not None and value < low:
        raise LoopError(f"{name} {value!r} is below {low}")
    return float(value)


def whole(value, name, low, high=None):
    if isinstance(value, bool) or not isinstance(value, int) or value < low or (high is not None and value > high):
        limit = f"{low} to {high}" if high is not None else f"{low} up"
        raise LoopError(f"{name} {value!r} is not a whole number from {limit}")
    return value


def held_code(code_wq):
    whole(code_wq, "code_wq", 0, CODE_LIMIT_WQ)
    if code_wq % CODE_STEP_WQ:
        raise LoopError(f"code_wq {code_wq} is not a multiple of {CODE_STEP_WQ} Wq")
    return code_wq


# static balance
def balance_wq(table, load_ua, segment_wq=1.0, offset_mv=0.0):
    """Width that must be on to carry load_ua at the comparator's threshold, or Dropout."""
    volts = VREF + offset_mv / 1000
    width = array_wq(segment_wq)
    if load_ua > table.current(width, volts, width):
        raise Dropout(f"{load_ua:g} uA at {table.corner} is more than the whole array's "
                      f"{table.current(width, volts, width):.1f} uA at {volts * 1000:g} mV, so the loop is in dropout")
    on, off = table.per_wq(True, volts), table.per_wq(False, volts)
    return (load_ua - width * off) / (on - off)


def balance_count(table, load_ua, code_wq, segment_wq=1.0, offset_mv=0.0):
    """The count that carries the load with the segment on half the time, unclamped."""
    return COUNTS_PER_WQ * (balance_wq(table, load_ua, segment_wq, offset_mv) - code_wq - segment_wq / 2)


def choose_code(corner, load_ua, segment_wq=1.0, offset_mv=0.0, tables=None):
    """The held code, a multiple of 4 Wq from 0 to 336, that puts the balanced count nearest to 16."""
    table = table_of(corner, tables)
    finite(load_ua, "load_ua", 0)
    finite(segment_wq, "segment_wq", 0)
    finite(offset_mv, "offset_mv")
    free = balance_wq(table, load_ua, segment_wq, offset_mv) - segment_wq / 2 - TARGET_COUNT / COUNTS_PER_WQ
    code = CODE_STEP_WQ * round(free / CODE_STEP_WQ)
    return min(max(code, 0), CODE_LIMIT_WQ)


# loop
def simulate(corner, load_ua, every=1, segment_wq=1.0, code_wq=None, offset_mv=0.0, periods=PERIODS,
             settle=SETTLE, vout=VREF, count=TARGET_COUNT, tables=None, hold_count=False):
    """Samples of the `periods` CLK periods that follow the first `settle`, from time 0 with VOUT at vout,
    the count at count and UP low. hold_count keeps the count where it starts, which opens the loop when
    segment_wq is 0."""
    table = table_of(corner, tables)
    load = finite(load_ua, "load_ua", 0)
    segment = finite(segment_wq, "segment_wq", 0)
    threshold = VREF + finite(offset_mv, "offset_mv") / 1000
    whole(every, "every", 1)
    whole(periods, "periods", 1)
    whole(settle, "settle", 0)
    volts = finite(vout, "vout", 0)
    count = whole(count, "count", 0, COUNTS - 1)
    code = choose_code(corner, load, segment, offset_mv, tables) if code_wq is None else held_code(code_wq)

    on_table, off_table = table.on, table.off
    step_v, last = table.step_v, len(on_table) - 2
    width = array_wq(segment)
    volts_per_ua = 1e-6 * STEP_NS / C_OUT_NF
    # The step that starts at or before edge + delay still sees the old UP, as the testbench's nonblocking
    # assignment lands after the step process at an equal time.
    switch_step = math.floor(DECISION_DELAY_NS[corner] / STEP_NS) + 1

    up, up_lclk, decision = 0, 0, None
    samples = []
    for period in range(1, settle + periods + 1):
        low = high = volts
        base = code + count / COUNTS_PER_WQ
        on_wq = base + segment * up
        for step in range(1, STEPS + 1):
            if step == switch_step and decision is not None:
                up = decision
                on_wq = base + segment * up
            position = volts / step_v
            index = min(int(position), last) if position > 0 else 0
            share = position - index if position > 0 else 0.0
            unit_on = on_table[index] * (1.0 - share) + on_table[index + 1] * share
            unit_off = off_table[index] * (1.0 - share) + off_table[index + 1] * share
            current = on_wq * unit_on + (width - on_wq) * unit_off
            volts += (current - load) * volts_per_ua
            if volts < 0.0:
                volts = 0.0
            if volts < low:
                low = volts
            elif volts > high:
                high = volts

        # rising edge
        decision = 1 if volts < threshold else 0
        if period % every == 0 and not hold_count:
            count = min(count + 1, COUNTS - 1) if up_lclk else max(count - 1, 0)
            up_lclk = up
        if period > settle:
            samples.append(Sample(period * CLOCK_PERIOD_NS, volts * 1e3, low * 1e3, high * 1e3, count, up))
    return samples


# measures
def peak_to_peak(samples):
    """Greatest vmax less least vmin, in mV."""
    if not samples:
        raise LoopError("no periods to judge")
    for sample in samples:
        if not isinstance(sample, Sample):
            raise LoopError(f"{sample!r} is not a Sample")
        if not sample.vmin_mv <= sample.vout_mv <= sample.vmax_mv:
            raise LoopError(f"the period closing at {sample.t_ns} ns has vout {sample.vout_mv} mV outside its "
                            f"vmin {sample.vmin_mv} and vmax {sample.vmax_mv}")
    return max(sample.vmax_mv for sample in samples) - min(sample.vmin_mv for sample in samples)


def cycle_period(values):
    """Mean spacing, in samples, between successive turns of a sequence from falling to rising.

    Samples that repeat the one before keep the last direction, so a count that waits for LCLK or rests at
    a rail does not end its half cycle. Given UP in place of the count, the turns are the rises of UP.
    """
    if isinstance(values, (str, bytes)) or not hasattr(values, "__len__"):
        raise PeriodError(f"{values!r} is not a sequence of counts")
    if not values:
        raise PeriodError("the sequence is empty")
    for index, value in enumerate(values):
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < COUNTS:
            raise PeriodError(f"value {value!r} at {index} is not a count from 0 to {COUNTS - 1}")
    turns, falling = [], None
    for index in range(len(values) - 1):
        change = values[index + 1] - values[index]
        if change == 0:
            continue
        if change > 0 and falling:
            turns.append(index)
        falling = change < 0
    if len(turns) < 3:
        raise PeriodError(f"the window of {len(values)} samples holds {max(len(turns) - 1, 0)} full cycles, "
                          "and at least two are needed")
    return (turns[-1] - turns[0]) / (len(turns) - 1)


def predict(corner, load_ua, every=1, segment_wq=1.0, code_wq=None, offset_mv=0.0, periods=PERIODS,
            settle=SETTLE, tables=None):
    """The settled limit cycle over `periods` CLK periods after `settle`, from VOUT at VREF and the count
    at 16."""
    table = table_of(corner, tables)
    balance_wq(table, finite(load_ua, "load_ua", 0), finite(segment_wq, "segment_wq", 0),
               finite(offset_mv, "offset_mv"))
    code = choose_code(corner, load_ua, segment_wq, offset_mv, tables) if code_wq is None else held_code(code_wq)
    samples = simulate(corner, load_ua, every, segment_wq, code, offset_mv, periods, settle, tables=tables)
    counts = [sample.count for sample in samples]
    return Prediction(corner, float(load_ua), every, float(segment_wq), code, peak_to_peak(samples),
                      cycle_period(counts), sum(counts) / len(counts),
                      sum(sample.vout_mv for sample in samples) / len(samples),
                      sum(sample.up for sample in samples) / len(samples))
