* ------------------------------------------------------------------------------
* flodex_filter.spice  Second-order residue filter core
* ------------------------------------------------------------------------------

.subckt flodex_filter topp topn vcm ibias frst rs int fb sel trk ka kb vdd vss

* ==============================================================================
* Amplifier and capacitors
* ==============================================================================
* Each capacitor has a top-side plate (on the top plates during the residue
* read, at vcm while integrating) and a summing-side plate. C1 and C2 go to
* their own summing node, C3A and C3B to the opposite one, which gives the
* inverting weight. The bottom plate of each cmim (MINUS) is on the top side,
* where its parasitic stays off the summing nodes. It still shares the
* residue read and lowers s. With 6.07u units the drawn plates and their
* joins took g1 from 1.976 on the schematic to 1.957 extracted (filter_core,
* tt), so the capacitors are 9 and 7 units of 5.85u. The extracted core then
* gives g1 1.978 and g2 -0.986 at ff, the worst corner (impulse), against
* 2.004 and -1.004 on this schematic at tt.

xota   sumn    sump    outp    outn    vcm     ibias   rst_on  vdd     vss     flodex_ota

XC1P   c12sp   c12tp   cap_cmim w=17.55u l=17.55u        ; 0.47 pF
XC2P   c12sp   c12tp   cap_cmim w=17.55u l=17.55u        ; 0.47 pF, switched with C1
XC1N   c12sn   c12tn   cap_cmim w=17.55u l=17.55u        ; 0.47 pF
XC2N   c12sn   c12tn   cap_cmim w=17.55u l=17.55u        ; 0.47 pF
XC3AP  c3asp   c3atp   cap_cmim w=17.55u l=17.55u        ; 0.47 pF, read while sel is low
XC3AN  c3asn   c3atn   cap_cmim w=17.55u l=17.55u        ; 0.47 pF
XC3BP  c3bsp   c3btp   cap_cmim w=17.55u l=17.55u        ; 0.47 pF, read while sel is high
XC3BN  c3bsn   c3btn   cap_cmim w=17.55u l=17.55u        ; 0.47 pF
XCFP   sump    outp    cap_cmim w=15.48u l=15.48u        ; 0.36 pF, 7 units of the 5.85u array, 18 to 7 against C1 and C2
XCFN   sumn    outn    cap_cmim w=15.48u l=15.48u        ; matches XCFP

* ==============================================================================
* Feedback drive and reset
* ==============================================================================
* The series rppd isolates the 5.2 pF top plate from the output stage. The
* drive then settles through about 0.6 kOhm, 3 ns of the 40 ns phase.

XRDP   outp    drivep  vss   rppd w=2u l=3u b=0                                                         ; 0.42 kOhm, fb-phase margin 70 deg (ota_loop)
XRDN   outn    driven  vss   rppd w=2u l=3u b=0                                                         ; matches XRDP
XMFBP  drivep  fb_on   topp    vss   sg13_lv_nmos w=16u l=0.25u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u ; 0.15 kOhm at 0.3 V, 0.27 kOhm at 0.4 V (ss, switch sweep)
XMFBN  driven  fb_on   topn    vss   sg13_lv_nmos w=16u l=0.25u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u ; matches XMFBP
XMFRP  sump    rst_on  outp    vss   sg13_lv_nmos w=4u  l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 0.6 kOhm (ss), pole with the input at 1.3 GHz
XMFRN  sumn    rst_on  outn    vss   sg13_lv_nmos w=4u  l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches XMFRP

* ==============================================================================
* C1 and C2
* ==============================================================================
* The summing-side plate leaves vcm before the top side leaves the top plate,
* so the read charge is frozen before the signal-dependent switch lets go.

XMRTP  topp    read_late c12tp vss sg13_lv_nmos w=4u  l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 0.6 kOhm at 0.3 V (ss), read settles in 10 ns
XMRSP  c12sp   read_on vcm     vss   sg13_lv_nmos w=4u  l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches XMRTP
XMZTP  c12tp   rst_on  vcm     vss   sg13_lv_nmos w=2u  l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1.2 kOhm (ss), 1 ns on 1 pF in 80 ns
XMZSP  c12sp   rst_on  vcm     vss   sg13_lv_nmos w=2u  l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches XMZTP
XMITP  c12tp   int_on  vcm     vss   sg13_lv_nmos w=8u  l=0.25u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u ; 0.3 kOhm (ss), 0.6 ns on 1 pF with XMISP
XMISP  c12sp   int_on  sump    vss   sg13_lv_nmos w=8u  l=0.25u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u ; matches XMITP

