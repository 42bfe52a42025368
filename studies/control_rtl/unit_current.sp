* pfet_01v8_lvt unit switch against VOUT, ${corner} (${section}, ${temp} C, VIN ${vin} V)
.lib ${library} ${section}
.temp ${temp}

vin vin 0 ${vin}
vgate_on gate_on 0 0
vout vout 0 0

* on with its gate at 0 V, off with its gate at VIN
xon drain_on gate_on vin vin sky130_fd_pr__pfet_01v8_lvt l=0.5 w=10 nf=1
xoff drain_off vin vin vin sky130_fd_pr__pfet_01v8_lvt l=0.5 w=10 nf=1

* ammeters, positive when the device sources current into VOUT
vsense_on drain_on vout 0
vsense_off drain_off vout 0

.control
set num_threads=1
set nobreak
dc vout 0 0.74 0.005
let on_per_um = i(vsense_on)/10
let off_per_um = i(vsense_off)/10
print on_per_um
print off_per_um
.endc
.end
