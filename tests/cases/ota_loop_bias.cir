* ------------------------------------------------------------------------------
* ota_loop_bias.cir  Ideal stand-in for flodex_bias
* ------------------------------------------------------------------------------

.subckt flodex_bias vref ibias vcm vdd vss
vib    ibias    vss      0.33
vvcm   vcm      vss      0.3
rref   vref     vss      1k
.ends flodex_bias
