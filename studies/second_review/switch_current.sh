#!/bin/sh
# one folder per run; W is the finger width in um, nf=1
set -e
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$here/../../build/studies/second_review"
cd "$here/../../build/studies/second_review"
deck() {  # name process temp vin vgate vdrain
  mkdir -p "$1"
  printf 'set ngbehavior=hsa\nset num_threads=1\n' > "$1/.spiceinit"
  {
    echo "* pfet_01v8_lvt per-um current, $1 ($2, $3 C, VIN $4 V, gate $5, drain $6)"
    echo ".lib ${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice $2"
    echo ".temp $3"
    echo "vin vin 0 $4"
    echo "vg g 0 $5"
    for l in 0.35 0.5; do
      for w in 1 4 10; do
        n=$(echo "l${l}w${w}" | tr -d .)
        echo "vd_$n d_$n 0 $6"
        echo "x_$n d_$n g vin vin sky130_fd_pr__pfet_01v8_lvt l=$l w=$w nf=1"
      done
    done
    echo ".control"
    echo "set num_threads=1"
    echo "op"
    for l in 0.35 0.5; do
      for w in 1 4 10; do
        n=$(echo "l${l}w${w}" | tr -d .)
        echo "let i_$n = i(vd_$n)/$w"
        echo "print i_$n"
      done
    done
    echo ".endc"
    echo ".end"
  } > "$1/deck.spice"
  (cd "$1" && ngspice -b deck.spice > run.log 2>&1)
}
deck sf_cold_on  sf 0  0.665 0     0.582
deck ff_hot_on   ff 85 0.735 0     0.582
deck fs_hot_leak fs 85 0.735 0.735 0.6
