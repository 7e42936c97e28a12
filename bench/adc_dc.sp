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
* SAR of conversion 16, after its sampling instant.
.param lsb      = {2*vref/256}
.param x_over   = {vref}
.param x_low    = {0.3*vref}
.param x_high   = {0.3*vref + lsb/2}
.param t_return = {t_release + 50n + 4*200n + 80n}
.param t_step   = {t_release + 50n + 16*200n + 80n}

vinpsrc    vinp_src 0  pwl(0 {0.5+x_over/2} {t_return} {0.5+x_over/2} {t_return+1n} {0.5+x_low/2}
+                          {t_step} {0.5+x_low/2} {t_step+1n} {0.5+x_high/2})
vinnsrc    vinn_src 0  pwl(0 {0.5-x_over/2} {t_return} {0.5-x_over/2} {t_return+1n} {0.5-x_low/2}
+                          {t_step} {0.5-x_low/2} {t_step+1n} {0.5-x_high/2})

* ==============================================================================
* Run
* ==============================================================================

* The configuration's reltol=1e-4 keeps every comparator decision with its
* input. At 3e-4, 43 of 400 decisions at tt went against inputs of up to
* 5.1 mV, because loose gear steps damp the latch's regeneration; at 1e-3 the
* latch stayed balanced through its whole window. rshunt puts 1 TOhm from every
* node to ground: without it the run stopped at ss with "timestep too small"
* inside a comparator decision.
.options rshunt=1e12

* Conversions 0 to 24, the last code valid at 5.395 us
.control
set num_threads=1
save xadc.clk_buf xadc.cmp_clk xadc.outp_buf xadc.outn_buf xadc.rst_top xadc.fb xadc.trk_buf xadc.conv xadc.frst xadc.rs xadc.int
+ xadc.dp7 xadc.dp6 xadc.dp5 xadc.dp4 xadc.dp3 xadc.dp2 xadc.dp1 xadc.dp0 xadc.topp xadc.topn
+ code7 code6 code5 code4 code3 code2 code1 code0 valid
tran 0.5n 5.4u uic
set wr_singlescale
set wr_vecnames
wrdata adc.txt xadc.clk_buf xadc.cmp_clk xadc.outp_buf xadc.outn_buf xadc.rst_top xadc.fb xadc.trk_buf xadc.conv xadc.frst xadc.rs xadc.int
+ xadc.dp7 xadc.dp6 xadc.dp5 xadc.dp4 xadc.dp3 xadc.dp2 xadc.dp1 xadc.dp0 xadc.topp xadc.topn
+ code7 code6 code5 code4 code3 code2 code1 code0 valid
.endc

.end
