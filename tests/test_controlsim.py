import shutil
from pathlib import Path

import pytest

from yanlay import controlsim
from yanlay.controlsim import MeasurementError, SimulationError, StimulusError, TraceError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/control/trace"
VALID = (CASES / "valid.txt").read_text()
FLAT = dict(load_ua=500.0, array_ua=600.0, en=1, reset_b=1, up=0, count=0, code="731", ctrl_code="731",
            owner=1, run=1, locked=0, cclk=0, lclk=1, ratio=1, flops=12, footer=0, awake=0, clocks="0",
            state="track")


def edited(old, new):
    assert VALID.count(old) == 1
    return VALID.replace(old, new)


def trace_of(*rows):
    """A parsed trace with one edge every 100 ns from 100 ns, each row a dict of fields that differ from FLAT."""
    lines = ["P corner tt"]
    for index, row in enumerate(rows, 1):
        fields = dict(FLAT, vout_mv=600.0)
        fields.update(row)
        fields.setdefault("vmin_mv", fields["vout_mv"])
        fields.setdefault("vmax_mv", fields["vout_mv"])
        lines.append(" ".join(["E", str(100 * index)] + [str(fields[name]) for name in controlsim.FIELDS[1:]]))
    lines.append(f"END {100 * len(rows)}")
    return controlsim.parse_trace("\n".join(lines) + "\n", "built")


def voltages(*samples):
    """A trace of VOUT edge samples. A bare number spans its period from the sample before, as a straight
    line would, and a tuple gives (vout_mv, vmin_mv, vmax_mv) of its period."""
    rows, before = [], None
    for sample in samples:
        if isinstance(sample, tuple):
            vout, vmin, vmax = sample
        else:
            vout = sample
            vmin, vmax = (vout, vout) if before is None else (min(before, vout), max(before, vout))
        rows.append(dict(vout_mv=vout, vmin_mv=vmin, vmax_mv=vmax))
        before = vout
    return trace_of(*rows)


def bits(field, values):
    return trace_of(*[{field: value} for value in values])


def codes(*texts):
    return trace_of(*[dict(code=text) for text in texts])


# parser
def test_a_valid_trace_reads_every_field():
    trace = controlsim.parse_trace(VALID, "valid.txt")
    assert trace.parameters == {"corner": "tt", "wq_um": "12.70", "cclk_every": "4"}
    assert trace.end_ns == 650
    assert [edge.t_ns for edge in trace.edges] == [100, 200, 300, 400, 500, 600]
    charge = trace.at(300)
    assert (charge.vout_mv, charge.vmin_mv, charge.vmax_mv) == (150.0, 0.0, 150.0)
    assert (charge.load_ua, charge.array_ua) == (500.0, 1480.5)
    assert (charge.en, charge.reset_b, charge.up, charge.owner, charge.run, charge.locked, charge.cclk) \
        == (1, 1, 1, 1, 1, 0, 0)
    assert charge.state == "charge"
    assert (charge.lclk, charge.ratio, charge.flops) == (1, 1, 31)
    assert (charge.footer, charge.awake, charge.clocks) == (1, 1, 0x1f)
    assert (trace.at(500).clocks, trace.at(600).footer, trace.at(600).awake) == (10, 0, 0)
    assert (trace.at(400).lclk, trace.at(400).ratio, trace.at(100).ratio) == (0, 2, 7)
    last = trace.edges[-1]
    assert (last.load_ua, last.count, last.locked, last.state) == (-2.5, 31, 1, "lock")


def test_codes_read_as_segment_levels_and_widths():
    charge = controlsim.parse_trace(VALID).at(300)
    assert charge.code.levels == (4, 2, 3)
    assert (charge.code.coarse, charge.code.medium, charge.code.fine) == (4, 2, 3)
    assert charge.wq == 64 * 4 + 16 * 2 + 4 * 3
    assert charge.ctrl_code.levels == (4, 2, 1)
    assert charge.ctrl_wq == 64 * 4 + 16 * 2 + 4 * 1
    assert charge.quiver_wq == 1.25
    assert controlsim.Code("000").wq == 0
    assert controlsim.Code("fff").wq == 336


def test_an_end_at_the_last_edge_passes():
    assert controlsim.parse_trace(edited("END 650", "END 600")).end_ns == 600


def test_a_trace_without_a_final_newline_passes():
    assert controlsim.parse_trace(VALID.rstrip("\n")).end_ns == 650


