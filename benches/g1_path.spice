G1 path testbench: gain and pole of the enhancement path for steps of the DAC3 code

.param ts=31.25n
.param edge=100p
.param settle=2n

* supplies and bench inputs
vsupply vdd 0 {vdd}
vreference vref 0 {vref}
vclock clocksource 0 pulse(0 {vdd} 0 {edge} {edge} {ts/2-edge} {ts})
rclock clocksource clk 50
vpowerdown pd 0 0
vbias lbias 0 pwl(0 0 5n 0 {5n+edge} {vdd})
vrelease lreset_n 0 pwl(0 0 {7*ts+2n} 0 {7*ts+2n+edge} {vdd})
vrun lrun 0 {vdd}
vselhigh lsel_high 0 {vdd}
vsellow lsel_low 0 0

* Clocking, bias and the ladder rails from their own cells. The whole bench
* starts from power-down, since the operating point with the bias on finds the
* last op-amp latched low. The comparators are not clocked, because only the
* ladder is needed.
xclock clk pd clkg clkq trka trkab drva drvab trkb trkbb drvb drvbb
+ lbias lreset_n lrun lsel_high lsel_high lsel_low lsel_low
+ bias_en bias_enb reset resetb sel0 sel1 sel2 sel3 vdd 0 clocking
xreference vref vbp vbn ibo1 ibo2 ibq vcm bias_en bias_enb vdd 0 reference
xdac clkg sel0 sel1 sel2 sel3 vg1p vg1n vg2p vg2n vbp vbn bias_en bias_enb vdd 0 feedback_dac
xquantizer xheldp xheldn codelow ibq qt0 qt1 qt2 qt3 qtb0 qtb1 qtb2 qtb3 vqh vqup vqmid vqdown vql vcm vref bias_en bias_enb vdd 0 quantizer

* DAC1 goes into the first integrator's virtual ground
vfirst vfirst 0 {vdd/2}
rfirstp vg1p vfirst 1k
rfirstn vg1n vfirst 1k

* Held X_Q at the sampler, from the last op-amp's output impedance. The
* sampler sees a constant X_Q, so every change of e comes from the code.
vheld heldsource 0 {vdd/2}
rheldp heldsource xheldp 1k
rheldn heldsource xheldn 1k
cheldp xheldp 0 0.3p
cheldn xheldn 0 0.3p

* Thermometer code from the SR latches, 2 ns after the rising edge. The
* code is 0 (two ones), +1 from cycle 12, -1 from cycle 17 and 0 from cycle 22.
.param up={12*ts+settle}
.param down={17*ts+settle}
.param back={22*ts+settle}
vcode1 code1 0 pwl(0 {vdd} {down} {vdd} {down+edge} 0 {back} 0 {back+edge} {vdd})
vcode2 code2 0 pwl(0 0 {up} 0 {up+edge} {vdd} {down} {vdd} {down+edge} 0)
vhigh codehigh 0 {vdd}
vlow codelow 0 0
rt0 codehigh t0 1k
rt1 code1 t1 1k
rt2 code2 t2 1k
rt3 codelow t3 1k

* the path
xsampler xheldp xheldn vcm trka trkab drva drvab trkb trkbb drvb drvbb t0 t1 t2 t3
+ vqh vqup vqmid vqdown vql rp rn gp gn d3p d3n vdd 0 enhancement_sampler
xlast vcm vcm xqp xqn vg2p vg2n rp rn gp gn d3p d3n
+ vcm ibo2 reset resetb bias_en bias_enb vdd 0 last_integrator

* X_Q load: comparator inputs and the tracking bank through its switch
ccomparep xqp 0 20f
ccomparen xqn 0 20f
rtrackp xqp trackp 1k
rtrackn xqn trackn 1k
ctrackp trackp vcm 2p
ctrackn trackn vcm 2p

.save v(xqp) v(xqn) v(rp) v(rn) v(gp) v(gn) v(d3p) v(d3n)

.control
set num_threads=1
tran 50p 850n 0 0.2n
rusage totcpu
let xq = v(xqp) - v(xqn)
let rpn = v(rp) - v(rn)
let gpn = v(gp) - v(gn)
let level = v(d3p) - v(d3n)

* X_Q at each rising edge
let xq_edge = vector(28) * 0
let cycle = 9
while cycle < 28
  let instant = cycle * 31.25e-9
  meas tran sample find xq at=$&instant
  let xq_edge[cycle] = sample
  let cycle = cycle + 1
end

* The op-amp's offset drives a current through R1, so X_Q drifts at a
* constant rate. It is taken from the three periods before the first step.
let drift = (xq_edge[12] - xq_edge[9]) / 3

* response per period to each step of the DAC3 level, in units of the step
let steps = vector(3) * 0
let steps[0] = 12
let steps[1] = 17
let steps[2] = 22
let codes = vector(4) * 0
let codes[1] = 1
let codes[2] = -1
let span = 5
let response = vector(5) * 0
let gain_sum = 0
let first_sum = 0
let cross = 0
let square = 0
let settled_worst = 1
let network_sum = 0
let index = 0
while index < 3
  let start = steps[index]
  let before = start * 31.25e-9 + 1e-9
  let after = (start + 1) * 31.25e-9
  meas tran level_before find level at=$&before
  meas tran level_after find level at=$&after
  let change = level_after - level_before
  let m = 0
  while m < span
    let response[m] = -(xq_edge[start+m+1] - xq_edge[start+m] - drift) / change
    let m = m + 1
  end
  print response
  let gain_sum = gain_sum + mean(response) * span
  let first_sum = first_sum + response[0]

* share of the network alone: the change of gp - gn over the same periods
  let begin = start * 31.25e-9
  let finish = (start + span) * 31.25e-9
  meas tran state_begin find gpn at=$&begin
  meas tran state_end find gpn at=$&finish
  let network_sum = network_sum + (state_end - state_begin) / change
  let m = 0
  while m < 4
    let cross = cross + response[m] * response[m+1]
    let square = square + response[m] * response[m]
    let m = m + 1
  end

* rp - rn over the drive period of the step, against the DAC3 level
  let begin = start * 31.25e-9 + 2.5e-9
  let finish = (start + 1) * 31.25e-9
  meas tran rp_begin find rpn at=$&begin
  meas tran rp_end find rpn at=$&finish
  let target = level_after
  let settled = (rp_end - rp_begin) / (target - rp_begin)
  if settled < settled_worst
    let settled_worst = settled
  end
  let index = index + 1
end
let g1_gain = gain_sum / 3
let g1_first = first_sum / 3
let g1_pole = cross / square
let g1_network = network_sum / 3
let rp_settled = settled_worst
let drift_mv = drift * 1000
echo "g1_gain = $&g1_gain"
echo "g1_pole = $&g1_pole"
echo "g1_first = $&g1_first"
echo "rp_settled = $&rp_settled"
echo "g1_network = $&g1_network"
echo "drift_mv = $&drift_mv"
.endc
.end
