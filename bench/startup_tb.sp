* demux, clkdiv and rstsync start-up bench
* ==============================================================================
* startup_tb.sp  word order after reset release at eight phases
* ==============================================================================

.include spice/demux.sp
.include spice/clkdiv.sp
.include spice/rstsync.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ------------------------------------------------------------------------------
* supply and clocks
* ------------------------------------------------------------------------------

vdd         vdd 0 {vdd}
vdddemux    vdddemux 0 {vdd}
vddclkdiv   vddclkdiv 0 {vdd}
vddrstsync  vddrstsync 0 {vdd}

* 625 MHz, 50 ps 20-80% edges, clkk rising at 1.0 ns + 0.4k ns + m * 1.6 ns.
* The clocks and the slicer outputs are B-sources, which set no breakpoints.
* After each PULSE or PWL corner ngspice cuts the step to a tenth, and with an
* edge every 0.2 ns those cuts set most of the time points.
.func clockedge(u) {u < 83.33p ? u / 83.33p : u < 0.8n ? 1 : u < 0.88333n ? (0.88333n - u) / 83.33p : 0}
.func clock(t, delay) {t < delay ? 0 : clockedge(t - delay - 1.6n * floor((t - delay) / 1.6n))}

bclk0   clksource0 0 v = {vdd} * clock(time, 0.95833n)
bclk1   clksource1 0 v = {vdd} * clock(time, 1.35833n)
bclk2   clksource2 0 v = {vdd} * clock(time, 1.75833n)
bclk3   clksource3 0 v = {vdd} * clock(time, 2.15833n)
rclk0   clksource0 clk0 100
rclk1   clksource1 clk1 100
rclk2   clksource2 clk2 100
rclk3   clksource3 clk3 100

* ------------------------------------------------------------------------------
* slicer outputs
* ------------------------------------------------------------------------------

* Stream bit n is the PRBS5 (x^5 + x^3 + 1) bit n mod 31. Slicer n mod 4
* decides it at 25.0 ns + 0.4n ns, n taking negative values too, and its
* output moves 0.25 ns later. Each source repeats its 31 bits every 49.6 ns.
* The 25.0 ns offset sets the bits that the last release reads, over which
* the supply currents are measured.
bslicer0  slicer0 0 v = pwl(time - 25.15n - 49.6n * floor((time - 25.15n) / 49.6n),
+ 0, {vdd},          6.4583n, {vdd},    6.5417n, 0,        11.2583n, 0,       11.3417n, {vdd},   14.4583n, {vdd},
+ 14.5417n, 0,       16.0583n, 0,       16.1417n, {vdd},   20.8583n, {vdd},   20.9417n, 0,       22.4583n, 0,
+ 22.5417n, {vdd},   24.0583n, {vdd},   24.1417n, 0,       25.6583n, 0,       25.7417n, {vdd},   27.2583n, {vdd},
+ 27.3417n, 0,       33.6583n, 0,       33.7417n, {vdd},   35.2583n, {vdd},   35.3417n, 0,       38.4583n, 0,
+ 38.5417n, {vdd},   40.0583n, {vdd},   40.1417n, 0,       41.6583n, 0,       41.7417n, {vdd},   44.8583n, {vdd},
+ 44.9417n, 0,       48.0583n, 0,       48.1417n, {vdd},   49.6000n, {vdd} )

bslicer1  slicer1 0 v = pwl(time - 25.55n - 49.6n * floor((time - 25.55n) / 49.6n),
+ 0, {vdd},          1.6583n, {vdd},    1.7417n, 0,        3.2583n, 0,        3.3417n, {vdd},    8.0583n, {vdd},
+ 8.1417n, 0,        9.6583n, 0,        9.7417n, {vdd},    11.2583n, {vdd},   11.3417n, 0,       12.8583n, 0,
+ 12.9417n, {vdd},   14.4583n, {vdd},   14.5417n, 0,       20.8583n, 0,       20.9417n, {vdd},   22.4583n, {vdd},
+ 22.5417n, 0,       25.6583n, 0,       25.7417n, {vdd},   27.2583n, {vdd},   27.3417n, 0,       28.8583n, 0,
+ 28.9417n, {vdd},   32.0583n, {vdd},   32.1417n, 0,       35.2583n, 0,       35.3417n, {vdd},   43.2583n, {vdd},
+ 43.3417n, 0,       48.0583n, 0,       48.1417n, {vdd},   49.6000n, {vdd} )

