* Gray-code walk of hadra_xor2_1 against the supply
*
* Written apart from benches/supply.tcl. tests/supply.test copies it into a
* run folder with header.spice (the corner's models), options.spice and
* walk.spice, which includes the netlist, sets the step and load parameters
* and lists the supplies in the control variable supplies. For each supply
* the deck prints supply, level_0 to level_4 (X at the end of each step)
* and passed, 1 when every level lies within 10 % of the supply of its rail.

.include header.spice
.include options.spice
.include walk.spice

.param supply = 0.5
.param ramp = {step / 1000}
.csparam step_time = {step}

vsupply vpwr 0 {supply}
x1 a b 0 0 vpwr vpwr x hadra_xor2_1
cload x 0 {load}

* walk A B through 00 01 11 10 and back to 00
vin_a a 0 pwl(0 0 {2 * step} 0 {2 * step + ramp} {supply} {4 * step} {supply} {4 * step + ramp} 0)
vin_b b 0 pwl(0 0 {step} 0 {step + ramp} {supply} {3 * step} {supply} {3 * step + ramp} 0)

.control
compose rails values 0 1 0 1 0
foreach volts $supplies
  alterparam supply = $volts
  reset
  let tstep = step_time / 200
  let tstop = 5 * step_time
  tran $&tstep $&tstop
  echo supply = $volts

  * judge X just before each next step
  * A level that meas cannot find keeps 1e9, so it fails the band.
  let band = 0.1 * $volts
  let passed = 1
  let k = 0
  while k < 5
    let at = (k + 0.999) * step_time
    let level = 1e9
    meas tran level find v(x) at=$&at
    echo level_$&k = $&level
    if abs(level - rails[k] * $volts) <= band
    else
      let passed = 0
    end
    let k = k + 1
  end
  echo passed = $&passed
  destroy all
end
.endc

.end
