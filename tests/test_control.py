import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from yanlay import controlsim, synthesis

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff/pending"
CONTROL_CASES = ROOT / "tests/cases/control"
# what a run of the testbench reads
CONTROL_PARTS = ("rtl", "tests/rtl", "tests/cases/control")
CORNERS = controlsim.CORNERS
START_LOADS_UA = (500, 1000)
STARTUP_LIMIT_US = 5.0
STARTUP_GOAL_US = 1.5
RIPPLE_LIMIT_MV = 20.0
RIPPLE_GOAL_MV = 5.0
RIPPLE_PERIODS = 100
# the regulated rows' 3 % window around 0.6 V
REGULATED_MV = (582.0, 618.0)
STEP_UP_NS, STEP_DOWN_NS = 30000, 60000
EN_OFF_NS, EN_ON_NS = 25000, 35000
MOVE_NS = 20000
# about 0.5 mA, in Wq at 0.6 V
MOVE_LOADS_WQ = {"tt": 18, "ss": 31}
RAMP_NS, RAMP_LENGTH_NS = 30000, 100000
FULL = "fff"
EMPTY = "000"

# failing cases, each with its row in signoff/pending
MISSES = {"load_step_ff_hot": "yanlay:miss:control_load_step_ff_hot",
          "offset_-10": "yanlay:miss:control_startup_offset_minus_10"}


def case(corner, events, stop_ns, cclk_every=None, seed=1, offset_mv=0.0):
    every = controlsim.CCLK_PERIODS[corner] if cclk_every is None else cclk_every
    return corner, controlsim.stimulus(corner, every, seed, offset_mv, stop_ns, events)


def scenarios():
    found = {}
    for corner in CORNERS:
        for load in START_LOADS_UA:
            found[f"startup_{corner}_{load}"] = case(corner, controlsim.start_events(load), 40000)
        found[f"wake_{corner}"] = case(corner, controlsim.start_events(500) + [(EN_OFF_NS, "en", 0),
                                                                                (EN_ON_NS, "en", 1)], 60000)
        # 66 to 104 Wq passes a medium-to-coarse carry at 80 Wq and a fine-to-medium carry at 96 Wq
        found[f"carry_{corner}"] = case(corner, controlsim.start_events(66, "load_wq")
                                        + [(RAMP_NS, "ramp_wq", 104, RAMP_LENGTH_NS)],
                                        RAMP_NS + RAMP_LENGTH_NS + 10000)
    found["dropout"] = case("sf_cold", controlsim.start_events(1100), 30000)
    found["dropout_forced"] = case("sf_cold", [(0, "reset_b", 0), (200, "load_ua", 1100), (200, "reset_b", 1),
                                               (300, "force_on", 1)], 30000)
    for corner in ("ss", "ff_hot"):
        found[f"load_step_{corner}"] = case(corner, controlsim.start_events(100) + [(STEP_UP_NS, "load_ua", 500),
                                                                                     (STEP_DOWN_NS, "load_ua", 100)],
                                            90000)
    for corner in ("ff_hot", "fs_hot"):
        found[f"empty_{corner}"] = case(corner, controlsim.start_events(100), 40000)
    for corner, load in MOVE_LOADS_WQ.items():
        # one fine segment more load than the start-up settled on
        found[f"one_move_{corner}"] = case(corner, controlsim.start_events(load, "load_wq")
                                           + [(MOVE_NS, "load_wq", load + 4)], 50000)
    found["reset"] = case("tt", controlsim.start_events(500) + [(1200, "reset_b", 0), (1500, "reset_b", 1)], 20000)
    for offset in (10, -10):
        found[f"offset_{offset:+d}"] = case("tt", controlsim.start_events(500), 20000, offset_mv=offset)
    found["random_cclk"] = case("tt", controlsim.start_events(500), 30000, cclk_every=0, seed=7)
    return found


@pytest.fixture(scope="module")
def traces(tmp_path_factory):
    runs = tmp_path_factory.mktemp("control")

    def simulate(item):
        name, (corner, text) = item
        return name, controlsim.run(runs / name, controlsim.sources(ROOT), text, None,
                                    controlsim.include_dirs(ROOT))

    with ThreadPoolExecutor(os.cpu_count()) as pool:
        return dict(pool.map(simulate, scenarios().items()))


def listed(name):
    marks = [pytest.mark.xfail(strict=True, reason=f"listed miss {MISSES[name]}")] if name in MISSES else []
    return pytest.param(name, marks=marks)


def test_every_miss_is_listed_in_pending():
    text = PENDING.read_text()
    for key in MISSES.values():
        assert key in text


