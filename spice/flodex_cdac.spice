* ------------------------------------------------------------------------------
* flodex_cdac.spice  Differential 8-bit binary CDAC with switches
* ------------------------------------------------------------------------------

.subckt flodex_cdac vinp vinn gatep gaten topp topn vref vcm conv rst_top trk
+ dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 vdd vss

* ==============================================================================
* Capacitor arrays
* ==============================================================================
* One cap_cmim per bit, standing for its count of 3.6 um square units. Each
* strip has exactly the area and the perimeter of its units, so the binary
* ratios hold at every capacitor corner, where area and edge capacitance
* scale differently, and the area-scaled mismatch equals that of the units.

XCp7   topp  bp7  cap_cmim  w=919.8115u  l=1.8035u  ; 128 units
XCp6   topp  bp6  cap_cmim  w=458.9895u  l=1.8071u  ; 64 units
XCp5   topp  bp5  cap_cmim  w=228.584u   l=1.8143u  ; 32 units
XCp4   topp  bp4  cap_cmim  w=113.3734u  l=1.829u   ; 16 units
XCp3   topp  bp3  cap_cmim  w=55.7389u   l=1.8601u  ; 8 units
XCp2   topp  bp2  cap_cmim  w=26.8712u   l=1.9292u  ; 4 units
XCp1   topp  bp1  cap_cmim  w=12.2914u   l=2.1088u  ; 2 units
XCp0   topp  bp0  cap_cmim  w=3.6u       l=3.6u     ; 1 unit
XCpd   topp  bpd  cap_cmim  w=3.6u       l=3.6u     ; dummy unit

XCn7   topn  bn7  cap_cmim  w=919.8115u  l=1.8035u  ; 128 units
XCn6   topn  bn6  cap_cmim  w=458.9895u  l=1.8071u  ; 64 units
XCn5   topn  bn5  cap_cmim  w=228.584u   l=1.8143u  ; 32 units
XCn4   topn  bn4  cap_cmim  w=113.3734u  l=1.829u   ; 16 units
XCn3   topn  bn3  cap_cmim  w=55.7389u   l=1.8601u  ; 8 units
XCn2   topn  bn2  cap_cmim  w=26.8712u   l=1.9292u  ; 4 units
XCn1   topn  bn1  cap_cmim  w=12.2914u   l=2.1088u  ; 2 units
XCn0   topn  bn0  cap_cmim  w=3.6u       l=3.6u     ; 1 unit
XCnd   topn  bnd  cap_cmim  w=3.6u       l=3.6u     ; dummy unit

* ==============================================================================
* Input switches
* ==============================================================================
* W is 0.2 um per unit, so every bit tracks with the same time constant.
* Ron is 2.0 kOhm um at 1.0 V input and 0.9 vdd of boost (hand calculation,
* ss), so 10 kOhm on 20 fF gives 0.2 ns.

XMsp7  bp7  gatep  vinp  vss  sg13_lv_nmos  w=25.6u  l=0.13u  ng=8  as=5.824p  ad=4.864p  ps=35.64u  pd=28.64u  ; 128 x 0.2 um
XMsp6  bp6  gatep  vinp  vss  sg13_lv_nmos  w=12.8u  l=0.13u  ng=4  as=3.392p  ad=2.432p  ps=21.32u  pd=14.32u  ; 64 x 0.2 um
XMsp5  bp5  gatep  vinp  vss  sg13_lv_nmos  w=6.4u   l=0.13u  ng=2  as=2.176p  ad=1.216p  ps=14.16u  pd=7.16u   ; 32 x 0.2 um
XMsp4  bp4  gatep  vinp  vss  sg13_lv_nmos  w=3.2u   l=0.13u  ng=1  as=1.088p  ad=1.088p  ps=7.08u   pd=7.08u   ; 16 x 0.2 um
XMsp3  bp3  gatep  vinp  vss  sg13_lv_nmos  w=1.6u   l=0.13u  ng=1  as=0.544p  ad=0.544p  ps=3.88u   pd=3.88u   ; 8 x 0.2 um
XMsp2  bp2  gatep  vinp  vss  sg13_lv_nmos  w=0.8u   l=0.13u  ng=1  as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u   ; 4 x 0.2 um
XMsp1  bp1  gatep  vinp  vss  sg13_lv_nmos  w=0.4u   l=0.13u  ng=1  as=0.136p  ad=0.136p  ps=1.48u   pd=1.48u   ; 2 x 0.2 um
XMsp0  bp0  gatep  vinp  vss  sg13_lv_nmos  w=0.2u   l=0.13u  ng=1  as=0.068p  ad=0.068p  ps=1.08u   pd=1.08u   ; 1 x 0.2 um
XMspd  bpd  gatep  vinp  vss  sg13_lv_nmos  w=0.2u   l=0.13u  ng=1  as=0.068p  ad=0.068p  ps=1.08u   pd=1.08u   ; 1 x 0.2 um