@pytest.mark.parametrize("text, message", [
    ("", r"is empty"),
    (edited("P wq_um", "Q wq_um"), r":2: unknown line kind 'Q'"),
    (edited("P wq_um 12.70", "P wq_um 12.70 um"), r":2: a P line needs a name and one value"),
    (edited(" lock\n", "\n"), r":9: an E line needs 23 fields after E, and has 22"),
    (edited(" lock\n", " lock 1\n"), r":9: an E line needs 23 fields after E, and has 24"),
    (edited("END 650", "END 650 ns"), r":10: an END line needs one time"),
    (edited("E 500 598.250", "E 500 5x8.250"), r":8: vout_mv '5x8.250' is not a number"),
    (edited("E 500 598.250 420.500 598.250 500.0", "E 500 598.250 420.500 598.250 nan"),
     r":8: load_ua 'nan' is not a number"),
    (edited("E 400", "E 4e2"), r":7: t_ns '4e2' is not an integer"),
    (edited("END 650", "END 650.0"), r":10: END time '650.0' is not an integer"),
    (edited("1 1 1 9 f37", "2 1 1 9 f37"), r":7: en '2' is not 0 or 1"),
    (edited("1 1 0 1 1 2 47 1 1 a search", "1 1 0 yes 1 2 47 1 1 a search"), r":8: cclk 'yes' is not 0 or 1"),
    (edited("1 1 0 1 1 2 47 1 1 a search", "1 1 0 1 2 2 47 1 1 a search"), r":8: lclk '2' is not 0 or 1"),
    (edited(" 1 2 47 1 1 a search", " 1 0 47 1 1 a search"), r":8: ratio 0 is outside 1 to 7"),
    (edited(" 1 2 47 1 1 a search", " 1 8 47 1 1 a search"), r":8: ratio 8 is outside 1 to 7"),
    (edited(" 1 2 47 1 1 a search", " 1 2.0 47 1 1 a search"), r":8: ratio '2.0' is not an integer"),
    (edited(" 1 2 47 1 1 a search", " 1 2 -1 1 1 a search"), r":8: flops -1 is negative"),
    (edited(" 1 2 47 1 1 a search", " 1 2 x 1 1 a search"), r":8: flops 'x' is not an integer"),
    (edited(" 47 1 1 a search", " 47 x 1 a search"), r":8: footer 'x' is not 0 or 1"),
    (edited(" 47 1 1 a search", " 47 1 2 a search"), r":8: awake '2' is not 0 or 1"),
    (edited(" 47 1 1 a search", " 47 1 1 g search"), r":8: clocks 'g' is not a hexadecimal mask"),
    (edited(" 47 1 1 a search", " 47 1 1 -a search"), r":8: clocks '-a' is not a hexadecimal mask"),
    (edited(" 31 731", " 32 731"), r":9: count 32 is outside 0 to 31"),
    (edited(" 5 f37", " -1 f37"), r":6: count -1 is outside 0 to 31"),
    (edited(" 9 f37", " 9.0 f37"), r":7: count '9.0' is not an integer"),
    (edited("9 f37 f31", "9 f57 f31"), r":7: code 'f57' is not three thermometer nibbles"),
    (edited("9 f37 f31", "9 F37 f31"), r":7: code 'F37' is not three thermometer nibbles"),
    (edited("5 f37 f31", "5 f37 f3"), r":6: ctrl_code 'f3' is not three thermometer nibbles"),
    (edited(" lock\n", " locked\n"), r":9: unknown state 'locked'"),
    (edited("E 400", "E 300"), r":7: t_ns 300 does not follow 300"),
    (edited("E 400", "E 200"), r":7: t_ns 200 does not follow 300"),
    (edited("E 400", "E 450"), r":7: t_ns 450 is not one CLK period of 100 ns after 300"),
    (edited("E 100 0.000 0.000 0.000", "E -100 0.000 0.000 0.000"), r":4: t_ns -100 is negative"),
    (edited("E 600 601.000 597.800", "E 600 597.790 597.800"), r":9: vout_mv 597.79 must lie within"),
    (edited("E 600 601.000 597.800 602.100", "E 600 602.110 597.800 602.100"), r":9: vout_mv 602.11 must lie"),
    (edited("E 600 601.000 597.800 602.100", "E 600 601.000 602.200 602.100"), r":9: vout_mv 601.0 must lie"),
    (edited("END 650\n", ""), r"has no END line"),
    (edited("END 650", "END 599"), r":10: END 599 comes before the last edge at 600"),
    (VALID + "E 700 601.000 597.800 602.100 500.0 612.0 1 1 1 31 731 731 1 1 1 0 1 1 12 0 0 0 lock\n",
     r":11: a line after END"),
    (VALID + "\n", r":11: a line after END"),
    ("P corner tt\nEND 100\n", r":2: END comes before any E line"),
    ("P corner tt\n", r"has no END line"),
    (edited("E 500", "P late 1\nE 500"), r":8: a P line after the first E line"),
    (edited("P cclk_every 4", "P corner ss"), r":3: parameter corner is given a second time"),
    (edited("E 500", "\nE 500"), r":8: a blank line"),
    (edited("E 500", "   \nE 500"), r":8: a blank line"),
])
def test_a_garbled_trace_fails(text, message):
    with pytest.raises(TraceError, match=message):
        controlsim.parse_trace(text, "case")


