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

* The deck keeps the configuration's reltol=1e-4. At 3e-4 this run stopped
* with "timestep too small" at 7.51 us, 0.5 ns into a comparator decision,
* and again there with itl4=40.

.control
set num_threads=1
save code7 code6 code5 code4 code3 code2 code1 code0 valid
tran 0.5n 14.2u uic
set wr_singlescale
set wr_vecnames
wrdata adc.txt code7 code6 code5 code4 code3 code2 code1 code0 valid
.endc

.end