XMsn7  bn7  gaten  vinn  vss  sg13_lv_nmos  w=25.6u  l=0.13u  ng=8  as=5.824p  ad=4.864p  ps=35.64u  pd=28.64u  ; 128 x 0.2 um
XMsn6  bn6  gaten  vinn  vss  sg13_lv_nmos  w=12.8u  l=0.13u  ng=4  as=3.392p  ad=2.432p  ps=21.32u  pd=14.32u  ; 64 x 0.2 um
XMsn5  bn5  gaten  vinn  vss  sg13_lv_nmos  w=6.4u   l=0.13u  ng=2  as=2.176p  ad=1.216p  ps=14.16u  pd=7.16u   ; 32 x 0.2 um
XMsn4  bn4  gaten  vinn  vss  sg13_lv_nmos  w=3.2u   l=0.13u  ng=1  as=1.088p  ad=1.088p  ps=7.08u   pd=7.08u   ; 16 x 0.2 um
XMsn3  bn3  gaten  vinn  vss  sg13_lv_nmos  w=1.6u   l=0.13u  ng=1  as=0.544p  ad=0.544p  ps=3.88u   pd=3.88u   ; 8 x 0.2 um
XMsn2  bn2  gaten  vinn  vss  sg13_lv_nmos  w=0.8u   l=0.13u  ng=1  as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u   ; 4 x 0.2 um
XMsn1  bn1  gaten  vinn  vss  sg13_lv_nmos  w=0.4u   l=0.13u  ng=1  as=0.136p  ad=0.136p  ps=1.48u   pd=1.48u   ; 2 x 0.2 um
XMsn0  bn0  gaten  vinn  vss  sg13_lv_nmos  w=0.2u   l=0.13u  ng=1  as=0.068p  ad=0.068p  ps=1.08u   pd=1.08u   ; 1 x 0.2 um
XMsnd  bnd  gaten  vinn  vss  sg13_lv_nmos  w=0.2u   l=0.13u  ng=1  as=0.068p  ad=0.068p  ps=1.08u   pd=1.08u   ; 1 x 0.2 um

* ==============================================================================
* Reference rails
* ==============================================================================
* Each side's bit drivers hang between a high rail (rhp, rhn) and a low rail
* (rlp, rln). The rails reach vref and vss only through these switches while
* conv is high, so every reference path is open during tracking. With conv
* low the drivers still join the bottom plates of one side to its rails, which
* is harmless because all of them sit on the same input.
* Ron 3.55 kOhm um (PMOS, vsg 1.0 V) and 1.06 kOhm um (NMOS, vgs vdd) from
* 0.15 V / id_per_w at L 0.13 um (gmid_pmos, gmid_nmos ss).

XMhp   rhp  convb  vref  vref  sg13_lv_pmos  w=96u  l=0.13u  ng=24  as=19.44p  ad=18.24p  ps=113.7u  pd=105.1u  ; 37 Ohm, a third of the MSB driver (gmid_pmos ss)
XMlp   rlp  convi  vss   vss   sg13_lv_nmos  w=32u  l=0.13u  ng=8   as=7.28p   ad=6.08p   ps=43.64u  pd=35.04u  ; 33 Ohm, a third of the MSB driver (gmid_nmos ss)
XMhn   rhn  convb  vref  vref  sg13_lv_pmos  w=96u  l=0.13u  ng=24  as=19.44p  ad=18.24p  ps=113.7u  pd=105.1u  ; 37 Ohm, a third of the MSB driver (gmid_pmos ss)
XMln   rln  convi  vss   vss   sg13_lv_nmos  w=32u  l=0.13u  ng=8   as=7.28p   ad=6.08p   ps=43.64u  pd=35.04u  ; 33 Ohm, a third of the MSB driver (gmid_nmos ss)