XMRTN  topn    read_late c12tn vss sg13_lv_nmos w=4u  l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches XMRTP
XMRSN  c12sn   read_on vcm     vss   sg13_lv_nmos w=4u  l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches XMRTP
XMZTN  c12tn   rst_on  vcm     vss   sg13_lv_nmos w=2u  l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches XMZTP
XMZSN  c12sn   rst_on  vcm     vss   sg13_lv_nmos w=2u  l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches XMZTP
XMITN  c12tn   int_on  vcm     vss   sg13_lv_nmos w=8u  l=0.25u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u ; matches XMITP
XMISN  c12sn   int_on  sumn    vss   sg13_lv_nmos w=8u  l=0.25u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u ; matches XMITP

* ==============================================================================
* C3A and C3B, cross-coupled
* ==============================================================================

XMATP  topp    a_late  c3atp   vss   sg13_lv_nmos w=2u  l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; half of XMRTP for half the capacitor
XMASP  c3asp   a_read  vcm     vss   sg13_lv_nmos w=2u  l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; half of XMRSP
XMAZT  c3atp   a_rst   vcm     vss   sg13_lv_nmos w=1u  l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half of XMZTP
XMAZS  c3asp   a_rst   vcm     vss   sg13_lv_nmos w=1u  l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half of XMZSP
XMAIT  c3atp   a_int   vcm     vss   sg13_lv_nmos w=4u  l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; half of XMITP
XMAIS  c3asp   a_int   sumn    vss   sg13_lv_nmos w=4u  l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; half of XMISP, to the N summing node
XMATN  topn    a_late  c3atn   vss   sg13_lv_nmos w=2u  l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches XMATP
XMASN  c3asn   a_read  vcm     vss   sg13_lv_nmos w=2u  l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches XMASP
XMANT  c3atn   a_rst   vcm     vss   sg13_lv_nmos w=1u  l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches XMAZT
XMANS  c3asn   a_rst   vcm     vss   sg13_lv_nmos w=1u  l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches XMAZS
XMAJT  c3atn   a_int   vcm     vss   sg13_lv_nmos w=4u  l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches XMAIT
XMAJS  c3asn   a_int   sump    vss   sg13_lv_nmos w=4u  l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches XMAIS, to the P summing node

XMBTP  topp    b_late  c3btp   vss   sg13_lv_nmos w=2u  l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches XMATP
XMBSP  c3bsp   b_read  vcm     vss   sg13_lv_nmos w=2u  l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches XMASP
XMBZT  c3btp   b_rst   vcm     vss   sg13_lv_nmos w=1u  l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches XMAZT
XMBZS  c3bsp   b_rst   vcm     vss   sg13_lv_nmos w=1u  l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches XMAZS
XMBIT  c3btp   b_int   vcm     vss   sg13_lv_nmos w=4u  l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches XMAIT
XMBIS  c3bsp   b_int   sumn    vss   sg13_lv_nmos w=4u  l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches XMAIS
XMBTN  topn    b_late  c3btn   vss   sg13_lv_nmos w=2u  l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches XMATP
XMBSN  c3bsn   b_read  vcm     vss   sg13_lv_nmos w=2u  l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches XMASP
XMBNT  c3btn   b_rst   vcm     vss   sg13_lv_nmos w=1u  l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches XMAZT
XMBNS  c3bsn   b_rst   vcm     vss   sg13_lv_nmos w=1u  l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches XMAZS
XMBJT  c3btn   b_int   vcm     vss   sg13_lv_nmos w=4u  l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches XMAIT
XMBJS  c3bsn   b_int   sump    vss   sg13_lv_nmos w=4u  l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches XMAJS

* ==============================================================================
* Input inverters and drivers
* ==============================================================================

XMI1N  frst_n  frst    vss     vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; input inverter, three gates
XMI1P  frst_n  frst    vdd     vdd   sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS width for equal edges
XMI2N  rs_n    rs      vss     vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; input inverter, three gates
XMI2P  rs_n    rs      vdd     vdd   sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS width for equal edges
XMI3N  int_n   int     vss     vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; input inverter, three gates
XMI3P  int_n   int     vdd     vdd   sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS width for equal edges
XMI4N  fb_n    fb      vss     vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; input inverter, one driver
XMI4P  fb_n    fb      vdd     vdd   sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS width for equal edges
XMI5N  sel_n   sel     vss     vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; input inverter, four gates
XMI5P  sel_n   sel     vdd     vdd   sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS width for equal edges

