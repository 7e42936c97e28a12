* ------------------------------------------------------------------------------
* flodex_ota.spice  Two-stage Miller OTA with switched-capacitor CMFB
* ------------------------------------------------------------------------------

.subckt flodex_ota inp inn outp outn vcm ibias frst vdd vss

* ==============================================================================
* Bias
* ==============================================================================
* The NMOS mirrors sit at the fold-node Vds behind cascodes, so the sinks, the
* PMOS bias branch and the CMFB control device share one ratio error. The
* output common mode then lands 2 mV (ss) to 16 mV (ff) below vcm.

XMB    ibias   ibias   vss     vss   sg13_lv_nmos w=10u  l=1u    ng=2  as=3.4p  ad=1.9p  ps=21.4u pd=10.8u ; 20 uA diode, gm/ID 14 at L 1u (gmid_nmos tt)
XMBP   vbpx    ibias   vss     vss   sg13_lv_nmos w=10u  l=1u    ng=2  as=3.4p  ad=1.9p  ps=21.4u pd=10.8u ; copy of XMB for the PMOS bias, 18.5 uA
XMBPC  vbp     vcasn   vbpx    vss   sg13_lv_nmos w=6.8u l=0.5u  ng=1  as=2.31p ad=2.31p ps=14.3u pd=14.3u ; density of XMCP, holds XMBP at the fold Vds
XMBD   vbp     vbp     vdd     vdd   sg13_lv_pmos w=12u  l=0.5u  ng=2  as=4.08p ad=2.28p ps=25.4u pd=12.8u ; gm/ID 12 at L 0.5u, 18.5 uA (gmid_pmos tt)

* The cascode bias takes its current from ibias through a mirror of its own.
* Fed from vbp, it closed a loop with XMBPC that rests at zero current (vbp at
* vdd, vcasn at 0): after a power-up at ss the OTA stayed off for 6 us.
XMCS   vcb     ibias   vss     vss   sg13_lv_nmos w=4.6u l=1u    ng=1  as=1.56p ad=1.56p ps=9.88u pd=9.88u ; 9.2 uA copy of XMB
XMCG   vcb     vcb     vdd     vdd   sg13_lv_pmos w=6u   l=0.5u  ng=1  as=2.04p ad=2.04p ps=12.7u pd=12.7u ; diode for XMCB
XMCB   vcasn   vcb     vdd     vdd   sg13_lv_pmos w=6u   l=0.5u  ng=1  as=2.04p ad=2.04p ps=12.7u pd=12.7u ; 1:1 with XMCG, 9.2 uA into the cascode bias
XR1    vcasn   vcasd   vss   rppd w=0.5u l=58u b=0                                                        ; 30 kOhm, fold nodes at 0.28 V (tt), 0.15 V (ss)
XMCD   vcasd   vcasd   vss     vss   sg13_lv_nmos w=3.4u l=0.5u  ng=1  as=1.16p ad=1.16p ps=7.48u pd=7.48u ; density of XMCP, so the fold nodes sit at I R

* ==============================================================================
* Input stage, folded cascode
* ==============================================================================
* The input wells sit on the tail to keep the source 0.8 V up at ss, where
* the tail still has 0.29 V against 0.12 V of Vdsat.

