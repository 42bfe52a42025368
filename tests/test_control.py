import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from yanlay import controlsim, quiverloop, synthesis

ROOT = Path(__file__).resolve().parent.parent
TABLES = controlsim.read_unit_tables(ROOT / controlsim.UNIT_TABLES)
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
STEADY_PERIODS = 64
JUDGED_PERIODS = 20
# Clock nets that may pulse on every LCLK edge in steady state: the capture flip-flop of UP with the count's
# bit 0, the count's upper bits, and the pacer's dividers, which count CLK edges and LCLK edges.
EVERY_EDGE_NETS = ("clk", "lclk", "count_1", "count_2", "count_3", "count_4", "divider", "since", "launch_0",
                   "launch_1", "launch_2", "launch_3", "reversal")
ENGINE_NET = "engine"
ALL_FLOPS = 76
# A net outside EVERY_EDGE_NETS opens on a move, a CCLK edge or the timer's count, at most this share of edges.
GATED_SHARE = 0.25
# the regulated rows' 3 % window around 0.6 V
REGULATED_MV = (582.0, 618.0)
STEP_UP_NS, STEP_DOWN_NS = 30000, 60000
# a step from the light load that the controller's fine moves cannot follow, larger at ff_hot where they are
REACQUIRE_NS, REACQUIRE_STOP_NS = 30000, 60000
REACQUIRE_UA = {"tt": 800, "ss": 800, "ff_hot": 1000, "sf_cold": 800, "fs_hot": 800}
# A light load that lets the engine lock again within one CCLK period of a take (design review of the engine's
# power domain, finding 1), and the load back
DROP_NS, DROP_UA, RISE_NS, DROP_STOP_NS = 20000, 50, 40000, 80000
DROP_CORNERS = ("tt", "ss")
# EN falls in the footer's power-up hold and rises again
GLITCH_EN_NS, GLITCH_OFF_NS, GLITCH_ON_NS = 300, 500, 3000
EN_OFF_NS, EN_ON_NS = 25000, 35000
MOVE_NS = 20000
# about 0.5 mA, in Wq at 0.6 V
MOVE_LOADS_WQ = {"tt": 18, "ss": 31}
RAMP_NS, RAMP_LENGTH_NS = 30000, 100000
FULL = "fff"
EMPTY = "000"

LIGHT_LOAD_UA = 100
OFFSETS_MV = (10, -10)
# the lvt replica's delay that holds LCLK at every second and every fourth CLK edge
HELD_RATIOS = {2: 150, 4: 350}
HELD_CORNERS = ("ss", "sf_cold")
# the replica's end and the hd replica's DONE swept over one CLK period
SWEEP_STEPS = 8
SWEEP_CORNER = "tt"

# failing cases, each with its row in signoff/pending
MISSES = {name: f"yanlay:miss:control_{name.replace('-', 'minus_').replace('+', 'plus_')}" for name in (
    "startup_ss_ratio_2_500", "startup_ss_ratio_4_500", "startup_ss_ratio_4_1000", "load_step_sf_cold",
    "load_step_ss_ratio_4", "load_step_sf_cold_ratio_2", "load_step_sf_cold_ratio_4", "offset_ss_-10",
    "offset_ff_hot_-10", "offset_sf_cold_+10", "offset_sf_cold_-10", "offset_fs_hot_+10", "offset_fs_hot_-10",
    "reacquire_sf_cold")}


def case(corner, events, stop_ns, cclk_every=None, seed=1, offset_mv=0.0, replica_ns=None,
         done_phase_ns=controlsim.DONE_PHASE_NS):
    every = controlsim.CCLK_PERIODS[corner] if cclk_every is None else cclk_every
    return corner, controlsim.stimulus(corner, every, seed, offset_mv, stop_ns, events, replica_ns, done_phase_ns)


def sweep_point(step):
    """The lvt replica's delay and DONE's phase of one sweep step, each a sixteenth of a period off the edges."""
    phase = controlsim.CLOCK_PERIOD_NS * (2 * step + 1) / (2 * SWEEP_STEPS)
    return 50 + phase, phase


