reference: loop gains, offset, noise, wake-up and power-down

* supplies, vref through a 100 Ohm source
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Vref vrefs 0 dc {vref} ac 0
Rvref vrefs vref 100

* bias_en released at 100 ns for the wake-up transient, held on for op, ac and noise
Ven en 0 dc {vdd} pwl(0 0 100n 0 100.1n {vdd})
Venb enb 0 dc 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
Ren en bias_en 50
Renb enb bias_enb 50

Xref vref vbp vbn ibo1 ibo2 ibq vcm bias_en bias_enb vdd 0 reference

* DACs on the gate lines, clock parked low, selects at code 0
Xdac clkg sel0 sel1 sel2 sel3 i1p i1n i2p i2n vbp vbn bias_en bias_enb vdd 0 feedback_dac
Vclk clk 0 0
Rclk clk clkg 50
Vs0 s0 0 {vdd}
Vs1 s1 0 {vdd}
Vs2 s2 0 0
Vs3 s3 0 0
Rs0 s0 sel0 50
Rs1 s1 sel1 50
Rs2 s2 sel2 50
Rs3 s3 sel3 50
Vvg vg 0 {vdd/2}
Rl1p vg i1p 1k
Rl1n vg i1n 1k
Rl2p vg i2p 1k
Rl2n vg i2n 1k
Cl1p i1p 0 0.5p
Cl1n i1n 0 0.5p
Cl2p i2p 0 0.2p
Cl2n i2n 0 0.2p

* op-amp bias inputs: diode, power-down pull-up and the gates of its mirrors
XMo1 ibo1 ibo1 vddl vddl sg13_lv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMu1 ibo1 bias_en vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMg1 vddl ibo1 vddl vddl sg13_lv_pmos w=8u l=0.5u ng=1 m=12 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMo2 ibo2 ibo2 vddl vddl sg13_lv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMu2 ibo2 bias_en vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMg2 vddl ibo2 vddl vddl sg13_lv_pmos w=8u l=0.5u ng=1 m=12 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Cw1 ibo1 0 50f
Cw2 ibo2 0 50f

* quantizer bias input: diode, pull-up, ladder and sink mirrors
XMoq ibq ibq vddl vddl sg13_lv_pmos w=6u l=1u ng=3 ad=0.76p as=1.52p pd=5.52u ps=11.0u
XMuq ibq bias_en vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XMgq vddl ibq vddl vddl sg13_lv_pmos w=54u l=1u ng=27 ad=10.2p as=10.8p pd=62u ps=66u
Cwq ibq 0 50f