def states_after(trace, t_ns):
    return [edge.state for edge in trace.edges if edge.t_ns > t_ns]


# start-up
@pytest.mark.parametrize("load", START_LOADS_UA)
@pytest.mark.parametrize("corner", CORNERS)
def test_startup_settles_within_five_microseconds(traces, corner, load):
    trace = traces[f"startup_{corner}_{load}"]
    figure = controlsim.startup(trace, controlsim.ENABLE_NS)
    judged = trace.at(figure.judge_ns)
    print(f"startup {corner} {load} uA: {figure.startup_us} us, RUN at {figure.run_ns} ns, "
          f"judged to {figure.judge_ns} ns, code {judged.code.text} count {judged.count}, goal {STARTUP_GOAL_US} us")
    assert figure.startup_us is not None and figure.startup_us <= STARTUP_LIMIT_US
    assert judged.run and judged.owner
    assert judged.code == judged.ctrl_code
    # the warm state of a steady-state deck, whose quiver count must lie in the lock band unless in dropout
    assert judged.code.text == FULL or 6 <= judged.count <= 25


def test_search_bias_at_ss_locks_once(traces):
    trace = traces["startup_ss_500"]
    locks = controlsim.rises(trace, "locked", after=controlsim.ENABLE_NS)
    print(f"ss 500 uA: LOCKED rose at {locks} ns over {trace.end_ns} ns")
    assert len(locks) == 1
    assert set(states_after(trace, locks[0])) == {"lock"}


@pytest.mark.parametrize("corner", CORNERS)
def test_steady_ripple_at_half_a_milliamp(traces, corner):
    trace = traces[f"startup_{corner}_500"]
    figure = controlsim.startup(trace, controlsim.ENABLE_NS)
    ripple = controlsim.ripple(trace, figure.judge_ns, RIPPLE_PERIODS)
    print(f"ripple {corner} 500 uA: {ripple:.2f} mV peak to peak over {RIPPLE_PERIODS} CLK periods "
          f"from {figure.judge_ns} ns, goal {RIPPLE_GOAL_MV} mV")
    assert ripple < RIPPLE_LIMIT_MV


