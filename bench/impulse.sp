Flodex residue filter impulse response
* ------------------------------------------------------------------------------
* impulse.sp  Filter coefficients from one-conversion DAC impulses
* ------------------------------------------------------------------------------

.include ../spice/flodex_bias.spice
.include ../spice/flodex_bootstrap.spice
.include ../spice/flodex_cdac.spice
.include ../spice/flodex_comparator.spice
.include ../spice/flodex_ota.spice
.include ../spice/flodex_filter.spice

* ==============================================================================
* Schedule
* ==============================================================================
* Every node starts at 0 V (uic) and the supplies ramp in 100 ns. The phases
* stay as in reset until tfirst, the start of the first conversion after
* release. The bias and the OTA are up within 0.5 us of the ramp and vcm
* settles with 0.2 us, so the hold lasts 0.8 us.
*
* The input sits at +0.3 FS and every conversion holds the base code, its
* own code, except the impulses ta and tb (base + delta) and tc and td
* (base - delta). The return to 0x80 at 155 ns is then a step of about
* 40 LSB, so a residue read still closed at that edge would show in g1 and g2.
* An impulse n0 is followed by a base conversion n0 + 1 and by one cleared
* conversion (no rs, no int). The cleared conversion resets CF and the C3
* that the next impulse integrates, and that impulse resets its other C3
* before reading it. sel is high in ta and tc and low in tb and td.
.param tconv  = 200n
.param tfirst = 800n
.param ta     = {tfirst + 2*tconv}
.param tb     = {ta + 3*tconv}
.param tc     = {ta + 6*tconv}
.param td     = {ta + 9*tconv}
.param tend   = {td + 2*tconv + 36n}
.param base   = 166
.param delta  = 10

.csparam ta    = {ta}
.csparam tb    = {tb}
.csparam tc    = {tc}
.csparam td    = {td}
.csparam tend  = {tend}
.csparam tconv = {tconv}

.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k + 1))}
.param up = {base + delta}
.param dn = {base - delta}

* ==============================================================================
* Supplies, reference and input
* ==============================================================================

vdd    vdd      0  pwl(0 0 100n {vdd})
vrefs  vref_s   0  pwl(0 0 100n {vref})
rref   vref_s   vref     2
vinps  vinp_s   0  pwl(0 0 100n {0.5 + 0.15*vref})
vinns  vinn_s   0  pwl(0 0 100n {0.5 - 0.15*vref})
rinp   vinp_s   vinp     100
rinn   vinn_s   vinn     100

* ==============================================================================
* Blocks
* ==============================================================================

xbias  vref ibias vcm vdd 0                                       flodex_bias
xbtp   vinp gatep trk vdd 0                                       flodex_bootstrap
xbtn   vinn gaten trk vdd 0                                       flodex_bootstrap
xcdac  vinp vinn gatep gaten topp topn vref vcm conv rst_top trk
+      dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 vdd 0                      flodex_cdac
xcmp   topp topn cmp_clk cmpp cmpn vdd 0                          flodex_comparator
xfilt  topp topn vcm ibias frst rs int fb sel trk ka kb vdd 0      flodex_filter

xwcp   cmpp     0        cparasitic c=5f
xwcn   cmpn     0        cparasitic c=5f

* ==============================================================================
* Phases
* ==============================================================================
* As the logic drives them after release: frst and fb change 5 ns before the
* first conversion and rst_top ends at its start, then every phase repeats
* with the conversion (r= marks the repeated span).

vtrk   trk_s    0  pwl(0 0 100n {vdd} {tfirst+40n} {vdd} {tfirst+40.1n} 0
+                      {tfirst+150n} 0 {tfirst+150.1n} {vdd} {tfirst+240n} {vdd}) r={tfirst+40n}
vrst   rst_s    0  pwl(0 0 100n {vdd} {tfirst} {vdd} {tfirst+0.1n} 0
+                      {tfirst+150n} 0 {tfirst+150.1n} {vdd} {tfirst+190n} {vdd}
+                      {tfirst+190.1n} 0 {tfirst+200.1n} 0) r={tfirst+0.1n}
vfrst  frst_s   0  pwl(0 0 100n {vdd} {tfirst-5n} {vdd} {tfirst-4.9n} 0
+                      {tfirst+45n} 0 {tfirst+45.1n} {vdd} {tfirst+125n} {vdd}
+                      {tfirst+125.1n} 0 {tfirst+245n} 0) r={tfirst+45n}
vfb    fb_s     0  pwl(0 0 {tfirst-5n} 0 {tfirst-4.9n} {vdd} {tfirst+35n} {vdd}
+                      {tfirst+35.1n} 0 {tfirst+195n} 0) r={tfirst-5n}
vconv  conv_s   0  pwl(0 0 {tfirst+45n} 0 {tfirst+45.1n} {vdd} {tfirst+145n} {vdd}
+                      {tfirst+145.1n} 0 {tfirst+245n} 0) r={tfirst+45n}
vsel   sel_s    0  pwl(0 0 {tfirst} 0 {tfirst+0.1n} {vdd} {tfirst+200n} {vdd}
+                      {tfirst+200.1n} 0 {tfirst+400n} 0) r={tfirst}

