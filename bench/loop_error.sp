loop_error  Flodex closed-loop filter error per conversion
* ------------------------------------------------------------------------------
* loop_error.sp  Whole converter, top plates at each read and sampling instant
* ------------------------------------------------------------------------------

.include flodex_top.inc

* ==============================================================================
* Input
* ==============================================================================

* The adc_sine tone, -1 dBFS at bin 1 of 64 codes, over conversions 0 to 28
.param amplitude = {vref*pow(10, -1/20)}
.param f_tone    = {5e6/64}

vinpsrc    vinp_src 0  sin(0.5 {amplitude/2} {f_tone})
vinnsrc    vinn_src 0  sin(0.5 {-amplitude/2} {f_tone})

* ==============================================================================
* Run
* ==============================================================================

* adc_dc's tolerance
.options reltol=3e-4

.control
set num_threads=1
save xadc.topp xadc.topn xadc.fb xadc.rs
tran 0.5n 6.3u uic
set wr_singlescale
set wr_vecnames
wrdata loop.txt xadc.topp xadc.topn xadc.fb xadc.rs
.endc

.end
