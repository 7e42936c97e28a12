Flodex filter core coefficient 2 on plain top-plate capacitors
* ------------------------------------------------------------------------------
* filter_core.sp  Coefficient g1 of the drawn core, no CDAC
* ------------------------------------------------------------------------------

.include ../spice/flodex_ota.spice
.include ../spice/flodex_filter.spice

* ==============================================================================
* Schedule
* ==============================================================================
* Every node starts at 0 V (uic) and the supplies ramp in 100 ns. The phases
* run from tfirst as after the logic's release, with the filter cleared (no
* rs, no int) except in the impulse conversions ta and tb (top plates stepped
* by +dv) and tc and td (by -dv). Each impulse is read, integrated, and
* driven back onto the top plates in the next conversion, where vf is read at
* the sampling instant; two cleared conversions follow. sel is high in ta and
* tc and low in tb and td, so both C3 parities are read.
.param tconv  = 200n
.param tfirst = 600n
.param ta     = {tfirst + 2*tconv}
.param tb     = {ta + 3*tconv}
.param tc     = {ta + 6*tconv}
.param td     = {ta + 9*tconv}
.param tend   = {td + tconv + 40n}
.param dv     = 25m
.param ct     = 58.9u

.csparam ta   = {ta}
.csparam tb   = {tb}
.csparam tc   = {tc}
.csparam td   = {td}
.csparam tend = {tend}

* ==============================================================================
* Supplies, bias and top plates
* ==============================================================================
* Each top plate carries 5.2 pF, the CDAC side's capacitance, as one cap_cmim
* whose other plate is stepped like a DAC bit between 55 and 155 ns. The top
* reset switch stands for the one in flodex_cdac.

vdd    vdd      0  pwl(0 0 100n {vdd})
vcms   vcm_s    0  pwl(0 0 100n {0.3*vref})
rvcm   vcm_s    vcm      20
iib    vdd      ibias    pwl(0 0 100n 20u)

xctp   topp     botp     cap_cmim w={ct} l={ct}
xctn   topn     botn     cap_cmim w={ct} l={ct}
vbotp  botp     0  pwl(0 0
+   {ta+55n} 0 {ta+55.1n}  {dv} {ta+155n}  {dv} {ta+155.1n} 0
+   {tb+55n} 0 {tb+55.1n}  {dv} {tb+155n}  {dv} {tb+155.1n} 0
+   {tc+55n} 0 {tc+55.1n} {-dv} {tc+155n} {-dv} {tc+155.1n} 0
+   {td+55n} 0 {td+55.1n} {-dv} {td+155n} {-dv} {td+155.1n} 0)
vbotn  botn     0  pwl(0 0
+   {ta+55n} 0 {ta+55.1n} {-dv} {ta+155n} {-dv} {ta+155.1n} 0
+   {tb+55n} 0 {tb+55.1n} {-dv} {tb+155n} {-dv} {tb+155.1n} 0
+   {tc+55n} 0 {tc+55.1n}  {dv} {tc+155n}  {dv} {tc+155.1n} 0
+   {td+55n} 0 {td+55.1n}  {dv} {td+155n}  {dv} {td+155.1n} 0)

stopp  topp     vcm      rst_top  0  topreset
stopn  topn     vcm      rst_top  0  topreset
.model topreset sw(vt={vdd/2} vh=0.05 ron=200 roff=1e12)

* ==============================================================================
* Core
* ==============================================================================

xfilt  topp topn vcm ibias frst rs int fb sel trk ka kb vdd 0   flodex_filter

* ==============================================================================
* Phases
* ==============================================================================
* As in impulse.sp: frst and fb change 5 ns before the first conversion,
* the top reset ends at its start, and every phase repeats with the
* conversion (r= marks the repeated span).