XMD1N  rst_on  frst_n  vss     vss   sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 16 um of switch gate and the OTA input
XMD1P  rst_on  frst_n  vdd     vdd   sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the NMOS width for equal edges
XMD2N  read_on rs_n    vss     vss   sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 8 um of switch gate
XMD2P  read_on rs_n    vdd     vdd   sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the NMOS width for equal edges
XMD3N  int_on  int_n   vss     vss   sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 32 um of switch gate
XMD3P  int_on  int_n   vdd     vdd   sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; twice the NMOS width for equal edges
XMD4N  fb_p    fb_n    vss     vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; fb, three gates
XMD4P  fb_p    fb_n    vdd     vdd   sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS width for equal edges
XMD5N  sel_p   sel_n   vss     vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; three gates
XMD5P  sel_p   sel_n   vdd     vdd   sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS width for equal edges

* top-side read switches open two inverters after the summing-side ones
XMD6N  read_d  read_on vss     vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; delay stage
XMD6P  read_d  read_on vdd     vdd   sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS width for equal edges
XMD7N  read_p  read_d  vss     vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; read, three gates
XMD7P  read_p  read_d  vdd     vdd   sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS width for equal edges

* ==============================================================================
* Ping-pong gating
* ==============================================================================
* C3[sel] is reset and read, C3[not sel] is integrated. Each gate is a NOR of
* active-low inputs, so it drives its switches high directly.

XMG1N  a_rst   frst_n  vss     vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; frst and not sel, 4 um of gate
XMG2N  a_rst   sel_p   vss     vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; parallel pull-down
XMG1P  a_rstm  frst_n  vdd     vdd   sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pull-up, twice the inverter PMOS
XMG2P  a_rst   sel_p   a_rstm  vdd   sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pull-up
XMH1N  b_rst   frst_n  vss     vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; frst and sel
XMH2N  b_rst   sel_n   vss     vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; parallel pull-down
XMH1P  b_rstm  frst_n  vdd     vdd   sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pull-up
XMH2P  b_rst   sel_n   b_rstm  vdd   sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pull-up

XMG3N  a_read  rs_n    vss     vss   sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; rs and not sel, 4 um of gate and a delay stage
XMG4N  a_read  sel_p   vss     vss   sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; parallel pull-down
XMG3P  a_readm rs_n    vdd     vdd   sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series pull-up
XMG4P  a_read  sel_p   a_readm vdd   sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series pull-up
XMH3N  b_read  rs_n    vss     vss   sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; rs and sel
XMH4N  b_read  sel_n   vss     vss   sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; parallel pull-down
XMH3P  b_readm rs_n    vdd     vdd   sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series pull-up
XMH4P  b_read  sel_n   b_readm vdd   sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series pull-up

XMG5N  a_int   int_n   vss     vss   sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; int and sel, 16 um of gate
XMG6N  a_int   sel_n   vss     vss   sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; parallel pull-down
XMG5P  a_intm  int_n   vdd     vdd   sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series pull-up
XMG6P  a_int   sel_n   a_intm  vdd   sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series pull-up
XMH5N  b_int   int_n   vss     vss   sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; int and not sel
XMH6N  b_int   sel_p   vss     vss   sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; parallel pull-down
XMH5P  b_intm  int_n   vdd     vdd   sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series pull-up
XMH6P  b_int   sel_p   b_intm  vdd   sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series pull-up

XMG7N  a_d     a_read  vss     vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; delay stage
XMG7P  a_d     a_read  vdd     vdd   sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS width for equal edges
XMG8N  a_p     a_d     vss     vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; C3A read, three gates
XMG8P  a_p     a_d     vdd     vdd   sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS width for equal edges
XMH7N  b_d     b_read  vss     vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; delay stage
XMH7P  b_d     b_read  vdd     vdd   sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS width for equal edges
XMH8N  b_p     b_d     vss     vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; C3B read, three gates
XMH8P  b_p     b_d     vdd     vdd   sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS width for equal edges

* ==============================================================================
* Kicked gate drives
* ==============================================================================
* An off switch on a top plate conducts once the MSB trial takes the plate
* below ground (to -0.24 V at ff), so its gate is taken below the plate. A
* PMOS pulls the gate down to about one threshold, then the kick node falls
* and a cmim kick capacitor takes the gate further down. The pull-up is a
* cascoded PMOS whose gate pulse waits for the kick node, so the kick node
* never rises under a gate that is already high. Every kick repeats each
* conversion or every other one, whether or not the switch was used, so a
* gate holds its level from the first conversion after reset and through
* clipped conversions. kick_fb falls with trk 5 ns after the sampling
* instant. kick_a and kick_b fall 5 ns after the read of their C3 and again
* with trk in the conversion that integrates it, and kick_rd follows both.

