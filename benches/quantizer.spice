quantizer testbench: thresholds, hysteresis, decision time, ladder rails and supply current

.param ts=31.25n
.param enable=10n

* supplies and references
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd}
Vcmsource vcmsource 0 {vdd/2}
Rcm vcmsource vcm 50k
Ccm vcm 0 1p

* feedback_dac sinks I_ref = vref/R_ref from ib, R_ref the same rppd unit as the ladder
Vref rreftop 0 {vref}
XRref rreftop 0 0 rppd w=2u l=154.5u b=0
Bref ib 0 i = -i(Vref) * v(bias_en) / {vdd}

* power-down until bias_en, clkq from the first cycle after it
Vbias bias_en 0 pwl(0 0 {enable} 0 {enable+0.1n} {vdd})
Vbiasb bias_enb 0 pwl(0 {vdd} {enable} {vdd} {enable+0.1n} 0)
Vclkq clkq 0 pulse(0 {vdd} {ts} 0.1n 0.1n {ts/2-0.1n} {ts})

* Cycle count as a node, stepping over 0.5 ns at each falling edge of clkq, so
* every X_Q level below is held from one falling edge to the next.
Bcycle cycle 0 v = floor(time/{ts} + 0.5) - 1 + min(1, (time/{ts} + 0.5 - floor(time/{ts} + 0.5)) * {ts/0.5n})

* threshold run: 2 mV a cycle through +-24 mV about each threshold, up and then down
Bramp ramp 0 v = pwl(v(cycle), 0,-0.4, 13,-0.4, 14,-0.324, 38,-0.276, 39,-0.124,
+ 63,-0.076, 64,0.076, 88,0.124, 89,0.276, 113,0.324, 114,0.4, 115,0.4, 116,0.324,
+ 140,0.276, 141,0.124, 165,0.076, 166,-0.076, 190,-0.124, 191,-0.276, 215,-0.324,
+ 216,-0.4, 226,-0.4)

* decision run: 5 mV below, above and below each measured threshold, from cycle 14
Vtheta0 theta0 0 0
Vtheta1 theta1 0 0
Vtheta2 theta2 0 0
Vtheta3 theta3 0 0
Bdecide decide 0 v = -0.4 * pwl(v(cycle), 0,1, 13,1, 14,0, 25,0, 26,1, 40,1)
+ + v(theta0) * pwl(v(cycle), 0,0, 13,0, 14,1, 16,1, 17,0, 40,0)
+ + v(theta1) * pwl(v(cycle), 0,0, 16,0, 17,1, 19,1, 20,0, 40,0)
+ + v(theta2) * pwl(v(cycle), 0,0, 19,0, 20,1, 22,1, 23,0, 40,0)
+ + v(theta3) * pwl(v(cycle), 0,0, 22,0, 23,1, 25,1, 26,0, 40,0)
+ + pwl(v(cycle), 0,0, 13,0, 14,-5m, 15,5m, 16,-5m, 17,-5m, 18,5m, 19,-5m, 20,-5m, 21,5m, 22,-5m,
+ 23,-5m, 24,5m, 25,-5m, 26,0, 40,0)
Vmode mode 0 0
Bxdiff xdiff 0 v = v(mode) > 0.5 ? v(decide) : v(ramp)

* X_Q from the last op-amp, about 1 kOhm output impedance, C_F and wiring
Bxqp xqpsource 0 v = {vdd/2} + v(xdiff)/2
Bxqn xqnsource 0 v = {vdd/2} - v(xdiff)/2
Rxqp xqpsource xqp 1k
Rxqn xqnsource xqn 1k
Cxqp xqp 0 0.3p
Cxqn xqn 0 0.3p

Xdut xqp xqn clkq ib t0 t1 t2 t3 tb0 tb1 tb2 tb3 vqh vql vcm bias_en bias_enb vdd 0 quantizer

