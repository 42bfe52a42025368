# yanlay

yanlay is a Python library that draws SKY130 layout primitives as Magic Tcl and renders their netlists and testbenches from Jinja2 SPICE templates. Every generator returns the layout and the schematic from one set of parameters, so the two views cannot drift apart. The first release proves the library on a near-threshold digital LDO (0.7 V in, 0.6 V out, 10 MHz clock). The tree carries the regulator's comparator, its switch array, its own lvt logic cells and the RTL of its control logic.

## Set-up on a fresh machine

The machine needs the sky130A kit under `$PDK_ROOT`, Magic, Netgen, KLayout, ngspice, Icarus Verilog, Yosys, Python 3.11 or later, and the sign-off command `signoff`. The project does not write its own checks of DRC, LVS, extraction or the specification. `signoff` makes them, and only a last line of `SIGNOFF PASS` from `signoff run signoff/ldo.toml` means signed off.

```
make signoff     # build every layout, schematic and deck from source, then run signoff on both configurations
make test        # pytest
```

`pip install -e '.[test]'` installs the package with Jinja2 and pytest. `.ci/run` does all of this in a fresh virtual environment, runs `make check-rings`, and then prints the pending list.

`make signoff` first runs `signoff run signoff/lvt_cells.toml --only abutment,original`, since the analog configuration has no abutment or original check for the lvt row cells, and then `signoff run signoff/ldo.toml`. `make views` refreshes the committed abstracts, Liberty file and Verilog models of the lvt cells in views/lvt, which signoff's rebuilt check compares with the build.

The kit's DRC and LVS do not look for guard rings, so `make check-rings` runs our own check on every built cell. It reads the GDS with KLayout, so it runs under `$PYTHON_EXE` (or `python3`), which has the klayout module, and not in the virtual environment. doc/ring_check.md describes it. signoff's LVS cannot judge the lvt tap cell, which holds no device, so `make check-tap` checks its ties in Magic's extraction.

## Layout

| Path | What it holds |
|---|---|
| yanlay/ | the library: tech, magic, mos, diffpair, switcharray, guardring, assembly, logic (the lvt cells), liberty, netlist and decks, with ringcheck, the guard-ring check, tapcheck, the tap's extraction check, netcaps, the net capacitance report, controlsim, the Icarus runs of the control RTL, synthesis, its Yosys runs, and cosim, the mapped counter's runs against Icarus |
| yanlay/cells/ | cells built from the library, one module a cell |
| rtl/ | Verilog of the control logic: fast_control (own lvt logic on CLK, with the engine in a gated power domain behind isolation gates) and controller (sky130_fd_sc_hd on CCLK) |
| benches/ | plain ngspice decks that `signoff` runs on the extracted cells |
| views/lvt/ | the lvt cells' LEF abstracts, Liberty file, Verilog models and leakage table, generated and committed |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| checks/ | the rule file of the guard-ring check, with the groups and rings of each cell |
| tests/ | pytest tests, own inputs in tests/cases/, planted faults in tests/faults/, and the behavioural regulator testbench in tests/rtl/ |
| studies/ | decks and scripts behind figures quoted in doc/ |
| doc/ | datasheets and the design review table |

`make` writes the Magic Tcl and schematic of each cell to build/CELL/ and runs Magic to save the .mag and GDS there. Nothing under build/ is committed.

## Status

The comparator is built, drawn clean in the kit's KLayout deck and Magic's full rules, matches its schematic in LVS, carries the guard rings that our ring check asks for, and meets both of its offset rows and its delay row on the extracted netlist. The specification's offset row names no corner, so our own row comparator_offset_corners holds the sigma to 5 mV at each of the five corners, and it is met at all of them. Its datasheet is doc/comparator.md, and spec/table.md holds the specification table of the last sign-off run.

The switch array is built the same way, at L = 0.6 um in every segment and Wq = 19.6 um. It is extracted with wiring resistance, carries 1.127 mA at sf_cold with VOUT at 0.582 V against the 1 mA row, leaks 42.7 uA at fs_hot, and holds the four bank ratios of its carry bench within 0.99999 to 1.0115. The switch array sizing study holds the choice of length and width, the strap drop and the figures for the gate drivers. The other cells of the plan are not built yet, so `signoff run signoff/ldo.toml` ends in SIGNOFF OPEN with their rows in signoff/pending, next to the comparator's own design targets that it misses. The comparator's supply current row is pending too, since it draws 2.4 to 10.1 uA against 2 uA. At fs_hot the comparator alone draws 10.09 uA, more than the 10 uA of the quiescent current row for the whole regulator, although that row is checked only at tt, ss and ff_hot.

