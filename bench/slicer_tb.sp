* slicer design bench
* ==============================================================================
* slicer_tb.sp  decisions, delay, kickback and supply of slicer
* ==============================================================================

.include spice/slicer.sp

* ------------------------------------------------------------------------------
* supply and clock
* ------------------------------------------------------------------------------

vdd   vdd 0 {vdd}

* 625 MHz, 50 ps 20-80% edges, rising 50% points at 1.0 ns + k * 1.6 ns
vclk  clksource 0 pulse(0 {vdd} 0.95833n 83.33p 83.33p 0.71667n 1.6n)
rclk  clksource clk 100

* ------------------------------------------------------------------------------
* input
* ------------------------------------------------------------------------------

* Cycle k is decided at 1.0 ns + k * 1.6 ns and its input moves 0.4 ns
* earlier. Half of the differential input is on node half.
*   cycles  0-1    +-50 mV
*   cycles  2-13   +-5 mV at 0.9 V common mode
*   cycles 14-17   +-5 mV at 0.85 V
*   cycles 18-21   +-5 mV at 1.0 V
*   cycles 22-27   +-250 mV, back to +250 mV while the clock is high in 25
*   cycles 28-31   +5, +250, -5 and +250 mV
vhalf half 0 pwl(
+ 0      -0.025   2.20n  -0.025   2.25n   0.025   3.80n   0.025
+ 3.85n  -0.0025  5.40n  -0.0025  5.45n   0.0025  7.00n   0.0025
+ 7.05n  -0.0025  8.60n  -0.0025  8.65n   0.0025  10.20n  0.0025
+ 10.25n -0.0025  11.80n -0.0025  11.85n  0.0025  13.40n  0.0025
+ 13.45n -0.0025  15.00n -0.0025  15.05n  0.0025  16.60n  0.0025
+ 16.65n -0.0025  18.20n -0.0025  18.25n  0.0025  19.80n  0.0025
+ 19.85n -0.0025  21.40n -0.0025  21.45n  0.0025  23.00n  0.0025
+ 23.05n -0.0025  24.60n -0.0025  24.65n  0.0025  26.20n  0.0025
+ 26.25n -0.0025  27.80n -0.0025  27.85n  0.0025  29.40n  0.0025
+ 29.45n -0.0025  31.00n -0.0025  31.05n  0.0025  32.60n  0.0025
+ 32.65n -0.0025  34.20n -0.0025  34.25n  0.0025  35.80n  0.0025
+ 35.85n -0.125   37.40n -0.125   37.45n  0.125   40.60n  0.125
+ 40.65n -0.125   41.30n -0.125   41.35n  0.125   43.80n  0.125
+ 43.85n -0.125   45.40n -0.125   45.45n  0.0025  47.00n  0.0025
+ 47.05n  0.125   48.60n  0.125   48.65n -0.0025  50.20n -0.0025
+ 50.25n  0.125 )

vcm   cm 0 pwl(
+ 0       0.9     23.00n  0.9     23.05n  0.85    29.40n  0.85
+ 29.45n  1.0     35.80n  1.0     35.85n  0.9 )

* limiting amplifier output, 1 kOhm a side
ep    sourcep cm half 0  1
en    sourcen cm half 0 -1
rp    sourcep inp 1k
rn    sourcen inn 1k

* ------------------------------------------------------------------------------
* slicer and demux load
* ------------------------------------------------------------------------------

xdut  inp inn clk q qb vdd 0 slicer

* demux data input
cdq   q  0 3f
cdqb  qb 0 3f
* wire to demux
cwq   q  0 5f
cwqb  qb 0 5f

* ------------------------------------------------------------------------------
* measurements
* ------------------------------------------------------------------------------

.control
tran 1p 52.4n

let half = v(vdd)[0] / 2
let high = 0.9 * v(vdd)[0]
let low = 0.1 * v(vdd)[0]
let period = 1.6n
let difference = v(sourcep) - v(sourcen)
let kickp = v(inp) - v(sourcep)
let kickn = v(inn) - v(sourcen)
let kickd = kickp - kickn

let wrong = 0
let delay = 0
let delaylow = 0
let delayhigh = 0
let delaylarge = 0
let buffer = 0
let kickrise = 0
let kickfall = 0
let kickdiff = 0
let previous = 0

