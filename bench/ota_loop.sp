Flodex OTA loop gain in its three filter configurations
* ------------------------------------------------------------------------------
* ota_loop.sp  OTA differential and common-mode loop stability
* ------------------------------------------------------------------------------

.include ../spice/flodex_bias.spice
.include ../spice/flodex_ota.spice

* One side of the filter network around the OTA, with the switch sizes and
* wire loads of flodex_filter. C3A is the capacitor being integrated, C3B the
* one being reset; the read switches stay open.
.subckt filter_half sum sumx out top vcm rst_on int_on fb_on vdd vss
XCF    sum     out     cap_cmim w=16.01u l=16.01u
XMFR   sum     rst_on  out     vss   sg13_lv_nmos w=4u  l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRD    out     drive   vss   rppd w=2u l=3u b=0
XMFB   drive   fb_on   top     vss   sg13_lv_nmos w=16u l=0.25u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XC1    c12s    c12t    cap_cmim w=18.21u l=18.21u
XC2    c12s    c12t    cap_cmim w=18.21u l=18.21u
XMRT   top     vss     c12t    vss   sg13_lv_nmos w=4u  l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRS   c12s    vss     vcm     vss   sg13_lv_nmos w=4u  l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMZT   c12t    rst_on  vcm     vss   sg13_lv_nmos w=2u  l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMZS   c12s    rst_on  vcm     vss   sg13_lv_nmos w=2u  l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIT   c12t    int_on  vcm     vss   sg13_lv_nmos w=8u  l=0.25u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
XMIS   c12s    int_on  sum     vss   sg13_lv_nmos w=8u  l=0.25u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
XC3A   c3as    c3at    cap_cmim w=18.21u l=18.21u
XMAT   top     vss     c3at    vss   sg13_lv_nmos w=2u  l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMAS   c3as    vss     vcm     vss   sg13_lv_nmos w=2u  l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMAIT  c3at    int_on  vcm     vss   sg13_lv_nmos w=4u  l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMAIS  c3as    int_on  sumx    vss   sg13_lv_nmos w=4u  l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XC3B   c3bs    c3bt    cap_cmim w=18.21u l=18.21u
XMBT   top     vss     c3bt    vss   sg13_lv_nmos w=2u  l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBS   c3bs    vss     vcm     vss   sg13_lv_nmos w=2u  l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBZT  c3bt    rst_on  vcm     vss   sg13_lv_nmos w=1u  l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBZS  c3bs    rst_on  vcm     vss   sg13_lv_nmos w=1u  l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBIS  c3bs    vss     sumx    vss   sg13_lv_nmos w=4u  l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XW1    sum     vss     cparasitic c=5f
XW2    out     vss     cparasitic c=10f
XW3    top     vss     cparasitic c=15f
.ends filter_half

* ==============================================================================
* Supplies, bias and configuration levels
* ==============================================================================

vdd    vdd      0        {vdd}
vrefs  vref_s   0        {vref}
rref   vref_s   vref     2
vins   vin_s    0        0.5
xbias  vref ibias vcm vdd 0                                       flodex_bias

* reset at first; the control part switches to integration, then drive
vrst   rst_on   0        {vdd}
vint   int_on   0        0
vfbon  fb_on    0        0
vfrst  frst_s   0        {vdd}
rfrst  frst_s   frst     50

* ==============================================================================
* OTA, network and loads
* ==============================================================================
* The OTA inputs are separate nodes (inp, inn) from the network's summing
* nodes (sump, sumn), joined by the injection sources.

xota   inn inp outp outn vcm ibias frst vdd 0                     flodex_ota
xhp    sump sumn outp topp vcm rst_on int_on fb_on vdd 0          filter_half
xhn    sumn sump outn topn vcm rst_on int_on fb_on vdd 0          filter_half

* Top plates: 256 units to bottom plates that track the input through the
* source impedance, and the CDAC wiring. The comparator input (two 16 um x
* 0.2 um PMOS gates with the tail off, about 30 fF) is taken as a wire load
* here, because its floating tail node stalls the operating point at ss.
XCTP   topp     botp     cap_cmim w=58.4u l=58.4u
XCTN   topn     botn     cap_cmim w=58.4u l=58.4u
rbotp  botp     vin_s    100
rbotn  botn     vin_s    100
xwtp   topp     0        cparasitic c=70f
xwtn   topn     0        cparasitic c=70f

