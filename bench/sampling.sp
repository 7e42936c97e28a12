Flodex sampling network SFDR
* ------------------------------------------------------------------------------
* sampling.sp  Bootstrapped input sampling onto the CDAC
* ------------------------------------------------------------------------------

.include ../spice/flodex_bootstrap.spice
.include ../spice/flodex_cdac.spice
.include ../spice/flodex_comparator.spice
.include ../spice/flodex_bias.spice

* The tone sits at bin 2 of a 33-conversion record, 303 kHz. That is the
* shortest coherent record with a prime bin near the specified 301 kHz.
.param amplitude={0.5*pwr(10, -1/20)}
.param fin={2/33*5e6}

* ==============================================================================
* Supplies and references
* ==============================================================================

Vsup   vdd      0  {vdd}
Vss    vss      0  0
Vref   vref_src 0  {vref}
Rref   vref_src vref  2
Xbias  vref  ibias  vcm  vdd  vss  flodex_bias
XMld   ibias  ibias  vss  vss  sg13_lv_nmos  w=4u  l=1u  ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

* ==============================================================================
* Input, -1 dBFS
* ==============================================================================

Vinp   inp_src  0  sin(0.5 {amplitude} {fin} 0 0 0)
Vinn   inn_src  0  sin(0.5 {amplitude} {fin} 0 0 180)
Rinp   inp_src  vinp  100
Rinn   inn_src  vinn  100

* ==============================================================================
* Phases
* ==============================================================================

* Conversion k runs from 200k ns. trk is high from -50 to 40, rst_top from
* -50 to -10, the feedback drive (below) from -5 to 35 and conv from 45 to 145.
* The code stays at 0x80, which is both the MSB trial from 45 to 55 and the
* value the logic returns to at 155.
Vtrk   trk_src  0  pulse({vdd} 0 39.95n 100p 100p 109.9n 200n)
Vrst   rst_src  0  pulse(0 {vdd} 149.95n 100p 100p 39.9n 200n)
Vconv  conv_src 0  pulse(0 {vdd} 44.95n 100p 100p 99.9n 200n)
Vhi    hi_src   0  {vdd}
Vlo    lo_src   0  0
Rtrk   trk_src  trk      50
Rrst   rst_src  rst_top  50
Rconv  conv_src conv     50
Rhi    hi_src   code_hi  50
Rlo    lo_src   code_lo  50

* ==============================================================================
* Sampling network
* ==============================================================================

Xbp    vinp  gatep  trk  vdd  vss  flodex_bootstrap
Xbn    vinn  gaten  trk  vdd  vss  flodex_bootstrap

Xcdac  vinp vinn gatep gaten topp topn vref vcm conv rst_top trk
+      code_hi code_lo code_lo code_lo code_lo code_lo code_lo code_lo
+      vdd vss flodex_cdac

