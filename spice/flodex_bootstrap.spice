* ------------------------------------------------------------------------------
* flodex_bootstrap.spice  Gate booster for one side's input switches
* ------------------------------------------------------------------------------

.subckt flodex_bootstrap vin gate trk vdd vss

* ==============================================================================
* Sequencing
* ==============================================================================

* a1 and a3 follow trkb, a5 lags about 0.5 ns, a6 and a7 a further 0.2 and
* 0.4 ns, and a8 and a9 about 1.1 ns in all (tt). Every node that drives a gate
* below is a full-size inverter output, because a slow edge on a gate input
* pushes the held output past the rail for longer than a nanosecond.
XMi1n  a1    trk   vss   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  ; input inverter, 20 fF of gates
XMi1p  a1    trk   vdd   vdd   sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; twice the NMOS width for equal edges
XMi2n  a2    a1    vss   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  ; six gate loads, 0.1 ns edges
XMi2p  a2    a1    vdd   vdd   sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; twice the NMOS width for equal edges
XMi3n  a3    a2    vss   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  ; drives the 3 um gp NAND
XMi3p  a3    a2    vdd   vdd   sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; twice the NMOS width for equal edges
XMc1n  c1    a2    vss   vss   sg13_lv_nmos w=0.3u  l=0.26u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u  ; doubled L, 0.18 ns a stage on 10 fF (scratch run)
XMc1p  c1    a2    vdd   vdd   sg13_lv_pmos w=0.6u  l=0.26u ng=1 as=0.204p ad=0.204p ps=1.88u  pd=1.88u  ; twice the NMOS width for equal edges
XCc1   c1    vss   cap_cmim w=2.6u l=2.6u                                  ; 10 fF stage load
XMc2n  c2    c1    vss   vss   sg13_lv_nmos w=0.3u  l=0.26u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u  ; as XMc1n
XMc2p  c2    c1    vdd   vdd   sg13_lv_pmos w=0.6u  l=0.26u ng=1 as=0.204p ad=0.204p ps=1.88u  pd=1.88u  ; as XMc1p
XCc2   c2    vss   cap_cmim w=2.6u l=2.6u                                  ; 10 fF stage load
XMi5n  a5    c2    vss   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  ; squares the delayed edge for the gp NAND
XMi5p  a5    c2    vdd   vdd   sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; twice the NMOS width for equal edges
XMi6n  a6    a5    vss   vss   sg13_lv_nmos w=0.3u  l=0.26u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u  ; doubled L on 20 fF, 0.25 ns at tt (scratch run)
XMi6p  a6    a5    vdd   vdd   sg13_lv_pmos w=0.6u  l=0.26u ng=1 as=0.204p ad=0.204p ps=1.88u  pd=1.88u  ; twice the NMOS width for equal edges
XCd6   a6    vss   cap_cmim w=3.65u l=3.65u                                ; 20 fF stage load
XMi7n  a7    a6    vss   vss   sg13_lv_nmos w=0.3u  l=0.26u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u  ; as XMi6n
XMi7p  a7    a6    vdd   vdd   sg13_lv_pmos w=0.6u  l=0.26u ng=1 as=0.204p ad=0.204p ps=1.88u  pd=1.88u  ; as XMi6p
XCd7   a7    vss   cap_cmim w=3.65u l=3.65u                                ; 20 fF stage load
XMi8n  a8    a7    vss   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  ; squares the edge for b9 and a9
XMi8p  a8    a7    vdd   vdd   sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; twice the NMOS width for equal edges
XMi9n  a9    a8    vss   vss   sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; drives XMnn1, 12 fF, in 0.1 ns
XMi9p  a9    a8    vdd   vdd   sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  ; twice the NMOS width for equal edges

* gp = not (a3 and a5) rises with the track and falls 0.7 ns after it (tt). Its
* wide pull-ups hold gp at vdd while pgate follows the bottom plate up.
XMgp1  gp    a3    vdd   vdd   sg13_lv_pmos w=2u    l=0.13u ng=2 as=0.68p  ad=0.38p  ps=5.36u  pd=2.76u  ; 0.7 kOhm with XMgp2, XMp's kick stays under 5 uV (scratch run)
XMgp2  gp    a5    vdd   vdd   sg13_lv_pmos w=2u    l=0.13u ng=2 as=0.68p  ad=0.38p  ps=5.36u  pd=2.76u  ; matches XMgp1
XMgn1  gp    a5    gmid  vss   sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; two in series pull gp down in 0.1 ns
XMgn2  gmid  a3    vss   vss   sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; matches XMgn1

* ==============================================================================
* Pgate pulse
* ==============================================================================

