* ------------------------------------------------------------------------------
* ota_loop_int_fails.spice  Two-pole filter core that fails in integration
* ------------------------------------------------------------------------------
* Each loop is a transconductor (gate on the cut net) into R C, a unity
* buffer and 1 kOhm back to the cut net, which the gate capacitance loads.
*   differential, each side: 100 / ((1 + s/p1) (1 + s/p2)), p1 = 100 kHz,
*     p2 = 10 MHz
*   common mode: 31.6 / ((1 + s/p1) (1 + s/p2)), p1 = 1 MHz, p2 = 50 MHz

.subckt flodex_filter topp topn vcm ibias frst rs int fb sel trk ka kb vdd vss
XMDP   xp       sump     vss      vss    sg13_lv_pmos gm=1m cg=15.9155p
R1P    xp       vss      100k
C1P    xp       vss      15.9155p
E1P    outp     vss      xp       vss    1
RSP    outp     sump     1k

XMDN   xn       sumn     vss      vss    sg13_lv_pmos gm=1m cg=15.9155p
R1N    xn       vss      100k
C1N    xn       vss      15.9155p
E1N    outn     vss      xn       vss    1
RSN    outn     sumn     1k

XMQ    xc       cmfb     vss      vss    sg13_lv_nmos gm=1m cg=3.18310p
R1C    xc       vss      31.6228k
C1C    xc       vss      5.03292p
E1C    back     vss      xc       vss    1
RSC    back     cmfb     1k
* Deliberate test fault: ln of a negative number is an ngspice error while
* int is high, so the integration runs fail.
BINT   nint     vss      V = ln(0.6 - v(int))
RINT   nint     vss      1k
.ends flodex_filter
