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

The logic (8:32 gearbox, bring-up, calibration and boost search) and the model are
not built yet, so the lane bench runs at fixed CTLE and trim codes chosen from the
block characterisation at typical (boost code 4, trim code 256).

## 2 Results

The table below gives the lane's figures at the typical corner (tt, 1.20 V, 27 C).
Every figure comes from the schematic, with estimated wire loads, in the run named.

RESULTS

## 3 Use

The project needs these tools on the machine: ngspice 45, tclsh 8.6, Python 3.11 with
NumPy and pytest (Matplotlib for the plots), the IHP SG13G2 kit under `$PDK_ROOT`,
and `signoff`, the sign-off command. Only a last line of `SIGNOFF PASS` from `signoff`
is signed off; `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`.

The main job runs the whole transistor lane at typical and prints its figures and
rows:

    make lane

The tests are the measurement tests, then the sign-off run at every corner, then the
list of what is still open:

    make check

`.ci/run` installs what the tests need and runs `make check`.

## 4 Contents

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