# clock nets
def clocked(nets, *rows):
    """A trace with the clock_nets parameter and one edge for each (clocks mask, flops) row."""
    lines = ["P corner tt", f"P clock_nets {nets}"]
    for index, (mask, flops) in enumerate(rows, 1):
        fields = dict(FLAT, vout_mv=600.0, vmin_mv=600.0, vmax_mv=600.0, clocks=mask, flops=flops)
        lines.append(" ".join(["E", str(100 * index)] + [str(fields[name]) for name in controlsim.FIELDS[1:]]))
    lines.append(f"END {100 * len(rows)}")
    return controlsim.parse_trace("\n".join(lines) + "\n", "clocked")


def test_clock_nets_count_the_edges_of_each_net():
    trace = clocked("lclk:2,code:12,engine:18", ("3", 14), ("0", 0), ("1", 2), ("6", 30))
    assert controlsim.clock_nets(trace) == [("lclk", 2), ("code", 12), ("engine", 18)]
    assert controlsim.clock_edges(trace, trace.edges) == {"lclk": 2, "code": 2, "engine": 1}
    assert controlsim.clock_edges(trace, trace.edges[1:3]) == {"lclk": 1, "code": 0, "engine": 0}


@pytest.mark.parametrize("nets, rows, message", [
    (None, [("1", 2)], r"gives no clock_nets parameter"),
    ("lclk:2,code", [("1", 2)], r"clock net 'code' does not read as NAME:FLOPS"),
    ("lclk:2,code:x", [("1", 2)], r"clock net 'code:x' does not read as NAME:FLOPS"),
    ("lclk:2,lclk:3", [("1", 2)], r"clock net lclk is named twice"),
    ("lclk:2,code:12", [("4", 2)], r"the clocks mask 4 at 100 ns names a net past the 2 listed"),
    ("lclk:2,code:12", [("3", 13)], r"at 100 ns the clocks mask 3 gives 14 flip-flops and the flops field 13"),
    ("lclk:2,code:12", [("3", 14), ("2", 14)], r"at 200 ns the clocks mask 2 gives 12 flip-flops"),
])
def test_garbled_clock_nets_fail(nets, rows, message):
    trace = clocked(nets or "lclk:2", *rows)
    if nets is None:
        trace = controlsim.Trace({"corner": "tt"}, trace.edges, trace.end_ns, "clocked")
    with pytest.raises(TraceError, match=message):
        controlsim.clock_nets(trace)


def test_a_missing_trace_file_fails(tmp_path):
    with pytest.raises(TraceError, match="absent.txt is missing"):
        controlsim.read_trace(tmp_path / "absent.txt")


def test_an_edge_that_is_not_there_fails():
    with pytest.raises(MeasurementError, match="no edge at 350 ns"):
        controlsim.parse_trace(VALID).at(350)


# stimulus
def test_the_stimulus_lists_the_header_and_events_in_order():
    text = controlsim.stimulus("tt", 4, 1, 0.0, 12000, [
        (0, "reset_b", 0), (200, "reset_b", 1), (300, "en", 1), (300, "load_ua", 500),
        (1000, "load_wq", 3.5), (5000, "ramp_ua", 600, 2000), (5000, "ramp_wq", 0.25, 100), (9000, "force_on", 1)])
    assert text == ("corner tt\ncclk_every 4\nreplica_ns 35\ndone_phase_ns 50\nseed 1\noffset_mv 0.0\nstop_ns 12000\n"
                    "at 0 reset_b 0\nat 200 reset_b 1\nat 300 en 1\nat 300 load_ua 500\nat 1000 load_wq 3.5\n"
                    "at 5000 ramp_ua 600 2000\nat 5000 ramp_wq 0.25 100\nat 9000 force_on 1\nend\n")