XMT    tail    vbp     vdd     vdd   sg13_lv_pmos w=48u  l=0.5u  ng=8  as=10.9p ad=9.12p ps=63.6u pd=51u   ; 4 x XMBD, 74 uA
XMIP   foldp   inp     tail    tail  sg13_lv_pmos w=30u  l=0.35u ng=6  as=7.2p  ad=5.7p  ps=42.9u pd=32.3u ; gm/ID 15 at L 0.35u, 37 uA, gm 0.56 mS (gmid_pmos tt)
XMIN   foldn   inn     tail    tail  sg13_lv_pmos w=30u  l=0.35u ng=6  as=7.2p  ad=5.7p  ps=42.9u pd=32.3u ; matches XMIP
XMSP   foldp   ibias   vss     vss   sg13_lv_nmos w=35u  l=1u    ng=7  as=7.4p  ad=7.4p  ps=43u   pd=43u   ; 3.5 x XMB, input current plus 28 uA of fold current
XMSN   foldn   ibias   vss     vss   sg13_lv_nmos w=35u  l=1u    ng=7  as=7.4p  ad=7.4p  ps=43u   pd=43u   ; matches XMSP
XMCP   firstp  vcasn   foldp   vss   sg13_lv_nmos w=10u  l=0.5u  ng=2  as=3.4p  ad=1.9p  ps=21.4u pd=10.8u ; gm/ID 16 at L 0.5u, 28 uA (gmid_nmos tt)
XMCN   firstn  vcasn   foldn   vss   sg13_lv_nmos w=10u  l=0.5u  ng=2  as=3.4p  ad=1.9p  ps=21.4u pd=10.8u ; matches XMCP
XMLP   firstp  vload   vdd     vdd   sg13_lv_pmos w=12u  l=0.5u  ng=2  as=4.08p ad=2.28p ps=25.4u pd=12.8u ; CMFB third of the load, 10 uA, CM margin 54 deg at ff_1p08V_85C (ota_loop)
XMLN   firstn  vload   vdd     vdd   sg13_lv_pmos w=12u  l=0.5u  ng=2  as=4.08p ad=2.28p ps=25.4u pd=12.8u ; matches XMLP
XMFP   firstp  vbp     vdd     vdd   sg13_lv_pmos w=12u  l=0.5u  ng=2  as=4.08p ad=2.28p ps=25.4u pd=12.8u ; fixed two thirds of the load, 20 uA, CM loop gain down 3.5 dB
XMFN   firstn  vbp     vdd     vdd   sg13_lv_pmos w=12u  l=0.5u  ng=2  as=4.08p ad=2.28p ps=25.4u pd=12.8u ; matches XMFP

* ==============================================================================
* Output stage and compensation
* ==============================================================================
* A PMOS common-source stage keeps the first-stage output near vdd - 0.5 V,
* which leaves the NMOS cascodes 0.37 V at ss and 0.43 V at ff.

XMOP   outp    firstp  vdd     vdd   sg13_lv_pmos w=84u  l=0.35u ng=12 as=18.1p ad=16p   ps=103u  pd=88.6u ; gm/ID 11 at L 0.35u, 250 uA, gm 2.7 mS (gmid_pmos tt)
XMON   outn    firstn  vdd     vdd   sg13_lv_pmos w=84u  l=0.35u ng=12 as=18.1p ad=16p   ps=103u  pd=88.6u ; matches XMOP
XMNP   outp    ibias   vss     vss   sg13_lv_nmos w=100u l=1u    ng=10 as=22p   ad=19p   ps=124u  pd=104u  ; 10 x XMB, Vds 0.29 V against 0.16 V of Vdsat (tt)
XMNN   outn    ibias   vss     vss   sg13_lv_nmos w=100u l=1u    ng=10 as=22p   ad=19p   ps=124u  pd=104u  ; matches XMNP

XRZP   firstp  zp      vss   rppd w=2u l=6u b=0          ; 0.82 kOhm, 2.2 / gm of XMOP, lead for the reset loop of the drawn core (ota_loop)
XRZN   firstn  zn      vss   rppd w=2u l=6u b=0          ; matches XRZP
XCCP   zp      outp    cap_cmim w=17.3u l=17.3u          ; 0.45 pF, integration crossover 21 MHz at ss (ota_loop)
XCCN   zn      outn    cap_cmim w=17.3u l=17.3u          ; matches XCCP

* ==============================================================================
* Common-mode feedback
* ==============================================================================
* Two capacitor sets take turns: one senses the outputs onto cmfb while the
* other is charged to vcm - ibias. Each swap brings a set with the exact
* refresh charge, so the loop settles in one conversion from any start.

XMQ    vloadx  cmfb    vss     vss   sg13_lv_nmos w=7.4u l=1u    ng=1  as=2.52p ad=2.52p ps=15.5u pd=15.5u ; XMB density at the fold Vds, 14 uA at cmfb = ibias
XMQC   vload   vcasn   vloadx  vss   sg13_lv_nmos w=4.6u l=0.5u  ng=1  as=1.56p ad=1.56p ps=9.88u pd=9.88u ; density of XMCP
XMQD   vload   vload   vdd     vdd   sg13_lv_pmos w=18u  l=0.5u  ng=3  as=4.32p ad=4.32p ps=25.4u pd=25.4u ; 3:2 to XMLP, pole near 190 MHz (150 MHz hand calculation, scaled by the gate width on vload)