def load_step_events():
    return controlsim.start_events(LIGHT_LOAD_UA) + [(STEP_UP_NS, "load_ua", 500), (STEP_DOWN_NS, "load_ua", 100)]


def scenarios():
    found = {}
    for corner in CORNERS:
        for load in START_LOADS_UA:
            found[f"startup_{corner}_{load}"] = case(corner, controlsim.start_events(load), 40000)
        found[f"steady_{corner}"] = case(corner, controlsim.start_events(LIGHT_LOAD_UA), 40000)
        found[f"load_step_{corner}"] = case(corner, load_step_events(), 90000)
        for offset in OFFSETS_MV:
            found[f"offset_{corner}_{offset:+d}"] = case(corner, controlsim.start_events(500), 40000,
                                                         offset_mv=offset)
        found[f"wake_{corner}"] = case(corner, controlsim.start_events(500) + [(EN_OFF_NS, "en", 0),
                                                                                (EN_ON_NS, "en", 1)], 60000)
        found[f"reacquire_{corner}"] = case(corner, controlsim.start_events(LIGHT_LOAD_UA)
                                            + [(REACQUIRE_NS, "load_ua", REACQUIRE_UA[corner])], REACQUIRE_STOP_NS)
        # EN low in the power-up hold of the first EN, and again in that of the wake-up
        found[f"en_glitch_{corner}"] = case(corner, controlsim.start_events(500)[:-1] + [
            (GLITCH_EN_NS, "en", 1), (GLITCH_OFF_NS, "en", 0), (GLITCH_ON_NS, "en", 1),
            (EN_OFF_NS, "en", 0), (EN_ON_NS, "en", 1), (EN_ON_NS + 200, "en", 0), (EN_ON_NS + 2000, "en", 1)],
            60000)
        # 66 to 104 Wq passes a medium-to-coarse carry at 80 Wq and a fine-to-medium carry at 96 Wq
        found[f"carry_{corner}"] = case(corner, controlsim.start_events(66, "load_wq")
                                        + [(RAMP_NS, "ramp_wq", 104, RAMP_LENGTH_NS)],
                                        RAMP_NS + RAMP_LENGTH_NS + 10000)
    found["dropout"] = case("sf_cold", controlsim.start_events(1100), 30000)
    found["dropout_forced"] = case("sf_cold", [(0, "reset_b", 0), (200, "load_ua", 1100), (200, "reset_b", 1),
                                               (300, "force_on", 1)], 30000)
    for corner in HELD_CORNERS:
        for ratio, replica in HELD_RATIOS.items():
            held = f"{corner}_ratio_{ratio}"
            for load in START_LOADS_UA:
                found[f"startup_{held}_{load}"] = case(corner, controlsim.start_events(load), 40000, replica_ns=replica)
            found[f"steady_{held}"] = case(corner, controlsim.start_events(LIGHT_LOAD_UA), 40000, replica_ns=replica)
            found[f"load_step_{held}"] = case(corner, load_step_events(), 90000, replica_ns=replica)
    for step in range(SWEEP_STEPS):
        replica, phase = sweep_point(step)
        found[f"sweep_{step}"] = case(SWEEP_CORNER, controlsim.start_events(66, "load_wq")
                                      + [(RAMP_NS, "ramp_wq", 104, RAMP_LENGTH_NS)], RAMP_NS + RAMP_LENGTH_NS + 10000,
                                      replica_ns=replica, done_phase_ns=phase)
    for corner in DROP_CORNERS:
        found[f"drop_{corner}"] = case(corner, controlsim.start_events(300) + [(DROP_NS, "load_ua", DROP_UA),
                                                                              (RISE_NS, "load_ua", 300)], DROP_STOP_NS)
    for corner, load in MOVE_LOADS_WQ.items():
        # one fine segment more load than the start-up settled on
        found[f"one_move_{corner}"] = case(corner, controlsim.start_events(load, "load_wq")
                                           + [(MOVE_NS, "load_wq", load + 4)], 50000)
    found["reset"] = case("tt", controlsim.start_events(500) + [(1200, "reset_b", 0), (1500, "reset_b", 1)], 20000)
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


