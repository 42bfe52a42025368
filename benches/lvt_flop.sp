Own lvt flip-flop: clock-to-Q, setup and hold at a fan-out of four, and leakage
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/lvt/lvt_cells.spice

.param vdd=0.7

Vdrive VDRV 0 {vdd}

* timing flops
* Four flops share the clock source, each with its own CLK and D drivers and four loads on VDRV.
* capture_rise and capture_fall take a new D that arrives before the edge (setup), keep_rise and
* keep_fall keep the old D against a change after the edge (hold).
Vclock CLK_SRC 0 pulse({vdd} 0 200n 0.1n 0.1n 1 2)

Xcapture_rise CLK_capture_rise D_capture_rise VDRV Q_capture_rise 0 0 VDRV VDRV lvt_flop
Xclock_capture_rise CLK_SRC CLK_capture_rise 0 0 VDRV VDRV lvt_inverter_1
Xdata_capture_rise DSRC_capture_rise D_capture_rise 0 0 VDRV VDRV lvt_inverter_1
Vdata_capture_rise DSRC_capture_rise 0 pulse({vdd} 0 10n 0.1n 0.1n 1 2)
Xload_capture_rise_1 Q_capture_rise LOAD_capture_rise_1 0 0 VDRV VDRV lvt_inverter_1
Xload_capture_rise_2 Q_capture_rise LOAD_capture_rise_2 0 0 VDRV VDRV lvt_inverter_1
Xload_capture_rise_3 Q_capture_rise LOAD_capture_rise_3 0 0 VDRV VDRV lvt_inverter_1
Xload_capture_rise_4 Q_capture_rise LOAD_capture_rise_4 0 0 VDRV VDRV lvt_inverter_1

Xcapture_fall CLK_capture_fall D_capture_fall VDRV Q_capture_fall 0 0 VDRV VDRV lvt_flop
Xclock_capture_fall CLK_SRC CLK_capture_fall 0 0 VDRV VDRV lvt_inverter_1
Xdata_capture_fall DSRC_capture_fall D_capture_fall 0 0 VDRV VDRV lvt_inverter_1
Vdata_capture_fall DSRC_capture_fall 0 pulse(0 {vdd} 10n 0.1n 0.1n 1 2)
Xload_capture_fall_1 Q_capture_fall LOAD_capture_fall_1 0 0 VDRV VDRV lvt_inverter_1
Xload_capture_fall_2 Q_capture_fall LOAD_capture_fall_2 0 0 VDRV VDRV lvt_inverter_1
Xload_capture_fall_3 Q_capture_fall LOAD_capture_fall_3 0 0 VDRV VDRV lvt_inverter_1
Xload_capture_fall_4 Q_capture_fall LOAD_capture_fall_4 0 0 VDRV VDRV lvt_inverter_1

Xkeep_rise CLK_keep_rise D_keep_rise VDRV Q_keep_rise 0 0 VDRV VDRV lvt_flop
Xclock_keep_rise CLK_SRC CLK_keep_rise 0 0 VDRV VDRV lvt_inverter_1
Xdata_keep_rise DSRC_keep_rise D_keep_rise 0 0 VDRV VDRV lvt_inverter_1
Vdata_keep_rise DSRC_keep_rise 0 pulse(0 {vdd} 1 0.1n 0.1n 1 2)
Xload_keep_rise_1 Q_keep_rise LOAD_keep_rise_1 0 0 VDRV VDRV lvt_inverter_1
Xload_keep_rise_2 Q_keep_rise LOAD_keep_rise_2 0 0 VDRV VDRV lvt_inverter_1
Xload_keep_rise_3 Q_keep_rise LOAD_keep_rise_3 0 0 VDRV VDRV lvt_inverter_1
Xload_keep_rise_4 Q_keep_rise LOAD_keep_rise_4 0 0 VDRV VDRV lvt_inverter_1

