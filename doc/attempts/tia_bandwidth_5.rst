========================
TIA bandwidth, attempt 5
========================

The row is the TIA configuration's bandwidth (TIA with pad, ESD and junction at its
input, CTLE load, at least 1.0 GHz). Each figure below is from ``signoff sim
signoff/tia.toml tia --corner ss`` on the netlist that ``signoff extract`` wrote from
Magic's extraction of ``layout/tia.tcl``, the layout drawn to the final schematic. Each
attempt was run on the layout as it stood after the one before.

Change: the output shield under each coupling capacitor widened from 1.0 um past the capacitor to 3.0 um at the sides and top and 2.5 um at the bottom.

Result: 0.959 GHz before, 0.962 GHz after, extracted layout at ss.

The drain lost 0.5 fF and the follower gate 0.4 fF to vss, and the output took about 4 fF more. Margins of 2, 4 and 5 um gave 0.962 GHz as well. The shield on fourth metal, at the old margin, gave 0.916 GHz, because the follower gate's coupling to the output rose from 8 to 30 fF.
