* ==============================================================================
* rxpad.sp  behavioural stand-in of the receive pad
* ==============================================================================

.subckt rxpad pad core vdd vss
cpad   pad  vss  200f
rroute pad  core 5
.ends rxpad