* pk = (a2 and a7) or (a1 and a6) is high for the first 1.6 ns of the track
* and the first 1.3 ns of the hold (tt), and low otherwise, so XM11 couples no
* held-high node to the rising bottom plate. It is built of NANDs, so each
* edge of pk only pushes the gates that drive it towards their own rail.
XMq1p1 q1    a2    vdd   vdd   sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  ; 4 fF load, 0.1 ns
XMq1p2 q1    a7    vdd   vdd   sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  ; matches XMq1p1
XMq1n1 q1    a2    q1m   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  ; two in series, as strong as one PMOS
XMq1n2 q1m   a7    vss   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  ; matches XMq1n1
XMq2p1 q2    a1    vdd   vdd   sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  ; as XMq1p1
XMq2p2 q2    a6    vdd   vdd   sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  ; as XMq1p1
XMq2n1 q2    a1    q2m   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  ; as XMq1n1
XMq2n2 q2m   a6    vss   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  ; as XMq1n1
XMkp1  pk    q1    vdd   vdd   sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; raises XM11's gate in 0.1 ns
XMkp2  pk    q2    vdd   vdd   sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; matches XMkp1
XMkn1  pk    q1    kmid  vss   sg13_lv_nmos w=0.3u  l=1u    ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u  ; weak: pk falls over 1 ns, so XM11's charge leaves through bot
XMkn2  kmid  q2    vss   vss   sg13_lv_nmos w=0.3u  l=1u    ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u  ; matches XMkn1

* ==============================================================================
* Bottom-plate hold
* ==============================================================================

* b9 = not (a2 and a8) grips bot as soon as the hold starts and lets go 1.9 ns
* into the track (tt), after the gate has charged and the input has settled
* from the bottom plates' charge.
XMbp1  b9    a2    vdd   vdd   sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; XMbs's 10 fF gate in 0.1 ns
XMbp2  b9    a8    vdd   vdd   sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; matches XMbp1
XMbn1  b9    a8    bmid  vss   sg13_lv_nmos w=0.3u  l=1u    ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u  ; weak: XMbs lets go over 1 ns, little charge into bot
XMbn2  bmid  a2    vss   vss   sg13_lv_nmos w=0.3u  l=1u    ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u  ; matches XMbn1

* ==============================================================================
* Cascoded pull-down
* ==============================================================================

* pdn = not (a1 and a9) lets go of the gate two gate delays into the track and
* grips it 1.5 ns after it (tt), once the bottom plate is down and XM8 is
* open, so the gate starts from the boost alone and no device of the stack
* sees more.
XMnp1  pdn   a1    vdd   vdd   sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  ; only holds pdn at vdd while tracking
XMnp2  pdn   a9    vdd   vdd   sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  ; matches XMnp1
XMnn1  pdn   a9    mid   vss   sg13_lv_nmos w=4u    l=0.13u ng=2 as=1.36p  ad=0.76p  ps=9.36u  pd=4.76u  ; with XMnn2 and XMcas, the gate below 0.2 V 2.4 ns after the track at ss (scratch run)
XMnn2  mid   a1    vss   vss   sg13_lv_nmos w=4u    l=0.13u ng=2 as=1.36p  ad=0.76p  ps=9.36u  pd=4.76u  ; matches XMnn1
XMcas  gate  vdd   pdn   vss   sg13_lv_nmos w=4u    l=0.13u ng=2 as=1.36p  ad=0.76p  ps=9.36u  pd=4.76u  ; cascode, Vds under vdd while the gate is boosted

* ==============================================================================
* Booster
* ==============================================================================

* When tracking starts, XMbs holds bot while pk pulls pgate down and XM8
* charges the gate from top; bot then rises to vin through XM9, and pgate
* follows it through XM10. When it ends, XMbs lowers bot and pk holds pgate on
* it, so the gate follows top down; XMp then opens XM8 and the pull-down
* finishes. XMq keeps pgate at or below top while XMt recharges top, so the
* recharge never lifts pgate above vdd.
XCb    top   bot   cap_cmim w=19.2u l=19.2u                                ; 0.55 pF, four times the 0.14 pF on the gate, so the boost is 0.8 vdd
XMbs   bot   b9    vss   vss   sg13_lv_nmos w=6u    l=0.13u ng=2 as=2.04p  ad=1.14p  ps=13.36u pd=6.76u  ; the gate charge dips bot for under 0.5 ns (scratch run)
XMt    vdd   gate  top   top   sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; recharges top within the 110 ns hold, well in body
XM8    gate  pgate top   top   sg13_lv_pmos w=8u    l=0.13u ng=4 as=2.12p  ad=1.52p  ps=14.12u pd=9.52u  ; charges the gate sooner, so bot and pgate are back near ground before pk falls
XM9    vin   gate  bot   vss   sg13_lv_nmos w=0.3u  l=1u    ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u  ; lifts bot from XMbs's release within 1 ns at 0.05 V in; XMbs outpulls it 40 to 1
XM10   pgate gate  bot   vss   sg13_lv_nmos w=0.15u l=0.5u  ng=1 as=0.051p ad=0.051p ps=0.98u  pd=0.98u  ; weak, holds pgate at bot yet gives way to XMp
XM11   pgate pk    bot   vss   sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; pulls pgate down in 0.1 ns against XMq
XMp    pgate gp    vdd   vdd   sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u  ; narrow, so little of pgate's rise reaches gp; overrides XM10 4 to 1
XMq    pgate gate  top   top   sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u  pd=0.98u  ; minimum: only holds pgate during the hold, XM11 outpulls it
XCpg   pgate vss   cap_cmim w=2.6u l=2.6u                                  ; 10 fF, steadies pgate against the charge of XM11

* ==============================================================================
* Wire loads
* ==============================================================================

XW1    gate  vss   cparasitic c=10f
XW2    top   vss   cparasitic c=5f
XW3    bot   vss   cparasitic c=5f

.ends flodex_bootstrap
