adc_sine  Flodex whole converter with a -1 dBFS sine
* ------------------------------------------------------------------------------
* adc_sine.sp  Whole converter, 64 coherent codes of a -1 dBFS tone
* ------------------------------------------------------------------------------

.include flodex_top.inc

* ==============================================================================
* Input
* ==============================================================================

* Bin 1 of 64 codes at 5 MS/s. Conversion 0 is the cleared one and
* conversions 5 to 68 are kept, the last code valid at 14.195 us.
.param amplitude = {vref*pow(10, -1/20)}
.param f_tone    = {5e6/64}

vinpsrc    vinp_src 0  sin(0.5 {amplitude/2} {f_tone})
vinnsrc    vinn_src 0  sin(0.5 {-amplitude/2} {f_tone})

* ==============================================================================
* Run
* ==============================================================================

* The configuration sets reltol. rshunt puts a conductance from every node to
* ground. At 1e12 Ohm the run stopped with "timestep too small" at 13.13 us,
* inside a comparator decision, and so it did with itl4=100, gmin=1e-11 or
* xtrtol=3; at 1e11 Ohm (a 0.5 s time constant on a top plate) it runs
* through. Without rshunt it had stopped at 7.51 us at reltol 3e-4.
.options rshunt=1e11

* The top plates give each conversion's residue and each decision's input.
.control
set num_threads=1
save xadc.clk_buf xadc.cmp_clk xadc.outp_buf xadc.outn_buf xadc.topp xadc.topn
+ code7 code6 code5 code4 code3 code2 code1 code0 valid
tran 0.5n 14.2u uic
set wr_singlescale
set wr_vecnames
wrdata adc.txt xadc.clk_buf xadc.cmp_clk xadc.outp_buf xadc.outn_buf xadc.topp xadc.topn
+ code7 code6 code5 code4 code3 code2 code1 code0 valid
.endc

.end