def test_the_replica_delays_default_to_the_corner_and_pass_just_inside_their_limits():
    assert "replica_ns 175\ndone_phase_ns 50\n" in controlsim.stimulus("sf_cold", 4, 1, 0.0, 100, [])
    text = controlsim.stimulus("ss", 4, 1, 0.0, 100, [], replica_ns=1399.5, done_phase_ns=0.25)
    assert "replica_ns 1399.5\ndone_phase_ns 0.25\n" in text


@pytest.mark.parametrize("cclk_every", [0, 2, 15])
def test_each_cclk_setting_at_the_limits_passes(cclk_every):
    assert f"cclk_every {cclk_every}\n" in controlsim.stimulus("ss", cclk_every, 7, -1.5, 100, [])


def test_small_numbers_are_written_without_an_exponent():
    text = controlsim.stimulus("fs_hot", 0, 0, 1e-7, 200, [(100, "load_ua", 2.5e-5)])
    assert "offset_mv 0.0000001\n" in text and "at 100 load_ua 0.000025\n" in text


def test_a_stop_one_period_after_the_last_event_passes():
    assert "stop_ns 400\n" in controlsim.stimulus("sf_cold", 5, 3, 0.0, 400, [(300, "en", 1)])


@pytest.mark.parametrize("arguments, message", [
    (dict(corner="typical"), r"unknown corner 'typical'"),
    (dict(cclk_every=1), r"cclk_every 1 is neither 0 nor"),
    (dict(cclk_every=16), r"cclk_every 16 is neither 0 nor"),
    (dict(cclk_every=4.0), r"cclk_every 4.0 is neither 0 nor"),
    (dict(seed=-1), r"seed -1 is not a whole number"),
    (dict(offset_mv=float("nan")), r"offset_mv nan is not a finite number"),
    (dict(offset_mv="0"), r"offset_mv '0' is not a finite number"),
    (dict(stop_ns=300), r"stop_ns 300 is not after the last event at 300 ns"),
    (dict(stop_ns=0, events=[]), r"stop_ns 0 is not a positive"),
    (dict(events=[(300, "vin_mv", 700)]), r"unknown event kind 'vin_mv'"),
    (dict(events=[(250, "en", 1)]), r"en at 250: event times are whole multiples of 100 ns"),
    (dict(events=[(300.0, "en", 1)]), r"en at 300.0: event times are whole multiples"),
    (dict(events=[(300, "en", 1), (200, "reset_b", 1)]), r"reset_b at 200 ns goes back from the event at 300 ns"),
    (dict(events=[(300, "en", 2)]), r"en at 300 ns takes 0 or 1, not 2"),
    (dict(events=[(300, "load_ua", float("inf"))]), r"load_ua at 300 ns inf is not a finite number"),
    (dict(events=[(300, "ramp_ua", 600)]), r"ramp_ua at 300 ns needs a duration"),
    (dict(events=[(300, "ramp_wq", 4, 150)]), r"ramp_wq at 300 ns: the duration 150 is not a positive multiple"),
    (dict(events=[(300, "ramp_wq", 4, 0)]), r"ramp_wq at 300 ns: the duration 0 is not a positive multiple"),
    (dict(events=[(300, "load_wq", 4, 100)]), r"load_wq at 300 ns takes no duration"),
    (dict(events=[(300, "en")]), r"is not \(t_ns, kind, value\)"),
    (dict(replica_ns=0), r"replica_ns 0 is not a number of ns between 0 and 1400"),
    (dict(replica_ns=1400), r"replica_ns 1400 is not a number of ns between 0 and 1400"),
    (dict(replica_ns="60"), r"replica_ns '60' is not a number"),
    (dict(replica_ns=True), r"replica_ns True is not a number"),
    (dict(done_phase_ns=100), r"done_phase_ns 100 is not a number of ns between 0 and 100"),
    (dict(done_phase_ns=-0.5), r"done_phase_ns -0.5 is not a number"),
    (dict(done_phase_ns=float("nan")), r"done_phase_ns nan is not a number"),
])
def test_bad_stimulus_input_fails(arguments, message):
    given = dict(corner="tt", cclk_every=4, seed=1, offset_mv=0.0, stop_ns=1000, events=[(300, "en", 1)])
    given.update(arguments)
    with pytest.raises(StimulusError, match=message):
        controlsim.stimulus(**given)