# the engine rests in lock until the footer turns its domain off
LOCKED_STATES = {"lock", "hold", "off"}


def changes(trace, field, start=0, end=None):
    """(t_ns, value) at each edge after start and by end where the bit field changes."""
    end = trace.edges[-1].t_ns if end is None else end
    return [(edge.t_ns, getattr(edge, field)) for previous, edge in zip(trace.edges, trace.edges[1:])
            if start < edge.t_ns <= end and getattr(edge, field) != getattr(previous, field)]


def takes(trace, start=0):
    """Times in ns of the edges after start where the engine takes the gate register back from the controller."""
    return [t_ns for t_ns, owner in changes(trace, "owner", start) if not owner]


def check_domain_cycle(trace, start, end):
    """The footer turns on after start, the engine wakes only after its power-up hold, and the footer is off
    again by end once the controller owns the gate register. Returns the switches."""
    switches = changes(trace, "footer", start, end)
    hold = int(trace.parameters["power_up"])
    assert switches and switches[0][1] == 1, f"{trace.source}: the footer never turns on after {start} ns"
    assert switches[-1][1] == 0, f"{trace.source}: the footer is still on at {end} ns"
    for t_ns, on in switches:
        if on:
            waking = [edge for edge in trace.edges if t_ns <= edge.t_ns < t_ns + hold * controlsim.CLOCK_PERIOD_NS]
            assert all(not edge.awake for edge in waking), f"{trace.source}: the engine wakes within the hold"
    assert trace.at(end).owner
    return switches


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
    # the domain was off before EN, powered for the acquisition and off again once the controller took over
    assert not trace.at(controlsim.ENABLE_NS).footer
    switches = check_domain_cycle(trace, controlsim.ENABLE_NS, figure.judge_ns)
    print(f"  footer switched at {switches} ns")
    # the warm state of a steady-state deck, whose quiver count must lie in the lock band unless in dropout
    assert judged.code.text == FULL or 6 <= judged.count <= 25


def test_search_bias_at_ss_locks_once(traces):
    trace = traces["startup_ss_500"]
    locks = controlsim.rises(trace, "locked", after=controlsim.ENABLE_NS)
    print(f"ss 500 uA: LOCKED rose at {locks} ns over {trace.end_ns} ns")
    assert len(locks) == 1
    assert set(states_after(trace, locks[0])) <= LOCKED_STATES


@pytest.mark.parametrize("load", START_LOADS_UA)
@pytest.mark.parametrize("corner", CORNERS)
def test_steady_ripple(traces, corner, load):
    trace = traces[f"startup_{corner}_{load}"]
    figure = controlsim.startup(trace, controlsim.ENABLE_NS)
    ripple = controlsim.ripple(trace, figure.judge_ns, RIPPLE_PERIODS)
    print(f"ripple {corner} {load} uA: {ripple:.2f} mV peak to peak over {RIPPLE_PERIODS} CLK periods "
          f"from {figure.judge_ns} ns, goal {RIPPLE_GOAL_MV} mV")
    assert ripple < RIPPLE_LIMIT_MV


def light_load_window(trace):
    """The last RIPPLE_PERIODS periods of a run at the light load, after LOCKED has risen."""
    locks = controlsim.rises(trace, "locked", after=controlsim.ENABLE_NS)
    assert locks, f"{trace.source}: the engine never locked"
    edges = trace.edges[-RIPPLE_PERIODS:]
    assert edges[0].t_ns > locks[0], f"{trace.source}: the judged periods begin before the lock"
    return edges


@pytest.mark.parametrize("name", [listed(f"steady_{corner}") for corner in CORNERS]
                         + [listed(f"steady_{corner}_ratio_{ratio}") for corner in HELD_CORNERS
                            for ratio in HELD_RATIOS])
