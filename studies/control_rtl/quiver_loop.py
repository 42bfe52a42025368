"""Limit cycle of the quiver loop with the code held, against load, LCLK rate and the size of the
proportional segment, from the stepped model in yanlay/quiverloop.py.

Run from the project's root with python3 studies/control_rtl/quiver_loop.py. It writes
studies/control_rtl/quiver_loop.md.
"""

import math
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from yanlay import quiverloop  # noqa: E402
from yanlay.controlsim import CLOCK_PERIOD_NS  # noqa: E402
from yanlay.quiverloop import COUNTS_PER_WQ, Dropout, VREF  # noqa: E402

REPORT = Path(__file__).resolve().parent / "quiver_loop.md"
MAIN_CORNERS = ("tt", "ff_hot")
OTHER_CORNERS = ("ss", "sf_cold", "fs_hot")
LOADS_UA = (100, 500, 1000)
EVERY = (1, 2, 4)
SEGMENTS_WQ = (0.0, 0.25, 0.5, 1.0, 2.0)
SEGMENT_WQ = 1.0
LCLK_NAMES = {1: "CLK", 2: "CLK/2", 4: "CLK/4"}
# mV of VOUT per period for each uA of net current, 100 ns over 1 nF
MV_PER_UA = CLOCK_PERIOD_NS * 1e-9 / (quiverloop.C_OUT_NF * 1e-9) * 1e3 * 1e-6


def wq_text(segment):
    return {0.0: "0", 0.25: "1/4", 0.5: "1/2"}.get(segment, f"{segment:g}")


def ma(load):
    return f"{load / 1000:g} mA"


# hand estimate
def output_time_constant(corner, load, segment):
    """C over the array's output conductance at the balance, in CLK periods."""
    table = quiverloop.table_of(corner)
    width = quiverloop.array_wq(segment)
    on = quiverloop.balance_wq(table, load, segment)
    delta = 0.005
    slope = (table.current(on, VREF + delta, width) - table.current(on, VREF - delta, width)) / (2 * delta)
    return quiverloop.C_OUT_NF * 1e-9 / (-slope * 1e-6) / (CLOCK_PERIOD_NS * 1e-9)


def unit_step(corner):
    table = quiverloop.table_of(corner)
    return table.per_wq(True, VREF) - table.per_wq(False, VREF)


def estimate_without_segment(corner, load, every):
    """(time constant, delay, period, p-p mV) of the count's slow cycle with no segment."""
    tau = output_time_constant(corner, load, 0.0)
    delay = 1 + every
    period = 2 * math.pi * math.sqrt(tau * delay)
    count_ua = unit_step(corner) / COUNTS_PER_WQ
    return tau, delay, period, MV_PER_UA * count_ua * period ** 2 / (16 * every)


def estimate_with_segment(corner, segment):
    return MV_PER_UA * (segment + 1 / COUNTS_PER_WQ) * unit_step(corner) / 2


