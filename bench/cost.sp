cost  Flodex whole converter CPU time and integration floor
* ------------------------------------------------------------------------------
* cost.sp  CPU time and integration error at four tolerances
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

* As in the converter decks
.options rshunt=1e12

* Each tolerance runs to the end of the cleared conversion (650 ns), then
* again to the end of conversion 2 (1,050 ns). The second run less the first
* is the cost of conversions 1 and 2. rusage prints the analysis time summed
* over the deck, which flodex.cost takes apart, and the residues of the long
* run are set against those of the 1e-5 run. The two tight tolerances keep
* the trtol of 1 that XSPICE imposes, so that the reference does not carry
* the larger truncation error of xtrtol=7. The variable is not called trtol,
* because "set trtol" also sets the simulator's option of that name.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xadc.clk_buf xadc.cmp_clk xadc.outp_buf xadc.outn_buf xadc.topp xadc.topn
+ code7 code6 code5 code4 code3 code2 code1 code0 valid
foreach tolerance 1e-5 3e-5 1e-4 3e-4
  set truncation = 7
  if $tolerance < 1e-4
    set truncation = 1
  end
  option reltol=$tolerance xtrtol=$truncation
  echo "cost run at reltol $tolerance xtrtol $truncation"
  tran 0.5n 650n uic
  rusage time
  tran 0.5n 1050n uic
  rusage time
  wrdata cost_{$tolerance}.txt xadc.clk_buf xadc.cmp_clk xadc.outp_buf xadc.outn_buf xadc.topp xadc.topn
  + code7 code6 code5 code4 code3 code2 code1 code0 valid
end
.endc

.end