def test_light_load_stays_in_the_window(traces, name):
    edges = light_load_window(traces[name])
    low, high = min(edge.vmin_mv for edge in edges), max(edge.vmax_mv for edge in edges)
    counts = [edge.count for edge in edges]
    print(f"{name} at {LIGHT_LOAD_UA} uA: VOUT {low:.2f} to {high:.2f} mV, {high - low:.2f} mV peak to peak, "
          f"count {min(counts)} to {max(counts)}, code {edges[-1].code.text}, LCLK every {edges[-1].ratio} CLK edges")
    assert REGULATED_MV[0] <= low and high <= REGULATED_MV[1]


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


@pytest.mark.parametrize("name", [listed(f"startup_{corner}_ratio_{ratio}_{load}") for corner in HELD_CORNERS
                                  for ratio in HELD_RATIOS for load in START_LOADS_UA])
def test_startup_with_lclk_held_slower(traces, name):
    trace = traces[name]
    figure = controlsim.startup(trace, controlsim.ENABLE_NS)
    judged = trace.at(figure.judge_ns)
    ratios = {edge.ratio for edge in trace.edges if edge.t_ns > controlsim.ENABLE_NS + 1000}
    print(f"{name}: {figure.startup_us} us, RUN at {figure.run_ns} ns, code {judged.code.text} count {judged.count}, "
          f"LCLK every {sorted(ratios)} CLK edges")
    assert len(ratios) == 1
    assert figure.startup_us is not None and figure.startup_us <= STARTUP_LIMIT_US


# the replicas' ends swept over the CLK period
@pytest.mark.parametrize("step", range(SWEEP_STEPS))
def test_replica_end_anywhere_in_the_period(traces, step):
    # The testbench fails the run on any LCLK or CCLK phase shorter than 50 ns, so a run that returns has none.
    trace = traces[f"sweep_{step}"]
    replica, phase = sweep_point(step)
    moves = controlsim.code_moves(trace, RAMP_NS, trace.end_ns)
    unmatched = controlsim.unmatched_moves(trace, RAMP_NS, trace.end_ns)
    ratios = sorted({edge.ratio for edge in trace.edges if edge.t_ns > RAMP_NS})
    print(f"sweep {step}: lvt replica {replica} ns, DONE {phase} ns into the period, LCLK every {ratios} CLK edges, "
          f"{len(moves)} fine moves on the ramp, {len(unmatched)} without their move by 16")
    assert len(moves) >= 8
    assert unmatched == []


def test_the_ratio_follows_the_replica(traces):
    found = {step: {edge.ratio for edge in traces[f"sweep_{step}"].edges if edge.t_ns > RAMP_NS}
             for step in range(SWEEP_STEPS)}
    print(f"LCLK ratio over the sweep: {found}")
    assert found == {step: {1 if sweep_point(step)[0] < controlsim.CLOCK_PERIOD_NS else 2}
                     for step in range(SWEEP_STEPS)}


def test_clock_edges_that_reach_each_flop_in_steady_state(traces):
    trace = traces["startup_tt_500"]
    figure = controlsim.startup(trace, controlsim.ENABLE_NS)
    edges = controlsim.periods_after(trace, figure.judge_ns, STEADY_PERIODS)
    nets = dict(controlsim.clock_nets(trace))
    counts = controlsim.clock_edges(trace, edges)
    lclk = sum(edge.lclk for edge in edges)
    cclk = sum(edge.cclk for edge in edges)
    clocked = [edge.flops for edge in edges if edge.lclk]
    table = ", ".join(f"{name} {counts[name]} x {flops}" for name, flops in nets.items())
    print(f"clock edges over {STEADY_PERIODS} steady periods at tt, 0.5 mA, from {figure.judge_ns} ns, "
          f"{lclk} LCLK and {cclk} CCLK edges (net, edges x flip-flops): {table}; flip-flops clocked on each "
          f"LCLK edge: least {min(clocked)}, mean {sum(clocked) / len(clocked):.2f}, greatest {max(clocked)}, "
          f"of {sum(nets.values())}")
    assert sum(nets.values()) == ALL_FLOPS
    assert lclk == STEADY_PERIODS and counts["lclk"] == STEADY_PERIODS
    assert counts["cclk"] == cclk > 0
    # the engine's domain is off, and every other net opens on a move, a CCLK edge or the timer's count
    assert counts[ENGINE_NET] == 0
    for name, count in counts.items():
        if name not in EVERY_EDGE_NETS:
            assert count <= GATED_SHARE * STEADY_PERIODS, f"{name} is clocked on {count} edges"