Xkeep_fall CLK_keep_fall D_keep_fall VDRV Q_keep_fall 0 0 VDRV VDRV lvt_flop
Xclock_keep_fall CLK_SRC CLK_keep_fall 0 0 VDRV VDRV lvt_inverter_1
Xdata_keep_fall DSRC_keep_fall D_keep_fall 0 0 VDRV VDRV lvt_inverter_1
Vdata_keep_fall DSRC_keep_fall 0 pulse({vdd} 0 1 0.1n 0.1n 1 2)
Xload_keep_fall_1 Q_keep_fall LOAD_keep_fall_1 0 0 VDRV VDRV lvt_inverter_1
Xload_keep_fall_2 Q_keep_fall LOAD_keep_fall_2 0 0 VDRV VDRV lvt_inverter_1
Xload_keep_fall_3 Q_keep_fall LOAD_keep_fall_3 0 0 VDRV VDRV lvt_inverter_1
Xload_keep_fall_4 Q_keep_fall LOAD_keep_fall_4 0 0 VDRV VDRV lvt_inverter_1

* The slaves start every transient from the stored value that each test needs.
.ic v(xcapture_rise.z)=0.7 v(Q_capture_rise)=0 v(xcapture_fall.z)=0 v(Q_capture_fall)=0.7
.ic v(xkeep_rise.z)=0.7 v(Q_keep_rise)=0 v(xkeep_fall.z)=0 v(Q_keep_fall)=0.7

* leakage flops
* One flop for each static state with RESET_B high, numbered 4 stored + 2 CLK + D, each on a
* supply of its own with VPB as in a row, its CLK and D tied to VDRV or ground. The nodesets
* agree with the inputs, so the operating point keeps them; past the default 100 iterations
* ngspice turns to gmin stepping and drops them, so we allow 1000.
.option itl1=1000
Vstill_reset RESET_still 0 {vdd}
Vleak0 VLEAK0 0 {vdd}
Xleak0 0 0 RESET_still Q_leak0 0 0 VLEAK0 VLEAK0 lvt_flop
.nodeset v(xleak0.x)=0.7 v(xleak0.y)=0 v(xleak0.z)=0.7 v(Q_leak0)=0
Vleak1 VLEAK1 0 {vdd}
Xleak1 0 VDRV RESET_still Q_leak1 0 0 VLEAK1 VLEAK1 lvt_flop
.nodeset v(xleak1.x)=0 v(xleak1.y)=0.7 v(xleak1.z)=0.7 v(Q_leak1)=0
Vleak2 VLEAK2 0 {vdd}
Xleak2 VDRV 0 RESET_still Q_leak2 0 0 VLEAK2 VLEAK2 lvt_flop
.nodeset v(xleak2.x)=0.7 v(xleak2.y)=0 v(xleak2.z)=0.7 v(Q_leak2)=0
Vleak3 VLEAK3 0 {vdd}
Xleak3 VDRV VDRV RESET_still Q_leak3 0 0 VLEAK3 VLEAK3 lvt_flop
.nodeset v(xleak3.x)=0.7 v(xleak3.y)=0 v(xleak3.z)=0.7 v(Q_leak3)=0
Vleak4 VLEAK4 0 {vdd}
Xleak4 0 0 RESET_still Q_leak4 0 0 VLEAK4 VLEAK4 lvt_flop
.nodeset v(xleak4.x)=0.7 v(xleak4.y)=0 v(xleak4.z)=0 v(Q_leak4)=0.7
Vleak5 VLEAK5 0 {vdd}
Xleak5 0 VDRV RESET_still Q_leak5 0 0 VLEAK5 VLEAK5 lvt_flop
.nodeset v(xleak5.x)=0 v(xleak5.y)=0.7 v(xleak5.z)=0 v(Q_leak5)=0.7
Vleak6 VLEAK6 0 {vdd}
Xleak6 VDRV 0 RESET_still Q_leak6 0 0 VLEAK6 VLEAK6 lvt_flop
.nodeset v(xleak6.x)=0 v(xleak6.y)=0.7 v(xleak6.z)=0 v(Q_leak6)=0.7
Vleak7 VLEAK7 0 {vdd}
Xleak7 VDRV VDRV RESET_still Q_leak7 0 0 VLEAK7 VLEAK7 lvt_flop
.nodeset v(xleak7.x)=0 v(xleak7.y)=0.7 v(xleak7.z)=0 v(Q_leak7)=0.7

