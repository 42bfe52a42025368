Switch array bank ratios at VOUT = 0.6 V, one instance a gate code
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/switch_array/switch_array.spice

.param vdd=0.7

Xbase VIN OUT_base VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN switch_array
Vbase OUT_base 0 0.6

Xcoarse VIN OUT_coarse 0 VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN switch_array
Vcoarse OUT_coarse 0 0.6

Xmedium_all VIN OUT_medium_all VIN VIN VIN VIN 0 0 0 0 VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN switch_array
Vmedium_all OUT_medium_all 0 0.6

Xmedium VIN OUT_medium VIN VIN VIN VIN 0 VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN switch_array
Vmedium OUT_medium 0 0.6

Xfine_all VIN OUT_fine_all VIN VIN VIN VIN VIN VIN VIN VIN 0 0 0 0 VIN VIN VIN VIN VIN VIN switch_array
Vfine_all OUT_fine_all 0 0.6

Xfine VIN OUT_fine VIN VIN VIN VIN VIN VIN VIN VIN 0 VIN VIN VIN VIN VIN VIN VIN VIN VIN switch_array
Vfine OUT_fine 0 0.6

Xquiver_16 VIN OUT_quiver_16 VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN 0 VIN switch_array
Vquiver_16 OUT_quiver_16 0 0.6

Xproportional VIN OUT_proportional VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN 0 switch_array
Vproportional OUT_proportional 0 0.6

Xquiver_4 VIN OUT_quiver_4 VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN 0 VIN VIN VIN switch_array
Vquiver_4 OUT_quiver_4 0 0.6

Vsupply VIN 0 {vdd}

.control
op
* each code's current less that of the array with every gate at VIN
let base = i(vbase)
let coarse = i(vcoarse) - base
let medium_all = i(vmedium_all) - base
let medium = i(vmedium) - base
let fine_all = i(vfine_all) - base
let fine = i(vfine) - base
let quiver_16 = i(vquiver_16) - base
let proportional = i(vproportional) - base
let quiver_4 = i(vquiver_4) - base
let ratio_coarse = coarse / medium_all
let ratio_medium = medium / fine_all
let ratio_fine = fine / quiver_16
let ratio_proportional = proportional / quiver_4
echo bank_ratio_coarse = $&ratio_coarse
echo bank_ratio_medium = $&ratio_medium
echo bank_ratio_fine = $&ratio_fine
echo bank_ratio_proportional = $&ratio_proportional
.endc

.end
