* slicer offset sensitivity bench
* ==============================================================================
* slicer_offset.sp  input-referred offset sigma from device sensitivities
* ==============================================================================

.include spice/slicer.sp

* ------------------------------------------------------------------------------
* supply, clock and input
* ------------------------------------------------------------------------------

vdd   vdd 0 {vdd}
vclk  clksource 0 pulse(0 {vdd} 0.95833n 83.33p 83.33p 0.71667n 1.6n)
rclk  clksource clk 100

* two decisions at +25 mV, then the cycle under test at 4.2 ns
vhist history 0 pwl(0 0.025 3.8n 0.025 3.85n 0)
vtest half history 0
vcm   cm 0 0.9
ep    sourcep cm half 0  0.5
en    sourcen cm half 0 -0.5
rp    sourcep inp 1k
rn    sourcen inn 1k

xdut  inp inn clk q qb vdd 0 slicer

cdq   q  0 3f
cdqb  qb 0 3f
* wire to demux
cwq   q  0 5f
cwqb  qb 0 5f

* ------------------------------------------------------------------------------
* sensitivities
* ------------------------------------------------------------------------------

* The latch difference in the cycle under test is linear in the input and in
* small device shifts until it reaches some tens of mV. Each shift is applied
* to the device on the inp side alone, so its sensitivity times the sigma of
* a pair difference gives that pair's share of the offset.

.control
set devices  = ( xsinp xslatnp xslatpp xsprelp xspremp xsnandp1 xsnandn2 xsinvpp xsinvpn )
set nchannel = ( 1     1       0       0       0       0        1        0       1       )

* one sigma per device from the kit's low-voltage MOS mismatch parameters:
* threshold in V um, mobility factor in um, length in m
set avt_nmos   = 3.9e-3
set avt_pmos   = 2.2e-3
set abeta_nmos = 0.005
set abeta_pmos = 0.0033
set sigma_l    = 2e-9

* Every run is sampled 50 ps after the latch common mode of the base run has
* fallen to 0.65 V, while every difference is still small. The circuit is
* symmetric, so the base offset is the threshold shift left by the last
* decision.
tran 1p 4.8n
let lat = v(xdut.latp) - v(xdut.latn)
let common = (v(xdut.latp) + v(xdut.latn)) / 2
meas tran tclock when v(clk)=0.6 rise=3 > /dev/null
meas tran tcommon when common=0.65 fall=1 td=$&tclock > /dev/null
let tsample = tcommon + 50p
set tsample = "$&tsample"
meas tran latbase find lat at=$tsample > /dev/null
set latbase = "$&latbase"
if abs(latbase) > 0.05
  echo error: base latch difference $latbase V is beyond the linear range
end

* reference, 1 mV more input
alter vtest dc = 1m
tran 1p 4.8n
alter vtest dc = 0
let lat = v(xdut.latp) - v(xdut.latn)
meas tran latref find lat at=$tsample > /dev/null
if abs(latref) > 0.05
  echo error: reference latch difference is beyond the linear range
end
let gain = (latref - $latbase) / 1m
set gain = "$&gain"

set variance = 0
foreach index 1 2 3 4 5 6 7 8 9
  set device = $devices[$index]
  set kind = pmos
  set avt = $avt_pmos
  set abeta = $abeta_pmos
  if $nchannel[$index] = 1
    set kind = nmos
    set avt = $avt_nmos
    set abeta = $abeta_nmos
  end
  set instance = @n.xdut.{$device}.nsg13_lv_{$kind}

  * area of the device
  let width = {$instance}[w]
  let length = {$instance}[l]
  let multiplier = {$instance}[mult]
  let area = width * length * multiplier * 1e12
  let longer = length + 2n
  set area = "$&area"
  set length = "$&length"
  set longer = "$&longer"

  * threshold, mobility and length shifts
  alter {$instance}[delvto] = 1m
  tran 1p 4.8n
  alter {$instance}[delvto] = 0
  let lat = v(xdut.latp) - v(xdut.latn)
  meas tran shifted find lat at=$tsample > /dev/null
  if abs(shifted) > 0.05
    echo error: $device threshold shift is beyond the linear range
  end
  let sensitivity = (shifted - $latbase) / $gain / 1m
  set svt = "$&sensitivity"

  alter {$instance}[factuo] = 1.01
  tran 1p 4.8n
  alter {$instance}[factuo] = 1
  let lat = v(xdut.latp) - v(xdut.latn)
  meas tran shifted find lat at=$tsample > /dev/null
  if abs(shifted) > 0.05
    echo error: $device mobility shift is beyond the linear range
  end
  let sensitivity = (shifted - $latbase) / $gain / 0.01
  set sbeta = "$&sensitivity"

  alter {$instance}[l] = $longer
  tran 1p 4.8n
  alter {$instance}[l] = $length
  let lat = v(xdut.latp) - v(xdut.latn)
  meas tran shifted find lat at=$tsample > /dev/null
  if abs(shifted) > 0.05
    echo error: $device length shift is beyond the linear range
  end
  let sensitivity = (shifted - $latbase) / $gain / 2n
  set sl = "$&sensitivity"

  * share of a pair difference
  let share = sqrt(2 * (($svt * $avt)^2 / $area + ($sbeta * $abeta)^2 / $area + ($sl * $sigma_l)^2))
  let variance = $variance + share^2
  set variance = "$&variance"
  let share = share * 1e3
  echo offset_{$device}_mv = $&share
  echo vt_gain_{$device} = $svt
end

let sigma = sqrt($variance) * 1e3
let threshold = -$latbase / $gain * 1e3
echo
echo threshold_after_one_mv = $&threshold
echo offset_sigma_mv = $&sigma
.endc

.end