.control
set num_threads=1
* A const vector takes a value from an analysis' plot only if it exists beforehand.
let supply = 0
let clk_q_rise = 0
let clk_q_fall = 0
let pass_capture_rise = 0
let pass_capture_fall = 0
let pass_keep_rise = 0
let pass_keep_fall = 0
let lead_capture_rise = 0
let lead_capture_fall = 0
let lead_keep_rise = 0
let lead_keep_fall = 0

* leakage in every static state
* RESET_B high, then low, where every flop must hold 0. A flop found outside its intended state
* withholds the figure, since its current would belong to another state.
op
let const.supply = v(vdrv)
destroy
let worst = 0
let strays = 0
foreach reset 1 0
  let level = $reset * supply
  alter vstill_reset dc = $&level
  op
  foreach stored 0 1
    foreach clock 0 1
      foreach data 0 1
        let k = 4 * $stored + 2 * $clock + $data
        let current = -i(vleak$&k) * 1e9
        let expected = $stored * $reset * supply
        if abs(v(q_leak$&k) - expected) gt 0.1 * supply
          echo leakage: RESET_B $reset CLK $clock D $data stored $stored leaves the flop outside its state
          let const.strays = strays + 1
        end
        if current gt worst
          let const.worst = current
          echo leakage state: RESET_B $reset CLK $clock D $data stored $stored
        end
      end
    end
  end
  destroy
end
if strays = 0
  echo leakage_na = $&worst
else
  echo leakage: $&strays static states left a flop outside its intended state
end
alter vstill_reset dc = $&supply

* clock-to-Q with D settled 190 ns before the edge and held long after it
let half = supply / 2
let high = 0.9 * supply
let low = 0.1 * supply
tran 0.1n 1200n 0 0.2n
meas tran clock_edge when v(clk_capture_rise)=$&half rise=1
meas tran rise_at when v(q_capture_rise)=$&half rise=1
meas tran fall_at when v(q_capture_fall)=$&half fall=1
let const.clk_q_rise = rise_at - clock_edge
let const.clk_q_fall = fall_at - clock_edge
destroy
let delay = clk_q_rise * 1e9
echo clk_q_rise_ns = $&delay
let delay = clk_q_fall * 1e9
echo clk_q_fall_ns = $&delay
let clk_q = max(clk_q_rise, clk_q_fall)