* ==============================================================================
* Loop breaks
* ==============================================================================
* Differential: a series source and a shunt current at each OTA input
* (Middlebrook's double injection), driven in antiphase.

vzp    inp      sump     dc 0 ac 0
vzn    inn      sumn     dc 0 ac 0
izp    0        inp      dc 0 ac 0
izn    0        inn      dc 0 ac 0

* The summing nodes float while integrating and driving. Their DC level comes
* through a large L: the difference follows the outputs, the common mode sits
* at vcm as their charge holds it. rdcp and rdcn open this path in reset.
rdop   outp     ocm      1e9
rdon   outn     ocm      1e9
edcp   dcp      vcm      outp     ocm    1
edcn   dcn      vcm      outn     ocm    1
ldcp   dcp      dcp2     1e12
ldcn   dcn      dcn2     1e12
rdcp   dcp2     sump     1e12
rdcn   dcn2     sumn     1e12

* Common mode: the switched-capacitor CMFB is replaced by its continuous
* equivalent at the operating point. The sensing set stays on the outputs,
* and the refresh charge (vcm - ibias) that sets cmfb at DC is an E source
* behind a large L. For the common-mode runs the cmfb switch of the sensing
* set is held open through its gate, and the injection closes the loop.
ecm    cmdc     ibias    ocm      vcm    1
lcm    cmdc     xota.cmfb 1e12
rhla   xota.gatea 0      1e12
rhlb   xota.gateb 0      1e12
vca    xota.cmfb cza     dc 0 ac 0
rca    cza      xota.capa 1e12
vcb    xota.cmfb czb     dc 0 ac 0
rcb    czb      xota.capb 1e12
icm    0        xota.cmfb dc 0 ac 0

* Starting guesses for the operating point. Without them Newton stalls at ss,
* where the feedback aids above and the input common-mode path through the
* tail meet at -40 C.
.nodeset v(outp)=0.3 v(outn)=0.3 v(sump)=0.3 v(sumn)=0.3 v(inp)=0.3 v(inn)=0.3
.nodeset v(topp)=0.3 v(topn)=0.3 v(xota.cmfb)=0.35 v(xota.capa)=0.35 v(xota.capb)=0.35
.nodeset v(xota.firstp)=0.6 v(xota.firstn)=0.6 v(xota.foldp)=0.2 v(xota.foldn)=0.2
.nodeset v(xota.tail)=0.75 v(xota.vload)=0.65 v(xota.vbp)=0.62 v(xota.vcasn)=0.55
.nodeset v(xhp.c12s)=0.3 v(xhp.c12t)=0.3 v(xhp.c3as)=0.3 v(xhp.c3at)=0.3 v(xhp.c3bs)=0.3
.nodeset v(xhp.c3bt)=0.3 v(xhp.drive)=0.3 v(xhn.c12s)=0.3 v(xhn.c12t)=0.3 v(xhn.c3as)=0.3
.nodeset v(xhn.c3at)=0.3 v(xhn.c3bs)=0.3 v(xhn.c3bt)=0.3 v(xhn.drive)=0.3

* vntol is raised to 30 uV because the filter capacitors of the drive
* configuration float on switch leakage alone, and at ss the Newton steps on
* those nodes do not fall below about 10 uV. At the default the operating
* point ends in the transient fallback, whose state gives other margins.
.options rshunt=1e12 vntol=30u

.control
set num_threads=1
set ac_points = 141
set before = "$curplot"
op
strcmp op_fresh "$curplot" "$before"
if $op_fresh = 0
  echo "error: no operating point"
end
let vsupply = v(vdd)
set vhigh = "$&vsupply"
set cfg = 0
set dm_count = 0
set cm_count = 0

* Every AC run starts from a freshly read circuit. The operating point then
* never starts from the previous run's solution, which stalls Newton in the
* drive configuration.
* A failed AC run leaves the previous plot current, and a failed measure keeps
* its old value. Each run is therefore checked for a new plot of full length,
* and each measure starts from a value it can't return. A configuration prints
* a margin only when both of its runs and all their measures succeeded.
foreach name reset integration drive
  set dm_ok = 1
  set cm_ok = 1

  * runs: differential voltage and current injection, then common mode
  foreach run 1 2 3 4
    reset
    if $cfg > 0
      alter vrst dc = 0
      alter vfrst dc = 0
      alter rdcp = 1m
      alter rdcn = 1m
    end
    if $cfg = 1
      alter vint dc = $vhigh
    end
    if $cfg = 2
      alter vfbon dc = $vhigh
    end
    set before = "$curplot"

    if $run = 1
      alter @vzp[acmag] = 0.5
      alter @vzn[acmag] = -0.5
      ac dec 20 1k 10g
      strcmp fresh "$curplot" "$before"
      if $fresh = 0
        set dm_ok = 0
      else
        if length(frequency) < $ac_points
          set dm_ok = 0
        end
        let tv = -(v(sump) - v(sumn))/(v(inp) - v(inn))
        set vplot = $curplot
      end
    end
    if $run = 2
      alter @izp[acmag] = 0.5
      alter @izn[acmag] = -0.5
      ac dec 20 1k 10g
      strcmp fresh "$curplot" "$before"
      if $fresh = 0
        set dm_ok = 0
      else
        if length(frequency) < $ac_points
          set dm_ok = 0
        end
      end
      if $dm_ok = 1
        let ti = (i(vzp) - i(vzn))/((0.5 - i(vzp)) - (-0.5 - i(vzn)))
        let tdm = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
        let dm_db = db(tdm)
        let dm_ph = 180/pi*cph(tdm)
        let dm_ugf = -1
        let dm_phu = 1e9
        let dm_low = 1e9
        meas ac dm_ugf when dm_db=0 fall=1
        meas ac dm_phu find dm_ph when dm_db=0 fall=1
        meas ac dm_low find dm_db at=1k
        if dm_ugf <= 0 or dm_phu = 1e9 or dm_low = 1e9
          set dm_ok = 0
        end
      end
      if $dm_ok = 1
        let dm_pm = 180 + dm_phu - 360*floor((360 + dm_phu)/360)
        let dm_mhz = dm_ugf/1e6
        echo "dm_ugf_{$name}_mhz = $&dm_mhz"
        echo "dm_phase_margin_{$name}_deg = $&dm_pm"
        if $cfg = 0
          echo "dc_gain_db = $&dm_low"
        end
        if $dm_count = 0
          set dm_worst = "$&dm_pm"
        end
        if dm_pm < $dm_worst
          set dm_worst = "$&dm_pm"
        end
        let count = $dm_count + 1
        set dm_count = "$&count"
      else
        echo "error: differential runs of the $name configuration failed"
      end
    end

    * common mode, loop opened at the cmfb switch of the sensing set
    if $run = 3
      if $cfg = 0
        alter rhla = 100
        alter rca = 1m
        alter @vca[acmag] = 1
        ac dec 20 1k 10g
        strcmp fresh "$curplot" "$before"
        if $fresh <> 0
          let cv = -v(xota.capa)/v(xota.cmfb)
        end
      else
        alter rhlb = 100
        alter rcb = 1m
        alter @vcb[acmag] = 1
        ac dec 20 1k 10g
        strcmp fresh "$curplot" "$before"
        if $fresh <> 0
          let cv = -v(xota.capb)/v(xota.cmfb)
        end
      end
      if $fresh = 0
        set cm_ok = 0
      else
        if length(frequency) < $ac_points
          set cm_ok = 0
        end
        set cplot = $curplot
      end
    end
    if $run = 4
      alter @icm[acmag] = 1
      if $cfg = 0
        alter rhla = 100
        alter rca = 1m
        ac dec 20 1k 10g
        strcmp fresh "$curplot" "$before"
        if $fresh <> 0
          let ci = i(vca)/(1 - i(vca))
        end
      else
        alter rhlb = 100
        alter rcb = 1m
        ac dec 20 1k 10g
        strcmp fresh "$curplot" "$before"
        if $fresh <> 0
          let ci = i(vcb)/(1 - i(vcb))
        end
      end
      if $fresh = 0
        set cm_ok = 0
      else
        if length(frequency) < $ac_points
          set cm_ok = 0
        end
      end
      if $cm_ok = 1
        let tcm = ({$cplot}.cv*ci - 1)/({$cplot}.cv + ci + 2)
        let cm_db = db(tcm)
        let cm_ph = 180/pi*cph(tcm)
        let cm_ugf = -1
        let cm_phu = 1e9
        meas ac cm_ugf when cm_db=0 fall=1
        meas ac cm_phu find cm_ph when cm_db=0 fall=1
        if cm_ugf <= 0 or cm_phu = 1e9
          set cm_ok = 0
        end
      end
      if $cm_ok = 1
        let cm_pm = 180 + cm_phu - 360*floor((360 + cm_phu)/360)
        let cm_mhz = cm_ugf/1e6
        echo "cm_ugf_{$name}_mhz = $&cm_mhz"
        echo "cm_phase_margin_{$name}_deg = $&cm_pm"
        if $cm_count = 0
          set cm_worst = "$&cm_pm"
        end
        if cm_pm < $cm_worst
          set cm_worst = "$&cm_pm"
        end
        let count = $cm_count + 1
        set cm_count = "$&count"
      else
        echo "error: common-mode runs of the $name configuration failed"
      end
    end
  end
  let next = $cfg + 1
  set cfg = "$&next"
end

if $op_fresh <> 0 and $dm_count = 3
  echo "dm_phase_margin_deg = $dm_worst"
end
if $op_fresh <> 0 and $cm_count = 3
  echo "cm_phase_margin_deg = $cm_worst"
end
.endc

.end
