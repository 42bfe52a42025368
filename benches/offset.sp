Comparator input offset at 0.6 V common mode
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
Vcommon CM 0 {vcm}
Vdifference DIFF 0 0
Epositive INP CM DIFF 0 0.5
Enegative INN CM DIFF 0 -0.5

* loads
Cup UP 0 5f
Cdown UP_B 0 5f

* offset_mv is INP minus INN at the pins, in mV, at which UP flips. UP is
* high below it and low above it. A cell that acts as if INP sat higher than
* it does reads negative.
.control
* Each step runs three decisions and reads the held result of the last one.
* The result goes into the const plot and the transient is dropped, so the
* search variables live in one plot across all the runs.
let low = -40e-3
let high = 40e-3
let decision = 0

* both ends of the range
alter vdifference dc = $&low
tran 50p 295n
let const.decision = v(up)[length(time) - 1] - v(up_b)[length(time) - 1]
destroy
let up_at_low = decision
alter vdifference dc = $&high
tran 50p 295n
let const.decision = v(up)[length(time) - 1] - v(up_b)[length(time) - 1]
destroy
let up_at_high = decision

if up_at_low > 0 & up_at_high < 0
* binary search
  while high - low > 0.04e-3
    let middle = (low + high) / 2
    alter vdifference dc = $&middle
    tran 50p 295n
    let const.decision = v(up)[length(time) - 1] - v(up_b)[length(time) - 1]
    destroy
    if decision > 0
      let low = middle
    else
      let high = middle
    end
  end
  let offset = (low + high) / 2 * 1e3
  echo offset_mv = $&offset
else
* The decision does not flip inside +-40 mV. Fail a measure under the same
* name, so that the run is void rather than silently passing.
  tran 50p 295n
  meas tran offset_mv when v(up)=10
end
.endc

.end
