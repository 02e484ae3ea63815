Wake-up of both integrators from power-down, reset held, no DAC

* supplies and controls
vdd vdd 0 {vdd}
ven bias_en 0 pwl 0 0 100n 0 100.2n {vdd}
venb bias_enb 0 pwl 0 {vdd} 100n {vdd} 100.2n 0
vreset reset 0 pwl 0 {vdd} 350n {vdd} 350.2n 0
vresetb resetb 0 pwl 0 0 350n 0 350.2n {vdd}

* bias sinks of feedback_dac, on with bias_en
gib1 ib1 0 bias_en 0 {10u/vdd}
gib2 ib2 0 bias_en 0 {10u/vdd}

* vcm and the DAC3 rails come up with bias_en through about 30 ns
vcmsource cmsource 0 pwl 0 0 100n 0 100.2n {vdd/2}
rcm cmsource vcm 30k
ccm vcm 0 1p
vqhsource qhsource 0 pwl 0 0 100n 0 100.2n {vdd/2+0.2}
rqh qhsource vqh 30k
cqh vqh 0 1p
vqlsource qlsource 0 pwl 0 0 100n 0 100.2n {vdd/2-0.2}
rql qlsource vql 30k
cql vql 0 1p
ebank bank 0 vcm 0 1

* input, 0.3 V differential through 100 Ohm a side
vinp sourcep 0 {vdd/2+0.15}
vinn sourcen 0 {vdd/2-0.15}
rsourcep sourcep vinp 100
rsourcen sourcen vinn 100

xfirst vinp vinn x1p x1n vgp vgn vcm ib1 reset resetb bias_en bias_enb vdd 0 first_integrator
cwirep x1p 0 20f
cwiren x1n 0 20f

xlast x1p x1n xqp xqn wgp wgn rp rn gp gn vqh vqh vql vql vql vql vqh vqh
+ vcm ib2 reset resetb bias_en bias_enb vdd 0 last_integrator

* DAC output capacitance, estimate
cdac1p vgp 0 50f
cdac1n vgn 0 50f
cdac2p wgp 0 20f
cdac2n wgn 0 20f

* load of X_Q: comparator inputs and the tracking bank through its switch
ccompp xqp 0 20f
ccompn xqn 0 20f
rtrackp xqp trackp 1k
rtrackn xqn trackn 1k
ctrackp trackp bank 2p
ctrackn trackn bank 2p

* holding bank between rp and gp, switches of 1 kOhm
rholdtopp rp holdtopp 1k
rholdtopn rn holdtopn 1k
choldp holdtopp holdbotp 2p
choldn holdtopn holdbotn 2p
rholdbotp holdbotp gp 1k
rholdbotn holdbotn gn 1k
rleakp gp bank 1e9
rleakn gn bank 1e9

* Bias lines and rails start discharged, as after a long power-down. The
* signal nodes are left to the operating point, which puts them at the input
* level through R_in, where a long power-down leaves them.
.ic v(vcm)=0 v(vqh)=0 v(vql)=0 v(ib1)=0 v(ib2)=0
+ v(xfirst.xamp.nb)=0 v(xfirst.xamp.ns)=0 v(xfirst.xamp.cm)=0
+ v(xlast.xamp.nb)=0 v(xlast.xamp.ns)=0 v(xlast.xamp.cm)=0

.control
set num_threads=1
save vdd#branch vcm x1p x1n xqp xqn
tran 0.1n 600n 0 0.5n

let idd_ua = -i(vdd)*1e6
meas tran pd_current_ua avg idd_ua from=50n to=95n
let x1_error = (v(x1p)+v(x1n))/2-v(vcm)
let xq_error = (v(xqp)+v(xqn))/2-v(vcm)

* settling: the last time before reset release that either common mode is
* more than 20 mV off vcm
let outside = ((abs(x1_error) gt 0.02) + (abs(xq_error) gt 0.02) gt 0) * (time lt 350n)
let outside_time = outside*time
meas tran last_outside max outside_time
let settle_ns = (last_outside-100n)*1e9
echo "settle_ns = $&settle_ns"
meas tran x1_error_340 find x1_error at=340n
meas tran xq_error_340 find xq_error at=340n
let x1_cm_error_mv = x1_error_340*1e3
let xq_cm_error_mv = xq_error_340*1e3
echo "x1_cm_error_mv = $&x1_cm_error_mv"
echo "xq_cm_error_mv = $&xq_cm_error_mv"

* integrating after release, 0.3 V into 2 x 20 kOhm and 2 pF
let x1_difference = v(x1p)-v(x1n)
meas tran x1_360 find x1_difference at=360n
meas tran x1_380 find x1_difference at=380n
let x1_slope_v_per_us = (x1_380-x1_360)/0.02
echo "x1_slope_v_per_us = $&x1_slope_v_per_us"
echo "pd_current_ua = $&pd_current_ua"
rusage totcputime
.endc
.end