bslicer2  slicer2 0 v = pwl(time - 25.95n - 49.6n * floor((time - 25.95n) / 49.6n),
+ 0, 0,              0.0583n, 0,        0.1417n, {vdd},    1.6583n, {vdd},    1.7417n, 0,        8.0583n, 0,
+ 8.1417n, {vdd},    9.6583n, {vdd},    9.7417n, 0,        12.8583n, 0,       12.9417n, {vdd},   14.4583n, {vdd},
+ 14.5417n, 0,       16.0583n, 0,       16.1417n, {vdd},   19.2583n, {vdd},   19.3417n, 0,       22.4583n, 0,
+ 22.5417n, {vdd},   30.4583n, {vdd},   30.5417n, 0,       35.2583n, 0,       35.3417n, {vdd},   38.4583n, {vdd},
+ 38.5417n, 0,       40.0583n, 0,       40.1417n, {vdd},   44.8583n, {vdd},   44.9417n, 0,       46.4583n, 0,
+ 46.5417n, {vdd},   48.0583n, {vdd},   48.1417n, 0,       49.6000n, 0 )

bslicer3  slicer3 0 v = pwl(time - 26.35n - 49.6n * floor((time - 26.35n) / 49.6n),
+ 0, 0,              0.0583n, 0,        0.1417n, {vdd},    1.6583n, {vdd},    1.7417n, 0,        3.2583n, 0,
+ 3.3417n, {vdd},    6.4583n, {vdd},    6.5417n, 0,        9.6583n, 0,        9.7417n, {vdd},    17.6583n, {vdd},
+ 17.7417n, 0,       22.4583n, 0,       22.5417n, {vdd},   25.6583n, {vdd},   25.7417n, 0,       27.2583n, 0,
+ 27.3417n, {vdd},   32.0583n, {vdd},   32.1417n, 0,       33.6583n, 0,       33.7417n, {vdd},   35.2583n, {vdd},
+ 35.3417n, 0,       36.8583n, 0,       36.9417n, {vdd},   38.4583n, {vdd},   38.5417n, 0,       44.8583n, 0,
+ 44.9417n, {vdd},   46.4583n, {vdd},   46.5417n, 0,       49.6000n, 0 )

rslicer0  slicer0 d0 1k
rslicer1  slicer1 d1 1k
rslicer2  slicer2 d2 1k
rslicer3  slicer3 d3 1k

* ------------------------------------------------------------------------------
* reset
* ------------------------------------------------------------------------------

* Release k (k = 0 to 7) is at 1.05 ns + 21k ns, which is 0.05 ns + 0.2k ns
* after a clk0 edge. Reset is asserted again 20 ns after each release, after
* the last word that is read, and held low for 1 ns. That is long enough for
* the clears to return every flip-flop of rstsync, the demux dividers and
* clkdiv to its reset state before the next release.
vreset  resetsource 0 pwl(
+ 0 0               1.0083n 0         1.0917n {vdd}     21.0083n {vdd}    21.0917n 0        22.0083n 0
+ 22.0917n {vdd}    42.0083n {vdd}    42.0917n 0        43.0083n 0        43.0917n {vdd}    63.0083n {vdd}
+ 63.0917n 0        64.0083n 0        64.0917n {vdd}    84.0083n {vdd}    84.0917n 0        85.0083n 0
+ 85.0917n {vdd}    105.0083n {vdd}   105.0917n 0       106.0083n 0       106.0917n {vdd}   126.0083n {vdd}
+ 126.0917n 0       127.0083n 0       127.0917n {vdd}   147.0083n {vdd}   147.0917n 0       148.0083n 0
+ 148.0917n {vdd} )
rreset  resetsource rst_n 100

* ------------------------------------------------------------------------------
* blocks
* ------------------------------------------------------------------------------

xrstsync  rst_n clk0 clk1 clk2 clk3 rst0_n rst1_n rst2_n rst3_n vddrstsync 0 rstsync
cwrst0    rst0_n 0 5f   $ reset route to each demux
cwrst1    rst1_n 0 5f
cwrst2    rst2_n 0 5f
cwrst3    rst3_n 0 5f

xdemux0   d0 clk0 rst0_n data0 data4 vdddemux 0 demux
xdemux1   d1 clk1 rst1_n data1 data5 vdddemux 0 demux
xdemux2   d2 clk2 rst2_n data2 data6 vdddemux 0 demux
xdemux3   d3 clk3 rst3_n data3 data7 vdddemux 0 demux
xclkdiv   clk3 rst3_n clk_div vddclkdiv 0 clkdiv