# dropout and saturation
def test_dropout_turns_every_segment_on(traces):
    trace, forced = traces["dropout"], traces["dropout_forced"]
    last = trace.edges[-1]
    locks = controlsim.rises(trace, "locked", after=controlsim.ENABLE_NS)
    print(f"dropout sf_cold 1.1 mA: {last.vout_mv:.3f} mV with the loop, {forced.edges[-1].vout_mv:.3f} mV "
          f"forced on, code {last.code.text} count {last.count}")
    assert last.code.text == FULL and last.count == controlsim.QUIVER_COUNTS - 1
    assert len(locks) == 1 and set(states_after(trace, locks[0])) <= LOCKED_STATES
    assert abs(last.vout_mv - forced.edges[-1].vout_mv) <= 0.5


@pytest.mark.parametrize("corner", ("ff_hot", "fs_hot"))
def test_empty_code_makes_no_move_past_empty(traces, corner):
    trace = traces[f"steady_{corner}"]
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
            # The carry keeps the total, and only the quiver's own count of that edge and the proportional
            # segment, which follows UP, move it.
            total = later.wq + later.quiver_wq - earlier.wq - earlier.quiver_wq
            current = later.array_ua - earlier.array_ua - (later.up - earlier.up) * unit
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
@pytest.mark.parametrize("name", [listed(f"load_step_{corner}") for corner in CORNERS]
                         + [listed(f"load_step_{corner}_ratio_{ratio}") for corner in HELD_CORNERS
                            for ratio in HELD_RATIOS])
def test_load_step_returns_to_the_window(traces, name):
    trace = traces[name]
    last = trace.edges[-1].t_ns
    up = controlsim.settle_time(trace, *REGULATED_MV, STEP_UP_NS, STEP_DOWN_NS)
    down = controlsim.settle_time(trace, *REGULATED_MV, STEP_DOWN_NS, last)
    taken = takes(trace)
    low = min(edge.vmin_mv for edge in trace.edges if STEP_UP_NS < edge.t_ns <= STEP_DOWN_NS)
    high = max(edge.vmax_mv for edge in trace.edges if edge.t_ns > STEP_DOWN_NS)
    print(f"{name}: 0.1 to 0.5 mA back in the 3 % window after "
          f"{'never' if up is None else f'{(up - STEP_UP_NS) / 1000:.2f} us'} (least {low:.1f} mV), 0.5 to 0.1 mA "
          f"after {'never' if down is None else f'{(down - STEP_DOWN_NS) / 1000:.2f} us'} (greatest {high:.1f} mV), "
          f"engine took the gate register back at {taken} ns")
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
    # the domain sleeps with EN low and powers up again for the wake-up only
    assert not any(edge.footer for edge in asleep)
    check_domain_cycle(trace, EN_ON_NS, figure.judge_ns)


# the engine's power domain
@pytest.mark.parametrize("corner", CORNERS)
def test_footer_is_off_in_steady_state(traces, corner):
    runs = [f"startup_{corner}_{load}" for load in START_LOADS_UA] + [f"steady_{corner}"]
    found = {}
    for name in runs:
        trace = traces[name]
        window = trace.edges[-RIPPLE_PERIODS:]
        found[name] = (sum(edge.footer for edge in window), {edge.state for edge in window})
    print(f"footer in the last {RIPPLE_PERIODS} periods at {corner} (periods on, states): {found}")
    assert all(on == 0 and states == {"off"} for on, states in found.values())


