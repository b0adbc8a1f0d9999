* ==============================================================================
* trimdac.sp  offset-binary trim current into the first stage load
* ==============================================================================

.subckt trimdac trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8
+ outp outn vdd vss ibias

* ------------------------------------------------------------------------------
* unit current
* ------------------------------------------------------------------------------

* Every cell is a number of 0.5u x 10u units at gm/Id 10 and vdsat 0.2 V. The
* 160 units here take the 50 uA, so a unit carries 0.31 uA, and one code moves
* the input-referred offset by 2 Iu / gm = 0.25 mV with the first stage at 2.5 mS.
xmbias      ibias    ibias  vss      vss sg13_lv_nmos w=0.5u  l=10u   m=160

* ------------------------------------------------------------------------------
* control inverters
* ------------------------------------------------------------------------------

xsinvn0     trimb0   trim0  vss      vss sg13_lv_nmos w=0.3u  l=0.13u
xsinvp0     trimb0   trim0  vdd      vdd sg13_lv_pmos w=0.6u  l=0.13u

xsinvn1     trimb1   trim1  vss      vss sg13_lv_nmos w=0.3u  l=0.13u
xsinvp1     trimb1   trim1  vdd      vdd sg13_lv_pmos w=0.6u  l=0.13u

xsinvn2     trimb2   trim2  vss      vss sg13_lv_nmos w=0.3u  l=0.13u
xsinvp2     trimb2   trim2  vdd      vdd sg13_lv_pmos w=0.6u  l=0.13u

xsinvn3     trimb3   trim3  vss      vss sg13_lv_nmos w=0.3u  l=0.13u
xsinvp3     trimb3   trim3  vdd      vdd sg13_lv_pmos w=0.6u  l=0.13u

xsinvn4     trimb4   trim4  vss      vss sg13_lv_nmos w=0.3u  l=0.13u
xsinvp4     trimb4   trim4  vdd      vdd sg13_lv_pmos w=0.6u  l=0.13u

xsinvn5     trimb5   trim5  vss      vss sg13_lv_nmos w=0.3u  l=0.13u
xsinvp5     trimb5   trim5  vdd      vdd sg13_lv_pmos w=0.6u  l=0.13u

xsinvn6     trimb6   trim6  vss      vss sg13_lv_nmos w=0.3u  l=0.13u
xsinvp6     trimb6   trim6  vdd      vdd sg13_lv_pmos w=0.6u  l=0.13u

xsinvn7     trimb7   trim7  vss      vss sg13_lv_nmos w=0.3u  l=0.13u
xsinvp7     trimb7   trim7  vdd      vdd sg13_lv_pmos w=0.6u  l=0.13u

xsinvn8     trimb8   trim8  vss      vss sg13_lv_nmos w=0.3u  l=0.13u
xsinvp8     trimb8   trim8  vdd      vdd sg13_lv_pmos w=0.6u  l=0.13u

* ------------------------------------------------------------------------------
* binary cells
* ------------------------------------------------------------------------------

* A set bit sinks its cell from outn and so raises outp - outn. The switches sit
* in saturation on top of the cells and hold the cell drains at 0.4 to 0.7 V.
* The switches of bits 5 to 8 are slices of one 0.5u x 0.3u device at the same
* current density, so those cells sit at one drain voltage and their weights
* hold. The smallest switches leave bits 0 to 4 up to 0.2 V higher and up to
* 2.3 % heavy a unit through channel-length modulation, so the step from code
* 255 to 257 is about 0.85 of the mean step.

xmcell0     cell0    ibias  vss      vss sg13_lv_nmos w=0.5u  l=10u   m=1
xson0       outn     trim0  cell0    vss sg13_lv_nmos w=0.15u l=0.13u m=1
xsop0       outp     trimb0 cell0    vss sg13_lv_nmos w=0.15u l=0.13u m=1

xmcell1     cell1    ibias  vss      vss sg13_lv_nmos w=0.5u  l=10u   m=2
xson1       outn     trim1  cell1    vss sg13_lv_nmos w=0.15u l=0.13u m=1
xsop1       outp     trimb1 cell1    vss sg13_lv_nmos w=0.15u l=0.13u m=1

xmcell2     cell2    ibias  vss      vss sg13_lv_nmos w=0.5u  l=10u   m=4
xson2       outn     trim2  cell2    vss sg13_lv_nmos w=0.15u l=0.13u m=1
xsop2       outp     trimb2 cell2    vss sg13_lv_nmos w=0.15u l=0.13u m=1

xmcell3     cell3    ibias  vss      vss sg13_lv_nmos w=0.5u  l=10u   m=8
xson3       outn     trim3  cell3    vss sg13_lv_nmos w=0.15u l=0.13u m=1
xsop3       outp     trimb3 cell3    vss sg13_lv_nmos w=0.15u l=0.13u m=1

xmcell4     cell4    ibias  vss      vss sg13_lv_nmos w=0.5u  l=10u   m=16
xson4       outn     trim4  cell4    vss sg13_lv_nmos w=0.15u l=0.13u m=1
xsop4       outp     trimb4 cell4    vss sg13_lv_nmos w=0.15u l=0.13u m=1

xmcell5     cell5    ibias  vss      vss sg13_lv_nmos w=0.5u  l=10u   m=32
xson5       outn     trim5  cell5    vss sg13_lv_nmos w=0.25u l=0.3u  m=1
xsop5       outp     trimb5 cell5    vss sg13_lv_nmos w=0.25u l=0.3u  m=1

xmcell6     cell6    ibias  vss      vss sg13_lv_nmos w=0.5u  l=10u   m=64
xson6       outn     trim6  cell6    vss sg13_lv_nmos w=0.5u  l=0.3u  m=1
xsop6       outp     trimb6 cell6    vss sg13_lv_nmos w=0.5u  l=0.3u  m=1

xmcell7     cell7    ibias  vss      vss sg13_lv_nmos w=0.5u  l=10u   m=128
xson7       outn     trim7  cell7    vss sg13_lv_nmos w=0.5u  l=0.3u  m=2
xsop7       outp     trimb7 cell7    vss sg13_lv_nmos w=0.5u  l=0.3u  m=2

xmcell8     cell8    ibias  vss      vss sg13_lv_nmos w=0.5u  l=10u   m=256
xson8       outn     trim8  cell8    vss sg13_lv_nmos w=0.5u  l=0.3u  m=4
xsop8       outp     trimb8 cell8    vss sg13_lv_nmos w=0.5u  l=0.3u  m=4

* One more unit always on outp, so that each side holds 256 of the 512 units at
* code 256 and that code adds no offset.
xmcellextra cellextra ibias vss      vss sg13_lv_nmos w=0.5u  l=10u   m=1
xsopextra   outp     vdd    cellextra vss sg13_lv_nmos w=0.15u l=0.13u m=1

.ends trimdac
