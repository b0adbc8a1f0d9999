# rufrx

rufrx is the receive lane of a four-lane 850 nm optical engine. It takes the
photocurrent of a spatially modulated light detector to 32-bit words at 78.125 MHz, for
a 2.5 Gb/s NRZ stream, in IHP SG13G2 1.2 V CMOS. Every block of the data path is a
hand-written SPICE subcircuit on the kit's devices, the logic is synthesisable
SystemVerilog, and the lane is judged in transient transistor simulation with both
neighbouring lanes running.

The design is set apart by how it equalises the detector. The detector's diffusion
tail is not a single pole, so no fixed boost suits every part and corner. The logic
chooses the CTLE's boost on chip by measuring the vertical eye margin at each of its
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
  clk_div, data[7:0] ---> logic (gearbox, PRBS7 checker, calibration, boost search) ---> word[31:0]
                            +---> boost[2:0], trim[8:0]
```

## 2 Training

The lane bench trains the lane as the chip would. It characterises every block at the
corner through AC, noise, operating-point and short transient runs, and feeds the
results to the bit-by-bit model. The model writes a flip table, which holds for each
CTLE code and received bit the trim code at which the slicer decision flips. The RTL
then runs in Icarus against that table, calibrates the trim, locks its checker and
searches the eight CTLE codes. The transistor lane runs at the codes that the RTL
chose, with its clocks on the model's eye centre at those codes.

The table below gives the codes that the RTL found at each corner, in the sign-off run
of section 3.

| corner | CTLE code | trim code | calibrated trim | flags |
|---|---|---|---|---|
| tt | 5 | 257 | 256 | none |
| ss | 5 | 256 | 256 | none |
| ff | 6 | 257 | 256 | none |

The spans that the boost search measured on the model's table at tt are shown below
(`make plots`, from the flip table of the tt lane bench in the same sign-off run, with
the training rule that the logic bench checks against the RTL). The kept code is
orange. The lane's datasheet is doc/datasheet.rst.

![boost search at tt](doc/training_tt.png)

## 3 Results

The tracking bias, the TIA's servoed sink foot and the flip table's wider phase window
changed the lane after the second table of this section was made. The CI run on a clean
clone of c2a1f64 gave the figures below, extracted TIA unless marked model. The full
table of rows is in doc/datasheet_rows.rst, generated from that run.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| bit errors, of bits compared | 0 of 144 | 0 of 136 | 0 of 144 | 0, at least 127 |
| CTLE code, trim code that training chose | 5, 257 | 5, 257 | 6, 257 |  |
| inner eye height at the slicer inputs (mVppd) | 428 | 294 | 566 | at least 150 |
| eye width at the slicer inputs (UI) | 0.859 | 0.781 | 0.875 | at least 0.6 |
| model's eye width less the transistors', same bits (UI) | 0.031 | 0.047 | 0.016 | at most 0.03 (project, pending) |
| crosstalk closure at the CTLE output (%) | 9.12 | 7.79 | 7.82 | at most 25 |
| input-referred noise, code 4 (nArms) | 418 | 443 | 376 | at most 450 |
| TIA bandwidth (GHz) | 1.282 | 1.007 | 1.555 | at least 1.0 (project) |
| energy (pJ/bit) | 4.90 |  |  | at most 16 at tt |
| long-run eye height, 32768 bits (mVppd, model) | 413 | 265 | 565 | at least 150 |
| long-run eye width, 32768 bits (UI, model) | 0.859 | 0.766 | 0.891 |  |
| margin at 1e-12, 1 ps rms jitter (mV, model) | 124 | 51 | 184 | at least 0 (stretch) |
| least saturation margin (mV) | 90 | 53 | 113 | at least 50 (project) |
| overload, bit errors at 1.6 mApp | | 40 of 141 | | 0 (stretch) |

The figures below, and the rest of this section, come from the sign-off run that
`.ci/run` made on a clean clone of 90961be (every bench at every corner), with the
TIA's first cut. The circuits are those of the release run of
67a9cbc and the CI run of 3c37e90. What changed is how long and how finely the benches
simulate (doc/signoff_time.rst), and the figures that moved are named there. Every
block is simulated from its schematic except the TIA, which is drawn (section 5) and
simulated from its extracted layout in every bench of the lane, so each figure is
marked extracted TIA unless it is marked model. The lane bench runs 188 bits of PRBS7
at 20 uApp with both aggressors, with KLU, a largest step of 10 ps and clocks and
photocurrents that set no breakpoints, and compares
one whole PRBS7 period after 36 bits of settling (136 to 144 bits, as the pipeline
latency allows). A short transient proves no low error rate, and ngspice's devices add
no noise in transient.

The eyes are higher and wider than over the two periods that the lane ran before
(359 mVppd and 0.750 UI at tt, 198 mVppd and 0.609 UI at ss in the CI run of 3c37e90),
because the aggressors' PRBS9 and PRBS15 meet the victim's second period with a worse
alignment. The model on the same bits shows the same step (377.7 against 351.7 mVppd
at tt). The model's long run, 32768 bits with every alignment, keeps the thin margins
of the slow corner: 155 mVppd and 0.625 UI at ss.

The table below gives the lane at each corner, transistors with the extracted TIA
unless marked model.

| figure | tt | ss (1.14 V, 85 C) | ff (1.26 V, -20 C) | limit |
|---|---|---|---|---|
| bit errors, of bits compared | 0 of 144 | 0 of 136 | 0 of 144 | 0, at least 127 |
| inner eye height at the slicer inputs (mVppd) | 383 | 228 | 577 | at least 150 |
| eye width at the slicer inputs (UI) | 0.812 | 0.703 | 0.859 | at least 0.6 |
| energy, every lane supply and clock pin (pJ/bit) | 4.64 | 3.87 | 5.59 | at most 16 at tt |
| setup, hold margin at the clk_div flip-flops (ns) | 0.68, 1.00 | 0.72, 0.96 | 0.66, 1.03 | at least 0.5 (project) |
| aggressor TIA input excursion, A and B (mV) | 14.5, 14.4 | 24.1, 23.9 | 8.3, 8.3 | at most 50 (project) |
| model eye height, same bits and codes (mVppd, model) | 378 | 222 | 583 |  |
| model against the transistors (%) | 1.5 | 2.8 | 1.1 | at most 20 |
| best phase, model and transistors (UI) | 1.812, 1.797 | 2.047, 2.047 | 1.578, 1.531 |  |
| difference of the best phases (UI) | 0.016 | 0.000 | 0.047 | at most 0.05 (project) |
| difference of the eye centres (UI) | 0.008 | 0.000 | 0.016 |  |
| clk0 phase from the model (ns) | 0.665 | 0.738 | 0.595 |  |
| simulation cost (CPU s a bit) | 3.5 | 3.2 | 3.3 |  |
| lane bench, characterisation to comparison (CPU s) | 860 | 795 | 821 |  |

The model's long run and the other benches give the figures below, each at every
corner, on the same netlists.

| figure | source | tt | ss | ff | limit |
|---|---|---|---|---|---|
| long-run eye height, 32768 bits (mVppd) | model | 334 | 155 | 558 | at least 150 |
| long-run eye width (UI) | model | 0.81 | 0.62 | 0.84 |  |
| margin at 1e-12, 1 ps rms jitter (mV) | model | 78 | -6 | 178 | at least 0 (stretch) |
| CTLE output noise assumed (mV rms) | model | 1.14 | 1.26 | 1.17 |  |
| model bench cost (CPU s) | model | 144 | 145 | 150 |  |
| input-referred noise, code 4 (nArms) | noise | 394 | 416 | 357 | at most 450 |
| transimpedance at 100 MHz (kOhm) | noise | 2.73 | 2.82 | 2.54 |  |
| crosstalk closure at the CTLE output, worse of codes 4 and 7, 127 bits compared (%) | xtalk | 24.3 | 29.7 | 18.9 | at most 25 |
| crosstalk bench cost (CPU s) | xtalk | 679 | 672 | 703 |  |
| least saturation margin (mV) | oppoint | 83 | 54 | 74 | at least 50 (project) |

The offset bench runs the logic's calibration on the transistor front end and slicers
for 20 fixed mismatch seeds a corner (doc/offset.rst). It gives the residual offset at
the slicer inputs below, against the specification's 12 mV.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| samples | 20 | 20 | 20 |  |
| worst residual (mV) | 7.77 | 6.12 | 5.97 | at most 12 |
| mean residual (mV) | 2.81 | 2.15 | 3.08 |  |
| CPU a sample, every core busy (s) | 43 to 63 | 41 to 50 | 43 to 53 |  |

The offset bench leaves the demultiplexers out of its netlist, so its samples are new
draws of the same seeds; the CI run of 5dfd584, with them, gave 6.49, 5.40 and 5.97 mV
(doc/offset.rst, section 6).

The logic bench gives failures = 0 and reset_unknown_outputs = 0 over 16 cases and the reset test, in 63 CPU s.

The eye at the slicer inputs at typical (from the lane waveforms of the same run) is
shown below, with the detector's response that the CTLE equalises and the model's
margin scan at typical. The plots are made by `make plots`.

![eye at tt](doc/eye_tt.png)
![detector response](doc/detector_response.png)
![margin scan at tt](doc/margin_tt.png)

The logic runs through the kit's stock OpenROAD flow (`make flow`, doc/logic.rst,
section 7), repaired and timed at the slow and fast corners with a 5% derate and
propagated clocks. `data[7:0]` is held to the lane bench's worst data window against
`clk_div` (input delays of 1.059 ns minimum and 2.339 ns maximum), so the capture of
the lane's bytes is timed through the logic's clock tree. The flow bench of the same
run gives:

| figure | value | limit |
|---|---|---|
| detailed route violations | 0 | 0 |
| worst setup, hold slack at slow, 1.08 V 125 C (ns) | 0.749, 0.196 | at least 0 |
| worst setup, hold slack at fast, 1.32 V -40 C (ns) | 0.826, 0.067 | at least 0 |

The overload bench trains the lane at ss at the normal photocurrent and then runs it
at 1.6 mApp (0.18 to 1.78 mA) over 188 bits (`make overload`, doc/overload.rst). The
stretch row misses with 40 bit errors of 141 compared (CI run of c2a1f64): the swing of 0.8 mA either way
of the mean turns the TIA's common-gate device off on ones and drives the input to the
pad's ESD diode at 1.82 V. An input clamp with a wider sink loop would be needed, and
is not designed. The row gates nothing.

Not every item is met. `signoff/pending` lists each open item with its reason. Every
binding row is met in the CI run of c2a1f64, and every planted fault is caught. The
model's eye is up to 0.047 UI wider than the transistors' against the project's 0.03
(doc/model.rst, section 10.2). At the crossed corners the booster's load drop misses its
0.2 V budget at ss_cold and ss_bcs, and the slicer's offset sigma its 3 mV budget at
ff_hot_low, on the schematic (doc/crossed.rst). The stretch row overload is printed and
missed at ss. The lane's datasheet, with every row, its source and run, the energy
split by block and the plots, is doc/datasheet.rst.

Only a last line of `SIGNOFF PASS` is signed off. In the CI run of c2a1f64 both the
TIA's configuration and the lane's ended `SIGNOFF PASS`. The items of the pending list
are the project's own budgets and the crossed corners, which `signoff` does not judge.

## 4 Operating point

The table below gives the level of each block interface with the photocurrent at its
PRBS mean, and the least saturation margin of the amplifying devices on either side
of it (`make oppoint`, extracted TIA, the same sign-off run). The TIA's extracted
devices are placed on the schematic's by their nets and size, and reported under the
schematic's names.

| interface | tt (V) | ss (V) | ff (V) | tt margin (mV) | ss margin (mV) | ff margin (mV) |
|---|---|---|---|---|---|---|
| TIA input | 0.381 | 0.376 | 0.377 | 83 | 54 | 86 |
| TIA to CTLE | 0.831 | 0.856 | 0.805 | 83 | 54 | 86 |
| CTLE to LA | 0.925 | 0.877 | 0.971 | 91 | 60 | 74 |
| LA stage 1 to 2 | 0.909 | 0.870 | 0.947 | 111 | 58 | 74 |
| LA stage 2 to 3 | 0.911 | 0.874 | 0.949 | 113 | 58 | 102 |
| LA to slicers | 0.911 | 0.874 | 0.949 | 114 | 60 | 104 |

## 5 TIA layout

The TIA with its dummy half is drawn in Magic from the kit's device generators by one
script, `layout/tia.tcl` (`make layout`), and signed off alone in `signoff/tia.toml`
(doc/layout.rst). The halves mirror each other about a vertical axis, each from its
input at the outer edge to its follower at the axis, with the fast nets local and the
large capacitors and long gate resistors at the bottom edge. The cell covers
39,213 um² (`tia.area_um2`). In the CI run of c2a1f64:

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| bandwidth with pad, ESD and junction (GHz, extracted) | 1.282 | 1.007 | 1.555 | at least 1.0 (project) |

The configuration also checks DRC in the kit's KLayout deck (no violation), LVS against
`spice/tia.sp` (a match), and a planted layout fault, the bulk pads' first vias left
out, which LVS catches. The bandwidth row is met at every corner after eight recorded
attempts (doc/failures.rst, section 14), and the configuration ends `SIGNOFF PASS`. The lane's
benches simulate Magic's extraction without its capacitors under 0.05 fF
(`make extracted`), which otherwise triple the lane's transient time.

![TIA layout](doc/tia_layout.png)

## 6 Use

The project needs these tools on the machine: ngspice 45, Icarus Verilog 13, Yosys
with read_slang, OpenROAD with the stock OpenROAD flow (OpenROAD-flow-scripts) under
`$FLOW_HOME`, Magic, Netgen and KLayout, tclsh 8.6, Python 3.11, the IHP SG13G2 kit
under `$PDK_ROOT`, and `signoff`, the sign-off command. The Python packages (NumPy,
pytest, Matplotlib and KLayout's module) are pinned in `requirements.txt`. Only a last
line of `SIGNOFF PASS` from `signoff` is signed off; `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending`.

The main job characterises the blocks, runs the model and the logic, and runs the
whole transistor lane at typical at the codes that the logic chose. It takes about a
quarter of an hour on one core (the layout, its extraction and the lane bench at tt),
installs the
Python packages first and prints its figures and rows:

    make extracted lane

A first figure comes in about three minutes from the characterisation and the model
alone at typical, which print the model's trained codes, eye and margin:

    make extracted model

The tests are the measurement, model and logic tests, run beside the TIA layout, its
extraction and the sign-off run of both configurations at every corner, then the list
of what is still open and the CPU time of every bench and fault. This command installs
what it needs too:

    make check

`.ci/run` checks for the tools and runs `make check`. The run of c2a1f64 took 29.1
minutes (1747 s) on 8 cores, with a slicer study of 3 simulations sharing the machine,
against the 40 minutes budgeted and the 30 aimed at, and its benches and faults added
up to 2.44 CPU hours (`make check` prints the whole CPU table). The run of 20aaeec,
which adds the noise-split tests and changes no circuit, took 26.2 minutes (1573 s) and
2.45 CPU hours with the machine to itself, and gave the same row figures. The lane bench costs
about 11 CPU minutes a corner with its training, 2.4 to 2.6 CPU s a bit with every core
busy. The 60 offset samples cost 1984 CPU s, 33 s each on average. `make check` ends with the CPU table and fails when a bench printed no CPU time.
Other targets are
`make model` (characterisation and model at typical), `make logic` (the logic bench),
`make logic-synth`, `make flow` (the logic through the stock OpenROAD flow, doc/logic.rst,
section 7), `make model-cases` (the model's flip tables for the logic bench),
`make oppoint`, `make boost-sweep`, `make overload` (the lane at 1.6 mApp at ss,
doc/overload.rst), `make energy` (the energy split by block at tt),
`make datasheet SIGNOFF_BUILD=DIR` (the datasheet's tables from a sign-off run's
folder), `make plots`, `make layout-plot` and `make crossed` (the block benches and the
trained lane at the crossed corners, outside CI, doc/crossed.rst).

## 7 Contents

The repository is laid out as below.

| folder | contents |
|---|---|
| `spice/` | one leaf block a file, and the parents `la`, `afe` and `lane` |
| `rtl/` | the logic, one module a file |
| `bench/` | bench parts (detector, bond wires, aggressors), decks and the Tcl drivers |
| `bench/logic/` | the logic's self-checking testbench and its lane stand-in |
| `bench/standin/` | behavioural stand-ins of every leaf, for bench work only |
| `rufrx/` | stimulus, measurements, characterisation, the model, the training rule and plots in Python |
| `layout/` | the TIA's Magic script and the resistor markers that Magic leaves out |
| `flow/` | the logic's stock OpenROAD flow: its settings, hooks and constraints |
| `signoff/` | the sign-off configurations of the lane and the drawn TIA, the locked limits and the pending list |
| `tests/` | pytest tests, flip tables in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | the datasheet, interfaces, logic and its flow, model, noise, crosstalk, offset, overload, layout, crossed corners, design review, design failures, attempt records and plots |