XCAP   capap   capa    cap_cmim w=5.7u l=5.7u            ; 50 fF, 1.2 x the XMQ gate (42 fF at tt), less CM gain and output load
XCAN   capan   capa    cap_cmim w=5.7u l=5.7u            ; matches XCAP
XCBP   capbp   capb    cap_cmim w=5.7u l=5.7u            ; matches XCAP
XCBN   capbn   capb    cap_cmim w=5.7u l=5.7u            ; matches XCAP

* set A senses while frst is high, set B while it is low
XMA1   outp    sensea  capap   vss   sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 3 kOhm at 0.3 V (ss), 50 fF in 0.15 ns
XMA2   outn    sensea  capan   vss   sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches XMA1
XMA3   cmfb    gatea   capa    vss   sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 8 kOhm at 0.4 V (ss), 50 fF in 0.4 ns
XMA4   vcm     senseb  capap   vss   sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches XMA1
XMA5   vcm     senseb  capan   vss   sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches XMA1
XMA6   ibias   senseb  capa    vss   sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches XMA3
XMB1   outp    senseb  capbp   vss   sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches XMA1
XMB2   outn    senseb  capbn   vss   sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches XMA1
XMB3   cmfb    gateb   capb    vss   sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches XMA3
XMB4   vcm     sensea  capbp   vss   sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches XMA1
XMB5   vcm     sensea  capbn   vss   sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches XMA1
XMB6   ibias   sensea  capb    vss   sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches XMA3

* ==============================================================================
* Phase generator
* ==============================================================================
* Two non-overlapping phases from frst: a set starts to sense only after its
* own refresh switches, and the other set's cmfb switch, have opened. The cmfb
* switches take the delayed phases.

XMI1N  frstb   frst    vss     vss   sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u ; input inverter, kit inv_1 size
XMI1P  frstb   frst    vdd     vdd   sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u ; kit inv_1 size
XMI2N  frstt   frstb   vss     vss   sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u ; one NOR input
XMI2P  frstt   frstb   vdd     vdd   sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u ; kit inv_1 size

XMN1A  sensea  frstb   vss     vss   sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u ; frst high and gateb low, five 1 um gates
XMN1B  sensea  gateb   vss     vss   sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u ; parallel pull-down
XMP1A  sensea_m frstb  vdd     vdd   sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.762p ad=0.762p ps=5.16u pd=5.16u ; series pull-up, twice the inverter PMOS
XMP1B  sensea  gateb   sensea_m vdd  sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.762p ad=0.762p ps=5.16u pd=5.16u ; series pull-up
XMN2A  senseb  frstt   vss     vss   sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u ; frst low and gatea low
XMN2B  senseb  gatea   vss     vss   sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u ; parallel pull-down
XMP2A  senseb_m frstt  vdd     vdd   sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.762p ad=0.762p ps=5.16u pd=5.16u ; series pull-up
XMP2B  senseb  gatea   senseb_m vdd  sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.762p ad=0.762p ps=5.16u pd=5.16u ; series pull-up

XMI3N  sensea_n sensea vss     vss   sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u ; delay stage
XMI3P  sensea_n sensea vdd     vdd   sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u ; kit inv_1 size
XMI4N  gatea   sensea_n vss    vss   sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u ; one switch gate and a NOR input
XMI4P  gatea   sensea_n vdd    vdd   sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u ; kit inv_1 size
XMI5N  senseb_n senseb vss     vss   sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u ; delay stage
XMI5P  senseb_n senseb vdd     vdd   sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u ; kit inv_1 size
XMI6N  gateb   senseb_n vss    vss   sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u ; one switch gate and a NOR input
XMI6P  gateb   senseb_n vdd    vdd   sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u ; kit inv_1 size

.ends flodex_ota
