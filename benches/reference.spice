feedback_dac reference: loop gain, current, noise and wake-up

* supplies and reference, vref through a 100 Ohm source
Vdd vdd 0 {vdd}
Vref vrefs 0 dc {vref} ac 0
Rvref vrefs vref 100

* bias_en released at 20 ns for the wake-up transient, held on for op, ac and noise
Ven en 0 dc {vdd} pwl(0 0 20n 0 20.1n {vdd})
Venb enb 0 dc 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
Ren en bias_en 50
Renb enb bias_enb 50

* clock parked low, selects at code 0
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

* DAC outputs into virtual grounds held at vdd/2
Vvg vg 0 {vdd/2}
Rl1p vg i1p 1k
Rl1n vg i1n 1k
Rl2p vg i2p 1k
Rl2n vg i2n 1k
Cl1p i1p 0 0.5p
Cl1n i1n 0 0.5p
Cl2p i2p 0 0.2p
Cl2n i2n 0 0.2p

* far-end PMOS diodes of the op-amp and quantizer bias inputs
XMl1 ibo1 ibo1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl2 ibo2 ibo2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl3 ibq ibq vdd vdd sg13_lv_pmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
Cl3 ibo1 vdd 0.5p
Cl4 ibo2 vdd 0.5p
Cl5 ibq vdd 0.5p
Cvcm vcm 0 0.2p

Xdut vref clkg sel0 sel1 sel2 sel3 i1p i1n i2p i2n ibo1 ibo2 ibq vcm bias_en bias_enb vdd 0 feedback_dac

* loop breaks at the sense wires, Middlebrook double injection
Vbrk1 xdut.xs xdut.x dc 0 ac 0
Ibrk1 0 xdut.x dc 0 ac 0
Vbrk2 xdut.ds xdut.d dc 0 ac 0
Ibrk2 0 xdut.d dc 0 ac 0

* The slow corner's operating point needs more Newton iterations than the default.
.option itl1=1000 rshunt=1e12
.nodeset v(xdut.vbp)={vdd-0.75} v(xdut.vbn)=0.49 v(xdut.x)={vref} v(xdut.y)={2*vref}
+ v(xdut.d)={vdd/2} v(vcm)={vdd/2} v(xdut.da)=0.42 v(xdut.db)={vdd-0.65}

* replica of R_ref at the same voltage, so i(Echeck) is I_ref at this corner
Echeck check 0 xdut.x 0 1
XRcheck check 0 0 rppd w=2u l=154.5u b=0

.control
set num_threads=1

op
let iref = -i(Echeck)*1e6
let offset = (v(xdut.x) - v(vref))*1e3
echo "iref_ua = $&iref"
echo "offset_mv = $&offset"

* reference amplifier loop
alter Vbrk1 ac=1
ac dec 40 10k 1g
let tv = -v(xdut.x)/v(xdut.xs)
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
let tv2 = -v(xdut.d)/v(xdut.ds)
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
noise v(xdut.x) Vref dec 10 100 10meg
setplot noise4
let inz = inoise_spectrum*1e9
let n100k = inz[30]
let n10k = inz[20]
let n1k = inz[10]
echo "noise_nv = $&n100k"
echo "noise_10k_nv = $&n10k"
echo "noise_1k_nv = $&n1k"
alter Vref ac=0

* wake-up from power-down, every line starting at its rail
tran 0.2n 900n
let vbpf = v(xdut.vbp)[length(time)-1]
let vbnf = v(xdut.vbn)[length(time)-1]
let vcmf = v(vcm)[length(time)-1]
let e1f = v(ibo1)[length(time)-1]
let e2f = v(ibo2)[length(time)-1]
let eqf = v(ibq)[length(time)-1]
* error in parts of the line's distance from the rail it starts at
let ep = abs(v(xdut.vbp) - vbpf)/(v(vdd) - vbpf)
let en = abs(v(xdut.vbn) - vbnf)/vbnf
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
let settle = (tmax - 20.1e-9)*1e9
let settlep = (tp - 20.1e-9)*1e9
let settlen = (tn - 20.1e-9)*1e9
let settleb = (tq - 20.1e-9)*1e9
let settlecm = (tcm - 20.1e-9)*1e9
echo "settle_ns = $&settle"
echo "settle_vbp_ns = $&settlep"
echo "settle_vbn_ns = $&settlen"
echo "settle_ibq_ns = $&settleb"
echo "settle_vcm_ns = $&settlecm"
meas tran idd avg i(Vdd) from=800n to=900n
let iddu = -idd*1e6
echo "idd_total_ua = $&iddu"
.endc
.end
