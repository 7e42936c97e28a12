* ------------------------------------------------------------------------------
* ota_loop_no_cmfb.spice  Flat filter core without a labelled CMFB net
* ------------------------------------------------------------------------------

.subckt flodex_filter topp topn vcm ibias frst rs int fb sel trk ka kb vdd vss
M1 net7 sumn net3 net3 sg13_lv_pmos L=0.35U W=2U
M2 net8 sump net3 net3 sg13_lv_pmos L=0.35U W=2U
X3 net9 net21 vss vss sg13_lv_nmos w=1u l=1u ng=1
M4 outp net7 vdd vdd sg13_lv_pmos L=0.35U W=8U
M5 outn net8 vdd vdd sg13_lv_pmos L=0.35U W=8U
.ends flodex_filter