* dummies, P to vss and N to vref
XMdp   bpd  convi  vss   vss   sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u  ; 7 kOhm on 20 fF, 0.14 ns (gmid_nmos ss)
XMdn   bnd  convb  vref  vref  sg13_lv_pmos  w=0.25u  l=0.13u  ng=1  as=0.085p  ad=0.085p  ps=1.18u  pd=1.18u  ; 14 kOhm on 20 fF, 0.28 ns (gmid_pmos ss)

* ==============================================================================
* Bit drivers, P side
* ==============================================================================
* Input inverter, then a driver whose output is the bottom plate. Driver W is
* 0.25 um (PMOS) and 0.078 um (NMOS, 0.15 um at least) per unit, so the MSB
* sees 111 Ohm and 106 Ohm at ss. With the rail switch that is tau 0.38 ns on
* the full 2.56 pF by hand, and the array settles with tau 0.23 ns at ss.

XMip7p  dpb7  dp7   vdd  vdd   sg13_lv_pmos  w=2u     l=0.13u  ng=1  as=0.68p    ad=0.68p    ps=4.68u   pd=4.68u   ; 70 fF of driver gate in 0.1 ns (gmid_pmos tt)
XMip7n  dpb7  dp7   vss  vss   sg13_lv_nmos  w=1u     l=0.13u  ng=1  as=0.34p    ad=0.34p    ps=2.68u   pd=2.68u   ; 70 fF of driver gate in 0.1 ns (gmid_nmos tt)
XMrp7p  bp7   dpb7  rhp  vref  sg13_lv_pmos  w=32u    l=0.13u  ng=8  as=7.28p    ad=6.08p    ps=43.64u  pd=35.04u  ; 128 x 0.25 um, 111 Ohm
XMrp7n  bp7   dpb7  rlp  vss   sg13_lv_nmos  w=10u    l=0.13u  ng=2  as=3.4p     ad=1.9p     ps=21.36u  pd=10.76u  ; 128 x 0.078 um, 106 Ohm

XMip6p  dpb6  dp6   vdd  vdd   sg13_lv_pmos  w=1u     l=0.13u  ng=1  as=0.34p    ad=0.34p    ps=2.68u   pd=2.68u   ; 35 fF of driver gate in 0.1 ns (gmid_pmos tt)
XMip6n  dpb6  dp6   vss  vss   sg13_lv_nmos  w=0.5u   l=0.13u  ng=1  as=0.17p    ad=0.17p    ps=1.68u   pd=1.68u   ; 35 fF of driver gate in 0.1 ns (gmid_nmos tt)
XMrp6p  bp6   dpb6  rhp  vref  sg13_lv_pmos  w=16u    l=0.13u  ng=4  as=4.24p    ad=3.04p    ps=26.12u  pd=17.52u  ; 64 x 0.25 um
XMrp6n  bp6   dpb6  rlp  vss   sg13_lv_nmos  w=5u     l=0.13u  ng=1  as=1.7p     ad=1.7p     ps=10.68u  pd=10.68u  ; 64 x 0.078 um

XMip5p  dpb5  dp5   vdd  vdd   sg13_lv_pmos  w=0.6u   l=0.13u  ng=1  as=0.204p   ad=0.204p   ps=1.88u   pd=1.88u   ; 18 fF of driver gate (gmid_pmos tt)
XMip5n  dpb5  dp5   vss  vss   sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u   pd=1.28u   ; 18 fF of driver gate (gmid_nmos tt)
XMrp5p  bp5   dpb5  rhp  vref  sg13_lv_pmos  w=8u     l=0.13u  ng=2  as=2.72p    ad=1.52p    ps=17.36u  pd=8.76u   ; 32 x 0.25 um
XMrp5n  bp5   dpb5  rlp  vss   sg13_lv_nmos  w=2.5u   l=0.13u  ng=1  as=0.85p    ad=0.85p    ps=5.68u   pd=5.68u   ; 32 x 0.078 um