* The feedback drive of the filter, which is not in this bench, holds the top
* plates at vcm (here the bias cell's) through about 0.5 kOhm at ss until the
* sampling instant at 35.
* Its gate is taken 0.3 V below ground while open: an NMOS this wide on the
* top plate leaks about 90 nA at ff, 85 C when the plate dips to -0.14 V in
* the first step, and that leakage belongs to the filter, not to sampling.
Vfb    fb_src   0  pulse({vdd} -0.3 34.95n 100p 100p 159.9n 200n)
Rfb    fb_src   fb_g  50
XFp    topp  fb_g  vcm    vss  sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XFn    topn  fb_g  vcm    vss  sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XWfb   fb_g     0  cparasitic c=20f

* The comparator in reset loads the top plates as in the converter.
Vclk   clk_src  0  0
Rclk   clk_src  clk  50
Xcmp   topp  topn  clk  cmp_p  cmp_n  vdd  vss  flodex_comparator
XWcp   cmp_p  0  cparasitic c=5f
XWcn   cmp_n  0  cparasitic c=5f
XWtrk  trk    0  cparasitic c=20f

* ==============================================================================
* Analysis
* ==============================================================================

.control
set num_threads=1
option method=gear

* The 2 ns step limit keeps SFDR within 0.4 dB and the stress within 0.1 mV of
* a run with 0.5 ns steps at tt and ff. Do not loosen reltol: at 3e-4 the
* boosted gate's held stress moves by 1.6 mV at ff.
option reltol=1e-4

* Only the nodes of the stress pairs and the top plates are kept.
* pairs from scripts/stress_pairs.py, do not edit
set pairs = (
+ trk xbp.a1  trk vss  xbp.a1 vss  trk vdd
+ xbp.a1 vdd  xbp.a1 xbp.a2  xbp.a2 vss  xbp.a2 vdd
+ xbp.a2 xbp.a3  xbp.a3 vss  xbp.a3 vdd  xbp.a2 xbp.c1
+ xbp.c1 vss  xbp.c1 vdd  xbp.c1 xbp.c2  xbp.c2 vss
+ xbp.c2 vdd  xbp.c2 xbp.a5  xbp.a5 vss  xbp.a5 vdd
+ xbp.a5 xbp.a6  xbp.a6 vss  xbp.a6 vdd  xbp.a6 xbp.a7
+ xbp.a7 vss  xbp.a7 vdd  xbp.a7 xbp.a8  xbp.a8 vss
+ xbp.a8 vdd  xbp.a8 xbp.a9  xbp.a9 vss  xbp.a9 vdd
+ xbp.a3 xbp.gp  xbp.gp vdd  xbp.a5 xbp.gp  xbp.a5 xbp.gmid
+ xbp.gp xbp.gmid  xbp.a3 xbp.gmid  xbp.gmid vss  xbp.a2 xbp.q1
+ xbp.q1 vdd  xbp.a7 xbp.q1  xbp.a2 xbp.q1m  xbp.q1 xbp.q1m
+ xbp.a7 xbp.q1m  xbp.q1m vss  xbp.a1 xbp.q2  xbp.q2 vdd
+ xbp.a6 xbp.q2  xbp.a1 xbp.q2m  xbp.q2 xbp.q2m  xbp.a6 xbp.q2m
+ xbp.q2m vss  xbp.q1 xbp.pk  xbp.pk vdd  xbp.q2 xbp.pk
+ xbp.q1 xbp.kmid  xbp.pk xbp.kmid  xbp.q2 xbp.kmid  xbp.q2 vss
+ xbp.kmid vss  xbp.a2 xbp.b9  xbp.b9 vdd  xbp.a8 xbp.b9
+ xbp.a8 xbp.bmid  xbp.b9 xbp.bmid  xbp.a2 xbp.bmid  xbp.bmid vss
+ xbp.a1 xbp.pdn  xbp.pdn vdd  xbp.a9 xbp.pdn  xbp.a9 xbp.mid
+ xbp.pdn xbp.mid  xbp.a1 xbp.mid  xbp.mid vss  vdd gatep
+ gatep xbp.pdn  xbp.b9 xbp.bot  xbp.b9 vss  xbp.bot vss
+ gatep xbp.top  vdd xbp.top  xbp.pgate gatep  xbp.pgate xbp.top
+ gatep vinp  gatep xbp.bot  vinp xbp.bot  xbp.pgate xbp.bot
+ xbp.pk xbp.pgate  xbp.pk xbp.bot  xbp.gp xbp.pgate  xbp.pgate vdd
+ trk xbn.a1  xbn.a1 vss  xbn.a1 vdd  xbn.a1 xbn.a2
+ xbn.a2 vss  xbn.a2 vdd  xbn.a2 xbn.a3  xbn.a3 vss
+ xbn.a3 vdd  xbn.a2 xbn.c1  xbn.c1 vss  xbn.c1 vdd
+ xbn.c1 xbn.c2  xbn.c2 vss  xbn.c2 vdd  xbn.c2 xbn.a5
+ xbn.a5 vss  xbn.a5 vdd  xbn.a5 xbn.a6  xbn.a6 vss
+ xbn.a6 vdd  xbn.a6 xbn.a7  xbn.a7 vss  xbn.a7 vdd
+ xbn.a7 xbn.a8  xbn.a8 vss  xbn.a8 vdd  xbn.a8 xbn.a9
+ xbn.a9 vss  xbn.a9 vdd  xbn.a3 xbn.gp  xbn.gp vdd
+ xbn.a5 xbn.gp  xbn.a5 xbn.gmid  xbn.gp xbn.gmid  xbn.a3 xbn.gmid
+ xbn.gmid vss  xbn.a2 xbn.q1  xbn.q1 vdd  xbn.a7 xbn.q1
+ xbn.a2 xbn.q1m  xbn.q1 xbn.q1m  xbn.a7 xbn.q1m  xbn.q1m vss
+ xbn.a1 xbn.q2  xbn.q2 vdd  xbn.a6 xbn.q2  xbn.a1 xbn.q2m
+ xbn.q2 xbn.q2m  xbn.a6 xbn.q2m  xbn.q2m vss  xbn.q1 xbn.pk
+ xbn.pk vdd  xbn.q2 xbn.pk  xbn.q1 xbn.kmid  xbn.pk xbn.kmid
+ xbn.q2 xbn.kmid  xbn.q2 vss  xbn.kmid vss  xbn.a2 xbn.b9
+ xbn.b9 vdd  xbn.a8 xbn.b9  xbn.a8 xbn.bmid  xbn.b9 xbn.bmid
+ xbn.a2 xbn.bmid  xbn.bmid vss  xbn.a1 xbn.pdn  xbn.pdn vdd
+ xbn.a9 xbn.pdn  xbn.a9 xbn.mid  xbn.pdn xbn.mid  xbn.a1 xbn.mid
+ xbn.mid vss  vdd gaten  gaten xbn.pdn  xbn.b9 xbn.bot
+ xbn.b9 vss  xbn.bot vss  gaten xbn.top  vdd xbn.top
+ xbn.pgate gaten  xbn.pgate xbn.top  gaten vinn  gaten xbn.bot
+ vinn xbn.bot  xbn.pgate xbn.bot  xbn.pk xbn.pgate  xbn.pk xbn.bot
+ xbn.gp xbn.pgate  xbn.pgate vdd  gatep xcdac.bp7  xcdac.bp7 vinp
+ gatep xcdac.bp6  xcdac.bp6 vinp  gatep xcdac.bp5  xcdac.bp5 vinp
+ gatep xcdac.bp4  xcdac.bp4 vinp  gatep xcdac.bp3  xcdac.bp3 vinp
+ gatep xcdac.bp2  xcdac.bp2 vinp  gatep xcdac.bp1  xcdac.bp1 vinp
+ gatep xcdac.bp0  xcdac.bp0 vinp  gatep xcdac.bpd  xcdac.bpd vinp
+ gaten xcdac.bn7  xcdac.bn7 vinn  gaten xcdac.bn6  xcdac.bn6 vinn
+ gaten xcdac.bn5  xcdac.bn5 vinn  gaten xcdac.bn4  xcdac.bn4 vinn
+ gaten xcdac.bn3  xcdac.bn3 vinn  gaten xcdac.bn2  xcdac.bn2 vinn
+ gaten xcdac.bn1  xcdac.bn1 vinn  gaten xcdac.bn0  xcdac.bn0 vinn
+ gaten xcdac.bnd  xcdac.bnd vinn
+ )
let pair_count = 436
* end of generated pairs
save $pairs topp topn
tran 0.5n 6.86u 0 2n

* A transient that stops early still leaves a plot, so its end is checked
* before anything is written or printed.
let end_time = time[length(time) - 1]
set complete = 0
if end_time > 6.86e-6 - 1e-12
  set complete = 1
else
  echo "error: transient ended at $&end_time s"
end
unlet end_time

* Held top-plate value of conversions 2 to 34, read at 55 ns of each, when the
* first decision ends. The code stays at 0x80 here, so the top plates stay at
* their full swing, where the reset switches leak at ff; a later read would
* charge this network with leakage that a real search cuts short.
if $complete = 1
  let held_top = v(topp,topn)
  set tran_plot = $curplot
  setplot new
  let conversion = vector(33)
  let read_time = 455e-9 + 200e-9 * conversion
  setscale read_time
  let held = interpolate({$tran_plot}.held_top)
  set wr_singlescale
  set wr_vecnames
  wrdata sampling_held.txt held
  setplot $tran_plot
end

* Stress between gate, drain and source of every bootstrap device and input
* switch. Bulk pairs are reported apart, because an NMOS on the grounded
* substrate sees the boosted gate against its body by design.
* A stress counts when it is held for 1 ns: on the 0.5 ns grid of linearize,
* the least of three neighbouring samples. Switching edges of 100 ps overshoot
* any CMOS node by tens of mV (a chain of kit inverters reaches 1.31 V at tt)
* and are left out, while a boosted gate across an uncascoded device stays for
* nanoseconds and is caught.
* A pair whose difference can't be formed keeps the one-point placeholder, so
* it is counted as failed and no figure is printed.
linearize
let points = length(time)
let checked = 0
let failed = 0
let k = 1
while k <= pair_count
  set first = "$&k"
  let k = k + 1
  set second = "$&k"
  let k = k + 1
  let stress = 0
  let stress = abs(v($pairs[$first]) - v($pairs[$second]))
  if length(stress) = points
    let last = points - 1
    let held_a = stress[0,last-2]
    let held_b = stress[1,last-1]
    let held_c = stress[2,last]
    let held_ab = (held_a + held_b - abs(held_a - held_b))/2
    let stress = vecmax((held_ab + held_c - abs(held_ab - held_c))/2)
    if checked = 0
      let max_stress = stress
      set stress_pair = "$pairs[$first] and $pairs[$second]"
    end
    if stress > max_stress
      let max_stress = stress
      set stress_pair = "$pairs[$first] and $pairs[$second]"
    end
    let checked = checked + 1
  else
    let failed = failed + 1
  end
end

let bulk_checked = 0
foreach node gatep gaten xbp.pgate xbn.pgate xbp.bot xbn.bot vinp vinn
  let stress = 0
  let stress = abs(v($node) - v(vss))
  if length(stress) = points
    let last = points - 1
    let held_a = stress[0,last-2]
    let held_b = stress[1,last-1]
    let held_c = stress[2,last]
    let held_ab = (held_a + held_b - abs(held_a - held_b))/2
    let stress = vecmax((held_ab + held_c - abs(held_ab - held_c))/2)
    if bulk_checked = 0
      let max_bulk = stress
    end
    if stress > max_bulk
      let max_bulk = stress
    end
    let bulk_checked = bulk_checked + 1
  else
    let failed = failed + 1
  end
end

if failed > 0 or checked < pair_count/2 or bulk_checked < 8
  let listed = pair_count/2
  echo "error: $&failed stress pairs failed, $&checked of $&listed checked"
end
if $complete = 1 and failed = 0 and checked = pair_count/2 and bulk_checked = 8
  echo "largest stress between $stress_pair"
  echo "max_stress_v = $&max_stress"
  echo "max_bulk_v = $&max_bulk"
end
.endc

.end