The own lvt logic cells (inverters, NAND2, NOR2, mux2, a flip-flop with asynchronous reset, a clock gate, two isolation gates, the engine's footer and a tap that ties the substrate to VSS on its own strap) are drawn at the hd row height with every PMOS at L = 1 um. They pass drc, lvs, pex, lef, abutment and original, with the tap's LVS left to `make check-tap` since signoff cannot judge a cell without devices. The flip-flop leaks 8.43 nA at ff_hot against 15 nA, but needs 97.8 ns at ss and 319 ns at sf_cold for its clock-to-Q and setup against 50 ns, which six recorded attempts on the PMOS lengths could not close within the leakage row. A counter mapped to the cells by Yosys matches Icarus at tt and not at sf_cold. doc/logic_cells.md is their datasheet, with the sizing study, the characterisation and the leakage estimate of fast_control.

The control RTL is not a signed-off cell yet. fast_control has an always-on part and an acquisition engine in a gated power domain, whose footer is off whenever the controller owns the code. `make test` runs both modules in Icarus Verilog against a behavioural model of the switch array, its proportional segment and the 1 nF output at all five corners, with LCLK paced by a replica delay and the engine's outputs at X while its footer is off, and synthesizes them with Yosys. With the lvt replica delays that the control datasheet assumes, VOUT starts up within 1.07 to 4.64 us against 5 us, ripples 0.27 to 3.79 mV against 20 mV at 0.5 mA, and stays inside the 3 % window at 0.1 mA at every corner. The committed lvt flip-flop alone needs 97.8 ns at ss for its clock-to-Q and setup (row lvt_flop_timing), though, so with the committed cells the pacer passes only every second CLK edge at ss (N = 2), where start-up takes 6.98 us against 5 us, a listed miss. doc/control.md holds the ports, the state tables and these results, and the cases that miss are listed in signoff/pending.

The figures below come from `signoff run signoff/ldo.toml` in the clean-clone run of .ci/run named in the last row.

| Item | Result |
|---|---|
| Verdict | SIGNOFF OPEN, with only the rows of signoff/pending failing |
| comparator drc, lvs, pex | pass, 1138.5 um2, 140.8 fF of wiring |
| comparator_offset | 2.17 mV sigma at tt over 30 samples, met |
| comparator_offset_band | -6.21 to 6.83 mV, met |
| comparator_offset_corners | 1.88 to 3.73 mV sigma over the five corners, 3.73 mV at sf_cold, met |
| comparator_delay | 13.43 to 35.35 ns over the five corners, met |
| comparator_current | 2.40 to 10.09 uA over the five corners, missed and pending |
| half_width_input fault | caught by comparator_offset_band (30.1 mV) |
| switch_array drc, lvs, pex | pass, 10,657 um2, extracted with wiring resistance |
| load_current | 1.127 mA at sf_cold, 6.85 to 30.84 mA at the other corners, met |
| switch_leakage (stretch) | 42.7 uA at fs_hot, met |
| bank_ratio_coarse, _medium, _fine, _proportional | 0.99999 to 1.0115 over the five corners, met |
| coarse_switch_open fault | caught by load_current (0.918 mA at sf_cold) |
| guard rings, `make check-rings` | pass, the comparator's pair, core_n and logic_n in ptap rings on VSS, its core_p and logic_p in ntap rings on VIN, and the switch array in an ntap ring on VIN |
| missing_guard_ring fault | caught by `make check-rings`, which prints `comparator pair: FAIL no ptap ring around the 10 devices` |
| lvt cells drc, lvs, pex, lef, rebuilt | pass for all eleven cells, 6.26 to 56.30 um2, but lvt_tap's LVS, which stays open as a row of the tool |
| lvt cells abutment, original | pass, from `signoff run signoff/lvt_cells.toml --only abutment,original` |
| lvt tap, `make check-tap` | pass, substrate on VSS, n-well on VPWR, VGND apart |
| lvt_flop_timing | 37.2 ns at tt, 13.7 ns at ff_hot and 28.5 ns at fs_hot, met; 97.8 ns at ss and 319 ns at sf_cold, missed and pending |
| lvt_flop_leakage | 8.43 nA at ff_hot, met |
| untied_tap_well fault | caught by `make check-tap` |
| pytest in the same run | 840 passed, and the 20 listed misses as strict xfails |
| .ci/run wall time, clean clone of 539780d on this machine's 8 cores, with a seven-thread sizing study running beside it | 2820 s in all, 2085 s of it in `make signoff` |

## Packages

The plan names Jinja2 for the templates. It is served by PyPI and used as named.
