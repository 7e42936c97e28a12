* ------------------------------------------------------------------------------
* ota_loop_schematic.spice  Small filter core in schematic form
* ------------------------------------------------------------------------------

.subckt small_ota inp inn outp outn vcm ibias frst vdd vss
XMT    tail    vbp     vdd     vdd   sg13_lv_pmos w=4u l=0.5u ng=1
XMIP   foldp   inp     tail    tail  sg13_lv_pmos w=2u l=0.35u ng=1 ; input pair
XMIN   foldn   inn     tail    tail  sg13_lv_pmos w=2u l=0.35u ng=1
XMQ    vload   cmfb    vss     vss   sg13_lv_nmos w=1u l=1u ng=1
XMA3   cmfb    gatea   capa    vss   sg13_lv_nmos w=1u l=0.13u ng=1
XMOP   outp    foldp   vdd     vdd   sg13_lv_pmos w=8u
+ l=0.35u ng=2
XMON   outn    foldn   vdd     vdd   sg13_lv_pmos w=8u l=0.35u ng=2
XCAP   outp    capa    cap_cmim w=5.7u l=5.7u
.ends small_ota

.subckt flodex_filter topp topn vcm ibias frst rs int fb sel trk ka kb vdd vss
xota   sumn    sump    outp    outn    vcm     ibias   rst_on  vdd     vss     small_ota
XCFP   sump    outp    cap_cmim w=16.01u l=16.01u
XCFN   sumn    outn    cap_cmim w=16.01u l=16.01u
XMFRP  sump    rst_on  outp    vss   sg13_lv_nmos w=4u l=0.25u ng=1
XMFRN  sumn    rst_on  outn    vss   sg13_lv_nmos w=4u l=0.25u ng=1
XMD1N  rst_on  frst    vss     vss   sg13_lv_nmos w=1u l=0.13u ng=1
XW1    sump    vss     cparasitic c=5f
.ends flodex_filter