vrst   rst_s    0  pwl(0 0 100n {vdd} {tfirst} {vdd} {tfirst+0.1n} 0
+                      {tfirst+150n} 0 {tfirst+150.1n} {vdd} {tfirst+190n} {vdd}
+                      {tfirst+190.1n} 0 {tfirst+200.1n} 0) r={tfirst+0.1n}
vfrst  frst_s   0  pwl(0 0 100n {vdd} {tfirst-5n} {vdd} {tfirst-4.9n} 0
+                      {tfirst+45n} 0 {tfirst+45.1n} {vdd} {tfirst+125n} {vdd}
+                      {tfirst+125.1n} 0 {tfirst+245n} 0) r={tfirst+45n}
vfb    fb_s     0  pwl(0 0 {tfirst-5n} 0 {tfirst-4.9n} {vdd} {tfirst+35n} {vdd}
+                      {tfirst+35.1n} 0 {tfirst+195n} 0) r={tfirst-5n}
vsel   sel_s    0  pwl(0 0 {tfirst} 0 {tfirst+0.1n} {vdd} {tfirst+200n} {vdd}
+                      {tfirst+200.1n} 0 {tfirst+400n} 0) r={tfirst}
vtrk   trk_s    0  pwl(0 0 100n {vdd} {tfirst+40n} {vdd} {tfirst+40.1n} 0
+                      {tfirst+150n} 0 {tfirst+150.1n} {vdd} {tfirst+240n} {vdd}) r={tfirst+40n}
vka    ka_s     0  pwl(0 0 {tfirst+150n} 0 {tfirst+150.1n} {vdd} {tfirst+240n} {vdd}
+                      {tfirst+240.1n} 0 {tfirst+325n} 0 {tfirst+325.1n} {vdd} {tfirst+345n} {vdd}
+                      {tfirst+345.1n} 0 {tfirst+550n} 0) r={tfirst+150n}
vkb    kb_s     0  pwl(0 0 {tfirst+125n} 0 {tfirst+125.1n} {vdd} {tfirst+145n} {vdd}
+                      {tfirst+145.1n} 0 {tfirst+350n} 0 {tfirst+350.1n} {vdd} {tfirst+440n} {vdd}
+                      {tfirst+440.1n} 0 {tfirst+525n} 0) r={tfirst+125n}

vrs    rs_s     0  pwl(0 0
+   {ta+130n} 0 {ta+130.1n} {vdd} {ta+140n} {vdd} {ta+140.1n} 0
+   {tb+130n} 0 {tb+130.1n} {vdd} {tb+140n} {vdd} {tb+140.1n} 0
+   {tc+130n} 0 {tc+130.1n} {vdd} {tc+140n} {vdd} {tc+140.1n} 0
+   {td+130n} 0 {td+130.1n} {vdd} {td+140n} {vdd} {td+140.1n} 0)
vint   int_s    0  pwl(0 0
+   {ta+150n} 0 {ta+150.1n} {vdd} {ta+190n} {vdd} {ta+190.1n} 0
+   {tb+150n} 0 {tb+150.1n} {vdd} {tb+190n} {vdd} {tb+190.1n} 0
+   {tc+150n} 0 {tc+150.1n} {vdd} {tc+190n} {vdd} {tc+190.1n} 0
+   {td+150n} 0 {td+150.1n} {vdd} {td+190n} {vdd} {td+190.1n} 0)

rrst   rst_s    rst_top  50
rfrst  frst_s   frst     50
rfb    fb_s     fb       50
rsel   sel_s    sel      50
rrs    rs_s     rs       50
rint   int_s    int      50
rtrk   trk_s    trk      50
rka    ka_s     ka       50
rkb    kb_s     kb       50

* Tolerances as in impulse.sp, where reltol 1e-3 with a 2 ns step limit read
* the coefficients within 0.02 % of a run at 1e-4.
.options method=gear reltol=1e-3

* ==============================================================================
* Run
* ==============================================================================
* Vt is read at 130 ns of each impulse, just before the read, and vf at
* 35 ns of the next conversion. A read that fails keeps the sentinel set
* before it, and then no coefficient is printed.

.control
set num_threads=1
save v(topp) v(topn)
tran 0.5n $&tend 0 2n uic
let vt = v(topp) - v(topn)

let bad = 0
foreach imp a b c d
  let tread = t$imp + 130n
  let vt_$imp = 1e9
  meas tran vt_$imp find vt at=$&tread
  let tread = t$imp + 235n
  let vf_$imp = 1e9
  meas tran vf_$imp find vt at=$&tread
  if abs(vt_$imp) > 10
    let bad = bad + 1
  end
  if abs(vf_$imp) > 10
    let bad = bad + 1
  end
end

* +dv minus -dv at each parity, sel high in ta and tc, low in tb and td
if bad = 0
  let g1_par1 = (vf_a - vf_c)/(vt_a - vt_c)
  let g1_par0 = (vf_b - vf_d)/(vt_b - vt_d)
  if abs(g1_par0 - 2) > abs(g1_par1 - 2)
    let g1 = g1_par0
  else
    let g1 = g1_par1
  end
  print g1_par0
  print g1_par1
  print g1
else
  echo "filter_core: $&bad reads failed, no coefficient"
end
.endc

.end