* ------------------------------------------------------------------------------
* word capture
* ------------------------------------------------------------------------------

xcapture0 word0 clk_div data0 vdd vdd 0 sg13g2_dfrbpq_1
xcapture1 word1 clk_div data1 vdd vdd 0 sg13g2_dfrbpq_1
xcapture2 word2 clk_div data2 vdd vdd 0 sg13g2_dfrbpq_1
xcapture3 word3 clk_div data3 vdd vdd 0 sg13g2_dfrbpq_1
xcapture4 word4 clk_div data4 vdd vdd 0 sg13g2_dfrbpq_1
xcapture5 word5 clk_div data5 vdd vdd 0 sg13g2_dfrbpq_1
xcapture6 word6 clk_div data6 vdd vdd 0 sg13g2_dfrbpq_1
xcapture7 word7 clk_div data7 vdd vdd 0 sg13g2_dfrbpq_1

cwdata0   data0 0 10f  $ data route to the logic
cwdata1   data1 0 10f
cwdata2   data2 0 10f
cwdata3   data3 0 10f
cwdata4   data4 0 10f
cwdata5   data5 0 10f
cwdata6   data6 0 10f
cwdata7   data7 0 10f
cwclkdiv  clk_div 0 20f  $ word clock route to the logic

* ------------------------------------------------------------------------------
* run and checks
* ------------------------------------------------------------------------------

.options klu

.control
* The 30 ps step limit puts the clk_div edges about 9 ps late at tt, against
* a run with 5 ps steps.
tran 5p 168.4n 0 30p

* supply currents over the last release's three words
meas tran demuxsupply avg i(vdddemux) from=157.85n to=167.45n
meas tran clkdivsupply avg i(vddclkdiv) from=157.85n to=167.45n
meas tran rstsyncsupply avg i(vddrstsync) from=157.85n to=167.45n
let demuxua = -demuxsupply / 4 * 1e6
let clkdivua = -clkdivsupply * 1e6
let rstsyncua = -rstsyncsupply * 1e6
set demuxvalue = "$&demuxua"
set clkdivvalue = "$&clkdivua"
set rstsyncvalue = "$&rstsyncua"

linearize v(vdd) v(clk_div) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(word0) v(word1) v(word2) v(word3) v(word4) v(word5) v(word6) v(word7)

let step = 5p
let half = v(vdd)[0] / 2
let clock = v(clk_div) gt half
let bit0 = v(data0) gt half
let bit1 = v(data1) gt half
let bit2 = v(data2) gt half
let bit3 = v(data3) gt half
let bit4 = v(data4) gt half
let bit5 = v(data5) gt half
let bit6 = v(data6) gt half
let bit7 = v(data7) gt half
let last = length(clock) - 1

* eight-bit windows of the stream, data[0] in the lowest bit
compose stream values 1 1 1 1 1 0 0 0 1 1 0 1 1 1 0 1 0 1 0 0 0 0 1 0 0 1 0 1 1 0 0
let pattern = vector(31) * 0
let start = 0
while start lt 31
  let value = 0
  let b = 0
  while b lt 8
    let n = start + b - 31 * floor((start + b) / 31)
    let value = value + stream[n] * 2^b
    let b = b + 1
  end
  let pattern[start] = value
  let start = start + 1
end

* Words are read from three clk_div edges a release, from 9.8 ns after it,
* when the synchroniser and the demultiplexers have settled whatever the
* release phase. The latency of a word is taken modulo the 12.4 ns stream
* period.
let words = 3
let wordcount = 0
let wordlatency = vector(64) * 0
let wordgood = vector(64) * 0
let wordrelease = vector(64) * 0
let edges = vector(8) * 0
let setupworst = 1
let holdworst = 1
let setupcount = 0
let holdcount = 0

let release = 0
while release lt 8
  let trelease = 1.05n + 21n * release
  let index = floor((trelease + 9.8n) / step)
  let indexend = floor((trelease + 19.8n) / step)
  let indexreset = floor((trelease + 20n) / step)
  let edge = 0
  while edge lt words