@pytest.mark.parametrize("name", [listed(f"reacquire_{corner}") for corner in CORNERS])
def test_reacquisition_from_the_gated_state(traces, name):
    trace = traces[name]
    corner = trace.parameters["corner"]
    before = trace.at(REACQUIRE_NS)
    taken = takes(trace, REACQUIRE_NS)
    switches = changes(trace, "footer", REACQUIRE_NS)
    states = [edge.state for edge in trace.edges if edge.t_ns > REACQUIRE_NS]
    back = controlsim.settle_time(trace, *REGULATED_MV, REACQUIRE_NS, trace.edges[-1].t_ns)
    print(f"re-acquisition at {corner}, 0.1 to {REACQUIRE_UA[corner] / 1000} mA: taken back at {taken} ns, footer "
          f"switched at {switches} ns, back in the 3 % window after "
          f"{'never' if back is None else f'{(back - REACQUIRE_NS) / 1000:.2f} us'}, code {before.code.text} to "
          f"{trace.edges[-1].code.text}")
    # the step finds the domain off, the saturation timer takes the register back, and the engine starts in the
    # fine loop without the charge once its hold has passed
    assert before.owner and not before.footer
    assert taken and switches and switches[0][1] == 1 and switches[0][0] - taken[0] == controlsim.CLOCK_PERIOD_NS
    woken = [state for state in states if state not in ("off", "hold")]
    assert woken and "charge" not in woken and "search" not in woken
    check_domain_cycle(trace, REACQUIRE_NS, trace.edges[-1].t_ns)
    assert back is not None and back <= trace.edges[-1].t_ns - RIPPLE_PERIODS * controlsim.CLOCK_PERIOD_NS


@pytest.mark.parametrize("corner", DROP_CORNERS)
def test_a_quick_lock_after_a_take_is_handed_over(traces, corner):
    trace = traces[f"drop_{corner}"]
    taken = takes(trace, DROP_NS)
    gives = [t_ns for t_ns, owner in changes(trace, "owner", DROP_NS) if owner]
    tail = trace.edges[-RIPPLE_PERIODS:]
    low, high = min(edge.vmin_mv for edge in tail), max(edge.vmax_mv for edge in tail)
    print(f"load drop to {DROP_UA} uA and back at {corner}: taken back at {taken} ns, handed over at {gives} ns, "
          f"VOUT {low:.1f} to {high:.1f} mV over the last {RIPPLE_PERIODS} periods")
    # every take is answered by a hand-over, and the run ends regulating with the domain off
    assert len(gives) == len(taken)
    assert tail[-1].owner and not tail[-1].footer
    assert REGULATED_MV[0] <= low and high <= REGULATED_MV[1]


@pytest.mark.parametrize("corner", CORNERS)
def test_en_low_in_the_power_up_hold(traces, corner):
    trace = traces[f"en_glitch_{corner}"]
    first = [edge for edge in trace.edges if GLITCH_EN_NS < edge.t_ns <= GLITCH_ON_NS]
    second = [edge for edge in trace.edges if EN_ON_NS < edge.t_ns <= EN_ON_NS + 2000]
    figure = controlsim.startup(trace, GLITCH_ON_NS)
    wake = controlsim.startup(trace, EN_ON_NS + 2000)
    print(f"EN low in the power-up hold at {corner}: footer on for {sum(e.footer for e in first)} and "
          f"{sum(e.footer for e in second)} periods, engine awake for {sum(e.awake for e in first)} and "
          f"{sum(e.awake for e in second)}, then start-up {figure.startup_us} us and wake-up {wake.startup_us} us")
    # the footer turns on and off again without the engine waking, and nothing is lost
    for edges in (first, second):
        assert any(edge.footer for edge in edges) and not any(edge.awake for edge in edges)
        assert not edges[-1].footer
    assert {edge.code.text for edge in second} == {trace.at(EN_OFF_NS).code.text}
    assert figure.startup_us is not None and figure.startup_us <= STARTUP_LIMIT_US
    assert wake.startup_us is not None


