* ------------------------------------------------------------------------------
* ota_loop_garbled.spice  Filter core whose subcircuit never ends
* ------------------------------------------------------------------------------

.subckt flodex_filter topp topn vcm ibias frst rs int fb sel trk ka kb vdd vss
M1 net7 sumn net3 net3 sg13_lv_pmos L=0.35U W=2U
M2 net8 sump net3 net3 sg13_lv_pmos L=0.35U W=2U
X3 net9 cmfb vss vss sg13_lv_nmos w=1u l=1u ng=1