*   next rising edge of clk_div, searched by bisection on a changing segment
    let found = 0
    let pass = 0
    while pass lt 2
      let segment = clock[index,indexend]
      if vecmax(segment) eq vecmin(segment)
        break
      end
      let low = index
      let high = indexend
      let guard = 0
      while (high - low gt 1) and (guard lt 40)
        let middle = floor((low + high) / 2)
        let segment = clock[index,middle]
        if vecmax(segment) ne vecmin(segment)
          let high = middle
        else
          let low = middle
        end
        let guard = guard + 1
      end
      let index = high
      if clock[high] eq 1
        let found = 1
        break
      end
      let pass = pass + 1
    end
    if found eq 0
      break
    end
    let rise = index
    let tclock = (rise - 0.5) * step

*   captured word and its place in the stream
    let sample = floor((tclock + 0.8n) / step)
    let value = 0
    let b = 0
    foreach name word0 word1 word2 word3 word4 word5 word6 word7
      let value = value + (v($name)[sample] gt half) * 2^b
      let b = b + 1
    end
    let matches = 0
    let place = 0
    let start = 0
    while start lt 31
      if pattern[start] eq value
        let matches = matches + 1
        let place = start
      end
      let start = start + 1
    end
    let wordrelease[wordcount] = release
    if matches eq 1
      let latency = tclock - 25.0n - 0.4n * place
      let latency = latency - 12.4n * floor(latency / 12.4n)
      let wordlatency[wordcount] = latency
      let wordgood[wordcount] = 1
    end

*   setup and hold windows of the eight flip-flops
    foreach name bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7
      let line = $name
      let first = rise - 600
      let segment = line[first,rise]
      if vecmax(segment) ne vecmin(segment)
        let low = first
        let high = rise
        let guard = 0
        while (high - low gt 1) and (guard lt 40)
          let middle = floor((low + high) / 2)
          let segment = line[middle,rise]
          if vecmax(segment) ne vecmin(segment)
            let low = middle
          else
            let high = middle
          end
          let guard = guard + 1
        end
        let window = tclock - (low + 0.5) * step
        let setupcount = setupcount + 1
        if window lt setupworst
          let setupworst = window
        end
      end
      let final = rise + 600
      if final gt indexreset
        let final = indexreset
      end
      let segment = line[rise,final]
      if vecmax(segment) ne vecmin(segment)
        let low = rise
        let high = final
        let guard = 0
        while (high - low gt 1) and (guard lt 40)
          let middle = floor((low + high) / 2)
          let segment = line[rise,middle]
          if vecmax(segment) ne vecmin(segment)
            let high = middle
          else
            let low = middle
          end
          let guard = guard + 1
        end
        let window = (high - 0.5) * step - tclock
        let holdcount = holdcount + 1
        if window lt holdworst
          let holdworst = window
        end
      end
    end

    let wordcount = wordcount + 1
    let edge = edge + 1
    let index = rise + 1
  end
  let edges[release] = edge
  let release = release + 1
end

* the latency shared by most words is the reference
let reference = -1
let best = 0
let i = 0
while i lt wordcount
  if wordgood[i] eq 1
    let same = 0
    let j = 0
    while j lt wordcount
      if (wordgood[j] eq 1) and (abs(wordlatency[j] - wordlatency[i]) lt 0.1n)
        let same = same + 1
      end
      let j = j + 1
    end
    if same gt best
      let best = same
      let reference = wordlatency[i]
    end
  end
  let i = i + 1
end

* a release fails on a missing word, a word out of order or another latency
let misordered = 0
let release = 0
while release lt 8
  let ordered = 0
  let i = 0
  while i lt wordcount
    if (wordrelease[i] eq release) and (wordgood[i] eq 1) and (abs(wordlatency[i] - reference) lt 0.1n)
      let ordered = ordered + 1
    end
    let i = i + 1
  end
  let phase = 0.05 + 0.2 * release
  let count = edges[release]
  echo "release $&release at clk0 + $&phase ns: $&ordered of $&count words in order"
  if ordered lt words
    let misordered = misordered + 1
  end
  let release = release + 1
end

let latencyns = reference * 1e9
echo "word latency from the data[0] decision, modulo 12.4 ns: $&latencyns ns"
echo "supply current (uA): demux $demuxvalue each, clkdiv $clkdivvalue, rstsync $rstsyncvalue"
echo "misordered_releases = $&misordered"
if setupcount gt 0
  let setupns = setupworst * 1e9
  echo "setup_window_ns = $&setupns"
else
  echo "setup_window_ns = failed"
end
if holdcount gt 0
  let holdns = holdworst * 1e9
  echo "hold_window_ns = $&holdns"
else
  echo "hold_window_ns = failed"
end

* CPU time, read by the bench's post script
rusage all
.endc

.end