def test_reset_in_the_search_clears_every_register(traces):
    trace = traces["reset"]
    cleared = [edge for edge in trace.edges if 1225 < edge.t_ns <= 1525]
    assert cleared and {edge.state for edge in trace.edges if 1000 < edge.t_ns <= 1200} == {"search"}
    for edge in cleared:
        assert (edge.count, edge.code.text, edge.ctrl_code.text, edge.owner, edge.run, edge.locked, edge.state) == \
            (0, EMPTY, EMPTY, 0, 0, 0, "off")
    # and the next start-up works
    figure = controlsim.startup(trace, 1500)
    print(f"reset in the search at tt: cleared over {len(cleared)} edges, next start-up {figure.startup_us} us")
    assert figure.startup_us is not None and figure.startup_us <= STARTUP_LIMIT_US


# comparator offset
@pytest.mark.parametrize("offset", OFFSETS_MV)
def test_offset_moves_the_output_by_the_offset(traces, offset):
    trace = traces[f"offset_tt_{offset:+d}"]
    figure = controlsim.startup(trace, controlsim.ENABLE_NS)
    edges = controlsim.periods_after(trace, figure.judge_ns, RIPPLE_PERIODS)
    low, high = min(e.vmin_mv for e in edges), max(e.vmax_mv for e in edges)
    mean = controlsim.mean_vout(trace, figure.judge_ns, RIPPLE_PERIODS)
    print(f"offset {offset:+d} mV at tt: VOUT {low:.2f} to {high:.2f} mV, mean {mean:.2f} mV, "
          f"start-up {figure.startup_us} us")
    margin = 12 - abs(offset)
    assert 600 + offset - margin <= low and high <= 600 + offset + margin


@pytest.mark.parametrize("name", [listed(f"offset_{corner}_{offset:+d}") for corner in CORNERS
                                  for offset in OFFSETS_MV])
def test_startup_with_an_offset_at_the_band_edge(traces, name):
    # the comparator's offset band reaches about 10 mV either way, so a die there must start up as well
    trace = traces[name]
    figure = controlsim.startup(trace, controlsim.ENABLE_NS)
    judged = controlsim.periods_after(trace, figure.judge_ns - JUDGED_PERIODS * controlsim.CLOCK_PERIOD_NS,
                                      JUDGED_PERIODS)
    print(f"start-up at 500 uA, {name}: {figure.startup_us} us, VOUT {min(e.vmin_mv for e in judged):.2f} to "
          f"{max(e.vmax_mv for e in judged):.2f} mV over the {JUDGED_PERIODS} periods to the judging edge")
    assert figure.startup_us is not None and figure.startup_us <= STARTUP_LIMIT_US


# the monitors of the testbench
def run_planted(tmp_path, patched_copy, patch, scenario):
    copy = patched_copy(CONTROL_CASES / patch, CONTROL_PARTS)
    corner, text = scenarios()[scenario]
    return controlsim.run(tmp_path / "run", controlsim.sources(copy), text, None, controlsim.include_dirs(copy))


def test_monitor_catches_a_load_that_the_owner_did_not_ask_for(tmp_path, patched_copy):
    with pytest.raises(controlsim.SimulationError, match="gate register took"):
        run_planted(tmp_path, patched_copy, "owner_ignored.patch", "load_step_ss")


def test_monitor_catches_a_register_left_out_of_reset(tmp_path, patched_copy):
    with pytest.raises(controlsim.SimulationError, match="not clear with RESET_B low"):
        run_planted(tmp_path, patched_copy, "skip_not_reset.patch", "reset")


def test_monitor_catches_a_clock_pulse_cut_short(tmp_path, patched_copy):
    with pytest.raises(controlsim.SimulationError, match="LCLK falls after a high phase of 0.000 ns"):
        run_planted(tmp_path, patched_copy, "ungated_lclk.patch", "steady_ss_ratio_2")


def test_monitor_catches_isolation_that_opens_with_the_footer(tmp_path, patched_copy):
    with pytest.raises(controlsim.SimulationError, match="an X reached the always-on registers"):
        run_planted(tmp_path, patched_copy, "isolation_with_the_footer.patch", "startup_tt_500")


