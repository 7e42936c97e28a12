Flodex top-plate leakage in a full-scale MSB hold
* ------------------------------------------------------------------------------
* leak.sp  Top-plate charge lost during a full-scale MSB hold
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
* Power-up and release follow impulse.sp. Conversion 0 is cleared, as after
* a release of the logic, and conversions 1 to 4 read and integrate their
* residue at +0.3 FS with the base code. The holds tp (+1.0 V, the P plate
* low) and tn (-1.0 V, the N plate low) keep 0x80 from the start of the
* search to 130 ns and skip the read and integration, as a clipped conversion
* does. At 130 ns the DAC steps by 64 codes towards the held input (0xC0 in
* tp, 0x40 in tn) while the top plates still float, and that jump gives the
* top-plate volts per code of the same run.
.param tconv  = 200n
.param tfirst = 800n
.param tp     = {tfirst + 5*tconv}
.param tn     = {tp + tconv}
.param tend   = {tn + 144n}
.param base   = 166
.param held   = 128
.param upper  = 192
.param lower  = 64

.csparam tend = {tend}

.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k + 1))}

* ==============================================================================
* Supplies, reference and input
* ==============================================================================
* The input moves 1 ns after trk rises for a hold, so it settles through the
* bootstrapped switches during the 90 ns of tracking.

vdd    vdd      0  pwl(0 0 100n {vdd})
vrefs  vref_s   0  pwl(0 0 100n {vref})
rref   vref_s   vref     2
vinps  vinp_s   0  pwl(0 0 100n {0.5 + 0.15*vref}
+                      {tp-49n} {0.5 + 0.15*vref} {tp-48n} {0.5 + 0.5*vref}
+                      {tn-49n} {0.5 + 0.5*vref}  {tn-48n} {0.5 - 0.5*vref})
vinns  vinn_s   0  pwl(0 0 100n {0.5 - 0.15*vref}
+                      {tp-49n} {0.5 - 0.15*vref} {tp-48n} {0.5 - 0.5*vref}
+                      {tn-49n} {0.5 - 0.5*vref}  {tn-48n} {0.5 + 0.5*vref})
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
* As in impulse.sp, every phase but rs and int repeats with the conversion
* from release on, the holds included.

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

* residue read and integration in conversions 1 to 4
vrs    rs_s     0  pwl(0 0
+   {tfirst+1*tconv+130n} 0 {tfirst+1*tconv+130.1n} {vdd} {tfirst+1*tconv+140n} {vdd} {tfirst+1*tconv+140.1n} 0
+   {tfirst+2*tconv+130n} 0 {tfirst+2*tconv+130.1n} {vdd} {tfirst+2*tconv+140n} {vdd} {tfirst+2*tconv+140.1n} 0
+   {tfirst+3*tconv+130n} 0 {tfirst+3*tconv+130.1n} {vdd} {tfirst+3*tconv+140n} {vdd} {tfirst+3*tconv+140.1n} 0
+   {tfirst+4*tconv+130n} 0 {tfirst+4*tconv+130.1n} {vdd} {tfirst+4*tconv+140n} {vdd} {tfirst+4*tconv+140.1n} 0)
vint   int_s    0  pwl(0 0
+   {tfirst+1*tconv+150n} 0 {tfirst+1*tconv+150.1n} {vdd} {tfirst+1*tconv+190n} {vdd} {tfirst+1*tconv+190.1n} 0
+   {tfirst+2*tconv+150n} 0 {tfirst+2*tconv+150.1n} {vdd} {tfirst+2*tconv+190n} {vdd} {tfirst+2*tconv+190.1n} 0
+   {tfirst+3*tconv+150n} 0 {tfirst+3*tconv+150.1n} {vdd} {tfirst+3*tconv+190n} {vdd} {tfirst+3*tconv+190.1n} 0
+   {tfirst+4*tconv+150n} 0 {tfirst+4*tconv+150.1n} {vdd} {tfirst+4*tconv+190n} {vdd} {tfirst+4*tconv+190.1n} 0)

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
* The base sources repeat the search for the base code as in impulse.sp (bit
* k tried at 55 + 10 (6 - k) ns, bit 7 decided at 55 ns, 0x80 from 155 ns).
* In each hold a source in series takes every bit from that pattern to 0x80
* with edges at the same instants, then to the step code from 130 to 155 ns.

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

