* ------------------------------------------------------------------------------
* flodex_top.inc  Supplies, clock, reset and converter of the converter benches
* ------------------------------------------------------------------------------

* Power-up. Every node starts at 0 V (tran ... uic) and the supply and the
* reference ramp in 100 ns, so the run starts from a defined state with no
* operating point. rst_n is held low while the bias settles (0.3 us at tt)
* and rises at t_release + 23 ns. The synchronised release lets the first
* conversion (a cleared one) start at t_release + 50 ns, and conversion n
* starts 200 n ns later. vcm (0.2 us) settles in the hold. Clock rising
* edges fall at multiples of 10 ns. A conversion samples its input 35 ns in
* and its code is valid from 145 ns in.
.param t_release = 400n

.include ../spice/flodex_bias.spice
.include ../spice/flodex_bootstrap.spice
.include ../spice/flodex_cdac.spice
.include ../spice/flodex_comparator.spice
.include ../spice/flodex_ota.spice
.include ../spice/flodex_filter.spice
.include ../spice/flodex_adc.spice

* XSPICE lowers trtol to 1 for the whole circuit, which doubled the time
* points. xtrtol=7 restores the default: on a two-conversion run at tt the
* residue moved by 0.1 uV (0.00002 LSB) and the points fell from 10,124 to
* 5,719.
.options method=gear xtrtol=7

* ==============================================================================
* Supplies, clock and reset
* ==============================================================================

vdd        vdd      0         pwl(0 0 100n {vdd})
vrefsrc    vref_src 0         pwl(0 0 100n {vref})
rref       vref_src vref      2
vclksrc    clk_src  0         pulse(0 {vdd} 10n 100p 100p 4.9n 10n)
rclk       clk_src  clk       50
vrstsrc    rst_src  0         pwl(0 0 {t_release+23n} 0 {t_release+23.1n} {vdd})
rrst       rst_src  rst_n     50
rinp       vinp_src vinp      100
rinn       vinn_src vinn      100

* ==============================================================================
* Converter
* ==============================================================================

xadc       vinp vinn vref clk rst_n
+          code7 code6 code5 code4 code3 code2 code1 code0 valid vdd 0  flodex_adc

* Output pins loaded as by a decimator input and its wiring
xwcode7    code7  0 cparasitic c=20f
xwcode6    code6  0 cparasitic c=20f
xwcode5    code5  0 cparasitic c=20f
xwcode4    code4  0 cparasitic c=20f
xwcode3    code3  0 cparasitic c=20f
xwcode2    code2  0 cparasitic c=20f
xwcode1    code1  0 cparasitic c=20f
xwcode0    code0  0 cparasitic c=20f
xwvalid    valid  0 cparasitic c=20f
