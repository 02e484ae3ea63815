Wake-up of both integrators from power-down with the bias as it comes, reset held, comparators not clocked

* supplies and controls, real edges through 50 Ohm
vdd vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 50
venable enable_source 0 pwl(0 0 100n 0 100.1n {vdd})
renable enable_source enable 50
xenable bias_en enable vdd 0 sg13g2_buf_2
xenableb bias_enb enable vdd 0 sg13g2_inv_2
vrelease release_source 0 pwl(0 0 537.5n 0 537.6n {vdd})
rrelease release_source release 50
xreset reset release vdd 0 sg13g2_inv_2
xresetb resetb release vdd 0 sg13g2_buf_2

* input, 0.3 V differential through 100 Ohm a side
vinp sourcep 0 {vdd/2+0.15}
vinn sourcen 0 {vdd/2-0.15}
rsourcep sourcep vinp 100
rsourcen sourcen vinn 100

* bias, gate lines, vcm and the DAC3 rails from their own cells, from a
* discharged start; the DACs hold two elements on, as the logic does in reset
xreference vref vbp vbn ibo1 ibo2 ibq vcm bias_en bias_enb vdd 0 reference
vlow low 0 0
vhigh high 0 {vdd}
xdac clkg high low high low vg1p vg1n vg2p vg2n vbp vbn bias_en bias_enb vdd 0 feedback_dac

* The DAC's latches are clocked from pd release on, as in the loop, so DAC2b
* holds DAC2a's select. Left unclocked, DAC2b kept its start-up state, whose
* 1.2 uA into the last virtual grounds the reset's series resistors turn into
* an offset of X_Q.
vclock clock_source 0 pulse(0 {vdd} 15.6n 100p 100p 15.5n 31.25n)
rclock clock_source clkg 50
xquantizer xqp xqn low ibq t0 t1 t2 t3 tb0 tb1 tb2 tb3 vqh vqup vqmid vqdown vql vcm vref bias_en bias_enb vdd 0 quantizer

* integrators
xfirst vinp vinn x1p x1n vg1p vg1n vcm ibo1 reset resetb bias_en bias_enb vdd 0 first_integrator
xlast x1p x1n xqp xqn vg2p vg2n rp rn gp gn d3p d3n
+ vcm ibo2 reset resetb bias_en bias_enb vdd 0 last_integrator

* both sample-and-hold banks track X_Q and neither drives, as in reset
xsampler xqp xqn vcm high low low high high low low high t0 t1 t2 t3
+ vqh vqup vqmid vqdown vql rp rn gp gn d3p d3n vdd 0 enhancement_sampler

* after a long power-down, with the quantizer's latches resolved
.ic v(t0)=0 v(t1)=0 v(t2)=0 v(t3)=0 v(tb0)={vdd} v(tb1)={vdd} v(tb2)={vdd} v(tb3)={vdd}

.control
set num_threads=1
save vcm x1p x1n xqp xqn vqh vql
tran 0.1n 570n 0 1n

let x1_error = (v(x1p)+v(x1n))/2-v(vcm)
let xq_error = (v(xqp)+v(xqn))/2-v(vcm)

* settling: the last time before reset release that either common mode is
* more than 20 mV off vcm, from bias_en
let outside = ((abs(x1_error) gt 0.02) + (abs(xq_error) gt 0.02) gt 0) * (time lt 537.5n)
let outside_time = outside*time
meas tran last_outside max outside_time
let settle_ns = (last_outside-100n)*1e9
echo "settle_ns = $&settle_ns"
meas tran x1_error_release find x1_error at=532n
meas tran xq_error_release find xq_error at=532n
let x1_cm_error_mv = abs(x1_error_release)*1e3
let xq_cm_error_mv = abs(xq_error_release)*1e3
echo "x1_cm_error_mv = $&x1_cm_error_mv"
echo "xq_cm_error_mv = $&xq_cm_error_mv"

* X_Q in reset, which the loop starts from
let xq_difference = v(xqp)-v(xqn)
meas tran xq_difference_release find xq_difference at=532n
let xq_release_mv = abs(xq_difference_release)*1e3
echo "xq_release_mv = $&xq_release_mv"

* integrating after release: +0.3 V into 2 x 20 kOhm and 2 pF makes x1 fall
* at 7.5 V/us at tt
let x1_difference = v(x1p)-v(x1n)
meas tran x1_485 find x1_difference at=547n
meas tran x1_505 find x1_difference at=567n
let x1_fall_v_per_us = (x1_485-x1_505)/0.02
echo "x1_fall_v_per_us = $&x1_fall_v_per_us"

rusage totcputime
.endc
.end
