* ------------------------------------------------------------------------------
* flodex_bias.spice  Constant-gm current reference and Vcm divider
* ------------------------------------------------------------------------------

.subckt flodex_bias vref ibias vcm vdd vss

* ==============================================================================
* Beta multiplier
* ==============================================================================
* 5 uA a branch with a 4x source-degenerated NMOS, so gm of XMn1 is 1/R.
* The current follows gm across corners: the startup bench gives 12.5 uA out
* at ss_1p08V_m40C and 30.8 uA at ff_1p32V_85C.

XMn1  vn  vn  vss  vss  sg13_lv_nmos  w=2u  l=2u  ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u  ; gm/ID 10 at L 2u, 5 uA (gmid_nmos tt)
XMn2  vp  vn  vr   vss  sg13_lv_nmos  w=8u  l=2u  ng=4  as=2.12p  ad=1.52p  ps=14.12u  pd=9.52u  ; 4 x XMn1, K = 4
XMp3  vp  vp  vdd  vdd  sg13_lv_pmos  w=4u  l=2u  ng=1  as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u  ; gm/ID 8 at L 2u, 5 uA (gmid_pmos tt)
XMp4  vn  vp  vdd  vdd  sg13_lv_pmos  w=4u  l=2u  ng=1  as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u  ; mirror of XMp3

XR1   vr  vss  vss  rppd  w=0.5u  l=37.5u  b=0  ; 19.3 kOhm, about 1 / gm of XMn1 at gm/ID 10, set for 20 uA out at tt

* ==============================================================================
* Output
* ==============================================================================

XMp5  ibias  vp  vdd  vdd  sg13_lv_pmos  w=16u  l=2u  ng=4  as=4.24p  ad=3.04p  ps=26.12u  pd=17.52u  ; 4 x XMp3, 20 uA

* ==============================================================================
* Start-up
* ==============================================================================
* XMs3 holds ss high while the core carries no current, and XMs1 then pulls
* vp down and vn up. Once vn rises, XMs2 takes ss low and XMs1 turns off.

XMs3  ss  vss  vdd  vdd  sg13_lv_pmos  w=0.15u  l=10u   ng=1  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u  ; weak pull-up, 0.7 uA at ff in the startup bench
XMs2  ss  vn   vss  vss  sg13_lv_nmos  w=2u     l=0.5u  ng=1  as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u  ; 2.8 uA at the ss vn of 0.42 V, 6x XMs3 (gmid_nmos ss)
XMs1  vp  ss   vn   vss  sg13_lv_nmos  w=0.5u   l=0.13u ng=1  as=0.17p   ad=0.17p   ps=1.68u  pd=1.68u  ; pulls vp below the PMOS threshold within 0.2 us

* ==============================================================================
* Vcm divider
* ==============================================================================
* Ten equal units from vref, three of them below vcm. 3 kOhm units draw 33 uA
* from vref and give vcm 6.4 kOhm on 32 pF, 0.2 us, so vcm settles within the
* power-up hold and the discarded codes (10 kOhm units left the first kept
* codes of a power-up run 30 mV low, and full scale read 253 at tt).

XRd1   vref  vd1   vss  rppd  w=0.5u  l=5.7u  b=0  ; 3.0 kOhm unit (scratch op run), 33 uA from 1.0 V
XRd2   vd1   vd2   vss  rppd  w=0.5u  l=5.7u  b=0
XRd3   vd2   vd3   vss  rppd  w=0.5u  l=5.7u  b=0
XRd4   vd3   vd4   vss  rppd  w=0.5u  l=5.7u  b=0
XRd5   vd4   vd5   vss  rppd  w=0.5u  l=5.7u  b=0
XRd6   vd5   vd6   vss  rppd  w=0.5u  l=5.7u  b=0
XRd7   vd6   vcm   vss  rppd  w=0.5u  l=5.7u  b=0
XRd8   vcm   vd8   vss  rppd  w=0.5u  l=5.7u  b=0
XRd9   vd8   vd9   vss  rppd  w=0.5u  l=5.7u  b=0
XRd10  vd9   vss   vss  rppd  w=0.5u  l=5.7u  b=0

* four instances because the cmim cell stops at 8 pF
XCv1  vcm  vss  cap_cmim  w=72.9u  l=72.9u   ; 8 pF, four give 32 pF against the reset charge
XCv2  vcm  vss  cap_cmim  w=72.9u  l=72.9u   ; 8 pF
XCv3  vcm  vss  cap_cmim  w=72.9u  l=72.9u   ; 8 pF
XCv4  vcm  vss  cap_cmim  w=72.9u  l=72.9u   ; 8 pF

* ==============================================================================
* Wire loads
* ==============================================================================

XWib  ibias  vss  cparasitic  c=20f
XWcm  vcm    vss  cparasitic  c=20f
XWvp  vp     vss  cparasitic  c=5f
XWvn  vn     vss  cparasitic  c=5f

.ends flodex_bias