vh7    p7s      p7b  pwl(0 0
+   {tp+55n} 0 {tp+55.1n} {vdd*(bit(held,7)-bit(base,7))} {tp+130n} {vdd*(bit(held,7)-bit(base,7))}
+   {tp+130.1n} {vdd*(bit(upper,7)-bit(base,7))} {tp+155n} {vdd*(bit(upper,7)-bit(base,7))} {tp+155.1n} 0
+   {tn+55n} 0 {tn+55.1n} {vdd*(bit(held,7)-bit(base,7))} {tn+130n} {vdd*(bit(held,7)-bit(base,7))}
+   {tn+130.1n} {vdd*(bit(lower,7)-bit(base,7))} {tn+155n} {vdd*(bit(lower,7)-bit(base,7))} {tn+155.1n} 0)
vh6    p6s      p6b  pwl(0 0
+   {tp+55n} 0 {tp+55.1n} {vdd*(bit(held,6)-1)} {tp+65n} {vdd*(bit(held,6)-1)}
+   {tp+65.1n} {vdd*(bit(held,6)-bit(base,6))} {tp+130n} {vdd*(bit(held,6)-bit(base,6))}
+   {tp+130.1n} {vdd*(bit(upper,6)-bit(base,6))} {tp+155n} {vdd*(bit(upper,6)-bit(base,6))} {tp+155.1n} 0
+   {tn+55n} 0 {tn+55.1n} {vdd*(bit(held,6)-1)} {tn+65n} {vdd*(bit(held,6)-1)}
+   {tn+65.1n} {vdd*(bit(held,6)-bit(base,6))} {tn+130n} {vdd*(bit(held,6)-bit(base,6))}
+   {tn+130.1n} {vdd*(bit(lower,6)-bit(base,6))} {tn+155n} {vdd*(bit(lower,6)-bit(base,6))} {tn+155.1n} 0)
vh5    p5s      p5b  pwl(0 0
+   {tp+65n} 0 {tp+65.1n} {vdd*(bit(held,5)-1)} {tp+75n} {vdd*(bit(held,5)-1)}
+   {tp+75.1n} {vdd*(bit(held,5)-bit(base,5))} {tp+130n} {vdd*(bit(held,5)-bit(base,5))}
+   {tp+130.1n} {vdd*(bit(upper,5)-bit(base,5))} {tp+155n} {vdd*(bit(upper,5)-bit(base,5))} {tp+155.1n} 0
+   {tn+65n} 0 {tn+65.1n} {vdd*(bit(held,5)-1)} {tn+75n} {vdd*(bit(held,5)-1)}
+   {tn+75.1n} {vdd*(bit(held,5)-bit(base,5))} {tn+130n} {vdd*(bit(held,5)-bit(base,5))}
+   {tn+130.1n} {vdd*(bit(lower,5)-bit(base,5))} {tn+155n} {vdd*(bit(lower,5)-bit(base,5))} {tn+155.1n} 0)
vh4    p4s      p4b  pwl(0 0
+   {tp+75n} 0 {tp+75.1n} {vdd*(bit(held,4)-1)} {tp+85n} {vdd*(bit(held,4)-1)}
+   {tp+85.1n} {vdd*(bit(held,4)-bit(base,4))} {tp+130n} {vdd*(bit(held,4)-bit(base,4))}
+   {tp+130.1n} {vdd*(bit(upper,4)-bit(base,4))} {tp+155n} {vdd*(bit(upper,4)-bit(base,4))} {tp+155.1n} 0
+   {tn+75n} 0 {tn+75.1n} {vdd*(bit(held,4)-1)} {tn+85n} {vdd*(bit(held,4)-1)}
+   {tn+85.1n} {vdd*(bit(held,4)-bit(base,4))} {tn+130n} {vdd*(bit(held,4)-bit(base,4))}
+   {tn+130.1n} {vdd*(bit(lower,4)-bit(base,4))} {tn+155n} {vdd*(bit(lower,4)-bit(base,4))} {tn+155.1n} 0)
vh3    p3s      p3b  pwl(0 0
+   {tp+85n} 0 {tp+85.1n} {vdd*(bit(held,3)-1)} {tp+95n} {vdd*(bit(held,3)-1)}
+   {tp+95.1n} {vdd*(bit(held,3)-bit(base,3))} {tp+130n} {vdd*(bit(held,3)-bit(base,3))}
+   {tp+130.1n} {vdd*(bit(upper,3)-bit(base,3))} {tp+155n} {vdd*(bit(upper,3)-bit(base,3))} {tp+155.1n} 0
+   {tn+85n} 0 {tn+85.1n} {vdd*(bit(held,3)-1)} {tn+95n} {vdd*(bit(held,3)-1)}
+   {tn+95.1n} {vdd*(bit(held,3)-bit(base,3))} {tn+130n} {vdd*(bit(held,3)-bit(base,3))}
+   {tn+130.1n} {vdd*(bit(lower,3)-bit(base,3))} {tn+155n} {vdd*(bit(lower,3)-bit(base,3))} {tn+155.1n} 0)
vh2    p2s      p2b  pwl(0 0
+   {tp+95n} 0 {tp+95.1n} {vdd*(bit(held,2)-1)} {tp+105n} {vdd*(bit(held,2)-1)}
+   {tp+105.1n} {vdd*(bit(held,2)-bit(base,2))} {tp+130n} {vdd*(bit(held,2)-bit(base,2))}
+   {tp+130.1n} {vdd*(bit(upper,2)-bit(base,2))} {tp+155n} {vdd*(bit(upper,2)-bit(base,2))} {tp+155.1n} 0
+   {tn+95n} 0 {tn+95.1n} {vdd*(bit(held,2)-1)} {tn+105n} {vdd*(bit(held,2)-1)}
+   {tn+105.1n} {vdd*(bit(held,2)-bit(base,2))} {tn+130n} {vdd*(bit(held,2)-bit(base,2))}
+   {tn+130.1n} {vdd*(bit(lower,2)-bit(base,2))} {tn+155n} {vdd*(bit(lower,2)-bit(base,2))} {tn+155.1n} 0)
vh1    p1s      p1b  pwl(0 0
+   {tp+105n} 0 {tp+105.1n} {vdd*(bit(held,1)-1)} {tp+115n} {vdd*(bit(held,1)-1)}
+   {tp+115.1n} {vdd*(bit(held,1)-bit(base,1))} {tp+130n} {vdd*(bit(held,1)-bit(base,1))}
+   {tp+130.1n} {vdd*(bit(upper,1)-bit(base,1))} {tp+155n} {vdd*(bit(upper,1)-bit(base,1))} {tp+155.1n} 0
+   {tn+105n} 0 {tn+105.1n} {vdd*(bit(held,1)-1)} {tn+115n} {vdd*(bit(held,1)-1)}
+   {tn+115.1n} {vdd*(bit(held,1)-bit(base,1))} {tn+130n} {vdd*(bit(held,1)-bit(base,1))}
+   {tn+130.1n} {vdd*(bit(lower,1)-bit(base,1))} {tn+155n} {vdd*(bit(lower,1)-bit(base,1))} {tn+155.1n} 0)
vh0    p0s      p0b  pwl(0 0
+   {tp+115n} 0 {tp+115.1n} {vdd*(bit(held,0)-1)} {tp+125n} {vdd*(bit(held,0)-1)}
+   {tp+125.1n} {vdd*(bit(held,0)-bit(base,0))} {tp+130n} {vdd*(bit(held,0)-bit(base,0))}
+   {tp+130.1n} {vdd*(bit(upper,0)-bit(base,0))} {tp+155n} {vdd*(bit(upper,0)-bit(base,0))} {tp+155.1n} 0
+   {tn+115n} 0 {tn+115.1n} {vdd*(bit(held,0)-1)} {tn+125n} {vdd*(bit(held,0)-1)}
+   {tn+125.1n} {vdd*(bit(held,0)-bit(base,0))} {tn+130n} {vdd*(bit(held,0)-bit(base,0))}
+   {tn+130.1n} {vdd*(bit(lower,0)-bit(base,0))} {tn+155n} {vdd*(bit(lower,0)-bit(base,0))} {tn+155.1n} 0)