def test_monitor_catches_an_engine_reset_released_with_the_footer(tmp_path, patched_copy):
    with pytest.raises(controlsim.SimulationError,
                       match="an X reached the always-on registers|isolation is open with unknown flip-flops"):
        run_planted(tmp_path, patched_copy, "reset_not_held.patch", "startup_tt_500")


def test_check_finds_a_fine_move_without_its_move_by_16(tmp_path, patched_copy):
    trace = run_planted(tmp_path, patched_copy, "move_without_recentre.patch", "sweep_0")
    unmatched = controlsim.unmatched_moves(trace, RAMP_NS, trace.end_ns)
    print(f"planted: {len(unmatched)} fine moves without their move by 16, the first {unmatched[:1]}")
    assert unmatched


# second calculations of the model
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
    table = TABLES["sf_cold"]
    volts, t_ns, predicted = charge[0].vout_mv * 1e-3, charge[0].t_ns, []
    for edge in charge[1:6]:
        while t_ns < edge.t_ns - 1e-9:
            volts += (table.current(controlsim.ARRAY_WQ, volts) - 1100.0) * 1e-6 * 0.1
            t_ns += 0.1
        predicted.append((edge.t_ns, edge.vout_mv, volts * 1e3))
    print(f"charge at sf_cold, 1.1 mA: {[(t, round(v, 2), round(p, 2)) for t, v, p in predicted]} "
          "(ns, testbench mV, calculated mV)")
    assert all(abs(got - want) <= 0.01 * want + 0.5 for _, got, want in predicted)


def test_ripple_matches_a_second_model_of_the_quiver_loop(traces):
    # The locked loop at ff_hot with the code held, as a plain Python model of the comparator, the proportional
    # segment, the capture flip-flop, the count and 1 nF in 0.1 ns steps. Just after an edge the trace's UP is
    # the decision fired one edge before, which the capture flip-flop has just taken.
    trace = traces["startup_ff_hot_500"]
    figure = controlsim.startup(trace, controlsim.ENABLE_NS)
    edges = controlsim.periods_after(trace, figure.judge_ns, RIPPLE_PERIODS)
    assert not controlsim.code_moves(trace, figure.judge_ns, edges[-1].t_ns), "the window holds a fine move"
    first = trace.at(figure.judge_ns)
    table = TABLES["ff_hot"]
    delay_ticks = round(controlsim.DECISION_DELAY_NS["ff_hot"] * 10)
    volts, count, captured = first.vout_mv * 1e-3, first.count, first.up
    up, decided = first.up, volts < 0.6
    low = high = volts
    for _ in range(RIPPLE_PERIODS):
        for tick in range(1000):
            if tick == delay_ticks:
                up = decided
            volts += (table.current(first.code.wq + count / 4 + up, volts) - 500.0) * 1e-6 * 0.1
            low, high = min(low, volts), max(high, volts)
        count = min(count + 1, 31) if captured else max(count - 1, 0)
        captured, decided = up, volts < 0.6
    icarus = controlsim.ripple(trace, figure.judge_ns, RIPPLE_PERIODS)
    second = (high - low) * 1e3
    print(f"ripple at ff_hot, 0.5 mA: {icarus:.2f} mV in the testbench, {second:.2f} mV in the second model")
    assert abs(icarus - second) <= 0.15 * icarus


def test_light_load_ripple_matches_the_loop_analysis(traces):
    # the loop analysis holds the code that puts the count nearest 16, where the run keeps the code it found
    edges = light_load_window(traces["steady_tt"])
    code = {edge.code.wq for edge in edges}
    assert len(code) == 1, "the judged window holds a fine move"
    icarus = max(edge.vmax_mv for edge in edges) - min(edge.vmin_mv for edge in edges)
    model = quiverloop.predict("tt", LIGHT_LOAD_UA, code_wq=code.pop(), tables=TABLES)
    print(f"light load at tt: {icarus:.2f} mV in the testbench, {model.amplitude_mv:.2f} mV peak to peak and "
          f"{model.period_clk:.1f} CLK periods in the loop analysis")
    assert 0.5 * model.amplitude_mv <= icarus <= 2 * model.amplitude_mv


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
