* ==============================================================================
* rxpad.sp  receive pad with ESD diodes
* ==============================================================================

.subckt rxpad pad core vdd vss

* ESD to both rails, 53 fF together at the 0.38 V input level
xdup        vdd   pad   vss    diodevdd_2kv
xddown      vdd   pad   vss    diodevss_2kv

* The kit's bondpad model is empty, so the pad metal is a plain capacitor. It
* brings the pad to 200 fF in all.
cpad        pad   vss   147f

* Route to the core, 1.6 Ohm. Its noise is 10 nArms input-referred at ss,
* negligible in quadrature with the TIA's own.
xrroute     pad   core  vss    rsil w=10u l=1u b=0

.ends rxpad
