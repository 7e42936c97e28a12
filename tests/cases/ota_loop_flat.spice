* ------------------------------------------------------------------------------
* ota_loop_flat.spice  Small filter core in flat extracted form (Magic names)
* ------------------------------------------------------------------------------

.SUBCKT flodex_filter topp topn vcm ibias frst rs int fb sel vdd vss
M$1 net7 sumn net3 net3 sg13_lv_pmos L=0.35U W=2U AS=0.68P AD=0.68P PS=4.68U
+ PD=4.68U
M$2 net8 sump net3 net3 sg13_lv_pmos L=0.35U W=2U AS=0.68P AD=0.68P PS=4.68U PD=4.68U
X$3 net9 xota_cmfb vss vss sg13_lv_nmos w=1u l=1u ng=1
X$4 xota_cmfb net11 net12 vss sg13_lv_nmos w=1u l=0.13u ng=1
M$5 sump rst_on outp vss sg13_lv_nmos L=0.25U W=4U
M$6 sumn rst_on outn vss sg13_lv_nmos L=0.25U W=4U
M$7 outp net7 vdd vdd sg13_lv_pmos L=0.35U W=8U
M$8 outn net8 vdd vdd sg13_lv_pmos L=0.35U W=8U
C$9 sump vss 4.2f
C$10 sump outp 1.1f
C$11 xota_cmfb vss 2.5f
R$12 outp drivep 420
.ENDS flodex_filter