* read-switch kicks: 5 ns either side of the read for the C3 that sel reads,
* and with trk for the C3 that the conversion integrates
vka    ka_s     0  pwl(0 0 {tfirst+150n} 0 {tfirst+150.1n} {vdd} {tfirst+240n} {vdd}
+                      {tfirst+240.1n} 0 {tfirst+325n} 0 {tfirst+325.1n} {vdd} {tfirst+345n} {vdd}
+                      {tfirst+345.1n} 0 {tfirst+550n} 0) r={tfirst+150n}
vkb    kb_s     0  pwl(0 0 {tfirst+125n} 0 {tfirst+125.1n} {vdd} {tfirst+145n} {vdd}
+                      {tfirst+145.1n} 0 {tfirst+350n} 0 {tfirst+350.1n} {vdd} {tfirst+440n} {vdd}
+                      {tfirst+440.1n} 0 {tfirst+525n} 0) r={tfirst+125n}

* comparator idle, a load on the top plates
vclk   clk_s    0  0

* residue read and integration in n0 and n0 + 1 of each impulse
vrs    rs_s     0  pwl(0 0
+   {ta+130n} 0 {ta+130.1n} {vdd} {ta+140n} {vdd} {ta+140.1n} 0
+   {ta+330n} 0 {ta+330.1n} {vdd} {ta+340n} {vdd} {ta+340.1n} 0
+   {tb+130n} 0 {tb+130.1n} {vdd} {tb+140n} {vdd} {tb+140.1n} 0
+   {tb+330n} 0 {tb+330.1n} {vdd} {tb+340n} {vdd} {tb+340.1n} 0
+   {tc+130n} 0 {tc+130.1n} {vdd} {tc+140n} {vdd} {tc+140.1n} 0
+   {tc+330n} 0 {tc+330.1n} {vdd} {tc+340n} {vdd} {tc+340.1n} 0
+   {td+130n} 0 {td+130.1n} {vdd} {td+140n} {vdd} {td+140.1n} 0
+   {td+330n} 0 {td+330.1n} {vdd} {td+340n} {vdd} {td+340.1n} 0)
vint   int_s    0  pwl(0 0
+   {ta+150n} 0 {ta+150.1n} {vdd} {ta+190n} {vdd} {ta+190.1n} 0
+   {ta+350n} 0 {ta+350.1n} {vdd} {ta+390n} {vdd} {ta+390.1n} 0
+   {tb+150n} 0 {tb+150.1n} {vdd} {tb+190n} {vdd} {tb+190.1n} 0
+   {tb+350n} 0 {tb+350.1n} {vdd} {tb+390n} {vdd} {tb+390.1n} 0
+   {tc+150n} 0 {tc+150.1n} {vdd} {tc+190n} {vdd} {tc+190.1n} 0
+   {tc+350n} 0 {tc+350.1n} {vdd} {tc+390n} {vdd} {tc+390.1n} 0
+   {td+150n} 0 {td+150.1n} {vdd} {td+190n} {vdd} {td+190.1n} 0
+   {td+350n} 0 {td+350.1n} {vdd} {td+390n} {vdd} {td+390.1n} 0)

rtrk   trk_s    trk      50
rrst   rst_s    rst_top  50
rfrst  frst_s   frst     50
rfb    fb_s     fb       50
rconv  conv_s   conv     50
rsel   sel_s    sel      50
rclk   clk_s    cmp_clk  50
rrs    rs_s     rs       50
rint   int_s    int      50
rka    ka_s     ka       50
rkb    kb_s     kb       50

