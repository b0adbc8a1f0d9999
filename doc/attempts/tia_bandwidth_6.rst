========================
TIA bandwidth, attempt 6
========================

The row is the TIA configuration's bandwidth (TIA with pad, ESD and junction at its
input, CTLE load, at least 1.0 GHz). Each figure below is from ``signoff sim
signoff/tia.toml tia --corner ss`` on the netlist that ``signoff extract`` wrote from
Magic's extraction of ``layout/tia.tcl``, the layout drawn to the final schematic. Each
attempt was run on the layout as it stood after the one before.

Change: each coupling capacitor's bottom plate extended 3 um past the top plate on three sides, to catch the top plate's fringe on the follower gate.

Result: 0.962 GHz before, 0.950 GHz after, extracted layout at ss.

The drain's capacitance to vss fell by only 0.4 fF, while the follower gate gained 0.4 fF to vss and 2.9 fF to the output. The change was taken back.