def test_startup_with_a_drawn_cclk_period(traces):
    trace = traces["random_cclk"]
    figure = controlsim.startup(trace, controlsim.ENABLE_NS)
    cclk = [edge.t_ns for edge in trace.edges if edge.cclk]
    gaps = sorted({(later - earlier) // controlsim.CLOCK_PERIOD_NS for earlier, later in zip(cclk, cclk[1:])})
    ripple = controlsim.ripple(trace, figure.judge_ns, RIPPLE_PERIODS)
    print(f"tt 500 uA, CCLK drawn from seed 7: {figure.startup_us} us, ripple {ripple:.2f} mV, "
          f"CCLK gaps {gaps} CLK periods")
    assert figure.startup_us is not None and figure.startup_us <= STARTUP_LIMIT_US
    assert ripple < RIPPLE_LIMIT_MV
    # the draw gives both short and long periods, and RUN keeps them at eight or more
    assert min(gaps) < 8 and max(gaps) > 8


# dropout and saturation
def test_dropout_turns_every_segment_on(traces):
    trace, forced = traces["dropout"], traces["dropout_forced"]
    last = trace.edges[-1]
    locks = controlsim.rises(trace, "locked", after=controlsim.ENABLE_NS)
    print(f"dropout sf_cold 1.1 mA: {last.vout_mv:.3f} mV with the loop, {forced.edges[-1].vout_mv:.3f} mV "
          f"forced on, code {last.code.text} count {last.count}")
    assert last.code.text == FULL and last.count == controlsim.QUIVER_COUNTS - 1
    assert len(locks) == 1 and set(states_after(trace, locks[0])) == {"lock"}
    assert abs(last.vout_mv - forced.edges[-1].vout_mv) <= 0.5


@pytest.mark.parametrize("corner", ("ff_hot", "fs_hot"))
def test_empty_code_makes_no_move_past_empty(traces, corner):
    trace = traces[f"empty_{corner}"]
    locks = controlsim.rises(trace, "locked", after=controlsim.ENABLE_NS)
    assert locks, "the engine never locked"
    after = [edge for edge in trace.edges if edge.t_ns >= locks[0]]
    tail = after[-RIPPLE_PERIODS:]
    print(f"empty code {corner} 100 uA: VOUT {min(e.vmin_mv for e in tail):.1f} to "
          f"{max(e.vmax_mv for e in tail):.1f} mV, mean {sum(e.vout_mv for e in tail) / len(tail):.1f} mV, "
          f"quiver count {min(e.count for e in tail)} to {max(e.count for e in tail)} over the last "
          f"{RIPPLE_PERIODS} periods")
    assert {edge.code.text for edge in after} == {EMPTY} and {edge.ctrl_code.text for edge in after} == {EMPTY}
    # a move past empty would come with a move by 16
    assert all(abs(later.count - earlier.count) <= 1 for earlier, later in zip(after, after[1:]))
    assert len(locks) == 1


@pytest.mark.parametrize("corner", ("tt", "ss"))
def test_one_quiver_saturation_gives_one_fine_move(traces, corner):
    trace = traces[f"one_move_{corner}"]
    assert trace.at(MOVE_NS).owner, "the controller does not own the gate register when the load steps"
    moves = controlsim.code_moves(trace, MOVE_NS, trace.end_ns)
    carried = any(edge.count >= 26 for edge in trace.edges if edge.t_ns > MOVE_NS)
    print(f"one move {corner}: moves {moves}, quiver reached 26 or more: {carried}")
    assert carried
    assert [(new - old) for _, old, new in moves] == [4]
    assert all(edge.owner for edge in trace.edges if edge.t_ns >= MOVE_NS)


@pytest.mark.parametrize("corner", CORNERS)
def test_carries_never_lower_the_current(traces, corner):
    trace = traces[f"carry_{corner}"]
    unit = float(trace.parameters["unit_ua"])
    kinds = set()
    ramp = [edge for edge in trace.edges if edge.t_ns >= RAMP_NS]
    for earlier, later in zip(ramp, ramp[1:]):
        if later.code == earlier.code:
            continue
        if later.wq > earlier.wq:
            # the carry keeps the total, and only the quiver's own count of that edge moves it
            total = later.wq + later.quiver_wq - earlier.wq - earlier.quiver_wq
            current = later.array_ua - earlier.array_ua
            where = f"{later.t_ns} ns: {earlier.code.text} to {later.code.text}"
            assert abs(total) <= 0.25, where
            assert current >= -0.25 * unit * 1.01, where
        old, new = earlier.code.levels, later.code.levels
        if new[1] == old[1] + 1 and old[2] == 4:
            kinds.add("fine into medium")
        if new[0] == old[0] + 1 and old[1] == 4 and old[2] == 4:
            kinds.add("medium into coarse")
    print(f"carries {corner}: {sorted(kinds)} over a ramp of 66 to 104 Wq")
    assert kinds == {"fine into medium", "medium into coarse"}


# load steps
@pytest.mark.parametrize("name", [listed(f"load_step_{corner}") for corner in ("ss", "ff_hot")])
def test_load_step_returns_to_the_window(traces, name):
    trace = traces[name]
    last = trace.edges[-1].t_ns
    up = controlsim.settle_time(trace, *REGULATED_MV, STEP_UP_NS, STEP_DOWN_NS)
    down = controlsim.settle_time(trace, *REGULATED_MV, STEP_DOWN_NS, last)
    takes = [edge.t_ns for earlier, edge in zip(trace.edges, trace.edges[1:]) if earlier.owner and not edge.owner]
    low = min(edge.vmin_mv for edge in trace.edges if STEP_UP_NS < edge.t_ns <= STEP_DOWN_NS)
    high = max(edge.vmax_mv for edge in trace.edges if edge.t_ns > STEP_DOWN_NS)
    print(f"{name}: 0.1 to 0.5 mA back in the 3 % window after "
          f"{'never' if up is None else f'{(up - STEP_UP_NS) / 1000:.2f} us'} (least {low:.1f} mV), 0.5 to 0.1 mA "
          f"after {'never' if down is None else f'{(down - STEP_DOWN_NS) / 1000:.2f} us'} (greatest {high:.1f} mV), "
          f"engine took the gate register back at {takes} ns")
    # the testbench fails the run when the gate register takes a load that its owner did not ask for
    assert up is not None and down is not None
    # a limit cycle that happens to sit inside for the last periods of the run is not a return
    assert down <= last - RIPPLE_PERIODS * controlsim.CLOCK_PERIOD_NS


# EN and RESET_B
@pytest.mark.parametrize("corner", CORNERS)
def test_wake_up_keeps_the_codes(traces, corner):
    trace = traces[f"wake_{corner}"]
    before = trace.at(EN_OFF_NS)
    asleep = [edge for edge in trace.edges if EN_OFF_NS < edge.t_ns <= EN_ON_NS]
    figure = controlsim.startup(trace, EN_ON_NS)
    print(f"wake-up {corner} 500 uA: {figure.startup_us} us after 10 us with EN low, code {before.code.text}, "
          f"stretch row 1 us")
    assert before.owner and before.code == before.ctrl_code
    assert {(edge.code.text, edge.ctrl_code.text) for edge in asleep} == {(before.code.text, before.ctrl_code.text)}
    assert figure.startup_us is not None


def test_reset_in_the_search_clears_every_register(traces):
    trace = traces["reset"]
    cleared = [edge for edge in trace.edges if 1225 < edge.t_ns <= 1525]
    assert cleared and {edge.state for edge in trace.edges if 1000 < edge.t_ns <= 1200} == {"search"}
    for edge in cleared:
        assert (edge.count, edge.code.text, edge.ctrl_code.text, edge.owner, edge.run, edge.locked, edge.state) == \
            (0, EMPTY, EMPTY, 0, 0, 0, "idle")
    # and the next start-up works
    figure = controlsim.startup(trace, 1500)
    print(f"reset in the search at tt: cleared over {len(cleared)} edges, next start-up {figure.startup_us} us")
    assert figure.startup_us is not None and figure.startup_us <= STARTUP_LIMIT_US


# comparator offset
@pytest.mark.parametrize("offset", (10, -10))
def test_offset_moves_the_output_by_the_offset(traces, offset):
    trace = traces[f"offset_{offset:+d}"]
    figure = controlsim.startup(trace, controlsim.ENABLE_NS)
    edges = controlsim.periods_after(trace, figure.judge_ns, RIPPLE_PERIODS)
    low, high = min(e.vmin_mv for e in edges), max(e.vmax_mv for e in edges)
    mean = controlsim.mean_vout(trace, figure.judge_ns, RIPPLE_PERIODS)
    print(f"offset {offset:+d} mV at tt: VOUT {low:.2f} to {high:.2f} mV, mean {mean:.2f} mV, "
          f"start-up {figure.startup_us} us")
    margin = 12 - abs(offset)
    assert 600 + offset - margin <= low and high <= 600 + offset + margin


@pytest.mark.parametrize("name", [listed(f"offset_{offset:+d}") for offset in (10, -10)])
def test_startup_with_an_offset_at_the_band_edge(traces, name):
    # the comparator's offset band reaches about 10 mV either way, so a die there must start up as well
    figure = controlsim.startup(traces[name], controlsim.ENABLE_NS)
    print(f"start-up at tt, 500 uA, {name}: {figure.startup_us} us")
    assert figure.startup_us is not None and figure.startup_us <= STARTUP_LIMIT_US


# the monitors of the testbench
def test_monitor_catches_a_load_that_the_owner_did_not_ask_for(tmp_path, patched_copy):
    copy = patched_copy(CONTROL_CASES / "owner_ignored.patch", CONTROL_PARTS)
    corner, text = scenarios()["load_step_ss"]
    with pytest.raises(controlsim.SimulationError, match="gate register took"):
        controlsim.run(tmp_path / "run", controlsim.sources(copy), text, None, controlsim.include_dirs(copy))


def test_monitor_catches_a_register_left_out_of_reset(tmp_path, patched_copy):
    copy = patched_copy(CONTROL_CASES / "skip_not_reset.patch", CONTROL_PARTS)
    corner, text = scenarios()["reset"]
    with pytest.raises(controlsim.SimulationError, match="not clear with RESET_B low"):
        controlsim.run(tmp_path / "run", controlsim.sources(copy), text, None, controlsim.include_dirs(copy))


# second calculations of the model
def unit_table(corner):
    text = (CONTROL_CASES / "unit_currents.vh").read_text()
    points = int(re.search(r"UNIT_POINTS = (\d+);", text).group(1))
    step = float(re.search(r"UNIT_STEP_V = ([\d.e+-]+);", text).group(1))
    base = CORNERS.index(corner) * points
    found = {name: {} for name in ("on", "off")}
    for name, index, value in re.findall(r"unit_(on|off)\[(\d+)\] = ([-\d.e+]+);", text):
        if base <= int(index) < base + points:
            found[name][int(index) - base] = float(value)
    assert len(found["on"]) == len(found["off"]) == points

    def current(on_wq, volts):
        position = min(max(volts / step, 0.0), points - 1.000001)
        index, share = int(position), position - int(position)
        per = {name: found[name][index] * (1 - share) + found[name][index + 1] * share for name in found}
        return on_wq * per["on"] + (ARRAY_WQ - on_wq) * per["off"]
    return current


ARRAY_WQ = 343.75


def test_output_falls_at_the_load_over_one_nanofarad(traces):
    # 0.5 mA out of 1 nF with every switch off is 50 mV in each 100 ns CLK period
    trace = traces["wake_tt"]
    edges = [edge for edge in trace.edges if EN_OFF_NS + 100 < edge.t_ns <= EN_OFF_NS + 1000]
    falls = [earlier.vout_mv - later.vout_mv for earlier, later in zip(edges, edges[1:]) if later.vout_mv > 0]
    print(f"fall with EN low at tt: {falls[:4]} mV a period, 50 mV calculated")
    assert len(falls) >= 4 and all(abs(fall - 50.0) <= 0.5 for fall in falls)


def test_charge_follows_the_current_table(traces):
    # every segment on from the charge's first edge, stepped here by 0.1 ns against the testbench's 0.5 ns
    trace = traces["dropout"]
    charge = [edge for edge in trace.edges if edge.state == "charge"]
    current = unit_table("sf_cold")
    volts, t_ns, predicted = charge[0].vout_mv * 1e-3, charge[0].t_ns, []
    for edge in charge[1:6]:
        while t_ns < edge.t_ns - 1e-9:
            volts += (current(ARRAY_WQ, volts) - 1100.0) * 1e-6 * 0.1
            t_ns += 0.1
        predicted.append((edge.t_ns, edge.vout_mv, volts * 1e3))
    print(f"charge at sf_cold, 1.1 mA: {[(t, round(v, 2), round(p, 2)) for t, v, p in predicted]} "
          "(ns, testbench mV, calculated mV)")
    assert all(abs(got - want) <= 0.01 * want + 0.5 for _, got, want in predicted)


def test_ripple_matches_a_second_model_of_the_quiver_loop(traces):
    # the locked loop at tt with the code held, as a plain Python model of count, comparator and 1 nF
    trace = traces["startup_tt_500"]
    figure = controlsim.startup(trace, controlsim.ENABLE_NS)
    edges = controlsim.periods_after(trace, figure.judge_ns, RIPPLE_PERIODS)
    assert not controlsim.code_moves(trace, figure.judge_ns, edges[-1].t_ns), "the window holds a fine move"
    first = trace.at(figure.judge_ns)
    current = unit_table("tt")
    volts, count, up = first.vout_mv * 1e-3, first.count, first.up
    low = high = volts
    for _ in range(RIPPLE_PERIODS):
        for tick in range(1000):
            if tick == 500:
                decided = volts < 0.6
            volts += (current(first.code.wq + count / 4, volts) - 500.0) * 1e-6 * 0.1
            low, high = min(low, volts), max(high, volts)
        up = decided
        count = min(count + 1, 31) if up else max(count - 1, 0)
    icarus = controlsim.ripple(trace, figure.judge_ns, RIPPLE_PERIODS)
    second = (high - low) * 1e3
    print(f"ripple at tt, 0.5 mA: {icarus:.2f} mV in the testbench, {second:.2f} mV in the second model")
    assert abs(icarus - second) <= 0.15 * icarus


def test_mapped_controller_gives_the_same_startup(tmp_path, traces):
    # the hd netlist of the controller in place of its RTL, with the kit's functional cell models
    netlist, counts = synthesis.controller_netlist(ROOT / "rtl", tmp_path / "synthesis")
    sources = [path for path in controlsim.sources(ROOT) if path.name != "controller.v"]
    sources += [netlist, *synthesis.hd_models()]
    corner, text = scenarios()["startup_tt_500"]
    mapped = controlsim.run(tmp_path / "run", sources, text, None, controlsim.include_dirs(ROOT),
                            ("FUNCTIONAL", "UNIT_DELAY=#1", "MAPPED_CONTROLLER"))
    rtl = traces["startup_tt_500"]
    # The trace samples 0.1 ns after each edge, before the cell models' unit delays have passed, so the
    # mapped controller's outputs are compared one edge later.
    late = ("ctrl_code", "run")
    differ = [edge.t_ns for previous, edge, other in zip(rtl.edges, rtl.edges[1:], mapped.edges[1:])
              if any(getattr(edge, name) != getattr(other, name) for name in controlsim.FIELDS if name not in late)
              or any(getattr(previous, name) != getattr(other, name) for name in late)]
    print(f"mapped controller, {sum(counts.values())} hd cells: {len(mapped.edges)} edges, first difference "
          f"at {differ[:1]} ns")
    assert len(mapped.edges) == len(rtl.edges) and not differ
