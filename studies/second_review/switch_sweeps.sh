#!/bin/sh
# per-um current of pfet_01v8_lvt (W = 4 um, nf = 1) against VOUT, gate at 0 V
set -e
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$here/../../build/studies/second_review"
cd "$here/../../build/studies/second_review"
sweep() {  # name process temp vin
  mkdir -p "$1"
  printf 'set ngbehavior=hsa\nset num_threads=1\n' > "$1/.spiceinit"
  cat > "$1/deck.spice" <<DECK
* pfet_01v8_lvt per-um current against VOUT, $1 ($2, $3 C, VIN $4 V)
.lib ${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice $2
.temp $3
vin vin 0 $4
vg g 0 0
vout out 0 0.6
x35 d35 g vin vin sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 nf=1
x50 d50 g vin vin sky130_fd_pr__pfet_01v8_lvt l=0.5 w=4 nf=1
v35 d35 out 0
v50 d50 out 0
.control
set num_threads=1
dc vout 0 0.7 0.05
let i35 = i(v35)/4
let i50 = i(v50)/4
print v(out) i35 i50
.endc
.end
DECK
  (cd "$1" && ngspice -b deck.spice > run.log 2>&1)
}
sweep tt_sweep     tt 27 0.70
sweep ss_sweep     ss 27 0.70
sweep ff_hot_sweep ff 85 0.735
sweep sf_cold_sweep sf 0 0.665
