========================
TIA bandwidth, attempt 7
========================

The row is the TIA configuration's bandwidth (TIA with pad, ESD and junction at its
input, CTLE load, at least 1.0 GHz). Each figure below is from ``signoff sim
signoff/tia.toml tia --corner ss`` on the netlist that ``signoff extract`` wrote from
Magic's extraction of ``layout/tia.tcl``, the layout drawn to the final schematic. Each
attempt was run on the layout as it stood after the one before.

Change: the upper row lowered by 0.7 um, as close to the local channel as the capacitors' pads allow, which shortens the fifth metal stubs of the drain and follower gate.

Result: 0.962 GHz before, 0.963 GHz after, extracted layout at ss.

Most of what remains on each drain and follower gate belongs to the coupling capacitor itself. In Magic's extraction of that capacitor alone, its top plate has 2.2 fF and its bottom plate 3.3 fF to the substrate with the shield in place, against 3.8 fF and 2.5 fF to vss on the drawn drain and follower gate. Removing every wiring capacitor between vss and these two nets from the extracted netlist of attempt 5 gave 1.039 GHz.
