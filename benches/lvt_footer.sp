Own lvt footer: off-current and on-resistance
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/lvt/lvt_cells.spice

.param vdd=0.7

Vsupply VPWR 0 {vdd}

* off, with the whole supply across it
Xoff 0 0 VGND_off 0 VPWR VPWR lvt_footer
Voff VGND_off 0 {vdd}

* on, carrying 1 uA from the virtual ground, small enough to stay linear at ss
Xon VPWR 0 VGND_on 0 VPWR VPWR lvt_footer
Ion 0 VGND_on 1u

.control
set num_threads=1
op
let off = -i(voff) * 1e9
echo off_current_na = $&off
let resistance = v(vgnd_on) / 1e-6
echo on_resistance_ohm = $&resistance
.endc

.end