* ==============================================================================
* DAC code
* ==============================================================================
* The SAR register holds 0x80 in reset and from 155 ns. Bit k is tried
* at 55 + 10 (6 - k) ns and takes its value 10 ns later, bit 7 at 55 ns. Each
* bit is the base code's pattern plus, in series, the change that the
* impulse code makes from its decision to 155 ns.

vb7    p7b      0  pwl(0 0 100n {vdd} {tfirst+55n} {vdd} {tfirst+55.1n} {vdd*bit(base,7)}
+                      {tfirst+155n} {vdd*bit(base,7)} {tfirst+155.1n} {vdd} {tfirst+255n} {vdd}) r={tfirst+55n}
vb6    p6b      0  pwl(0 0 {tfirst+55n} 0 {tfirst+55.1n} {vdd} {tfirst+65n} {vdd} {tfirst+65.1n} {vdd*bit(base,6)}
+                      {tfirst+155n} {vdd*bit(base,6)} {tfirst+155.1n} 0 {tfirst+255n} 0) r={tfirst+55n}
vb5    p5b      0  pwl(0 0 {tfirst+65n} 0 {tfirst+65.1n} {vdd} {tfirst+75n} {vdd} {tfirst+75.1n} {vdd*bit(base,5)}
+                      {tfirst+155n} {vdd*bit(base,5)} {tfirst+155.1n} 0 {tfirst+265n} 0) r={tfirst+65n}
vb4    p4b      0  pwl(0 0 {tfirst+75n} 0 {tfirst+75.1n} {vdd} {tfirst+85n} {vdd} {tfirst+85.1n} {vdd*bit(base,4)}
+                      {tfirst+155n} {vdd*bit(base,4)} {tfirst+155.1n} 0 {tfirst+275n} 0) r={tfirst+75n}
vb3    p3b      0  pwl(0 0 {tfirst+85n} 0 {tfirst+85.1n} {vdd} {tfirst+95n} {vdd} {tfirst+95.1n} {vdd*bit(base,3)}
+                      {tfirst+155n} {vdd*bit(base,3)} {tfirst+155.1n} 0 {tfirst+285n} 0) r={tfirst+85n}
vb2    p2b      0  pwl(0 0 {tfirst+95n} 0 {tfirst+95.1n} {vdd} {tfirst+105n} {vdd} {tfirst+105.1n} {vdd*bit(base,2)}
+                      {tfirst+155n} {vdd*bit(base,2)} {tfirst+155.1n} 0 {tfirst+295n} 0) r={tfirst+95n}
vb1    p1b      0  pwl(0 0 {tfirst+105n} 0 {tfirst+105.1n} {vdd} {tfirst+115n} {vdd} {tfirst+115.1n} {vdd*bit(base,1)}
+                      {tfirst+155n} {vdd*bit(base,1)} {tfirst+155.1n} 0 {tfirst+305n} 0) r={tfirst+105n}
vb0    p0b      0  pwl(0 0 {tfirst+115n} 0 {tfirst+115.1n} {vdd} {tfirst+125n} {vdd} {tfirst+125.1n} {vdd*bit(base,0)}
+                      {tfirst+155n} {vdd*bit(base,0)} {tfirst+155.1n} 0 {tfirst+315n} 0) r={tfirst+115n}

