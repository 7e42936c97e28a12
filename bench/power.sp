power  Flodex whole converter supply power at 5 MS/s
* ------------------------------------------------------------------------------
* power.sp  Whole converter supply power, +0.3 FS DC
* ------------------------------------------------------------------------------

.include flodex_top.inc

* ==============================================================================
* Input
* ==============================================================================

.param x_dc = {0.3*vref}

vinpsrc    vinp_src 0  dc {0.5+x_dc/2}
vinnsrc    vinn_src 0  dc {0.5-x_dc/2}

* ==============================================================================
* Run
* ==============================================================================

* Power is averaged over conversions 4 to 7, whole conversions after start-up.
* Measures read copies made by let, because ngspice's meas finds nothing on
* node vectors once XSPICE devices are in the circuit.
.control
set num_threads=1
save code7 code6 code5 code4 code3 code2 code1 code0 valid vdd vref_src vinp_src vinn_src vdd#branch vrefsrc#branch vinpsrc#branch vinnsrc#branch
+ xadc.clk_buf xadc.cmp_clk xadc.outp_buf xadc.outn_buf xadc.topp xadc.topn
tran 0.5n 2.05u uic
let supply_power    = -vdd#branch*v(vdd)
let reference_power = -vrefsrc#branch*v(vref_src)
let input_power     = -vinpsrc#branch*v(vinp_src) - vinnsrc#branch*v(vinn_src)
meas tran supply_w    avg supply_power    from=1250n to=2050n
meas tran reference_w avg reference_power from=1250n to=2050n
meas tran input_w     avg input_power     from=1250n to=2050n
let supply_mw    = supply_w*1e3
let reference_mw = reference_w*1e3
let input_mw     = input_w*1e3
echo "supply_mw = $&supply_mw"
echo "reference_mw = $&reference_mw"
echo "input_mw = $&input_mw"
set wr_singlescale
set wr_vecnames
wrdata adc.txt xadc.clk_buf xadc.cmp_clk xadc.outp_buf xadc.outn_buf xadc.topp xadc.topn
+ code7 code6 code5 code4 code3 code2 code1 code0 valid
.endc

.end
