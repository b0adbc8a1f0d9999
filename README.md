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
(`make plots`, from the model's tt table, `tests/cases/model_tt.tab`, with the training
rule that the logic bench checks against the RTL). The kept code is orange.

![boost search at tt](doc/training_tt.png)

## 3 Results

The figures below come from the schematic, with estimated wire loads, in the sign-off
run that `.ci/run` made on a clean clone of c0d4722 (every bench at every corner). The
lane bench runs 320 bits of PRBS7 at 20 uApp with both aggressors and compares every
bit after 36 bits of settling. A short transient proves no low error rate, and
ngspice's devices add no noise in transient.

The table below gives the lane at each corner, transistors unless marked model.

| figure | tt | ss (1.14 V, 85 C) | ff (1.26 V, -20 C) | limit |
|---|---|---|---|---|
| bit errors, of bits compared | 0 of 272 | 0 of 272 | 0 of 272 | 0, at least 127 |
| inner eye height at the slicer inputs (mVppd) | 379 | 212 | 547 | at least 150 |
| eye width at the slicer inputs (UI) | 0.766 | 0.609 | 0.812 | at least 0.6 |
| energy, every lane supply and clock pin (pJ/bit) | 4.22 | 3.50 | 5.10 | at most 16 at tt |
| setup, hold margin at the clk_div flip-flops (ns) | 0.68, 1.00 | 0.72, 0.96 | 0.66, 1.03 | at least 0.5 (project) |
| aggressor TIA input excursion (mV) | 14.6 | 24.3 | 8.4 | at most 50 (project) |
| model eye height, same bits and codes (mVppd, model) | 355 | 197 | 559 |  |
| model against the transistors (%) | 6.1 | 7.0 | 2.1 | at most 20 |
| best phase, model and transistors (UI) | 1.766, 1.750 | 1.969, 1.953 | 1.547, 1.484 |  |
| difference of the best phases (UI) | 0.016 | 0.016 | 0.063 | at most 0.05 (project) |
| difference of the eye centres (UI) | 0.000 | 0.016 | 0.016 |  |
| clk0 phase from the model (ns) | 0.650 | 0.713 | 0.585 |  |
| simulation cost (CPU s a bit) | 5.9 | 5.8 | 5.7 |  |

The model's long run and the other benches give the figures below, each at every
corner.

| figure | source | tt | ss | ff | limit |
|---|---|---|---|---|---|
| long-run eye height, 32768 bits (mVppd) | model | 329 | 159 | 541 | at least 150 |
| long-run eye width (UI) | model | 0.80 | 0.62 | 0.81 |  |
| margin at 1e-12, 1 ps rms jitter (mV) | model | 79 | -1 | 171 | at least 0 (stretch) |
| CTLE output noise assumed (mV rms) | model | 1.07 | 1.21 | 1.12 |  |
| model bench cost (CPU s) | model | 371 | 406 | 333 |  |
| input-referred noise, code 4 (nArms) | noise | 398 | 427 | 357 | at most 450 |
| transimpedance at 100 MHz (kOhm) | noise | 2.52 | 2.60 | 2.36 |  |
| crosstalk closure at the CTLE output, worse of codes 4 and 7 (%) | xtalk | 22.1 | 30.9 | 15.9 | at most 25 |
| crosstalk bench cost (CPU s) | xtalk | 937 | 929 | 916 |  |
| least saturation margin (mV) | oppoint | 83 | 54 | 74 | at least 50 (project) |

The logic bench gives failures = 0 and reset_unknown_outputs = 0 over 16 cases and the reset test, in 82 CPU s.

The eye at the slicer inputs at typical (from the lane waveforms of the same run) is
shown below, with the detector's response that the CTLE equalises and the model's
margin scan at typical. The plots are made by `make plots`.

![eye at tt](doc/eye_tt.png)
![detector response](doc/detector_response.png)
![margin scan at tt](doc/margin_tt.png)

Not every row of the specification is built or met yet. `signoff/pending` lists each
open item with its reason. The crosstalk row misses at ss after three recorded
attempts (best 25.5 %, in the design failures). The offset bench with mismatch, the
logic's OpenROAD flow, the TIA layout, the second circuit fault, the layout fault and
the overload stretch row are not built yet. The stretch row margin_1e12 is printed and
missed at ss. Only a last line of `SIGNOFF PASS` is signed off, and the lane ends
`SIGNOFF OPEN`.

## 4 Operating point

The table below gives the level of each block interface with the photocurrent at its
PRBS mean, and the least saturation margin of the amplifying devices on either side
of it (`make oppoint`, schematic, the same sign-off run).

| interface | tt (V) | ss (V) | ff (V) | tt margin (mV) | ss margin (mV) | ff margin (mV) |
|---|---|---|---|---|---|---|
| TIA input | 0.381 | 0.376 | 0.377 | 83 | 54 | 86 |
| TIA to CTLE | 0.832 | 0.856 | 0.806 | 83 | 54 | 86 |
| CTLE to LA | 0.924 | 0.877 | 0.971 | 96 | 60 | 74 |
| LA stage 1 to 2 | 0.909 | 0.870 | 0.947 | 111 | 58 | 74 |
| LA stage 2 to 3 | 0.911 | 0.874 | 0.949 | 113 | 58 | 102 |
| LA to slicers | 0.911 | 0.874 | 0.949 | 114 | 60 | 104 |

## 5 Use

The project needs these tools on the machine: ngspice 45, Icarus Verilog 13, Yosys
with read_slang, tclsh 8.6, Python 3.11, the IHP SG13G2 kit under `$PDK_ROOT`, and
`signoff`, the sign-off command. The Python packages (NumPy, pytest, Matplotlib) are
pinned in `requirements.txt`. Only a last line of `SIGNOFF PASS` from `signoff` is
signed off; `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`.

The main job characterises the blocks, runs the model and the logic, and runs the
whole transistor lane at typical at the codes that the logic chose (about 35 CPU
minutes). It installs the Python packages first and prints its figures and rows:

    make lane

The tests are the measurement, model and logic tests, then the sign-off run at every
corner, then the list of what is still open. This command installs what it needs too:

    make check

`.ci/run` checks for the tools and runs `make check`. The whole of it took 49 minutes
(2940 s) on 8 cores, above the 30 minutes aimed at. The spec benches took 2506 s and
the planted faults 377 s. The lane bench is the longest path, at about 40 minutes a
corner with its characterisation, because every bench runs at once and the lane's
transient then costs 5.7 to 5.9 CPU s a bit against 4 on a quiet machine. Other targets are `make model` (characterisation and model at typical),
`make logic` (the logic bench), `make logic-synth`, `make model-cases` (the model's
flip tables for the logic bench), `make oppoint`, `make boost-sweep` and `make plots`.

## 6 Contents

The repository is laid out as below.

| folder | contents |
|---|---|
| `spice/` | one leaf block a file, and the parents `la`, `afe` and `lane` |
| `rtl/` | the logic, one module a file |
| `bench/` | bench parts (detector, bond wires, aggressors), decks and the Tcl drivers |
| `bench/logic/` | the logic's self-checking testbench and its lane stand-in |
| `bench/standin/` | behavioural stand-ins of every leaf, for bench work only |
| `rufrx/` | stimulus, measurements, characterisation, the model, the training rule and plots in Python |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, flip tables in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | interfaces, logic, model, noise, crosstalk, design review, design failures and plots |