rp7    p7s      dp7      50
rp6    p6s      dp6      50
rp5    p5s      dp5      50
rp4    p4s      dp4      50
rp3    p3s      dp3      50
rp2    p2s      dp2      50
rp1    p1s      dp1      50
rp0    p0s      dp0      50

.options method=gear

* ==============================================================================
* Run
* ==============================================================================
* A transient that stops early still leaves a plot, so its end is checked
* before the table is written. flodex.leak finds the holds and the step in
* the table and prints the figures.

.control
set num_threads=1
save topp topn conv dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ xfilt.fb_on xfilt.read_late xfilt.a_late xfilt.b_late xcdac.rsti xfilt.drivep xfilt.driven xfilt.c12tp xfilt.c12tn xfilt.c3atp xfilt.c3atn xfilt.c3btp xfilt.c3btn vcm vdd
+ xfilt.fb_p xfilt.read_p xfilt.a_p xfilt.b_p xcdac.rstp xfilt.up_f xfilt.up_r xfilt.up_a xfilt.up_b xcdac.upt xfilt.kick_fb xfilt.kick_rd xfilt.kick_a xfilt.kick_b xcdac.kickt
tran 0.5n $&tend uic

let end_time = time[length(time) - 1]
if end_time > tend - 1e-12
  set wr_singlescale
  set wr_vecnames
  wrdata leak.txt topp topn conv dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
  wrdata kick.txt topp topn xfilt.fb_on xfilt.read_late xfilt.a_late xfilt.b_late xcdac.rsti xfilt.drivep xfilt.driven xfilt.c12tp xfilt.c12tn xfilt.c3atp xfilt.c3atn xfilt.c3btp xfilt.c3btn vcm vdd
+ xfilt.fb_p xfilt.read_p xfilt.a_p xfilt.b_p xcdac.rstp xfilt.up_f xfilt.up_r xfilt.up_a xfilt.up_b xcdac.upt xfilt.kick_fb xfilt.kick_rd xfilt.kick_a xfilt.kick_b xcdac.kickt
else
  echo "error: transient ended at $&end_time s"
end
.endc

.end