* loads: DAC3 inverter gates, wiring, logic input buffer
Ct0 t0 0 8f
Ct1 t1 0 8f
Ct2 t2 0 8f
Ct3 t3 0 8f
Ctb0 tb0 0 8f
Ctb1 tb1 0 8f
Ctb2 tb2 0 8f
Ctb3 tb3 0 8f
Xbuffer0 logic0 t0 vlogic 0 sg13g2_buf_1
Xbuffer1 logic1 t1 vlogic 0 sg13g2_buf_1
Xbuffer2 logic2 t2 vlogic 0 sg13g2_buf_1
Xbuffer3 logic3 t3 vlogic 0 sg13g2_buf_1

* latches start low, since a symmetric latch would otherwise solve to its metastable point
.ic v(t0)=0 v(t1)=0 v(t2)=0 v(t3)=0 v(tb0)=1 v(tb1)=1 v(tb2)=1 v(tb3)=1

.control
set num_threads=1
save v(xdiff) v(clkq) v(t0) v(t1) v(t2) v(t3) v(vqh) v(vql) v(vdd) i(Vdd)
tran 0.1n 6781.25n 0 0.5n

* power-down current before bias_en, and supply current over 64 cycles of the ramp
meas tran idle avg i(Vdd) from=2n to=9n > /dev/null
meas tran supply avg i(Vdd) from=1000n to=3000n > /dev/null
let pd_current_ua = -1e6 * idle
let idd_ua = -1e6 * supply

* rails from a discharged start, against 4 vref/3
let span = v(vqh) - v(vql)
meas tran span_250 find span at=260n > /dev/null
meas tran span_a find span at=110n > /dev/null
meas tran span_b find span at=185n > /dev/null
meas tran span_final find span at=1000n > /dev/null
let span_error_pct = 100 * abs(span_250 / (4 * 0.3 / 3) - 1)
let rail_tau_ns = 75 / ln(abs(span_final - span_a) / abs(span_final - span_b))

* The first level at or past a threshold is read in each direction. Their mean is
* the threshold within 1 mV, and half their difference is the hysteresis rounded up to 1 mV.
let half = v(vdd)[0] / 2
let nominal = vector(4) * 0.2 - 0.3
let threshold = vector(4)
let threshold_error_mv = 0
let hysteresis_mv = 0
let k = 0
while k < 4
  let up = (13.5 + 25 * k) * 31.25e-9
  let down = (190.5 - 25 * k) * 31.25e-9
  meas tran crossup find v(xdiff) when v(t$&k)=$&half rise=1 td=$&up > /dev/null
  meas tran crossdown find v(xdiff) when v(t$&k)=$&half fall=1 td=$&down > /dev/null
  let threshold[k] = (crossup + crossdown) / 2
  let error = 1000 * abs(threshold[k] - nominal[k])
  let hysteresis = 500 * (crossup - crossdown)
  if error > threshold_error_mv
    let threshold_error_mv = error
  end
  if hysteresis > hysteresis_mv
    let hysteresis_mv = hysteresis
  end
  let k = k + 1
end

echo "threshold_error_mv = $&threshold_error_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "span_error_pct = $&span_error_pct"
echo "rail_tau_ns = $&rail_tau_ns"
echo "idd_ua = $&idd_ua"
echo "pd_current_ua = $&pd_current_ua"

* decision run from a fresh start, overdrive 5 mV past the measured thresholds
let k = 0
while k < 4
  let level = threshold[k]
  alter vtheta$&k dc = $&level
  let k = k + 1
end
alter vmode dc = 1
tran 0.1n 843.75n 0 0.5n
let half = v(vdd)[0] / 2
let high = 0.9 * v(vdd)[0]
let low = 0.1 * v(vdd)[0]
let decision_ns = 0
let k = 0
while k < 4
  let risen = (15 + 3 * k) * 31.25e-9 - 2e-9
  let fallen = risen + 31.25e-9
  meas tran rise trig v(clkq) val=$&half rise=1 td=$&risen targ v(t$&k) val=$&high rise=1 td=$&risen > /dev/null
  meas tran fall trig v(clkq) val=$&half rise=1 td=$&fallen targ v(t$&k) val=$&low fall=1 td=$&fallen > /dev/null
  if 1e9 * rise > decision_ns
    let decision_ns = 1e9 * rise
  end
  if 1e9 * fall > decision_ns
    let decision_ns = 1e9 * fall
  end
  let k = k + 1
end

echo "decision_ns = $&decision_ns"
.endc
.end
