Comparator supply current with the clock held high and held low
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/comparator/comparator.spice

.param vdd=0.7
.param vcm=0.6

Xdut VIN VSS CLK INP INN UP UP_B comparator

* supplies and clock
* Two decisions at 50 and 150 ns set the SR latch, since the operating point
* can leave it at its midpoint. CLK falls again at 250 ns and stays low for a
* held decision until 650 ns, then stays high until 5.65 us.
Vsupply VIN 0 {vdd}
Vground VSS 0 0
Vclock CLK 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 100n 0 100.1n {vdd} 150n {vdd} 150.1n 0 200n 0 200.1n {vdd}
+ 250n {vdd} 250.1n 0 650n 0 650.1n {vdd} 5.65u {vdd})

* differential input, 10 mV so that every decision is clear
Vcommon CM 0 {vcm}
Vdifference DIFF 0 10m
Epositive INP CM DIFF 0 0.5
Enegative INN CM DIFF 0 -0.5

* loads
Cup UP 0 5f
Cdown UP_B 0 5f

.control
tran 50p 5.65u

* Mean supply current over the settled end of each stretch. With CLK low the
* current settles within 200 ns of the edge. With CLK high TAIL floats and
* creeps up for microseconds as the pair leaks into it, so we wait 4 us.
meas tran low_current avg i(vsupply) from=450n to=650n
meas tran high_current avg i(vsupply) from=4.65u to=5.65u
let leak_low = -low_current * 1e6
let leak_high = -high_current * 1e6
echo leak_clk_high_ua = $&leak_high
echo leak_clk_low_ua = $&leak_low
.endc

.end
