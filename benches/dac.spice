feedback_dac with its reference: DAC1 full scale and elements, DAC2 pulse and common mode

.param per=31.25n
.param half={per/2}

* supplies, vref through a 100 Ohm source, bias_en released at 10 ns
Vdd vdd 0 {vdd}
Vref vrefs 0 {vref}
Rvref vrefs vref 100
Ven en 0 pwl(0 0 10n 0 10.1n {vdd})
Venb enb 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
Ren en bias_en 50
Renb enb bias_enb 50

* 32 MHz clock, rising edges at k*per, 100 ps edges through 50 Ohm
Vclk clk 0 pulse(0 {vdd} 0 0.1n 0.1n {half-0.1n} {per})
Rclk clk clkg 50

* Selects move 2 ns after a rising edge. Cycles 12-15 at 1111, 16-19 at 0000,
* 20-23 at 1100, then one element alone for two cycles each: 24 sel0, 26 sel1,
* 28 sel2, 30 sel3.
Vs0 s0 0 pwl(0 0 {12*per+2n} 0 {12*per+2.1n} {vdd} {16*per+2n} {vdd} {16*per+2.1n} 0
+ {20*per+2n} 0 {20*per+2.1n} {vdd} {26*per+2n} {vdd} {26*per+2.1n} 0)
Vs1 s1 0 pwl(0 0 {12*per+2n} 0 {12*per+2.1n} {vdd} {16*per+2n} {vdd} {16*per+2.1n} 0
+ {20*per+2n} 0 {20*per+2.1n} {vdd} {24*per+2n} {vdd} {24*per+2.1n} 0
+ {26*per+2n} 0 {26*per+2.1n} {vdd} {28*per+2n} {vdd} {28*per+2.1n} 0)
Vs2 s2 0 pwl(0 0 {12*per+2n} 0 {12*per+2.1n} {vdd} {16*per+2n} {vdd} {16*per+2.1n} 0
+ {28*per+2n} 0 {28*per+2.1n} {vdd} {30*per+2n} {vdd} {30*per+2.1n} 0)
Vs3 s3 0 pwl(0 0 {12*per+2n} 0 {12*per+2.1n} {vdd} {16*per+2n} {vdd} {16*per+2.1n} 0
+ {30*per+2n} 0 {30*per+2.1n} {vdd})
Rs0 s0 sel0 50
Rs1 s1 sel1 50
Rs2 s2 sel2 50
Rs3 s3 sel3 50

Xref vref vbp vbn ibo1 ibo2 ibq vcm bias_en bias_enb vdd 0 reference
Xdut clkg sel0 sel1 sel2 sel3 i1p i1n i2p i2n vbp vbn bias_en bias_enb vdd 0 feedback_dac

* virtual grounds held at vdd/2 through 1 kOhm, current sensed into each output
Vvg vg 0 {vdd/2}
Rl1p vg l1p 1k
Rl1n vg l1n 1k
Rl2p vg l2p 1k
Rl2n vg l2n 1k
V1p i1p l1p 0
V1n i1n l1n 0
V2p i2p l2p 0
V2n i2n l2n 0
Cl1p l1p 0 0.5p
Cl1n l1n 0 0.5p
Cl2p l2p 0 0.2p
Cl2n l2n 0 0.2p

* bias loads as in the loop, on their own supply
Vddl vddl 0 {vdd}
XMo1 ibo1 ibo1 vddl vddl sg13_lv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMu1 ibo1 bias_en vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMg1 vddl ibo1 vddl vddl sg13_lv_pmos w=8u l=0.5u ng=1 m=12 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMo2 ibo2 ibo2 vddl vddl sg13_lv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMu2 ibo2 bias_en vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMg2 vddl ibo2 vddl vddl sg13_lv_pmos w=8u l=0.5u ng=1 m=12 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMoq ibq ibq vddl vddl sg13_lv_pmos w=6u l=1u ng=3 ad=0.76p as=1.52p pd=5.52u ps=11.0u
XMuq ibq bias_en vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XMgq vddl ibq vddl vddl sg13_lv_pmos w=54u l=1u ng=27 ad=10.2p as=10.8p pd=62u ps=66u
XCvcm vcm 0 cap_cmim w=73u l=73u

* replica of R_ref at vref, so i(Vcheck) is the ideal full scale per side
Echeck check 0 vref 0 1
Vcheck check checkr 0
XRcheck checkr 0 0 rppd w=2u l=154.5u b=0

.control
* cycle k starts at k*31.25 ns
set num_threads=1
save i(V1p) i(V1n) i(V2p) i(V2n) i(Vcheck) i(Vdd) vdd
tran 0.1n 1000n

* current out of the DAC into each virtual ground
let o1p = i(V1p)
let o1n = i(V1n)
let o2p = i(V2p)
let o2n = i(V2n)
let ideal = i(Vcheck)