XMip4p  dpb4  dp4   vdd  vdd   sg13_lv_pmos  w=0.3u   l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u   pd=1.28u   ; minimum inverter
XMip4n  dpb4  dp4   vss  vss   sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  as=0.051p   ad=0.051p   ps=0.98u   pd=0.98u   ; minimum inverter
XMrp4p  bp4   dpb4  rhp  vref  sg13_lv_pmos  w=4u     l=0.13u  ng=1  as=1.36p    ad=1.36p    ps=8.68u   pd=8.68u   ; 16 x 0.25 um
XMrp4n  bp4   dpb4  rlp  vss   sg13_lv_nmos  w=1.25u  l=0.13u  ng=1  as=0.425p   ad=0.425p   ps=3.18u   pd=3.18u   ; 16 x 0.078 um

XMip3p  dpb3  dp3   vdd  vdd   sg13_lv_pmos  w=0.3u   l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u   pd=1.28u   ; minimum inverter
XMip3n  dpb3  dp3   vss  vss   sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  as=0.051p   ad=0.051p   ps=0.98u   pd=0.98u   ; minimum inverter
XMrp3p  bp3   dpb3  rhp  vref  sg13_lv_pmos  w=2u     l=0.13u  ng=1  as=0.68p    ad=0.68p    ps=4.68u   pd=4.68u   ; 8 x 0.25 um
XMrp3n  bp3   dpb3  rlp  vss   sg13_lv_nmos  w=0.62u  l=0.13u  ng=1  as=0.2108p  ad=0.2108p  ps=1.92u   pd=1.92u   ; 8 x 0.078 um

XMip2p  dpb2  dp2   vdd  vdd   sg13_lv_pmos  w=0.3u   l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u   pd=1.28u   ; minimum inverter
XMip2n  dpb2  dp2   vss  vss   sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  as=0.051p   ad=0.051p   ps=0.98u   pd=0.98u   ; minimum inverter
XMrp2p  bp2   dpb2  rhp  vref  sg13_lv_pmos  w=1u     l=0.13u  ng=1  as=0.34p    ad=0.34p    ps=2.68u   pd=2.68u   ; 4 x 0.25 um
XMrp2n  bp2   dpb2  rlp  vss   sg13_lv_nmos  w=0.32u  l=0.13u  ng=1  as=0.1088p  ad=0.1088p  ps=1.32u   pd=1.32u   ; 4 x 0.078 um

XMip1p  dpb1  dp1   vdd  vdd   sg13_lv_pmos  w=0.3u   l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u   pd=1.28u   ; minimum inverter
XMip1n  dpb1  dp1   vss  vss   sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  as=0.051p   ad=0.051p   ps=0.98u   pd=0.98u   ; minimum inverter
XMrp1p  bp1   dpb1  rhp  vref  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1  as=0.17p    ad=0.17p    ps=1.68u   pd=1.68u   ; 2 x 0.25 um
XMrp1n  bp1   dpb1  rlp  vss   sg13_lv_nmos  w=0.16u  l=0.13u  ng=1  as=0.0544p  ad=0.0544p  ps=1u      pd=1u      ; 2 x 0.078 um

XMip0p  dpb0  dp0   vdd  vdd   sg13_lv_pmos  w=0.3u   l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u   pd=1.28u   ; minimum inverter
XMip0n  dpb0  dp0   vss  vss   sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  as=0.051p   ad=0.051p   ps=0.98u   pd=0.98u   ; minimum inverter
XMrp0p  bp0   dpb0  rhp  vref  sg13_lv_pmos  w=0.25u  l=0.13u  ng=1  as=0.085p   ad=0.085p   ps=1.18u   pd=1.18u   ; 1 x 0.25 um
XMrp0n  bp0   dpb0  rlp  vss   sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  as=0.051p   ad=0.051p   ps=0.98u   pd=0.98u   ; minimum width

* ==============================================================================
* Bit drivers, N side
* ==============================================================================
* The N side takes the complement of dp, so its input inverters hang on the
* P-side inverter outputs and the logic needs no separate N-side bits.

