Switch array capacity with every gate at 0 V and leakage with every gate at VIN
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/switch_array/switch_array.spice

.param vdd=0.7

* every switch on, VOUT held 3 % low
Xon VIN OUT_on 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 switch_array
Von OUT_on 0 0.582

* every switch off, VOUT at its target
Xoff VIN OUT_off VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN switch_array
Voff OUT_off 0 0.6

Vsupply VIN 0 {vdd}

.control
op
let iout = i(von) * 1e3
let ileak = i(voff) * 1e6
echo iout_ma = $&iout
echo ileak_ua = $&ileak
.endc

.end