* DAC1 at +2, -2 and 0, two full periods each
meas tran p_plus avg o1p from=406.25n to=468.75n
meas tran n_plus avg o1n from=406.25n to=468.75n
meas tran p_minus avg o1p from=531.25n to=593.75n
meas tran n_minus avg o1n from=531.25n to=593.75n
meas tran p_zero avg o1p from=656.25n to=718.75n
meas tran n_zero avg o1n from=656.25n to=718.75n
meas tran ifs avg ideal from=406.25n to=468.75n
let fs = (n_plus - p_plus - n_minus + p_minus)/4
let i1fs = fs*1e6
let i1err = (fs/ifs - 1)*100
let i1cm = (p_plus + n_plus + p_minus + n_minus + p_zero + n_zero)/6*1e6
let i1zero = (p_zero - n_zero)/2*1e6
echo "i1_fs_ua = $&i1fs"
echo "i1_gain_err_pct = $&i1err"
echo "i1_cm_ua = $&i1cm"
echo "i1_zero_ua = $&i1zero"

* DAC1 elements, each alone against code -2 over one period
let d1 = o1n - o1p
meas tran dall avg d1 from=562.5n to=593.75n
meas tran d0 avg d1 from=781.25n to=812.5n
meas tran d1u avg d1 from=843.75n to=875n
meas tran d2 avg d1 from=906.25n to=937.5n
meas tran d3 avg d1 from=968.75n to=1000n
let u0 = (d0 - dall)/4*1e6
let u1 = (d1u - dall)/4*1e6
let u2 = (d2 - dall)/4*1e6
let u3 = (d3 - dall)/4*1e6
let umean = (u0 + u1 + u2 + u3)/4
let e0 = (u0/umean - 1)*100
let e1 = (u1/umean - 1)*100
let e2 = (u2/umean - 1)*100
let e3 = (u3/umean - 1)*100
let worst = e0
if abs(e1) > abs(worst)
  let worst = e1
end
if abs(e2) > abs(worst)
  let worst = e2
end
if abs(e3) > abs(worst)
  let worst = e3
end
echo "dac1_unit0_ua = $&u0"
echo "dac1_unit1_ua = $&u1"
echo "dac1_unit2_ua = $&u2"
echo "dac1_unit3_ua = $&u3"
echo "dac1_unit_error_pct = $&worst"

* DAC1 switches on the falling edge of cycle 12
meas tran t1 when o1p=0 cross=1 td=375n
let i1dly = (t1 - 390.625e-9)*1e9
echo "i1_delay_ns = $&i1dly"

* DAC2 pulse around cycle 12, one half period at a time
* Timing is taken from 3 ns after the edge, past the clock feedthrough spike.
meas tran q_before integ o2p from=343.75n to=359.375n
meas tran q_first integ o2p from=375n to=390.625n
meas tran q_second integ o2p from=390.625n to=406.25n
meas tran q_after integ o2p from=406.25n to=421.875n
let area = (q_second - q_before)*1e15
let first = (q_first - q_before)*1e15
let after = (q_after - q_before)*1e15
let nominal = 8*0.29e-6*15.625e-9*1e15
let ratio = area/nominal
echo "dac2_area_fc = $&area"
echo "dac2_area_ratio = $&ratio"
echo "dac2_first_half_fc = $&first"
echo "dac2_after_fc = $&after"
meas tran peak max o2p from=390.625n to=406.25n
let halfpeak = peak/2
meas tran t2r when o2p=halfpeak rise=1 td=378n
meas tran t2f when o2p=halfpeak fall=1 td=391.625n
let start = (t2r - 375e-9)*1e9
let width = (t2f - t2r)*1e9
echo "dac2_start_ns = $&start"
echo "dac2_width_ns = $&width"

* DAC2 element against DAC1 element, from the flat part of the pulse,
* where all eight DAC2 units source into i2p and sink from i2n
let d2p = o2p - o2n
meas tran pulse avg d2p from=394n to=405n
let i2ratio = pulse/16/(fs/4)
echo "i2_ratio = $&i2ratio"

* DAC2 common-mode current into the last integrator's inputs, worst code
let c2 = (o2p + o2n)/2
meas tran c2plus avg c2 from=437.5n to=468.75n
meas tran c2minus avg c2 from=562.5n to=593.75n
meas tran c2zero avg c2 from=687.5n to=718.75n
meas tran c2pulse avg c2 from=394n to=405n
let cm2 = c2plus
if abs(c2minus) > abs(cm2)
  let cm2 = c2minus
end
if abs(c2zero) > abs(cm2)
  let cm2 = c2zero
end
if abs(c2pulse) > abs(cm2)
  let cm2 = c2pulse
end
let cm2n = cm2*1e9
echo "dac2_cm_na = $&cm2n"

* supply current of both cells with the clock running at code 0, and in power-down
meas tran idd avg i(Vdd) from=656.25n to=718.75n
meas tran iddpd avg i(Vdd) from=2n to=9n
let iddu = -idd*1e6
let iddpdu = -iddpd*1e6
echo "idd_ua = $&iddu"
echo "idd_pd_ua = $&iddpdu"
.endc
.end