XMin7p  dnb7  dpb7  vdd  vdd   sg13_lv_pmos  w=2u     l=0.13u  ng=1  as=0.68p    ad=0.68p    ps=4.68u   pd=4.68u   ; 70 fF of driver gate in 0.1 ns (gmid_pmos tt)
XMin7n  dnb7  dpb7  vss  vss   sg13_lv_nmos  w=1u     l=0.13u  ng=1  as=0.34p    ad=0.34p    ps=2.68u   pd=2.68u   ; 70 fF of driver gate in 0.1 ns (gmid_nmos tt)
XMrn7p  bn7   dnb7  rhn  vref  sg13_lv_pmos  w=32u    l=0.13u  ng=8  as=7.28p    ad=6.08p    ps=43.64u  pd=35.04u  ; 128 x 0.25 um, 111 Ohm
XMrn7n  bn7   dnb7  rln  vss   sg13_lv_nmos  w=10u    l=0.13u  ng=2  as=3.4p     ad=1.9p     ps=21.36u  pd=10.76u  ; 128 x 0.078 um, 106 Ohm

XMin6p  dnb6  dpb6  vdd  vdd   sg13_lv_pmos  w=1u     l=0.13u  ng=1  as=0.34p    ad=0.34p    ps=2.68u   pd=2.68u   ; 35 fF of driver gate in 0.1 ns (gmid_pmos tt)
XMin6n  dnb6  dpb6  vss  vss   sg13_lv_nmos  w=0.5u   l=0.13u  ng=1  as=0.17p    ad=0.17p    ps=1.68u   pd=1.68u   ; 35 fF of driver gate in 0.1 ns (gmid_nmos tt)
XMrn6p  bn6   dnb6  rhn  vref  sg13_lv_pmos  w=16u    l=0.13u  ng=4  as=4.24p    ad=3.04p    ps=26.12u  pd=17.52u  ; 64 x 0.25 um
XMrn6n  bn6   dnb6  rln  vss   sg13_lv_nmos  w=5u     l=0.13u  ng=1  as=1.7p     ad=1.7p     ps=10.68u  pd=10.68u  ; 64 x 0.078 um

XMin5p  dnb5  dpb5  vdd  vdd   sg13_lv_pmos  w=0.6u   l=0.13u  ng=1  as=0.204p   ad=0.204p   ps=1.88u   pd=1.88u   ; 18 fF of driver gate (gmid_pmos tt)
XMin5n  dnb5  dpb5  vss  vss   sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u   pd=1.28u   ; 18 fF of driver gate (gmid_nmos tt)
XMrn5p  bn5   dnb5  rhn  vref  sg13_lv_pmos  w=8u     l=0.13u  ng=2  as=2.72p    ad=1.52p    ps=17.36u  pd=8.76u   ; 32 x 0.25 um
XMrn5n  bn5   dnb5  rln  vss   sg13_lv_nmos  w=2.5u   l=0.13u  ng=1  as=0.85p    ad=0.85p    ps=5.68u   pd=5.68u   ; 32 x 0.078 um

XMin4p  dnb4  dpb4  vdd  vdd   sg13_lv_pmos  w=0.3u   l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u   pd=1.28u   ; minimum inverter
XMin4n  dnb4  dpb4  vss  vss   sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  as=0.051p   ad=0.051p   ps=0.98u   pd=0.98u   ; minimum inverter
XMrn4p  bn4   dnb4  rhn  vref  sg13_lv_pmos  w=4u     l=0.13u  ng=1  as=1.36p    ad=1.36p    ps=8.68u   pd=8.68u   ; 16 x 0.25 um
XMrn4n  bn4   dnb4  rln  vss   sg13_lv_nmos  w=1.25u  l=0.13u  ng=1  as=0.425p   ad=0.425p   ps=3.18u   pd=3.18u   ; 16 x 0.078 um

XMin3p  dnb3  dpb3  vdd  vdd   sg13_lv_pmos  w=0.3u   l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u   pd=1.28u   ; minimum inverter
XMin3n  dnb3  dpb3  vss  vss   sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  as=0.051p   ad=0.051p   ps=0.98u   pd=0.98u   ; minimum inverter
XMrn3p  bn3   dnb3  rhn  vref  sg13_lv_pmos  w=2u     l=0.13u  ng=1  as=0.68p    ad=0.68p    ps=4.68u   pd=4.68u   ; 8 x 0.25 um
XMrn3n  bn3   dnb3  rln  vss   sg13_lv_nmos  w=0.62u  l=0.13u  ng=1  as=0.2108p  ad=0.2108p  ps=1.92u   pd=1.92u   ; 8 x 0.078 um