def repeat_length(corner, load, every, segment, code):
    """Shortest shift after which count and UP repeat over the whole judged window, in CLK periods."""
    samples = quiverloop.simulate(corner, load, every, segment, code)
    states = [(sample.count, sample.up) for sample in samples]
    for shift in range(1, len(states) // 2 + 1):
        if states[shift:] == states[:-shift]:
            return str(shift)
    return "none"


# tables
def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def lclk_rows():
    rows = []
    for corner in MAIN_CORNERS:
        for load in LOADS_UA:
            for every in EVERY:
                damped = quiverloop.predict(corner, load, every, SEGMENT_WQ)
                bare = quiverloop.predict(corner, load, every, 0.0, code_wq=damped.code_wq)
                rows.append([corner, ma(load), LCLK_NAMES[every], str(damped.code_wq),
                             f"{damped.amplitude_mv:.2f}", f"{damped.period_clk:.1f}",
                             repeat_length(corner, load, every, SEGMENT_WQ, damped.code_wq), f"{damped.mean_count:.1f}",
                             f"{damped.up_share:.2f}", f"{bare.amplitude_mv:.2f}", f"{bare.period_clk:.1f}"])
    return rows


def segment_rows():
    amplitude, counts, picked = [], [], {}
    for corner in MAIN_CORNERS:
        for load in LOADS_UA:
            cells, centres = [corner, ma(load)], [corner, ma(load)]
            for segment in SEGMENTS_WQ:
                result = quiverloop.predict(corner, load, 1, segment)
                picked[corner, load, segment] = result
                cells.append(f"{result.amplitude_mv:.2f} ({result.period_clk:.1f})")
                centres.append(f"{result.code_wq}, {result.mean_count:.1f}")
            amplitude.append(cells)
            counts.append(centres)
    return amplitude, counts, picked


def other_rows():
    rows = []
    for corner in OTHER_CORNERS:
        for load in LOADS_UA:
            try:
                result = quiverloop.predict(corner, load, 1, SEGMENT_WQ)
            except Dropout:
                width = quiverloop.array_wq(SEGMENT_WQ)
                full = quiverloop.table_of(corner).current(width, VREF, width)
                rows.append([corner, ma(load), "dropout", f"the whole array carries {full:.0f} uA at 600 mV",
                             "", "", ""])
                continue
            rows.append([corner, ma(load), str(result.code_wq), f"{result.amplitude_mv:.2f}",
                         f"{result.period_clk:.1f}", f"{result.mean_count:.1f}", f"{result.mean_vout_mv:.1f}"])
    return rows


def centre_rows():
    rows, shifts = [], []
    for corner in MAIN_CORNERS:
        for load in LOADS_UA:
            code = quiverloop.choose_code(corner, load, SEGMENT_WQ)
            bare = quiverloop.predict(corner, load, 1, 0.0, code_wq=code)
            damped = quiverloop.predict(corner, load, 1, SEGMENT_WQ, code_wq=code)
            expected = COUNTS_PER_WQ * SEGMENT_WQ * damped.up_share
            shift = bare.mean_count - damped.mean_count
            shifts.append(shift)
            balance = quiverloop.balance_count(quiverloop.table_of(corner), load, code, SEGMENT_WQ)
            rows.append([corner, ma(load), str(code), f"{balance:.1f}", f"{bare.mean_count:.2f}",
                         f"{damped.mean_count:.2f}", f"{shift:.2f}", f"{damped.up_share:.2f}", f"{expected:.2f}",
                         f"{bare.mean_vout_mv:.1f}", f"{damped.mean_vout_mv:.1f}"])
    return rows, shifts


def estimate_rows(picked):
    rows = []
    for corner, load, every in (("tt", 100, 1), ("tt", 100, 2), ("tt", 100, 4), ("tt", 500, 1),
                                ("ff_hot", 500, 1), ("ff_hot", 1000, 1), ("ff_hot", 100, 1)):
        tau, delay, period, ripple = estimate_without_segment(corner, load, every)
        code = quiverloop.choose_code(corner, load, 0.0)
        model = quiverloop.predict(corner, load, every, 0.0, code_wq=code)
        rows.append([corner, ma(load), LCLK_NAMES[every], "0", f"{tau:.1f}", str(delay), f"{period:.1f}",
                     f"{model.period_clk:.1f}", f"{ripple:.1f}", f"{model.amplitude_mv:.1f}"])
    for corner, load in (("tt", 500), ("tt", 1000), ("ff_hot", 500), ("ff_hot", 1000)):
        model = picked[corner, load, SEGMENT_WQ]
        rows.append([corner, ma(load), "CLK", wq_text(SEGMENT_WQ), "", "", "2", f"{model.period_clk:.1f}",
                     f"{estimate_with_segment(corner, SEGMENT_WQ):.2f}", f"{model.amplitude_mv:.2f}"])
    return rows


def main():
    start = time.monotonic()
    lclk = lclk_rows()
    amplitude, counts, picked = segment_rows()
    others = other_rows()
    centres, shifts = centre_rows()
    estimates = estimate_rows(picked)
    segments = [f"{wq_text(segment)} Wq" for segment in SEGMENTS_WQ]

    text = f"""<!-- generated by studies/control_rtl/quiver_loop.py; do not edit -->
# Quiver loop

We step the locked quiver loop with the gate register's code held, as the behavioural regulator testbench
steps it: 0.5 ns steps of the array current less the load into 1 nF, the comparator sampling VOUT on each
rising CLK edge, UP following after the comparator's delay at the corner, the proportional segment on
while UP is high, and the count moving on each LCLK edge by the UP that it captured on the LCLK edge
before. The array is the model's unit table times the width that is on, plus the leakage of the rest. The
code is the multiple of 4 Wq that puts the count nearest to {quiverloop.TARGET_COUNT} when the array
carries the load at 600 mV with the segment on half the time. Each run starts with VOUT at 600 mV and
the count at {quiverloop.TARGET_COUNT}, settles for {quiverloop.SETTLE} CLK periods and is judged over the
next {quiverloop.PERIODS}. Ripple is the greatest VOUT less the least within those periods, and the period
is the mean spacing, in CLK periods, between successive turns of the count from falling to rising. The
model is yanlay/quiverloop.py.

## LCLK rate

The segment is {wq_text(SEGMENT_WQ)} Wq. The count and UP together repeat after the number of CLK periods in
the repeats column, which can be longer than the count's own period where the count turns at unequal
spacings. The last two columns are the same code with no segment.

{markdown_table(["Corner", "Load", "LCLK", "Code (Wq)", "Ripple p-p (mV)", "Period (CLK)", "Repeats (CLK)",
        "Mean count", "UP high", "No segment, ripple (mV)", "No segment, period (CLK)"], lclk)}

## Size of the proportional segment

LCLK is CLK. Each cell is the ripple peak to peak in mV and, in brackets, the period in CLK periods.

{markdown_table(["Corner", "Load", *segments], amplitude)}

The code in Wq and the mean count of the same runs.

{markdown_table(["Corner", "Load", *segments], counts)}

## Other corners

LCLK is CLK and the segment is {wq_text(SEGMENT_WQ)} Wq.

{markdown_table(["Corner", "Load", "Code (Wq)", "Ripple p-p (mV)", "Period (CLK)", "Mean count", "Mean VOUT (mV)"],
       others)}

## Centre of the count

Both runs hold the code chosen for the {wq_text(SEGMENT_WQ)} Wq segment. The balance is the count at which
the array carries the load at 600 mV with the segment on half the time. A segment that is on for a share
of the time carries 4 counts a Wq times that share.

{markdown_table(["Corner", "Load", "Code (Wq)", "Balance", "Mean count, no segment", "Mean count, 1 Wq", "Shift",
        "UP high", "4 x UP high", "Mean VOUT, no segment (mV)", "Mean VOUT, 1 Wq (mV)"], centres)}

The shift runs from {min(shifts):.2f} to {max(shifts):.2f} counts.

## Estimate

With no segment the count ramps by one count each LCLK period, so the loop is a relay driving an
integrator into the 1 nF and the array's own output conductance g, with the output's time constant
tau = C/g and a delay tau_d of 1 + N CLK periods for LCLK = CLK/N (half a period until the comparator
samples, on average (N + 1)/2 periods until the count captures UP, and half an LCLK period for the
count's hold). The cycle closes where atan(w tau) + w tau_d = pi/2, with w in radians a CLK period,
which for tau well above tau_d gives a period P of about 2 pi sqrt(tau tau_d) CLK periods. The count
then ramps over P/(2N) counts, and VOUT, the integral of that ramp of current, swings over about
i_count T P^2 / (16 N C) peak to peak, with T the CLK period and i_count a quarter of the current of one
Wq. With the segment the count and UP alternate every CLK period in step, and VOUT swings over about
(s + 1/4) u T / (2 C), where u is the current of one Wq and s the segment in Wq.

{markdown_table(["Corner", "Load", "LCLK", "Segment (Wq)", "tau (CLK)", "tau_d (CLK)", "Period, estimate",
        "Period, model", "Ripple p-p, estimate (mV)", "Ripple p-p, model (mV)"], estimates)}

At ff_hot and 0.1 mA the code is empty, the count rests at 0 for part of each cycle, and the estimate,
which has no rail, is too large.
"""
    REPORT.write_text(text)
    print(f"wrote {REPORT.relative_to(ROOT)} in {time.monotonic() - start:.1f} s")


if __name__ == "__main__":
    main()