* A decision is right when q and qb sit within 10% of their rails from
* 0.7 ns after the edge, ahead of the falling edge where the demux latches,
* until just after the next rising edge.
let k = 0
while k < 32
  let edge = 1n + k * period
  let before = edge - 0.3n
  let settled = edge + 0.7n
  let next = edge + period
  let hold = next + 0.05n
  meas tran tclock when v(clk)=$&half rise=1 td=$&before > /dev/null
  meas tran tclocki when v(xdut.clki)=$&half rise=1 td=$&before > /dev/null
  meas tran input find difference at=$&tclock > /dev/null
  meas tran qmin min v(q) from=$&settled to=$&hold > /dev/null
  meas tran qmax max v(q) from=$&settled to=$&hold > /dev/null
  meas tran qbmin min v(qb) from=$&settled to=$&hold > /dev/null
  meas tran qbmax max v(qb) from=$&settled to=$&hold > /dev/null
  let right = 0
  if input > 0
    if qmin > high & qbmax < low
      let right = 1
    end
  else
    if qmax < low & qbmin > high
      let right = 1
    end
  end
  if right = 0
    let wrong = wrong + 1
    echo wrong decision in cycle $&k
  end
  if tclocki - tclock > buffer
    let buffer = tclocki - tclock
  end

  * large inputs that change q
  * The sign is taken with an if, because ngspice reads '>' in a let as output
  * redirection.
  let sign = 0
  if input > 0
    let sign = 1
  end
  if abs(input) > 0.1 & sign <> previous
    meas tran tlarge when v(q)=$&half cross=1 td=$&tclock > /dev/null
    if tlarge - tclock > delaylarge
      let delaylarge = tlarge - tclock
    end
  end
  let previous = sign

  * small inputs: delay to the first crossing of q, and no second one
  if abs(input) < 0.02
    meas tran tfirst when v(q)=$&half cross=1 td=$&tclock > /dev/null
    meas tran tsecond when v(q)=$&half cross=2 td=$&tclock > /dev/null
    if tsecond < next
      let wrong = wrong + 1
      echo glitch on q in cycle $&k
    end
    let d = tfirst - tclock
    if k > 13 & k < 18
      if d > delaylow
        let delaylow = d
      end
    else
      if k > 17 & k < 22
        if d > delayhigh
          let delayhigh = d
        end
      else
        if d > delay
          let delay = d
        end
      end
    end
  end

  * kickback of each edge, away from the input steps
  if k > 1 & k < 14
    let start = edge - 0.2n
    let middle = edge + 0.6n
    let stop = edge + 1.15n
    meas tran kpmax max kickp from=$&start to=$&middle > /dev/null
    meas tran kpmin min kickp from=$&start to=$&middle > /dev/null
    meas tran knmax max kickn from=$&start to=$&middle > /dev/null
    meas tran knmin min kickn from=$&start to=$&middle > /dev/null
    foreach name kpmax kpmin knmax knmin
      if abs($name) > kickrise
        let kickrise = abs($name)
      end
    end
    meas tran kpmax max kickp from=$&middle to=$&stop > /dev/null
    meas tran kpmin min kickp from=$&middle to=$&stop > /dev/null
    meas tran knmax max kickn from=$&middle to=$&stop > /dev/null
    meas tran knmin min kickn from=$&middle to=$&stop > /dev/null
    foreach name kpmax kpmin knmax knmin
      if abs($name) > kickfall
        let kickfall = abs($name)
      end
    end
    meas tran kdmax max kickd from=$&start to=$&stop > /dev/null
    meas tran kdmin min kickd from=$&start to=$&stop > /dev/null
    foreach name kdmax kdmin
      if abs($name) > kickdiff
        let kickdiff = abs($name)
      end
    end
  end
  let k = k + 1
end

* supply over the twelve 5 mV cycles at 0.9 V
let start = 1n + 2 * period - 0.4n
let stop = 1n + 14 * period - 0.4n
meas tran supply avg i(vdd) from=$&start to=$&stop > /dev/null

* input capacitance from the charge through the source resistor
let charge = (v(sourcep) - v(inp)) / 1k
let start = 1n + 25 * period - 0.45n
let stop = 1n + 25 * period - 0.03n
meas tran qlow integ charge from=$&start to=$&stop > /dev/null
meas tran vlow0 find v(inp) at=$&start > /dev/null
meas tran vlow1 find v(inp) at=$&stop > /dev/null
let start = 1n + 25 * period + 0.25n
let stop = 1n + 25 * period + 0.75n
meas tran qhigh integ charge from=$&start to=$&stop > /dev/null
meas tran vhigh0 find v(inp) at=$&start > /dev/null
meas tran vhigh1 find v(inp) at=$&stop > /dev/null
let cinlow = qlow / (vlow1 - vlow0)
let cinhigh = qhigh / (vhigh1 - vhigh0)

let kick = kickrise
if kickfall > kick
  let kick = kickfall
end

let delay = delay * 1e12
let delaylow = delaylow * 1e12
let delayhigh = delayhigh * 1e12
let delaylarge = delaylarge * 1e12
let buffer = buffer * 1e12
let cinlow = cinlow * 1e15
let cinhigh = cinhigh * 1e15
let supply = supply * -1e6
let kick = kick * 1e3
let kickrise = kickrise * 1e3
let kickfall = kickfall * 1e3
let kickdiff = kickdiff * 1e3

echo
echo delay_5mv_ps = $&delay
echo delay_5mv_cm085_ps = $&delaylow
echo delay_5mv_cm100_ps = $&delayhigh
echo delay_250mv_ps = $&delaylarge
echo delay_clk_clki_ps = $&buffer
echo cin_precharge_ff = $&cinlow
echo cin_evaluate_ff = $&cinhigh
echo supply_ua = $&supply
echo kickback_peak_mv = $&kick
echo kickback_rise_mv = $&kickrise
echo kickback_fall_mv = $&kickfall
echo kickback_diff_mv = $&kickdiff
echo wrong_decisions = $&wrong
.endc

.end
