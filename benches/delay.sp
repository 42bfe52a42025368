Comparator delay and energy at 1 mV past its trip point
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/comparator/comparator.spice

.param vdd=0.7
.param vcm=0.6

Xdut VIN VSS CLK INP INN UP UP_B comparator

* supplies and clock
Vsupply VIN 0 {vdd}
Vground VSS 0 0
Vclock CLK 0 pulse({vdd} 0 50n 100p 100p 49.9n 100n)

* differential input
* DIFF is the trip point found below plus a 1 mV step that changes sign in the
* middle of every reset phase, so each decision flips UP. The cell decides on
* the falling CLK edges at 50, 150, 250 and 350 ns.
Vcommon CM 0 {vcm}
Vtrip TRIP 0 dc 0
Vstep DIFF TRIP dc 0 pulse(-1m 1m 125n 1n 1n 99n 200n)
Epositive INP CM DIFF 0 0.5
Enegative INN CM DIFF 0 -0.5

* loads
Cup UP 0 5f
Cdown UP_B 0 5f

.control
* trip point, by the same search as the offset bench, with the step held at zero
alter @vstep[pulse] = [ 0 0 125n 1n 1n 99n 200n ]
let low = -40e-3
let high = 40e-3
let decision = 0
alter vtrip dc = $&low
tran 50p 295n
let const.decision = v(up)[length(time) - 1] - v(up_b)[length(time) - 1]
destroy
let up_at_low = decision
alter vtrip dc = $&high
tran 50p 295n
let const.decision = v(up)[length(time) - 1] - v(up_b)[length(time) - 1]
destroy
let up_at_high = decision
if up_at_low > 0 & up_at_high < 0
  while high - low > 0.04e-3
    let middle = (low + high) / 2
    alter vtrip dc = $&middle
    tran 50p 295n
    let const.decision = v(up)[length(time) - 1] - v(up_b)[length(time) - 1]
    destroy
    if decision > 0
      let low = middle
    else
      let high = middle
    end
  end
  let trip = (low + high) / 2
  alter vtrip dc = $&trip
  alter @vstep[pulse] = [ -1m 1m 125n 1n 1n 99n 200n ]
else
* No trip point inside the range: fail a measure of the same name and stop.
  tran 50p 100n
  meas tran delay_ns when v(up) = 10
  quit
end

* settling after the edges at 250 ns (UP rises) and 350 ns (UP falls)
tran 20p 400n
let supply = v(vin)[0]
let half = supply / 2
let high_level = 0.9 * supply
let low_level = 0.1 * supply
meas tran up_rise trig v(clk) val=$&half fall=1 td=200n targ v(up) val=$&high_level rise=1 td=200n
meas tran down_fall trig v(clk) val=$&half fall=1 td=200n targ v(up_b) val=$&low_level fall=1 td=200n
meas tran up_fall trig v(clk) val=$&half fall=1 td=300n targ v(up) val=$&low_level fall=1 td=300n
meas tran down_rise trig v(clk) val=$&half fall=1 td=300n targ v(up_b) val=$&high_level rise=1 td=300n
let delay = max(max(up_rise, down_fall), max(up_fall, down_rise)) * 1e9
echo delay_ns = $&delay

* energy per decision and mean supply current over two whole periods
meas tran supply_charge integ i(vsupply) from=200n to=400n
let energy = -supply_charge * supply / 2 * 1e15
echo energy_fj = $&energy
let current = -supply_charge / 200e-9 * 1e6
echo current_ua = $&current
.endc

.end