# runner
TESTBENCH = """`include "case_code.vh"
module regulator_tb;
  parameter WRITE_END = 1;
  parameter SAY_ERROR = 0;
  parameter FAIL = 0;
  reg [8*256:1] stimulus_name, trace_name;
  reg [8*16:1] corner;
  integer stimulus_file, trace_file, found, t;
  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_name) || !$value$plusargs("trace=%s", trace_name))
      $fatal(1, "no stimulus or trace plusarg");
    stimulus_file = $fopen(stimulus_name, "r");
    found = $fscanf(stimulus_file, "corner %s\\n", corner);
    trace_file = $fopen(trace_name, "w");
    $fdisplay(trace_file, "P corner %0s", corner);
    for (t = 100; t <= 300; t = t + 100)
      $fdisplay(trace_file, "E %0d 600.000 599.500 600.500 500.0 612.0 1 1 0 %0d %0s 731 1 1 0 0 1 1 12 0 0 0 track",
                t, t / 100, `CASE_CODE);
    if (SAY_ERROR) $display("ERROR vout left the window");
    if (FAIL) $fatal(1, "stopped");
    if (WRITE_END) $fdisplay(trace_file, "END 300");
    $fclose(trace_file);
    $finish;
  end
endmodule
"""


@pytest.fixture
def bench(tmp_path):
    source = tmp_path / "regulator_tb.v"
    source.write_text(TESTBENCH)
    (tmp_path / "include").mkdir()
    (tmp_path / "include/case_code.vh").write_text('`define CASE_CODE "f37"\n')
    return source


def simulate(tmp_path, bench, parameters=None):
    text = controlsim.stimulus("ff_hot", 4, 1, 0.0, 1000, [(300, "en", 1)])
    return controlsim.run(tmp_path / "run", [bench], text, parameters, [tmp_path / "include"])


def test_a_testbench_that_writes_a_valid_trace_passes(tmp_path, bench):
    trace = simulate(tmp_path, bench, {"WRITE_END": 1})
    assert trace.parameters == {"corner": "ff_hot"}
    assert [(edge.t_ns, edge.count, edge.wq) for edge in trace.edges] == [(100, 1, 300), (200, 2, 300), (300, 3, 300)]
    assert trace.end_ns == 300
    folder = tmp_path / "run"
    assert (folder / "stimulus.txt").read_text().startswith("corner ff_hot\n")
    assert (folder / "compile.log").exists() and (folder / "run.log").exists()


def test_a_define_reaches_the_compile(tmp_path, bench):
    # the include's CASE_CODE is f37; a define given to the run takes its place ahead of the include
    (tmp_path / "include/case_code.vh").write_text('`ifndef CASE_CODE\n`define CASE_CODE "f37"\n`endif\n')
    text = controlsim.stimulus("ff_hot", 4, 1, 0.0, 1000, [(300, "en", 1)])
    trace = controlsim.run(tmp_path / "run", [bench], text, None, [tmp_path / "include"], ('CASE_CODE="137"',))
    assert {edge.code.text for edge in trace.edges} == {"137"}


def test_a_folder_that_holds_a_trace_is_refused(tmp_path, bench):
    simulate(tmp_path, bench)
    with pytest.raises(SimulationError, match="already holds a trace.txt"):
        simulate(tmp_path, bench)


def test_an_error_line_fails(tmp_path, bench):
    with pytest.raises(SimulationError, match="reports 1 ERROR lines, the first: ERROR vout left the window"):
        simulate(tmp_path, bench, {"SAY_ERROR": 1})


def test_a_trace_without_end_fails(tmp_path, bench):
    with pytest.raises(TraceError, match="has no END line"):
        simulate(tmp_path, bench, {"WRITE_END": 0})


def test_a_failing_simulation_fails(tmp_path, bench):
    with pytest.raises(SimulationError, match="vvp exited with 1"):
        simulate(tmp_path, bench, {"FAIL": 1})
    assert "stopped" in (tmp_path / "run/run.log").read_text()


def test_an_unknown_parameter_fails(tmp_path, bench):
    with pytest.raises(SimulationError, match="iverilog exited with"):
        simulate(tmp_path, bench, {"NO_SUCH_PARAMETER": 1})
    assert "NO_SUCH_PARAMETER" in (tmp_path / "run/compile.log").read_text()


def test_a_parameter_value_that_iverilog_cannot_read_fails(tmp_path, bench):
    with pytest.raises(SimulationError, match="compile.log reports 1 error lines, the first: .*invalid value"):
        simulate(tmp_path, bench, {"FAIL": "1x"})