XMin2p  dnb2  dpb2  vdd  vdd   sg13_lv_pmos  w=0.3u   l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u   pd=1.28u   ; minimum inverter
XMin2n  dnb2  dpb2  vss  vss   sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  as=0.051p   ad=0.051p   ps=0.98u   pd=0.98u   ; minimum inverter
XMrn2p  bn2   dnb2  rhn  vref  sg13_lv_pmos  w=1u     l=0.13u  ng=1  as=0.34p    ad=0.34p    ps=2.68u   pd=2.68u   ; 4 x 0.25 um
XMrn2n  bn2   dnb2  rln  vss   sg13_lv_nmos  w=0.32u  l=0.13u  ng=1  as=0.1088p  ad=0.1088p  ps=1.32u   pd=1.32u   ; 4 x 0.078 um

XMin1p  dnb1  dpb1  vdd  vdd   sg13_lv_pmos  w=0.3u   l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u   pd=1.28u   ; minimum inverter
XMin1n  dnb1  dpb1  vss  vss   sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  as=0.051p   ad=0.051p   ps=0.98u   pd=0.98u   ; minimum inverter
XMrn1p  bn1   dnb1  rhn  vref  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1  as=0.17p    ad=0.17p    ps=1.68u   pd=1.68u   ; 2 x 0.25 um
XMrn1n  bn1   dnb1  rln  vss   sg13_lv_nmos  w=0.16u  l=0.13u  ng=1  as=0.0544p  ad=0.0544p  ps=1u      pd=1u      ; 2 x 0.078 um

XMin0p  dnb0  dpb0  vdd  vdd   sg13_lv_pmos  w=0.3u   l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u   pd=1.28u   ; minimum inverter
XMin0n  dnb0  dpb0  vss  vss   sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  as=0.051p   ad=0.051p   ps=0.98u   pd=0.98u   ; minimum inverter
XMrn0p  bn0   dnb0  rhn  vref  sg13_lv_pmos  w=0.25u  l=0.13u  ng=1  as=0.085p   ad=0.085p   ps=1.18u   pd=1.18u   ; 1 x 0.25 um
XMrn0n  bn0   dnb0  rln  vss   sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  as=0.051p   ad=0.051p   ps=0.98u   pd=0.98u   ; minimum width

* ==============================================================================
* Conversion enable
* ==============================================================================

XMcv1p  convb  conv   vdd  vdd  sg13_lv_pmos  w=8u  l=0.13u  ng=2  as=2.72p  ad=1.52p  ps=17.36u  pd=8.76u  ; 0.35 pF of rail-switch gate in 0.15 ns (gmid_pmos tt)
XMcv1n  convb  conv   vss  vss  sg13_lv_nmos  w=4u  l=0.13u  ng=2  as=1.36p  ad=0.76p  ps=9.36u   pd=4.76u  ; 0.35 pF of rail-switch gate in 0.1 ns (gmid_nmos tt)
XMcv2p  convi  convb  vdd  vdd  sg13_lv_pmos  w=3u  l=0.13u  ng=1  as=1.02p  ad=1.02p  ps=6.68u   pd=6.68u  ; 0.12 pF of rail-switch gate in 0.1 ns (gmid_pmos tt)
XMcv2n  convi  convb  vss  vss  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1  as=0.51p  ad=0.51p  ps=3.68u   pd=3.68u  ; 0.12 pF of rail-switch gate in 0.1 ns (gmid_nmos tt)

* ==============================================================================
* Top-plate reset
* ==============================================================================
* The reset switches stay narrow because at ff, 85 C they leak into a top
* plate that dips below ground in the MSB step (0.3 mV a conversion at full
* scale for 1 um). At ss 1 um is 4.2 kOhm (4.19 kOhm um at vgs vdd - 0.3 V,
* gmid_nmos ss) and sinks 49 uA in saturation, so a small kick settles within
* the 40 ns reset and the feedback drive finishes a large one.