XMI6N  trk_n   trk     vss     vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; input inverter, one driver
XMI6P  trk_n   trk     vdd     vdd   sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS width for equal edges
XMI7N  ka_n    ka      vss     vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; input inverter, two drivers
XMI7P  ka_n    ka      vdd     vdd   sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS width for equal edges
XMI8N  kb_n    kb      vss     vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; input inverter, two drivers
XMI8P  kb_n    kb      vdd     vdd   sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS width for equal edges

XMK1N  kick_fb trk_n   vss     vss   sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; kick node of fb_on
XMK1P  kick_fb trk_n   vdd     vdd   sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the NMOS width for equal edges
XMK2N  kick_a  ka_n    vss     vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; kick node of a_late
XMK2P  kick_a  ka_n    vdd     vdd   sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS width for equal edges
XMK3N  kick_b  kb_n    vss     vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; kick node of b_late
XMK3P  kick_b  kb_n    vdd     vdd   sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS width for equal edges
XMK4N  kick_rdm ka_n    vss     vss   sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; kick node of read_late, ka or kb
XMK5N  kick_rd kb_n    kick_rdm vss   sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pull-down
XMK4P  kick_rd ka_n    vdd     vdd   sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; parallel pull-up
XMK5P  kick_rd kb_n    vdd     vdd   sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; parallel pull-up
XMNFA  pu_F    fb_p    pum_F   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pull-up pulse of fb_on: fb_p and kick_fb
XMNFB  pum_F   kick_fb vss     vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series pull-down
XMPFA  pu_F    fb_p    vdd     vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; parallel pull-up
XMPFB  pu_F    kick_fb vdd     vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; parallel pull-up
XMUFA  up_F    pu_F    vdd     vdd   sg13_lv_pmos w=8u   l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u ; 32 um of switch gate
XMUFB  fb_on   vss     up_F    vdd   sg13_lv_pmos w=8u   l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u ; cascode, keeps the pull-up within vdd of a kicked gate
XMWF   vss     fb_p    fb_on   vdd   sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; pulls the gate to about one threshold before the kick
XCKF   fb_on   kick_fb cap_cmim w=7.95u l=7.95u ; 97 fF, -0.43 V at ff on the drawn core, within vdd of the high plate
XMNRA  pu_R    read_p  pum_R   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pull-up pulse of read_late: read_p and kick_rd
XMNRB  pum_R   kick_rd vss     vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series pull-down
XMPRA  pu_R    read_p  vdd     vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; parallel pull-up
XMPRB  pu_R    kick_rd vdd     vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; parallel pull-up
XMURA  up_R    pu_R    vdd     vdd   sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 8 um of switch gate
XMURB  read_late vss     up_R    vdd   sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode, keeps the pull-up within vdd of a kicked gate
XMWR   vss     read_p  read_late vdd   sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulls the gate to about one threshold before the kick
XCKR   read_late kick_rd cap_cmim w=4.85u l=4.85u ; 36 fF, as XCKF, with 20 fF of wiring on read_late
XMNAA  pu_A    a_p     pum_A   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pull-up pulse of a_late: a_p and kick_a
XMNAB  pum_A   kick_a  vss     vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series pull-down
XMPAA  pu_A    a_p     vdd     vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; parallel pull-up
XMPAB  pu_A    kick_a  vdd     vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; parallel pull-up
XMUAA  up_A    pu_A    vdd     vdd   sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 4 um of switch gate
XMUAB  a_late  vss     up_A    vdd   sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cascode, keeps the pull-up within vdd of a kicked gate
XMWA   vss     a_p     a_late  vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pulls the gate to about one threshold before the kick
XCKA   a_late  kick_a  cap_cmim w=6.1u l=6.1u   ; 57 fF, -0.5 V at ff, so frst rising at 45 ns leaves it below -0.4 V
XMNBA  pu_B    b_p     pum_B   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pull-up pulse of b_late: b_p and kick_b
XMNBB  pum_B   kick_b  vss     vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series pull-down
XMPBA  pu_B    b_p     vdd     vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; parallel pull-up
XMPBB  pu_B    kick_b  vdd     vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; parallel pull-up
XMUBA  up_B    pu_B    vdd     vdd   sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 4 um of switch gate
XMUBB  b_late  vss     up_B    vdd   sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cascode, keeps the pull-up within vdd of a kicked gate
XMWB   vss     b_p     b_late  vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pulls the gate to about one threshold before the kick
XCKB   b_late  kick_b  cap_cmim w=5.9u l=5.9u   ; 53 fF, as XCKA with the longer wiring of b_late

.ends flodex_filter
