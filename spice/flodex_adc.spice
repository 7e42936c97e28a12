* ------------------------------------------------------------------------------
* flodex_adc.spice  Flodex converter assembly with its SAR logic
* ------------------------------------------------------------------------------

* The logic runs in d_cosim from build/cosim/flodex_cosim.so (make cosim).
* Bridges carry 1 ps of delay and 100 ps edges, so the kit buffers and the
* blocks' own input inverters give the real delays.

.subckt flodex_adc vinp vinn vref clk rst_n
+ code7 code6 code5 code4 code3 code2 code1 code0 valid vdd vss

* ==============================================================================
* Bias and reference levels
* ==============================================================================

xbias      vref ibias vcm vdd vss                       flodex_bias

* ==============================================================================
* Sampling network and CDAC
* ==============================================================================

xtrkbuf    trk_buf trk vdd vss                          sg13g2_buf_2     ; trk feeds both bootstraps
xbootp     vinp gatep trk_buf vdd vss                   flodex_bootstrap
xbootn     vinn gaten trk_buf vdd vss                   flodex_bootstrap
xcdac      vinp vinn gatep gaten topp topn vref vcm conv rst_top trk_buf
+          dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 vdd vss      flodex_cdac

* ==============================================================================
* Comparator
* ==============================================================================

xcmp       topp topn cmp_clk outp outn vdd vss          flodex_comparator
xoutpbuf   outp_buf outp vdd vss                        sg13g2_buf_1
xoutnbuf   outn_buf outn vdd vss                        sg13g2_buf_1

* ==============================================================================
* Residue filter
* ==============================================================================

xfilter    topp topn vcm ibias frst rs int fb sel trk_buf ka kb vdd vss flodex_filter

* ==============================================================================
* Logic
* ==============================================================================

xclkbuf    clk_buf clk vdd vss                          sg13g2_buf_1
xwclk      clk_buf vss cparasitic c=10f
xwtrk      trk_buf vss cparasitic c=10f
xwoutp     outp_buf vss cparasitic c=5f
xwoutn     outn_buf vss cparasitic c=5f

ain        [clk_buf rst_n outp_buf outn_buf]
+          [d_clk d_rst_n d_outp d_outn]                 flodex_in
alogic     [d_clk d_rst_n d_outp d_outn]
+          [d_ka d_kb d_trk d_rst_top d_fb d_conv d_frst d_rs d_int d_sel d_cmp_clk
+           d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0
+           d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid]
+                                                        flodex_logic
aout       [d_ka d_kb d_trk d_rst_top d_fb d_conv d_frst d_rs d_int d_sel d_cmp_clk
+           d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0
+           d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid]
+          [ka kb trk rst_top fb conv frst rs int sel cmp_clk
+           dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+           code7 code6 code5 code4 code3 code2 code1 code0 valid]
+                                                        flodex_out

.model flodex_in    adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1p fall_delay=1p
.model flodex_logic d_cosim    simulation="$ROOT/build/cosim/flodex_cosim.so" delay=1p
.model flodex_out   dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

.ends flodex_adc
