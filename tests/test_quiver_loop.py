import pytest

from yanlay import quiverloop
from yanlay.controlsim import DECISION_DELAY_NS
from yanlay.quiverloop import Dropout, LoopError, PeriodError, Sample


def sample(vout, vmin, vmax, t_ns=100):
    return Sample(t_ns, vout, vmin, vmax, 16, 0)


# period finder
@pytest.mark.parametrize("cycle, period", [
    ([16, 17, 18, 17], 4),
    ([18, 17, 16, 17], 4),
    ([16, 17, 18, 19, 18, 17], 6),
    ([19, 18, 17, 16, 17, 18], 6),
    ([16, 16, 17, 17, 18, 18, 17, 17], 8),
    ([1, 1, 0, 0], 4),
])
def test_the_period_is_the_spacing_of_turns(cycle, period):
    assert quiverloop.cycle_period(cycle * 4) == period


def test_unequal_cycles_give_their_mean():
    # turns of 4 and 6 samples in both orders
    short, long = [16, 17, 18, 17], [16, 17, 18, 19, 18, 17]
    assert quiverloop.cycle_period((short + long) * 3) == 5
    assert quiverloop.cycle_period((long + short) * 3) == 5


def test_a_count_at_its_rail_keeps_its_direction():
    assert quiverloop.cycle_period([3, 2, 1, 0, 0, 0, 1, 2] * 4) == 8


def test_two_full_cycles_are_enough_and_fewer_raise():
    window = [18, 17, 16, 17] * 3
    assert quiverloop.cycle_period(window) == 4
    with pytest.raises(PeriodError, match="1 full cycles"):
        quiverloop.cycle_period(window[:-2])


@pytest.mark.parametrize("values", [[], [16] * 40, "16171817", [16, 17.5, 18, 17] * 4, [16, "17", 18, 17] * 4,
                                    [16, None, 18] * 4, [30, 31, 32, 31] * 4, [-1, 0, 1, 0] * 4,
                                    [True, False] * 8, (value for value in [16, 17, 18, 17] * 4)])
def test_an_empty_flat_or_garbled_sequence_raises(values):
    with pytest.raises(PeriodError):
        quiverloop.cycle_period(values)


# ripple
def test_the_ripple_takes_the_greatest_high_and_the_least_low_in_either_order():
    first = [sample(600, 590, 612), sample(600, 595, 605)]
    assert quiverloop.peak_to_peak(first) == 22
    assert quiverloop.peak_to_peak(first[::-1]) == 22
    crossed = [sample(600, 585, 603), sample(600, 598, 611)]
    assert quiverloop.peak_to_peak(crossed) == 26
    assert quiverloop.peak_to_peak(crossed[::-1]) == 26


@pytest.mark.parametrize("samples", [[], [sample(616, 590, 612)], [sample(589, 590, 612)], [(600, 590, 612)]])
def test_an_empty_or_garbled_window_raises(samples):
    with pytest.raises(LoopError):
        quiverloop.peak_to_peak(samples)


# loop timing
def test_the_count_moves_two_clk_periods_after_the_decision():
    # VOUT stays low, so every decision from the first edge on is UP
    samples = quiverloop.simulate("tt", 200, segment_wq=0.0, code_wq=0, periods=5, settle=0, vout=0.5)
    assert [s.up for s in samples] == [0, 1, 1, 1, 1]
    assert [s.count for s in samples] == [15, 14, 15, 16, 17]


def test_lclk_at_half_the_clock_captures_up_on_its_own_edges():
    samples = quiverloop.simulate("tt", 200, every=2, segment_wq=0.0, code_wq=0, periods=6, settle=0, vout=0.5)
    assert [s.count for s in samples] == [16, 15, 15, 16, 16, 17]