vi7    p7s      p7b  pwl(0 0
+   {ta+55n} 0 {ta+55.1n} {vdd*(bit(up,7)-bit(base,7))} {ta+155n} {vdd*(bit(up,7)-bit(base,7))} {ta+155.1n} 0
+   {tb+55n} 0 {tb+55.1n} {vdd*(bit(up,7)-bit(base,7))} {tb+155n} {vdd*(bit(up,7)-bit(base,7))} {tb+155.1n} 0
+   {tc+55n} 0 {tc+55.1n} {vdd*(bit(dn,7)-bit(base,7))} {tc+155n} {vdd*(bit(dn,7)-bit(base,7))} {tc+155.1n} 0
+   {td+55n} 0 {td+55.1n} {vdd*(bit(dn,7)-bit(base,7))} {td+155n} {vdd*(bit(dn,7)-bit(base,7))} {td+155.1n} 0)
vi6    p6s      p6b  pwl(0 0
+   {ta+65n} 0 {ta+65.1n} {vdd*(bit(up,6)-bit(base,6))} {ta+155n} {vdd*(bit(up,6)-bit(base,6))} {ta+155.1n} 0
+   {tb+65n} 0 {tb+65.1n} {vdd*(bit(up,6)-bit(base,6))} {tb+155n} {vdd*(bit(up,6)-bit(base,6))} {tb+155.1n} 0
+   {tc+65n} 0 {tc+65.1n} {vdd*(bit(dn,6)-bit(base,6))} {tc+155n} {vdd*(bit(dn,6)-bit(base,6))} {tc+155.1n} 0
+   {td+65n} 0 {td+65.1n} {vdd*(bit(dn,6)-bit(base,6))} {td+155n} {vdd*(bit(dn,6)-bit(base,6))} {td+155.1n} 0)
vi5    p5s      p5b  pwl(0 0
+   {ta+75n} 0 {ta+75.1n} {vdd*(bit(up,5)-bit(base,5))} {ta+155n} {vdd*(bit(up,5)-bit(base,5))} {ta+155.1n} 0
+   {tb+75n} 0 {tb+75.1n} {vdd*(bit(up,5)-bit(base,5))} {tb+155n} {vdd*(bit(up,5)-bit(base,5))} {tb+155.1n} 0
+   {tc+75n} 0 {tc+75.1n} {vdd*(bit(dn,5)-bit(base,5))} {tc+155n} {vdd*(bit(dn,5)-bit(base,5))} {tc+155.1n} 0
+   {td+75n} 0 {td+75.1n} {vdd*(bit(dn,5)-bit(base,5))} {td+155n} {vdd*(bit(dn,5)-bit(base,5))} {td+155.1n} 0)
vi4    p4s      p4b  pwl(0 0
+   {ta+85n} 0 {ta+85.1n} {vdd*(bit(up,4)-bit(base,4))} {ta+155n} {vdd*(bit(up,4)-bit(base,4))} {ta+155.1n} 0
+   {tb+85n} 0 {tb+85.1n} {vdd*(bit(up,4)-bit(base,4))} {tb+155n} {vdd*(bit(up,4)-bit(base,4))} {tb+155.1n} 0
+   {tc+85n} 0 {tc+85.1n} {vdd*(bit(dn,4)-bit(base,4))} {tc+155n} {vdd*(bit(dn,4)-bit(base,4))} {tc+155.1n} 0
+   {td+85n} 0 {td+85.1n} {vdd*(bit(dn,4)-bit(base,4))} {td+155n} {vdd*(bit(dn,4)-bit(base,4))} {td+155.1n} 0)
vi3    p3s      p3b  pwl(0 0
+   {ta+95n} 0 {ta+95.1n} {vdd*(bit(up,3)-bit(base,3))} {ta+155n} {vdd*(bit(up,3)-bit(base,3))} {ta+155.1n} 0
+   {tb+95n} 0 {tb+95.1n} {vdd*(bit(up,3)-bit(base,3))} {tb+155n} {vdd*(bit(up,3)-bit(base,3))} {tb+155.1n} 0
+   {tc+95n} 0 {tc+95.1n} {vdd*(bit(dn,3)-bit(base,3))} {tc+155n} {vdd*(bit(dn,3)-bit(base,3))} {tc+155.1n} 0
+   {td+95n} 0 {td+95.1n} {vdd*(bit(dn,3)-bit(base,3))} {td+155n} {vdd*(bit(dn,3)-bit(base,3))} {td+155.1n} 0)
vi2    p2s      p2b  pwl(0 0
+   {ta+105n} 0 {ta+105.1n} {vdd*(bit(up,2)-bit(base,2))} {ta+155n} {vdd*(bit(up,2)-bit(base,2))} {ta+155.1n} 0
+   {tb+105n} 0 {tb+105.1n} {vdd*(bit(up,2)-bit(base,2))} {tb+155n} {vdd*(bit(up,2)-bit(base,2))} {tb+155.1n} 0
+   {tc+105n} 0 {tc+105.1n} {vdd*(bit(dn,2)-bit(base,2))} {tc+155n} {vdd*(bit(dn,2)-bit(base,2))} {tc+155.1n} 0
+   {td+105n} 0 {td+105.1n} {vdd*(bit(dn,2)-bit(base,2))} {td+155n} {vdd*(bit(dn,2)-bit(base,2))} {td+155.1n} 0)
vi1    p1s      p1b  pwl(0 0
+   {ta+115n} 0 {ta+115.1n} {vdd*(bit(up,1)-bit(base,1))} {ta+155n} {vdd*(bit(up,1)-bit(base,1))} {ta+155.1n} 0
+   {tb+115n} 0 {tb+115.1n} {vdd*(bit(up,1)-bit(base,1))} {tb+155n} {vdd*(bit(up,1)-bit(base,1))} {tb+155.1n} 0
+   {tc+115n} 0 {tc+115.1n} {vdd*(bit(dn,1)-bit(base,1))} {tc+155n} {vdd*(bit(dn,1)-bit(base,1))} {tc+155.1n} 0
+   {td+115n} 0 {td+115.1n} {vdd*(bit(dn,1)-bit(base,1))} {td+155n} {vdd*(bit(dn,1)-bit(base,1))} {td+155.1n} 0)
vi0    p0s      p0b  pwl(0 0
+   {ta+125n} 0 {ta+125.1n} {vdd*(bit(up,0)-bit(base,0))} {ta+155n} {vdd*(bit(up,0)-bit(base,0))} {ta+155.1n} 0
+   {tb+125n} 0 {tb+125.1n} {vdd*(bit(up,0)-bit(base,0))} {tb+155n} {vdd*(bit(up,0)-bit(base,0))} {tb+155.1n} 0
+   {tc+125n} 0 {tc+125.1n} {vdd*(bit(dn,0)-bit(base,0))} {tc+155n} {vdd*(bit(dn,0)-bit(base,0))} {tc+155.1n} 0
+   {td+125n} 0 {td+125.1n} {vdd*(bit(dn,0)-bit(base,0))} {td+155n} {vdd*(bit(dn,0)-bit(base,0))} {td+155.1n} 0)

