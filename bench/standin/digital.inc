* ==============================================================================
* digital.inc  bridge and gate models of the digital stand-ins
* ==============================================================================
*
* XSPICE defaults to 1 ns delays, so every delay is set here.

.model sadc  adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1p fall_delay=1p)
.model sdac  dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=50p t_fall=50p)
.model sinv  d_inverter(rise_delay=10p fall_delay=10p)
.model sand  d_and(rise_delay=10p fall_delay=10p)
.model sor   d_or(rise_delay=10p fall_delay=10p)
.model sdff  d_dff(clk_delay=60p set_delay=60p reset_delay=60p rise_delay=10p fall_delay=10p ic=0)