def test_the_segment_turns_on_a_decision_delay_after_the_edge():
    # a second stepping of the first two periods with the unit table's own interpolation
    table = quiverloop.table_of("tt")
    width = quiverloop.array_wq(1.0)
    load, volts, edges = 300.0, 0.59, []
    for period in range(2):
        for step in range(1, 201):
            up = period == 1 and step * 0.5 > DECISION_DELAY_NS["tt"]
            volts += (table.current(12 + up, volts, width) - load) * 1e-6 * 0.5
        edges.append(volts * 1e3)
    assert edges[0] < 600
    samples = quiverloop.simulate("tt", load, code_wq=8, periods=2, settle=0, vout=0.59, hold_count=True)
    assert [s.vout_mv for s in samples] == pytest.approx(edges, abs=1e-9)


def test_the_open_loop_slope_is_the_net_current_over_one_nanofarad():
    table = quiverloop.table_of("tt")
    # Half a Wq on against 0.5 mA, so that the current's own rise as VOUT falls stays near 0.5 %
    load = 500.0
    (closing,) = quiverloop.simulate("tt", load, segment_wq=0.0, code_wq=0, periods=1, settle=0, count=2,
                                     hold_count=True)
    net_a = (table.current(0.5, 0.6, quiverloop.array_wq(0.0)) - load) * 1e-6
    slope = (closing.vout_mv - 600.0) * 1e-3 / 100e-9
    assert slope == pytest.approx(net_a / 1e-9, rel=0.01)


# code and figures
def test_the_code_puts_the_mean_count_nearest_to_sixteen():
    chosen = quiverloop.predict("tt", 500, periods=200, settle=200)
    assert chosen.code_wq == quiverloop.choose_code("tt", 500)
    assert abs(chosen.mean_count - 16) <= 8
    # A neighbouring code may leave the count at a rail with no cycle to time, so these take the samples.
    for neighbour in (chosen.code_wq - 4, chosen.code_wq + 4):
        counts = [s.count for s in quiverloop.simulate("tt", 500, code_wq=neighbour, periods=200, settle=200)]
        assert abs(sum(counts) / len(counts) - 16) > abs(chosen.mean_count - 16)


def test_the_code_stops_at_the_full_array_and_past_it_is_dropout():
    assert quiverloop.choose_code("sf_cold", 980) == quiverloop.CODE_LIMIT_WQ
    assert quiverloop.predict("sf_cold", 980, periods=100, settle=100).code_wq == quiverloop.CODE_LIMIT_WQ
    with pytest.raises(Dropout):
        quiverloop.predict("sf_cold", 990)


@pytest.mark.parametrize("code_wq", [-4, 2, 340, 8.0])
def test_a_held_code_off_the_fine_steps_raises(code_wq):
    with pytest.raises(LoopError):
        quiverloop.simulate("tt", 500, code_wq=code_wq, periods=1, settle=0)


def test_the_segment_damps_the_slow_cycle_at_ff_hot():
    bare = quiverloop.predict("ff_hot", 100, segment_wq=0.0)
    damped = quiverloop.predict("ff_hot", 100, segment_wq=1.0)
    assert damped.amplitude_mv * 4 < bare.amplitude_mv
    assert 30 < bare.amplitude_mv < 150
    assert damped.period_clk < bare.period_clk


@pytest.mark.parametrize("arguments", [dict(every=0), dict(segment_wq=-0.25), dict(load_ua=float("nan")),
                                       dict(count=32), dict(periods=0), dict(settle=-1)])
def test_bad_arguments_raise(arguments):
    call = dict(corner="tt", load_ua=500, periods=1, settle=0)
    call.update(arguments)
    with pytest.raises(LoopError):
        quiverloop.simulate(**call)


def test_an_unknown_corner_raises():
    with pytest.raises(LoopError, match="nokit"):
        quiverloop.simulate("nokit", 500, periods=1, settle=0)
    with pytest.raises(LoopError, match="nokit"):
        quiverloop.predict("nokit", 500)