rp7    p7s      dp7      50
rp6    p6s      dp6      50
rp5    p5s      dp5      50
rp4    p4s      dp4      50
rp3    p3s      dp3      50
rp2    p2s      dp2      50
rp1    p1s      dp1      50
rp0    p0s      dp0      50

* Against a run at reltol 1e-4 with a 0.5 ns step limit (tt, 20,600 time
* points), reltol 1e-3 with a 2 ns limit reads g1 and g2 within 0.02 % in
* 8,206 points. The step limit sets the error: 10 ns moved g1 by 0.19 %.
.options method=gear reltol=1e-3

* ==============================================================================
* Run
* ==============================================================================
* Vt is read at 130 ns of n0 and n0 + 1, at the end of the final step and
* just before the residue read shares the top plates, and vf at 35 ns of the
* next conversion, the sampling instant. A read that fails keeps the
* sentinel that is set before it, and a run with any such read prints no
* coefficient.

.control
set num_threads=1
save v(topp) v(topn)
tran 0.5n $&tend 0 2n uic
let vt = v(topp) - v(topn)

let bad = 0
foreach imp a b c d
  let tstart = t$imp
  let tread = tstart + 130n
  let vt0_$imp = 1e9
  meas tran vt0_$imp find vt at=$&tread
  let tread = tstart + 235n
  let vf0_$imp = 1e9
  meas tran vf0_$imp find vt at=$&tread
  let tread = tstart + 330n
  let vt1_$imp = 1e9
  meas tran vt1_$imp find vt at=$&tread
  let tread = tstart + 435n
  let vf1_$imp = 1e9
  meas tran vf1_$imp find vt at=$&tread
  if abs(vt0_$imp) > 10
    let bad = bad + 1
  end
  if abs(vf0_$imp) > 10
    let bad = bad + 1
  end
  if abs(vt1_$imp) > 10
    let bad = bad + 1
  end
  if abs(vf1_$imp) > 10
    let bad = bad + 1
  end
end

* +delta minus -delta at each parity, sel low in tb and td, high in ta and tc
if bad = 0
  foreach par 0 1
    if $par = 0
      set plus = b
      set minus = d
    else
      set plus = a
      set minus = c
    end
    let dvt0 = vt0_$plus - vt0_$minus
    let dvf0 = vf0_$plus - vf0_$minus
    let dvt1 = vt1_$plus - vt1_$minus
    let dvf1 = vf1_$plus - vf1_$minus
    let g1_par$par = dvf0/dvt0
    let g2_par$par = (dvf1 - g1_par$par*dvt1)/dvt0
  end
  if abs(g1_par0 - 2) > abs(g1_par1 - 2)
    let g1 = g1_par0
  else
    let g1 = g1_par1
  end
  if abs(g2_par0 + 1) > abs(g2_par1 + 1)
    let g2 = g2_par0
  else
    let g2 = g2_par1
  end
  print g1_par0
  print g2_par0
  print g1_par1
  print g2_par1
  print g1
  print g2
else
  echo "impulse: $&bad reads failed, no coefficients"
end
.endc

.end