def test_a_source_that_does_not_compile_fails(tmp_path, bench):
    bench.write_text(TESTBENCH.replace("endmodule", ""))
    with pytest.raises(SimulationError, match="iverilog exited with"):
        simulate(tmp_path, bench)


def test_a_missing_include_folder_fails(tmp_path, bench):
    text = controlsim.stimulus("tt", 4, 1, 0.0, 1000, [])
    with pytest.raises(SimulationError, match="iverilog exited with"):
        controlsim.run(tmp_path / "run", [bench], text)


def test_a_bad_parameter_name_fails(tmp_path, bench):
    with pytest.raises(SimulationError, match="is not a Verilog parameter name"):
        simulate(tmp_path, bench, {"WRITE END": 1})


def test_missing_iverilog_fails(tmp_path, bench, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(SimulationError, match="iverilog is not on PATH"):
        simulate(tmp_path, bench)


def test_missing_vvp_fails(tmp_path, bench, monkeypatch):
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not on PATH"
    (tmp_path / "bin").mkdir()
    (tmp_path / "bin/iverilog").symlink_to(iverilog)
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(SimulationError, match="vvp is not on PATH"):
        simulate(tmp_path, bench)


# rises and CCLK edges
def test_rises_are_the_edges_where_a_bit_goes_from_0_to_1():
    trace = bits("locked", [1, 0, 1, 1, 0, 1])
    assert controlsim.rises(trace, "locked") == [300, 600]
    assert controlsim.rises(trace, "locked", after=299) == [300, 600]
    assert controlsim.rises(trace, "locked", after=300) == [600]
    assert controlsim.rises(bits("run", [0, 0, 0]), "run") == []


@pytest.mark.parametrize("field", ["count", "vout_mv", "lock"])
def test_rises_of_a_field_that_is_not_a_bit_fail(field):
    with pytest.raises(MeasurementError, match="is not a 0/1 field"):
        controlsim.rises(bits("locked", [0, 1]), field)


def test_the_nth_cclk_is_counted_strictly_after_the_time():
    trace = bits("cclk", [0, 1, 0, 0, 0, 1, 0, 0, 0, 1])
    assert controlsim.nth_cclk_after(trace, 199, 1) == 200
    assert controlsim.nth_cclk_after(trace, 200, 1) == 600
    assert controlsim.nth_cclk_after(trace, 200, 2) == 1000
    with pytest.raises(MeasurementError, match="has 2 CCLK edges after 200 ns, and 3 are asked for"):
        controlsim.nth_cclk_after(trace, 200, 3)
    with pytest.raises(MeasurementError, match="n 0 is not a whole number"):
        controlsim.nth_cclk_after(trace, 0, 0)


# settling
def settle(trace, judge_end, start=0, low=588, high=612):
    return controlsim.settle_time(trace, low, high, start, judge_end)


def test_a_trace_inside_throughout_settles_at_the_start():
    assert settle(voltages(600, 605, 610, 612.00), 400) == 0.0
    assert settle(voltages(600, 595, 590, 588.00), 400, start=100) == 100.0


def test_a_last_period_just_outside_does_not_settle():
    assert settle(voltages(600, 605, 612.01), 300) is None
    assert settle(voltages(600, 595, 587.99), 300) is None


def test_a_crossing_from_above_is_interpolated():
    assert settle(voltages(620, 616, 608, 606, 604), 500) == pytest.approx(250.0)


def test_a_crossing_from_below_is_interpolated():
    assert settle(voltages(570, 580, 596, 600, 600), 500) == pytest.approx(250.0)


@pytest.mark.parametrize("excursion, settled", [
    ((606, 606, 612.00), 100 + 100 * 8 / 12), ((606, 606, 612.01), 300.0),
    ((606, 588.00, 608), 100 + 100 * 8 / 12), ((606, 587.99, 608), 300.0),
])
def test_an_excursion_inside_a_period_counts_from_its_limits(excursion, settled):
    assert settle(voltages(620, 608, excursion, 604), 400) == pytest.approx(settled)


def test_a_period_that_ends_outside_settles_at_its_end():
    assert settle(voltages(620, (615, 615, 618), (600, 600, 611), 600), 400) == 200.0


@pytest.mark.parametrize("samples", [(580, 600, 600, 620, 600, 600), (620, 600, 600, 580, 600, 600)])
def test_the_last_excursion_decides_in_either_order(samples):
    assert settle(voltages(*samples), 600) == pytest.approx(440.0)


def test_a_period_outside_after_judge_end_is_not_judged():
    trace = voltages(600, 620, 600, 600)
    assert settle(trace, 200) is None
    assert settle(trace, 300) is None
    assert settle(trace, 400) == pytest.approx(240.0)
    assert settle(voltages(600, 600, 600, 620), 300) == 0.0


def test_periods_that_end_by_the_start_are_not_judged():
    trace = voltages(620, 600, 600, 600)
    assert settle(trace, 400, start=200) == 200.0
    assert settle(trace, 400, start=100) == pytest.approx(140.0)
    assert settle(trace, 400, start=150) == 150.0


@pytest.mark.parametrize("arguments, message", [
    (dict(judge_end=500), r"judge_end 500 ns is past the last edge at 400 ns"),
    (dict(judge_end=200, start=300), r"judge_end 200 ns is before start 300 ns"),
    (dict(judge_end=300, start=300), r"no period of built ends after 300 ns and by 300 ns"),
    (dict(judge_end=400, low=612, high=588), r"the window 612 to 588 mV is empty"),
    (dict(judge_end=400, low=float("nan")), r"the window nan to 612 mV is empty"),
])
def test_settling_asked_outside_the_trace_fails(arguments, message):
    with pytest.raises(MeasurementError, match=message):
        settle(voltages(600, 600, 600, 600), **arguments)


# ripple and mean
@pytest.mark.parametrize("rows", [
    [(600, 590, 601), (605, 600, 609)],
    [(605, 600, 609), (600, 590, 601)],
])
def test_ripple_takes_the_least_and_greatest_in_either_order(rows):
    trace = voltages(600, *rows, 600)
    assert controlsim.ripple(trace, 100, 2) == pytest.approx(19.0)


def test_ripple_counts_the_periods_that_end_after_the_start():
    trace = voltages((600, 580, 620), 600, (600, 599, 601), 600, (600, 570, 600))
    assert controlsim.ripple(trace, 100, 3) == pytest.approx(2.0)
    assert controlsim.ripple(trace, 99, 3) == pytest.approx(40.0)
    assert controlsim.ripple(trace, 100, 4) == pytest.approx(31.0)


def test_the_mean_takes_the_closing_samples_of_the_periods():
    trace = voltages(590, 598, 602, 610)
    assert controlsim.mean_vout(trace, 100, 2) == pytest.approx(600.0)
    assert controlsim.mean_vout(trace, 100, 3) == pytest.approx(603.333333)
    assert controlsim.mean_vout(trace, 99, 1) == pytest.approx(590.0)


@pytest.mark.parametrize("measure", [controlsim.ripple, controlsim.mean_vout])
def test_a_window_past_the_trace_fails(measure):
    trace = voltages(600, 600, 600)
    assert measure(trace, 0, 3) == pytest.approx(0.0 if measure is controlsim.ripple else 600.0)
    with pytest.raises(MeasurementError, match="ends 3 periods after 0 ns, and 4 are asked for"):
        measure(trace, 0, 4)
    with pytest.raises(MeasurementError, match="periods 0 is not a whole number"):
        measure(trace, 0, 0)


# code moves
def test_code_moves_list_each_change_of_the_gate_register():
    trace = codes("731", "731", "733", "731", "100", "0f0")
    assert controlsim.code_moves(trace, 0, 600) == [(300, 228, 232), (400, 232, 228), (500, 228, 64), (600, 64, 64)]
    assert controlsim.code_moves(trace, 300, 400) == [(400, 232, 228)]
    assert controlsim.code_moves(trace, 299, 399) == [(300, 228, 232)]
    assert controlsim.code_moves(codes("731", "731"), 0, 200) == []


def test_code_moves_asked_outside_the_trace_fail():
    trace = codes("731", "733")
    with pytest.raises(MeasurementError, match="end 300 ns is past the last edge at 200 ns"):
        controlsim.code_moves(trace, 0, 300)
    with pytest.raises(MeasurementError, match="end 100 ns is before start 200 ns"):
        controlsim.code_moves(trace, 200, 100)


# fine moves and their moves by 16
def moves(*rows):
    return trace_of(*[dict(code=code, count=count, state=state) for code, count, state in rows])


def test_a_fine_move_with_its_move_by_16_is_matched():
    trace = moves(("731", 26, "lock"), ("733", 11, "lock"), ("733", 12, "lock"), ("731", 27, "lock"),
                  ("731", 26, "lock"))
    assert controlsim.unmatched_moves(trace, 0, 500) == []


def test_moves_by_16_that_stop_at_the_rails_are_matched():
    trace = moves(("731", 14, "track"), ("733", 0, "track"), ("733", 20, "track"), ("731", 31, "track"))
    assert controlsim.unmatched_moves(trace, 0, 400) == []


@pytest.mark.parametrize("rows, found", [
    ([("731", 26, "lock"), ("733", 27, "lock")], [(200, 4, 1)]),
    ([("731", 26, "lock"), ("733", 12, "lock")], [(200, 4, -14)]),
    ([("733", 12, "lock"), ("731", 30, "lock")], [(200, -4, 18)]),
    ([("733", 12, "lock"), ("731", 31, "lock")], [(200, -4, 19)]),
    ([("731", 20, "track"), ("733", 0, "track")], [(200, 4, -20)]),
    ([("731", 20, "track"), ("737", 4, "track")], [(200, 8, -16)]),
])
def test_a_fine_move_without_its_move_by_16_is_found(rows, found):
    assert controlsim.unmatched_moves(moves(*rows), 0, 200) == found


def test_moves_of_a_held_quiver_register_are_not_judged():
    trace = moves(("731", 16, "fine"), ("733", 16, "fine"), ("731", 16, "back"), ("733", 16, "track"))
    assert controlsim.unmatched_moves(trace, 0, 400) == []


def test_unmatched_moves_asked_outside_the_trace_fail():
    with pytest.raises(MeasurementError, match="past the last edge"):
        controlsim.unmatched_moves(moves(("731", 16, "lock")), 0, 200)


# start-up
def startup_trace(run_at, cclk_at, samples):
    """Edges every 100 ns from 100 ns, RUN high from run_at, CCLK at the listed times, and VOUT running
    straight between the samples."""
    rows, before = [], samples[0]
    for index, vout in enumerate(samples, 1):
        t = 100 * index
        rows.append(dict(vout_mv=vout, vmin_mv=min(before, vout), vmax_mv=max(before, vout), run=int(t >= run_at),
                         cclk=int(t in cclk_at)))
        before = vout
    return trace_of(*rows)


def test_startup_is_judged_to_the_fourth_cclk_edge_after_run():
    # outside up to 600 ns, inside from 700 ns; RUN at 500 ns, CCLK at 600 to 900 ns
    samples = [0, 300, 500, 580, 587.9, 620, 600, 600, 600, 600, 600, 640]
    trace = startup_trace(500, {400, 600, 700, 800, 900, 1200}, samples)
    figure = controlsim.startup(trace, 100)
    assert (figure.run_ns, figure.judge_ns) == (500, 900)
    # 620 mV at 600 ns to 600 mV at 700 ns crosses 612 mV at 640 ns, counted from EN at 125 ns
    assert figure.settled_ns == pytest.approx(640.0)
    assert figure.startup_us == pytest.approx(0.515)


def test_startup_at_the_window_limits():
    inside = startup_trace(300, {400, 500, 600, 700}, [0, 612.0, 588.0, 612.0, 588.0, 600, 600])
    # the rise from 0 mV crosses 588 mV at 196 ns, and 612.00 mV later on counts as inside
    assert controlsim.startup(inside, 0).settled_ns == pytest.approx(100 + 100 * 588 / 612)
    past = startup_trace(300, {400, 500, 600, 700}, [0, 612.0, 588.0, 612.01, 588.0, 600, 600])
    assert controlsim.startup(past, 0).settled_ns == pytest.approx(400 + 100 * 0.01 / 24.01)


def test_startup_outside_at_the_judging_edge_is_not_settled():
    trace = startup_trace(300, {400, 500, 600, 700}, [0, 600, 600, 600, 600, 600, 587.99])
    assert controlsim.startup(trace, 0).startup_us is None


def test_startup_without_run_fails():
    trace = startup_trace(10000, {400, 500, 600, 700}, [600] * 8)
    with pytest.raises(MeasurementError, match="never raises RUN"):
        controlsim.startup(trace, 0)


def test_startup_with_too_few_cclk_edges_after_run_fails():
    trace = startup_trace(300, {200, 400, 500, 600}, [600] * 8)
    with pytest.raises(MeasurementError, match="3 CCLK edges"):
        controlsim.startup(trace, 0)


def test_startup_counts_only_a_run_after_the_enable():
    # RUN rose at 200 ns, before EN at 300 ns, and rises again at 600 ns
    rows = [dict(run=int(t in (200, 300) or t >= 600), cclk=int(t >= 700)) for t in range(100, 1300, 100)]
    figure = controlsim.startup(trace_of(*rows), 300)
    assert (figure.run_ns, figure.judge_ns) == (600, 1000)
