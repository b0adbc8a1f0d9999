# rufrx

rufrx is the receive lane of a four-lane 850 nm optical engine. It takes the
photocurrent of a spatially modulated light detector to 8-bit words at 312.5 MHz, for
a 2.5 Gb/s NRZ stream, in IHP SG13G2 1.2 V CMOS. Every block of the data path is a
hand-written SPICE subcircuit on the kit's devices, and the lane is judged in
transient transistor simulation with both neighbouring lanes running.

The design is set apart by how it equalises the detector. The detector's diffusion
tail is not a single pole, so no fixed boost suits every part and corner. The CTLE's
boost is to be chosen on chip by measuring the vertical eye margin at each of its
eight codes with the offset trim DAC and the PRBS7 checker, using only data-path
hardware. The dummy TIA input carries the same pad, ESD and detector capacitance as
the signal input, so both halves of the pseudo-differential front end sit at the same
operating point.

## 1 Block diagram

```
                 bond wires                          boost[2:0]       trim[8:0]
 detector --L--+--- rxpad --- tia main  (dc sink) --+     |               |
 (bench)       |                                    +--- ctle ---- la (3 stages + trimdac) --+
 dummy C ------+--- rxpad --- tia dummy (filtered) -+                                         |
                                                            +---------------------------------+
  clk0..clk3 (625 MHz, bench) ---> slicer 0..3 ---> demux 0..3 ---> data[7:0] @ 312.5 MHz
  rst_n ---> rstsync (release in clock order) ---> demux 0..3, clkdiv (/2 of clk3) ---> clk_div
```

## 2 Results

The figures below come from the schematic, with estimated wire loads, in the sign-off
run that `.ci/run` made on 2026-12-20 (`signoff run signoff/rufrx.toml`, every bench at
every corner). It took 23 minutes on 8 cores. The lane bench runs 320 bits of PRBS7 at
20 uApp with both aggressors and compares every bit after 36 bits of settling. A short
transient proves no low error rate, and ngspice's devices add no noise in transient.

The table below gives the lane at the typical corner (tt, 1.20 V, 27 C).

| figure | value | limit | bench |
|---|---|---|---|
| bit errors | 0 of 272 bits | 0, at least 127 bits | lane |
| inner eye height at the slicer inputs | 381 mVppd | at least 150 | lane |
| eye width at the slicer inputs | 0.77 UI | at least 0.6 | lane |
| energy, every lane supply and clock pin | 4.22 pJ/bit | at most 16 | lane |
| setup and hold margin at the clk_div flip-flops | 0.68 ns, 1.00 ns | at least 0.5 (project) | lane |
| peak excursion of the aggressor TIA inputs | 14.6 mV, 14.5 mV | at most 50 (project) | lane |
| CTLE boost at 1.25 GHz, code 0 and code 7 | -0.29 dB, 11.88 dB | at most 1, at least 6 | ctle_ac |
| least saturation margin of an amplifying device | 83 mV | at least 50 (project) | oppoint |
| reset releases over 1.6 ns giving words out of order | 0 of 8 | 0 (project) | startup |
| bench detector loss at 1.25 GHz | 5.00 dB | 4.7 to 5.3 (project) | detector |
| simulation cost | 4.0 CPU s a bit | none | lane |

The lane meets the same rows at the slow and fast corners, as the table below shows.

| figure | tt | ss (1.14 V, 85 C) | ff (1.26 V, -20 C) |
|---|---|---|---|
| bit errors, of 272 | 0 | 0 | 0 |
| inner eye height (mVppd) | 381 | 214 | 471 |
| eye width (UI) | 0.77 | 0.63 | 0.89 |
| energy (pJ/bit) | 4.22 | 3.50 | 5.10 |
| setup, hold margin (ns) | 0.68, 1.00 | 0.72, 0.96 | 0.66, 1.03 |
| aggressor input excursion (mV) | 14.6 | 24.3 | 8.4 |
| least saturation margin (mV) | 83 | 54 | 74 |

The eye at the slicer inputs at typical is shown below, with the detector's response
that the CTLE equalises. Both plots are made by `make plots`.

![eye at tt](doc/eye_tt.png)
![detector response](doc/detector_response.png)

The logic and the model are not built yet, so the lane bench runs at fixed codes: trim
code 256 and CTLE code 2. Code 2 has the largest product of height and width of the
front-end eye at typical (`make boost-sweep`, schematic, front-end run of 100 bits),
as the table below shows.

| CTLE code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| eye height (mVppd) | 158 | 319 | 400 | 419 | 419 | 415 | 418 | 422 |
| eye width (UI) | 0.77 | 0.88 | 0.84 | 0.75 | 0.73 | 0.69 | 0.64 | 0.59 |

Not every row of the specification is built or met yet. `signoff/pending` lists each
open item with its reason: the logic, the model, the flow, the TIA layout, the four
planted faults, and the noise, offset and crosstalk benches. Only a last line of
`SIGNOFF PASS` is signed off, and the lane ends `SIGNOFF OPEN`.

## 3 Operating point

The table below gives the level of each block interface with the photocurrent at its
PRBS mean, and the least saturation margin of the amplifying devices on either side
of it (`make oppoint`, schematic, same run).

| interface | tt (V) | ss (V) | ff (V) | tt margin (mV) | ss margin (mV) | ff margin (mV) |
|---|---|---|---|---|---|---|
| TIA input | 0.381 | 0.376 | 0.377 | 83 | 54 | 86 |
| TIA to CTLE | 0.832 | 0.856 | 0.806 | 83 | 54 | 86 |
| CTLE to LA | 0.924 | 0.877 | 0.971 | 96 | 60 | 74 |
| LA stage 1 to 2 | 0.909 | 0.870 | 0.947 | 111 | 58 | 74 |
| LA stage 2 to 3 | 0.911 | 0.874 | 0.949 | 113 | 58 | 102 |
| LA to slicers | 0.911 | 0.874 | 0.949 | 114 | 60 | 104 |

## 4 Use

The project needs these tools on the machine: ngspice 45, tclsh 8.6, Python 3.11 with
NumPy and pytest (Matplotlib for the plots), the IHP SG13G2 kit under `$PDK_ROOT`,
and `signoff`, the sign-off command. Only a last line of `SIGNOFF PASS` from `signoff`
is signed off; `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`.

The main job runs the whole transistor lane at typical (about 25 CPU minutes) and
prints its figures and rows:

    make lane

The tests are the measurement tests, then the sign-off run at every corner, then the
list of what is still open:

    make check

`.ci/run` installs what the tests need and runs `make check`.

## 5 Contents

The repository is laid out as below.

| folder | contents |
|---|---|
| `spice/` | one leaf block a file, and the parents `la`, `afe` and `lane` |
| `bench/` | bench parts (detector, bond wires, aggressors), decks and the Tcl drivers |
| `bench/standin/` | behavioural stand-ins of every leaf, for bench work only |
| `rufrx/` | stimulus, measurements and plots in Python |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the measurements |
| `doc/` | interfaces, design review, design failures and plots |