XMtr1p  rstb  rst_top  vdd  vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u  ; minimum inverter
XMtr1n  rstb  rst_top  vss  vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u  ; minimum inverter
XMtr2p  rstp  rstb     vdd  vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u  ; minimum inverter
XMtr2n  rstp  rstb     vss  vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u  ; minimum inverter

* kicked drive, as in the filter: the gate is pulled to about one threshold
* by XMtw, then kicked below the plate when trk falls at 40 ns
XMtk1p  trkb  trk      vdd  vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u  ; minimum inverter
XMtk1n  trkb  trk      vss  vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u  ; minimum inverter
XMtk2p  kickt trkb     vdd  vdd  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u  ; kick capacitor and wire
XMtk2n  kickt trkb     vss  vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u  ; kick capacitor and wire
XMtna   pult  rstp     pulm vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u  ; pull-up pulse: rst_top and kickt
XMtnb   pulm  kickt    vss  vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u  ; series pull-down
XMtpa   pult  rstp     vdd  vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u  ; parallel pull-up
XMtpb   pult  kickt    vdd  vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u  ; parallel pull-up
XMtua   upt   pult     vdd  vdd  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u  ; 20 fF of switch gate and wire
XMtub   rsti  vss      upt  vdd  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u  ; cascode, keeps the pull-up within vdd of a kicked gate
XMtw    vss   rstp     rsti vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u  ; pulls the gate to about one threshold
XCkt    rsti  kickt    cap_cmim  w=3.45u l=3.45u ; 18 fF, -0.43 V at ff within vdd of the high plate

XMtp    topp  rsti     vcm  vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; 4.2 kOhm at ss, leakage-limited
XMtn    topn  rsti     vcm  vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; 4.2 kOhm at ss, leakage-limited

* ==============================================================================
* Reference decoupling
* ==============================================================================

* two instances because the cmim cell stops at 8 pF
XCr1   vref  vss  cap_cmim  w=57.6u  l=57.6u   ; 5.0 pF, the pair about equals both arrays
XCr2   vref  vss  cap_cmim  w=57.6u  l=57.6u   ; 5.0 pF

* ==============================================================================
* Wire loads
* ==============================================================================

XWtp   topp   vss  cparasitic  c=40f
XWtn   topn   vss  cparasitic  c=40f
XWgp   gatep  vss  cparasitic  c=20f
XWgn   gaten  vss  cparasitic  c=20f
XWip   vinp   vss  cparasitic  c=20f
XWin   vinn   vss  cparasitic  c=20f
XWhp   rhp    vss  cparasitic  c=20f
XWlp   rlp    vss  cparasitic  c=20f
XWhn   rhn    vss  cparasitic  c=20f
XWln   rln    vss  cparasitic  c=20f
XWcb   convb  vss  cparasitic  c=30f
XWci   convi  vss  cparasitic  c=30f
XWrs   rsti   vss  cparasitic  c=10f
XWkt   kickt  vss  cparasitic  c=5f
XWtk   trk    vss  cparasitic  c=5f
XWcm   vcm    vss  cparasitic  c=10f

XWbp7  bp7  vss  cparasitic  c=20f
XWbp6  bp6  vss  cparasitic  c=12f
XWbp5  bp5  vss  cparasitic  c=8f
XWbp4  bp4  vss  cparasitic  c=6f
XWbp3  bp3  vss  cparasitic  c=4f
XWbp2  bp2  vss  cparasitic  c=4f
XWbp1  bp1  vss  cparasitic  c=4f
XWbp0  bp0  vss  cparasitic  c=4f
XWbpd  bpd  vss  cparasitic  c=4f

XWbn7  bn7  vss  cparasitic  c=20f
XWbn6  bn6  vss  cparasitic  c=12f
XWbn5  bn5  vss  cparasitic  c=8f
XWbn4  bn4  vss  cparasitic  c=6f
XWbn3  bn3  vss  cparasitic  c=4f
XWbn2  bn2  vss  cparasitic  c=4f
XWbn1  bn1  vss  cparasitic  c=4f
XWbn0  bn0  vss  cparasitic  c=4f
XWbnd  bnd  vss  cparasitic  c=4f

.ends flodex_cdac