* vcm loads: CMFB reference gates of both op-amps, the ladder loop's input and
* the idle sample-and-hold banks (8 pF to X_Q, which starts at 0 V and is
* brought to vcm by the last op-amp's CMFB once its bias is there)
XMc1 vddl vcm cs1 0 sg13_lv_nmos w=8u l=0.5u ng=1 m=4 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Rc1 cs1 0 100k
XMcq vddl vcm csq 0 sg13_lv_nmos w=8u l=2u ng=2 ad=1.52p as=2.28p pd=9.52u ps=14.28u
Rcq csq 0 100k
Bxq xqs 0 v = v(vcm)*min(1, max(0, (time - 150n)/100n))
Rxq xqs xq 1k
XCbank xq vcm cap_cmim w=73u l=73u
Cwcm vcm 0 50f

* loop breaks at the sense wires, Middlebrook double injection
Vbrk1 xref.xs xref.x dc 0 ac 0
Ibrk1 0 xref.x dc 0 ac 0
Vbrk2 xref.ds xref.d dc 0 ac 0
Ibrk2 0 xref.d dc 0 ac 0
Vbrk3 xref.vcms vcm dc 0 ac 0
Ibrk3 0 vcm dc 0 ac 0

* The slow corner's operating point needs more Newton iterations than the default.
* The folding nodes and the vcm buffer's nodes are set as well, because an
* operating point that fails falls back silently to the power-down state, and
* larger folding sinks and keep devices in the buffer were seen to fail.
.option itl1=1000 rshunt=1e12
.nodeset v(vbp)={vdd-0.75} v(vbn)=0.49 v(xref.x)={vref} v(xref.y)={2*vref}
+ v(xref.d)={vdd/2} v(vcm)={vdd/2} v(xref.db)={vdd-0.65} v(xref.md)={vdd-0.75}
+ v(xref.sd)=0.27 v(xref.fa)=0.17 v(xref.fb)=0.17
+ v(xref.vdiv)={vdd/2} v(xref.bufa)={vdd-0.6} v(xref.bufb)={vdd-0.6} v(xref.bufn)={vdd/2} v(xref.vtail)=0.3

* replica of R_ref at the same voltage, so i(Echeck) is I_ref at this corner
Echeck check 0 xref.x 0 1
XRcheck check 0 0 rppd w=2u l=154.5u b=0

.control
set num_threads=1

op
let iref = -i(Echeck)*1e6
let offset = (v(xref.x) - v(vref))*1e3
let vcmerr = (v(vcm)/(v(vdd)/2) - 1)*100
echo "iref_ua = $&iref"
echo "offset_mv = $&offset"
echo "vcm_error_pct = $&vcmerr"

* reference amplifier loop
alter Vbrk1 ac=1
ac dec 40 10k 1g
let tv = -v(xref.x)/v(xref.xs)
alter Vbrk1 ac=0
alter Ibrk1 ac=1
ac dec 40 10k 1g
let tif = -i(Vbrk1)
let ti = (1 - tif)/tif
let t1 = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let t1db = db(t1)
let t1ph = 180/pi*cph(t1)
meas ac ugf when t1db=0 fall=1
meas ac phu find t1ph when t1db=0 fall=1
meas ac dcgain find t1db at=10k
let pm = 180 + phu
let ugfm = ugf/1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugfm"
echo "loop_gain_db = $&dcgain"
alter Ibrk1 ac=0

* sink-line amplifier loop
alter Vbrk2 ac=1
ac dec 40 10k 1g
let tv2 = -v(xref.d)/v(xref.ds)
alter Vbrk2 ac=0
alter Ibrk2 ac=1
ac dec 40 10k 1g
let tif2 = -i(Vbrk2)
let ti2 = (1 - tif2)/tif2
let t2 = (ac3.tv2*ti2 - 1)/(ac3.tv2 + ti2 + 2)
let t2db = db(t2)
let t2ph = 180/pi*cph(t2)
meas ac ugf2 when t2db=0 fall=1
meas ac phu2 find t2ph when t2db=0 fall=1
let pm2 = 180 + phu2
let ugf2m = ugf2/1e6
echo "pm_sink_deg = $&pm2"
echo "ugf_sink_mhz = $&ugf2m"
alter Ibrk2 ac=0

* amplifier noise, referred to vref
alter Vref ac=1
noise v(xref.x) Vref dec 10 100 10meg
setplot noise4
let inz = inoise_spectrum*1e9
let n100k = inz[30]
let n10k = inz[20]
let n1k = inz[10]
echo "noise_nv = $&n100k"
echo "noise_10k_nv = $&n10k"
echo "noise_1k_nv = $&n1k"
alter Vref ac=0

* vcm buffer loop
alter Vbrk3 ac=1
ac dec 40 10k 1g
let tv3 = -v(vcm)/v(xref.vcms)
alter Vbrk3 ac=0
alter Ibrk3 ac=1
ac dec 40 10k 1g
let tif3 = -i(Vbrk3)
let ti3 = (1 - tif3)/tif3
let t3 = (ac5.tv3*ti3 - 1)/(ac5.tv3 + ti3 + 2)
let t3db = db(t3)
let t3ph = 180/pi*cph(t3)
meas ac ugf3 when t3db=0 fall=1
meas ac phu3 find t3ph when t3db=0 fall=1
meas ac dcgain3 find t3db at=10k
let pm3 = 180 + phu3
let ugf3m = ugf3/1e6
echo "pm_vcm_deg = $&pm3"
echo "ugf_vcm_mhz = $&ugf3m"
echo "loop_gain_vcm_db = $&dcgain3"
alter Ibrk3 ac=0

* wake-up from power-down, every line starting at its rail
save vdd vref vbp vbn ibo1 ibo2 ibq vcm xref.x xref.d xref.biasp xref.biasn
+ xdac.vbp2 xdac.vbn2 vdd#branch
tran 0.2n 1000n
let vbpf = v(vbp)[length(time)-1]
let vbnf = v(vbn)[length(time)-1]
let vcmf = v(vcm)[length(time)-1]
let e1f = v(ibo1)[length(time)-1]
let e2f = v(ibo2)[length(time)-1]
let eqf = v(ibq)[length(time)-1]
let bpf = v(xref.biasp)[length(time)-1]
let bnf = v(xref.biasn)[length(time)-1]
let p2f = v(xdac.vbp2)[length(time)-1]
let n2f = v(xdac.vbn2)[length(time)-1]

* error in parts of the line's distance from the rail it starts at
let ep = abs(v(vbp) - vbpf)/(v(vdd) - vbpf)
let en = abs(v(vbn) - vbnf)/vbnf
let eo1 = abs(v(ibo1) - e1f)/(v(vdd) - e1f)
let eo2 = abs(v(ibo2) - e2f)/(v(vdd) - e2f)
let eq = abs(v(ibq) - eqf)/(v(vdd) - eqf)
let ecm = abs(v(vcm) - vcmf)/vcmf
meas tran tp when ep=1e-3 cross=last
meas tran tn when en=1e-3 cross=last
meas tran to1 when eo1=1e-3 cross=last
meas tran to2 when eo2=1e-3 cross=last
meas tran tq when eq=1e-3 cross=last
meas tran tcm when ecm=1e-3 cross=last
let tmax = tp
if tn > tmax
  let tmax = tn
end
if to1 > tmax
  let tmax = to1
end
if to2 > tmax
  let tmax = to2
end
if tq > tmax
  let tmax = tq
end
if tcm > tmax
  let tmax = tcm
end
let settle = (tmax - 100.1e-9)*1e9
let settlep = (tp - 100.1e-9)*1e9
let settlen = (tn - 100.1e-9)*1e9
let settleb = (tq - 100.1e-9)*1e9
let settlecm = (tcm - 100.1e-9)*1e9
echo "settle_ns = $&settle"
echo "settle_vbp_ns = $&settlep"
echo "settle_vbn_ns = $&settlen"
echo "settle_ibq_ns = $&settleb"
echo "settle_vcm_ns = $&settlecm"

* DAC2 gate lines, to 1 %
let ep2 = abs(v(xdac.vbp2) - p2f)/(v(vdd) - p2f)
let en2 = abs(v(xdac.vbn2) - n2f)/n2f
meas tran tp2 when ep2=1e-2 cross=last
meas tran tn2 when en2=1e-2 cross=last
let settlep2 = (tp2 - 100.1e-9)*1e9
let settlen2 = (tn2 - 100.1e-9)*1e9
echo "settle_vbp2_1pct_ns = $&settlep2"
echo "settle_vbn2_1pct_ns = $&settlen2"

* start-up of each loop to 1 %, the reference against vref, the others
* against their own final value; vcm at its first arrival, since the banks'
* charge moves it again later
let eref = abs(v(xref.x) - v(vref))/v(vref)
let esink = abs(v(vbn) - vbnf)/vbnf
let ebp = abs(v(xref.biasp) - bpf)/(v(vdd) - bpf)
let ebn = abs(v(xref.biasn) - bnf)/bnf
meas tran tsr when eref=1e-2 cross=last
meas tran tss when esink=1e-2 cross=last
meas tran tsbp when ebp=1e-2 cross=last
meas tran tsbn when ebn=1e-2 cross=last
meas tran tsvcm when ecm=1e-2 cross=1
let startref = (tsr - 100.1e-9)*1e9
let startsink = (tss - 100.1e-9)*1e9
let startbias = (tsbp - 100.1e-9)*1e9
if tsbn > tsbp
  let startbias = (tsbn - 100.1e-9)*1e9
end
let finalref = abs(v(xref.x)[length(time)-1]/v(vref)[length(time)-1] - 1)*100
let finalsink = (v(xref.d)[length(time)-1] - vcmf)*1e3
echo "start_reference_ns = $&startref"
echo "start_sink_ns = $&startsink"
echo "start_bias_ns = $&startbias"
let startvcm = (tsvcm - 100.1e-9)*1e9
echo "start_vcm_ns = $&startvcm"
echo "start_reference_final_pct = $&finalref"
echo "sink_offset_mv = $&finalsink"

* vcm while the banks' X_Q side comes up, from its first arrival within 3 %
let vcmlow = vcmf*0.97
meas tran tcm3 when v(vcm)=vcmlow cross=1
meas tran vcmmin min v(vcm) from=tcm3 to=1000n
meas tran vcmmax max v(vcm) from=tcm3 to=1000n
let dip = (vcmf - vcmmin)/vcmf*100
let bump = (vcmmax - vcmf)/vcmf*100
let wake = dip
if bump > dip
  let wake = bump
end
let vcmset = (vcmf/(v(vdd)[length(time)-1]/2) - 1)*100
echo "vcm_wake_dip_pct = $&dip"
echo "vcm_wake_bump_pct = $&bump"
echo "vcm_wake_pct = $&wake"
echo "vcm_settled_pct = $&vcmset"

* current of both cells, before release and once settled
meas tran ipd avg i(Vdd) from=50n to=100n
meas tran idd avg i(Vdd) from=900n to=1000n
let ipdu = -ipd*1e6
let iddu = -idd*1e6
echo "pd_current_ua = $&ipdu"
echo "idd_total_ua = $&iddu"
.endc
.end