* setup and hold
* A test passes when Q is past its midpoint within 1.1 times the clock-to-Q above and sits at
* the new level at the end. Each flop's D edge is bisected between a lead of -span and +span
* before (capture) or after (keep) the clock source's edge; the passing bound's lead between
* the pins is the figure.
let span = 4 * clk_q
let edge = span + 20e-9
let stop = edge + span + 3 * clk_q
let step = clk_q / 20
let lower = vector(4) * 0 - span
let upper = vector(4) * 0 + span
let lead = vector(4) * 0
let passed = vector(4) * 0
let margin = vector(4) * 0
let misses = 0
alter @vclock[pulse] = [ $&supply 0 $&edge 0.1n 0.1n 1 2 ]
let round = 0
while round lt 11
  if round = 0
    let trial = upper
  end
  if round = 1
    let trial = lower
  end
  if round gt 1
    let trial = (lower + upper) / 2
  end
  let at_capture_rise = edge - trial[0]
  let at_capture_fall = edge - trial[1]
  let at_keep_rise = edge + trial[2]
  let at_keep_fall = edge + trial[3]
  alter @vdata_capture_rise[pulse] = [ $&supply 0 $&at_capture_rise 0.1n 0.1n 1 2 ]
  alter @vdata_capture_fall[pulse] = [ 0 $&supply $&at_capture_fall 0.1n 0.1n 1 2 ]
  alter @vdata_keep_rise[pulse] = [ 0 $&supply $&at_keep_rise 0.1n 0.1n 1 2 ]
  alter @vdata_keep_fall[pulse] = [ $&supply 0 $&at_keep_fall 0.1n 0.1n 1 2 ]
  tran 0.1n $&stop 0 $&step
  meas tran clock_at when v(clk_capture_rise)=$&half rise=1
  meas tran d_capture_rise when v(d_capture_rise)=$&half rise=1
  meas tran d_capture_fall when v(d_capture_fall)=$&half fall=1
  meas tran d_keep_rise when v(d_keep_rise)=$&half fall=1
  meas tran d_keep_fall when v(d_keep_fall)=$&half rise=1
  let rise_check = clock_at + 1.1 * clk_q_rise
  let fall_check = clock_at + 1.1 * clk_q_fall
  meas tran seen_capture_rise find v(q_capture_rise) at=$&rise_check
  meas tran seen_capture_fall find v(q_capture_fall) at=$&fall_check
  meas tran seen_keep_rise find v(q_keep_rise) at=$&rise_check
  meas tran seen_keep_fall find v(q_keep_fall) at=$&fall_check
  let last = length(time) - 1
  let const.pass_capture_rise = seen_capture_rise gt half and v(q_capture_rise)[last] gt high
  let const.pass_capture_fall = seen_capture_fall lt half and v(q_capture_fall)[last] lt low
  let const.pass_keep_rise = seen_keep_rise gt half and v(q_keep_rise)[last] gt high
  let const.pass_keep_fall = seen_keep_fall lt half and v(q_keep_fall)[last] lt low
  let const.lead_capture_rise = clock_at - d_capture_rise
  let const.lead_capture_fall = clock_at - d_capture_fall
  let const.lead_keep_rise = d_keep_rise - clock_at
  let const.lead_keep_fall = d_keep_fall - clock_at
  destroy
  let passed[0] = pass_capture_rise
  let passed[1] = pass_capture_fall
  let passed[2] = pass_keep_rise
  let passed[3] = pass_keep_fall
  let margin[0] = lead_capture_rise
  let margin[1] = lead_capture_fall
  let margin[2] = lead_keep_rise
  let margin[3] = lead_keep_fall
  let flop = 0
  while flop lt 4
    if round = 0 and passed[flop] = 0
      echo timing: flop $&flop fails at the long bound of its search
      let misses = misses + 1
    end
    if round = 1 and passed[flop] = 1
      echo timing: flop $&flop passes at the short bound of its search
      let misses = misses + 1
    end
    if round = 0
      let lead[flop] = margin[flop]
    end
    if round gt 1 and passed[flop] = 1
      let upper[flop] = trial[flop]
      let lead[flop] = margin[flop]
    end
    if round gt 1 and passed[flop] = 0
      let lower[flop] = trial[flop]
    end
    let flop = flop + 1
  end
  let round = round + 1
end

if misses = 0
  let value = lead[0] * 1e9
  echo setup_rise_ns = $&value
  let value = lead[1] * 1e9
  echo setup_fall_ns = $&value
  let value = lead[2] * 1e9
  echo hold_rise_ns = $&value
  let value = lead[3] * 1e9
  echo hold_fall_ns = $&value
  let setup = max(lead[0], lead[1])
  let value = setup * 1e9
  echo setup_ns = $&value
  let value = max(lead[2], lead[3]) * 1e9
  echo hold_ns = $&value
  let value = (clk_q + setup) * 1e9
  echo timing_ns = $&value
end
.endc

.end
