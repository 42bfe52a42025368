Comparator kickback charge into INP and INN per decision
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/comparator/comparator.spice

.param vdd=0.7
.param vcm=0.6

Xdut VIN VSS CLK INP INN UP UP_B comparator

* supplies and clock
Vsupply VIN 0 {vdd}
Vground VSS 0 0
Vclock CLK 0 pulse({vdd} 0 50n 100p 100p 49.9n 100n)

* inputs
* INP and INN sit 5 mV either side of 0.6 V and swap in the middle of every
* reset half, so UP rises at 50, 250 and 450 ns and falls at 150, 350 and 550 ns.
* Charge is counted positive when it flows from the source into the pin.
Vplus PLUS 0 pulse({vcm - 5m} {vcm + 5m} 125n 1n 1n 99n 200n)
Vminus MINUS 0 pulse({vcm + 5m} {vcm - 5m} 125n 1n 1n 99n 200n)
Vsense_inp PLUS INP 0
Vsense_inn MINUS INN 0

* loads
Cup UP 0 5f
Cdown UP_B 0 5f

.control
tran 10p 650n

* charge per half for the decisions at 250, 350, 450 and 550 ns
meas tran inn_kickback_250 integ i(vsense_inn) from=250n to=300n
meas tran inn_reset_250 integ i(vsense_inn) from=300n to=350n
meas tran inn_kickback_350 integ i(vsense_inn) from=350n to=400n
meas tran inn_reset_350 integ i(vsense_inn) from=400n to=450n
meas tran inn_kickback_450 integ i(vsense_inn) from=450n to=500n
meas tran inn_reset_450 integ i(vsense_inn) from=500n to=550n
meas tran inn_kickback_550 integ i(vsense_inn) from=550n to=600n
meas tran inn_reset_550 integ i(vsense_inn) from=600n to=650n
meas tran inp_kickback_250 integ i(vsense_inp) from=250n to=300n
meas tran inp_reset_250 integ i(vsense_inp) from=300n to=350n
meas tran inp_kickback_350 integ i(vsense_inp) from=350n to=400n
meas tran inp_reset_350 integ i(vsense_inp) from=400n to=450n
meas tran inp_kickback_450 integ i(vsense_inp) from=450n to=500n
meas tran inp_reset_450 integ i(vsense_inp) from=500n to=550n
meas tran inp_kickback_550 integ i(vsense_inp) from=550n to=600n
meas tran inp_reset_550 integ i(vsense_inp) from=600n to=650n

* The 10 mV swap in each reset half charges the pins' own capacitance too, and
* the reset figures carry that charge. Over the whole period from 450 to 550 ns
* the kickback comes back out, so the net charge is nearly the swap's alone,
* with INP rising and INN falling at 525 ns.
let swap_inn = (inn_kickback_450 + inn_reset_450) * 1e15
let swap_inp = (inp_kickback_450 + inp_reset_450) * 1e15
echo swap_inn_fc = $&swap_inn
echo swap_inp_fc = $&swap_inp

* each decision, then the larger magnitude of each half, in fC
foreach pin inn inp
  foreach half kickback reset
    let worst = 0
    foreach edge 250 350 450 550
      unlet charge
      let charge = {$pin}_{$half}_$edge * 1e15
      echo {$pin}_{$half}_{$edge}ns_fc = $&charge
      if abs(charge) > abs(worst)
        let worst = charge
      end
    end
* A failed measure would leave worst to the other decisions. Adding each
* decision times zero leaves the figure undefined instead, so it goes missing.
    unlet figure
    let figure = worst + 0 * ({$pin}_{$half}_250 + {$pin}_{$half}_350 + {$pin}_{$half}_450 + {$pin}_{$half}_550)
    echo {$half}_{$pin}_fc = $&figure
  end
end

* peak current through each sensing source over the measured decisions
meas tran inn_high max i(vsense_inn) from=250n to=650n
meas tran inn_low min i(vsense_inn) from=250n to=650n
meas tran inp_high max i(vsense_inp) from=250n to=650n
meas tran inp_low min i(vsense_inp) from=250n to=650n
let peak_inn = max(abs(inn_high), abs(inn_low)) * 1e6
let peak_inp = max(abs(inp_high), abs(inp_low)) * 1e6
echo peak_inn_ua = $&peak_inn
echo peak_inp_ua = $&peak_inp
.endc

.end
