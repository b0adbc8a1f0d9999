* rstsync phase hop slack and clock pin loads
* ==============================================================================
* startup_hop_tb.sp  reset hop slack and clock pin loads
* ==============================================================================

.include spice/demux.sp
.include spice/clkdiv.sp
.include spice/rstsync.sp

* ------------------------------------------------------------------------------
* supply and clocks
* ------------------------------------------------------------------------------

vdd     vdd 0 {vdd}

* clk1 starts 0.4 ns after clk0 and the checks move it earlier
vclk0   clksource0 0 pulse(0 {vdd} 0.95833n 83.33p 83.33p 0.71667n 1.6n)
vclk1   clksource1 0 pulse(0 {vdd} 1.35833n 83.33p 83.33p 0.71667n 1.6n)
vclk2   clksource2 0 pulse(0 {vdd} 1.75833n 83.33p 83.33p 0.71667n 1.6n)
vclk3   clksource3 0 pulse(0 {vdd} 2.15833n 83.33p 83.33p 0.71667n 1.6n)
rclk0   clksource0 clk0 100
rclk1   clksource1 clk1 100
rclk2   clksource2 clk2 100
rclk3   clksource3 clk3 100

* released between clk0 edges, so rst0_n follows the clk0 edge at 5.8 ns
vreset  resetsource 0 pwl(0 0 3.3583n 0 3.4417n {vdd})
rreset  resetsource rst_n 100

* ------------------------------------------------------------------------------
* rstsync with its lane loads
* ------------------------------------------------------------------------------

xrstsync  rst_n clk0 clk1 clk2 clk3 rst0_n rst1_n rst2_n rst3_n vdd 0 rstsync
cwrst0    rst0_n 0 5f   $ reset route to each demux
cwrst1    rst1_n 0 5f
cwrst2    rst2_n 0 5f
cwrst3    rst3_n 0 5f

xdemux0   0 clk0 rst0_n data0 data4 vdd 0 demux
xdemux1   0 clk1 rst1_n data1 data5 vdd 0 demux
xdemux2   0 clk2 rst2_n data2 data6 vdd 0 demux
xdemux3   0 clk3 rst3_n data3 data7 vdd 0 demux
xclkdiv   clk3 rst3_n clk_div vdd 0 clkdiv

* ------------------------------------------------------------------------------
* clock pin probes
* ------------------------------------------------------------------------------

* Separate copies of each block are probed in ac at both clock levels.
vprobereset  probereset 0 {vdd}
vprobedemux  probedemux 0 dc 0 ac 1
vprobeclkdiv probeclkdiv 0 dc 0 ac 1
vproberst    proberst 0 dc 0 ac 1
xprobedemux  0 probedemux probereset probea probeb vdd 0 demux
xprobeclkdiv probeclkdiv probereset probediv vdd 0 clkdiv
xproberst    probereset proberst proberst proberst proberst probe0 probe1 probe2 probe3 vdd 0 rstsync

* ------------------------------------------------------------------------------
* run and checks
* ------------------------------------------------------------------------------

.control
* Every analysis opens a new plot, so values that outlive one are kept in
* shell variables.
op
let supply = v(vdd)
let half = supply / 2
set supplyvalue = "$&supply"
set halfvalue = "$&half"

* Pin capacitance from the ac current at 1 GHz. The rstsync probe ties all
* four clocks together, so its figure is the sum of four pins.
foreach level 0 1
  let bias = $level * $supplyvalue
  alter vprobedemux dc = $&bias
  alter vprobeclkdiv dc = $&bias
  alter vproberst dc = $&bias
  ac lin 1 1g 1g
  let demuxff = abs(imag(i(vprobedemux))) / (2 * pi * 1g) * 1e15
  let clkdivff = abs(imag(i(vprobeclkdiv))) / (2 * pi * 1g) * 1e15
  let rstsyncff = abs(imag(i(vproberst))) / (2 * pi * 1g) * 1e15
  echo "clock level $level: demux $&demuxff fF, clkdiv $&clkdivff fF, rstsync four pins $&rstsyncff fF"
end

* Each pass moves clk1 0.02 ns closer to clk0, at most sixteen passes, until
* rst1_n comes more than 0.4 ns after its own clk1 edge (a missed or
* metastable capture), which would eat into the next stage's hop.
set spacingvalue = 0.4e-9
set smallestvalue = 1
set firstpass = 1
repeat 16
  let delay = 0.95833n + $spacingvalue
  alter @vclk1[pulse] = [ 0 $supplyvalue $&delay 83.33p 83.33p 0.71667n 1.6n ]
  tran 5p 9n 0 10p
  meas tran release0 when v(rst0_n)=$halfvalue rise=1
  meas tran release1 when v(rst1_n)=$halfvalue rise=1
  let late = release1 - (5.8n + $spacingvalue)
  if $firstpass eq 1
    let clocktoout = (release0 - 5.8n) * 1e9
    let hop = (release1 - release0) * 1e9
    set clocktooutvalue = "$&clocktoout"
    set hopvalue = "$&hop"
    set firstpass = 0
  end
  if late gt 0.4n
    break
  end
  set smallestvalue = $spacingvalue
  let next = $spacingvalue - 0.02n
  set spacingvalue = "$&next"
end

echo "rst0_n after clk0 (ns): $clocktooutvalue"
echo "rst0_n to rst1_n at 0.4 ns spacing (ns): $hopvalue"
let smallest = $smallestvalue
if smallest lt 1
  let smallestns = smallest * 1e9
  let slack = 0.4 - smallestns
  echo "smallest_spacing_ns = $&smallestns"
  echo "hop_slack_ns = $&slack"
else
  echo "hop_slack_ns = failed"
end
.endc

.end
