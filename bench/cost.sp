cost  Flodex whole converter CPU time per conversion
* ------------------------------------------------------------------------------
* cost.sp  CPU time of two conversions at each deck tolerance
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

* Each tolerance runs to the end of the cleared conversion (650 ns), then
* again to the end of conversion 2 (1,050 ns). The second run less the first
* is the cost of conversions 1 and 2. rusage prints the analysis time summed
* over the deck, which flodex.cost takes apart.
.control
set num_threads=1
save code7 code6 code5 code4 code3 code2 code1 code0 valid
foreach tolerance 1e-4 3e-4
  option reltol=$tolerance
  echo "cost run at reltol $tolerance"
  tran 0.5n 650n uic
  rusage time
  tran 0.5n 1050n uic
  rusage time
end
.endc

.end
