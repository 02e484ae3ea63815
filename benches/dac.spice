feedback_dac: DAC1 full scale, DAC2 pulse, retiming and supply current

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

* selects move 2 ns after the rising edge: cycles 12-15 at 1111, 16-19 at 0000, 20-23 at 1100
Vs01 s01 0 pwl(0 0 {12*per+2n} 0 {12*per+2.1n} {vdd} {16*per+2n} {vdd} {16*per+2.1n} 0
+ {20*per+2n} 0 {20*per+2.1n} {vdd})
Vs23 s23 0 pwl(0 0 {12*per+2n} 0 {12*per+2.1n} {vdd} {16*per+2n} {vdd} {16*per+2.1n} 0)
Rs0 s01 sel0 50
Rs1 s01 sel1 50
Rs2 s23 sel2 50
Rs3 s23 sel3 50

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

* far-end PMOS diodes of the bias outputs, on their own supply
Vddl vddl 0 {vdd}
Vq vddl q 0
Vo1 vddl o1 0
XMl1 ibo1 ibo1 o1 o1 sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl2 ibo2 ibo2 vddl vddl sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl3 ibq ibq q q sg13_lv_pmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
Cvcm vcm 0 0.2p

Xdut vref clkg sel0 sel1 sel2 sel3 i1p i1n i2p i2n ibo1 ibo2 ibq vcm bias_en bias_enb vdd 0 feedback_dac

* replica of R_ref at vref, so i(Vcheck) is the ideal full scale per side
Echeck check 0 vref 0 1
Vcheck check checkr 0
XRcheck checkr 0 0 rppd w=2u l=154.5u b=0

.control
* cycle k starts at k*31.25 ns
set num_threads=1
tran 0.1n 750n

* current out of the DAC into each virtual ground
let o1p = i(V1p)
let o1n = i(V1n)
let o2p = i(V2p)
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

* supply current with the clock running at code 0, and in power-down
meas tran idd avg i(Vdd) from=656.25n to=718.75n
meas tran iddpd avg i(Vdd) from=2n to=9n
meas tran iq avg i(Vq) from=656.25n to=718.75n
meas tran io1 avg i(Vo1) from=656.25n to=718.75n
let iddu = -idd*1e6
let iddpdu = -iddpd*1e6
let iqu = iq*1e6
let io1u = io1*1e6
echo "idd_ua = $&iddu"
echo "idd_pd_ua = $&iddpdu"
echo "ibq_ua = $&iqu"
echo "ibo1_ua = $&io1u"
.endc
.end
