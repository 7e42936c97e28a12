adc_dc  Flodex whole converter: overload recovery and a half-LSB step
* ------------------------------------------------------------------------------
* adc_dc.sp  Whole converter, overload, +0.3 FS and +0.3 FS + 0.5 LSB
* ------------------------------------------------------------------------------

.include flodex_top.inc

* ==============================================================================
* Input
* ==============================================================================

* Conversion k starts at t_release + 50 ns + 200 k ns, and conversion 0 is the
* cleared one. Conversions 1 to 4 see +1.0 V, above the top code, and the input
* returns to +0.3 FS in the SAR of conversion 4. It steps by half an LSB in the
* SAR of conversion 32, after its sampling instant.
.param lsb      = {2*vref/256}
.param x_over   = {vref}
.param x_low    = {0.3*vref}
.param x_high   = {0.3*vref + lsb/2}
.param t_return = {t_release + 50n + 4*200n + 80n}
.param t_step   = {t_release + 50n + 32*200n + 80n}

vinpsrc    vinp_src 0  pwl(0 {0.5+x_over/2} {t_return} {0.5+x_over/2} {t_return+1n} {0.5+x_low/2}
+                          {t_step} {0.5+x_low/2} {t_step+1n} {0.5+x_high/2})
vinnsrc    vinn_src 0  pwl(0 {0.5-x_over/2} {t_return} {0.5-x_over/2} {t_return+1n} {0.5-x_low/2}
+                          {t_step} {0.5-x_low/2} {t_step+1n} {0.5-x_high/2})

* ==============================================================================
* Run
* ==============================================================================

* reltol=3e-4 takes 2,120 time points a conversion against 2,830 at 1e-4
* (three-conversion runs at tt). At 1e-3 (1,540 points) the latch of the
* comparator bench stayed balanced through its whole 5 ns window at 1 mV,
* because gear steps of a few hundred ps damp its regeneration, and adc_dc at
* ff lost 21 decisions in 488; at 3e-4 the bench decides in 0.45 ns at 10 uV.
* rshunt puts 1 TOhm from every node to ground. Without it the run stopped at
* ss with "timestep too small" inside a comparator decision; at tt and ff the
* codes are those of the run without it but for one code in 48.
.options reltol=3e-4 rshunt=1e12

* Conversions 0 to 58, the last code valid at 12.195 us
.control
set num_threads=1
save xadc.clk_buf xadc.cmp_clk xadc.outp_buf xadc.outn_buf xadc.rst_top xadc.fb xadc.trk_buf xadc.conv xadc.frst xadc.rs xadc.int
+ xadc.dp7 xadc.dp6 xadc.dp5 xadc.dp4 xadc.dp3 xadc.dp2 xadc.dp1 xadc.dp0 xadc.topp xadc.topn
+ code7 code6 code5 code4 code3 code2 code1 code0 valid
tran 0.5n 12.2u uic
set wr_singlescale
set wr_vecnames
wrdata adc.txt xadc.clk_buf xadc.cmp_clk xadc.outp_buf xadc.outn_buf xadc.rst_top xadc.fb xadc.trk_buf xadc.conv xadc.frst xadc.rs xadc.int
+ xadc.dp7 xadc.dp6 xadc.dp5 xadc.dp4 xadc.dp3 xadc.dp2 xadc.dp1 xadc.dp0 xadc.topp xadc.topn
+ code7 code6 code5 code4 code3 code2 code1 code0 valid
.endc

.end
