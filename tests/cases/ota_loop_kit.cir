* ------------------------------------------------------------------------------
* ota_loop_kit.cir  Ideal stand-ins for the kit devices of ota_loop
* ------------------------------------------------------------------------------

.param vdd=1.2
.param vref=1.0
.temp 27

* a MOS device is a transconductance with a gate capacitance
.subckt sg13_lv_nmos d g s b gm=1m cg=1f
G1     d        s        g        s      {gm}
C1     g        s        {cg}
.ends sg13_lv_nmos

.subckt sg13_lv_pmos d g s b gm=1m cg=1f
G1     d        s        g        s      {gm}
C1     g        s        {cg}
.ends sg13_lv_pmos

.subckt cap_cmim plus minus w=1u l=1u
C1     plus     minus    {w*l*1.5e-3}
.ends cap_cmim

.subckt cparasitic a b c=1f
C1     a        b        {c}
.ends cparasitic
