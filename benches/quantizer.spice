quantizer testbench: thresholds, hysteresis, decision time, ladder span and its loops

.param ts=31.25n

* Gear at the default reltol let numerical noise flip decisions a few mV from the threshold at fast.
.option reltol=1e-4

* supplies and references
Vdd vdd 0 {vdd}
Vddq vddq 0 {vdd}
Vref vref 0 {vref}
Vground vground 0 {vdd/2}
Vlow low 0 0

* Phases as the clocking cell makes them at tt, rising edges at (n + 1/2) ts:
* track off 0.5 ns after the edge, clkq 1 ns after it, drive from 1 ns, track from
* 0.6 ns after the falling edge. The cell itself is left out to keep the bench short.
* Bias comes up at cycle 2 from a discharged start, and clkq runs from cycle 12.
* force holds the bias on for the operating point of the loop analyses.
Vbias biassource 0 pwl(0 0 {2*ts+0.3n} 0 {2*ts+0.4n} {vdd})
Vforce force 0 0
Bbias bias_en 0 v = v(biassource) + v(force)*(v(vdd) - v(biassource))
Bbiasb bias_enb 0 v = v(vdd) - v(bias_en)
Vclkq clkqsource 0 pulse(0 {vdd} {12.5*ts+1n} 100p 100p {ts/2-100p} {ts})
Rclkq clkqsource clkq 200
Vtrka trka 0 pulse(0 {vdd} {ts+0.6n} 100p 100p {ts/2-0.2n} {2*ts})
Vtrkab trkab 0 pulse({vdd} 0 {ts+0.6n} 100p 100p {ts/2-0.2n} {2*ts})
Vdrva drva 0 pulse(0 {vdd} {1.5*ts+1n} 100p 100p {ts-0.5n} {2*ts})
Vdrvab drvab 0 pulse({vdd} 0 {1.5*ts+1n} 100p 100p {ts-0.5n} {2*ts})
Vtrkb trkb 0 pulse(0 {vdd} {2*ts+0.6n} 100p 100p {ts/2-0.2n} {2*ts})
Vtrkbb trkbb 0 pulse({vdd} 0 {2*ts+0.6n} 100p 100p {ts/2-0.2n} {2*ts})
Vdrvb drvb 0 pulse(0 {vdd} {2.5*ts+1n} 100p 100p {ts-0.5n} {2*ts})
Vdrvbb drvbb 0 pulse({vdd} 0 {2.5*ts+1n} 100p 100p {ts-0.5n} {2*ts})

* bias block as in the top level, for vcm and ibq, with its DAC clock held low
Xreference vref vbp vbn ibo1 ibo2 ibq vcm bias_en bias_enb vdd 0 reference
Xdac low low low low low vground vground vground vground vbp vbn bias_en bias_enb vdd 0 feedback_dac

* Cycle count, stepping over 0.5 ns at each falling clock edge, so a level
* set for cycle n holds from n ts to (n + 1) ts.
Bcycle cycle 0 v = floor(time/{ts}) - 1 + min(1, (time/{ts} - floor(time/{ts})) * {ts/0.5n})

* Schedule
* Codes first: -2, -1, 0, +1 and +2 for two cycles each, then 0 and +2, then -2 and +2,
* in turn, for eight cycles each. Then each threshold at vcm - 60 mV, vcm and vcm + 60 mV:
* a settling cycle at the ladder value, a successive-approximation search of seven
* decisions, and 5 mV below, above and below the result. At vcm a ramp in 2 mV steps
* from 5 mV below the result to 5 mV above and back follows, for the hysteresis.
Bnominal nominal 0 v = pwl(v(cycle),
+ 0,0, 13,0, 14,-0.4, 15,-0.4, 16,-0.2, 17,-0.2, 18,0, 19,0,
+ 20,0.2, 21,0.2, 22,0.4, 23,0.4, 24,0, 25,0.4, 26,0, 27,0.4,
+ 28,0, 29,0.4, 30,0, 31,0.4, 32,-0.4, 33,0.4, 34,-0.4, 35,0.4,
+ 36,-0.4, 37,0.4, 38,-0.4, 39,0.4, 40,-0.3, 84,-0.3, 85,-0.1, 129,-0.1,
+ 130,0.1, 174,0.1, 175,0.3, 220,0.3)
Boffset offset 0 v = pwl(v(cycle),
+ 0,0, 48,0, 49,-0.005, 50,0.005, 51,-0.005, 52,0, 59,0, 60,-0.005,
+ 61,0.005, 62,-0.005, 63,-0.005, 64,-0.003, 65,-0.001, 66,0.001, 67,0.003, 68,0.005,
+ 69,0.003, 70,0.001, 71,-0.001, 72,-0.003, 73,-0.005, 74,0, 81,0, 82,-0.005,
+ 83,0.005, 84,-0.005, 85,0, 93,0, 94,-0.005, 95,0.005, 96,-0.005, 97,0,
+ 104,0, 105,-0.005, 106,0.005, 107,-0.005, 108,-0.005, 109,-0.003, 110,-0.001, 111,0.001,
+ 112,0.003, 113,0.005, 114,0.003, 115,0.001, 116,-0.001, 117,-0.003, 118,-0.005, 119,0,
+ 126,0, 127,-0.005, 128,0.005, 129,-0.005, 130,0, 138,0, 139,-0.005, 140,0.005,
+ 141,-0.005, 142,0, 149,0, 150,-0.005, 151,0.005, 152,-0.005, 153,-0.005, 154,-0.003,
+ 155,-0.001, 156,0.001, 157,0.003, 158,0.005, 159,0.003, 160,0.001, 161,-0.001, 162,-0.003,
+ 163,-0.005, 164,0, 171,0, 172,-0.005, 173,0.005, 174,-0.005, 175,0, 183,0,
+ 184,-0.005, 185,0.005, 186,-0.005, 187,0, 194,0, 195,-0.005, 196,0.005, 197,-0.005,
+ 198,-0.005, 199,-0.003, 200,-0.001, 201,0.001, 202,0.003, 203,0.005, 204,0.003, 205,0.001,
+ 206,-0.001, 207,-0.003, 208,-0.005, 209,0, 216,0, 217,-0.005, 218,0.005, 219,-0.005,
+ 220,-0.005)
Bshift shift 0 v = pwl(v(cycle),
+ 0,0, 39,0, 40,-0.06, 51,-0.06, 52,0, 73,0, 74,0.06, 84,0.06,
+ 85,-0.06, 96,-0.06, 97,0, 118,0, 119,0.06, 129,0.06, 130,-0.06, 141,-0.06,
+ 142,0, 163,0, 164,0.06, 174,0.06, 175,-0.06, 186,-0.06, 187,0, 208,0,
+ 209,0.06, 220,0.06)
Bstep step 0 v = pwl(v(cycle),
+ 0,0, 41,0, 42,0.016, 43,0.008, 44,0.004, 45,0.002, 46,0.002, 47,0.001,
+ 48,0.0005, 49,0, 52,0, 53,0.016, 54,0.008, 55,0.004, 56,0.002, 57,0.002,
+ 58,0.001, 59,0.0005, 60,0, 74,0, 75,0.016, 76,0.008, 77,0.004, 78,0.002,
+ 79,0.002, 80,0.001, 81,0.0005, 82,0, 86,0, 87,0.016, 88,0.008, 89,0.004,
+ 90,0.002, 91,0.002, 92,0.001, 93,0.0005, 94,0, 97,0, 98,0.016, 99,0.008,
+ 100,0.004, 101,0.002, 102,0.002, 103,0.001, 104,0.0005, 105,0, 119,0, 120,0.016,
+ 121,0.008, 122,0.004, 123,0.002, 124,0.002, 125,0.001, 126,0.0005, 127,0, 131,0,
+ 132,0.016, 133,0.008, 134,0.004, 135,0.002, 136,0.002, 137,0.001, 138,0.0005, 139,0,
+ 142,0, 143,0.016, 144,0.008, 145,0.004, 146,0.002, 147,0.002, 148,0.001, 149,0.0005,
+ 150,0, 164,0, 165,0.016, 166,0.008, 167,0.004, 168,0.002, 169,0.002, 170,0.001,
+ 171,0.0005, 172,0, 176,0, 177,0.016, 178,0.008, 179,0.004, 180,0.002, 181,0.002,
+ 182,0.001, 183,0.0005, 184,0, 187,0, 188,0.016, 189,0.008, 190,0.004, 191,0.002,
+ 192,0.002, 193,0.001, 194,0.0005, 195,0, 209,0, 210,0.016, 211,0.008, 212,0.004,
+ 213,0.002, 214,0.002, 215,0.001, 216,0.0005, 217,0, 220,0)
Breset reset 0 v = pwl(v(cycle),
+ 0,0, 40,0, 41,1, 42,0, 51,0, 52,1, 53,0, 73,0,
+ 74,1, 75,0, 85,0, 86,1, 87,0, 96,0, 97,1, 98,0,
+ 118,0, 119,1, 120,0, 130,0, 131,1, 132,0, 141,0, 142,1,
+ 143,0, 163,0, 164,1, 165,0, 175,0, 176,1, 177,0, 186,0,
+ 187,1, 188,0, 208,0, 209,1, 210,0, 220,0)
Bsarmask sarmask 0 v = pwl(v(cycle),
+ 0,0, 41,0, 42,1, 51,1, 52,0, 53,1, 73,1, 74,0,
+ 75,1, 84,1, 85,0, 86,0, 87,1, 96,1, 97,0, 98,1,
+ 118,1, 119,0, 120,1, 129,1, 130,0, 131,0, 132,1, 141,1,
+ 142,0, 143,1, 163,1, 164,0, 165,1, 174,1, 175,0, 176,0,
+ 177,1, 186,1, 187,0, 188,1, 208,1, 209,0, 210,1, 220,1)
Bselect0 select0 0 v = pwl(v(cycle),
+ 0,0, 39,0, 40,1, 84,1, 85,0, 220,0)
Bselect1 select1 0 v = pwl(v(cycle),
+ 0,0, 84,0, 85,1, 129,1, 130,0, 220,0)
Bselect2 select2 0 v = pwl(v(cycle),
+ 0,0, 129,0, 130,1, 174,1, 175,0, 220,0)
Bselect3 select3 0 v = pwl(v(cycle),
+ 0,0, 174,0, 175,1, 220,1)


* Search. After each decision the level moves by the step, down if the comparator
* under test went high. The steps add up to 33.5 mV and overlap by 1.5 mV, so a
* decision disturbed by that much is corrected by the later ones.
Vgate gate 0 pulse(0 1 {ts/2+5n} 0.2n 0.2n 7.8n {ts})
Bselected selected 0 v = v(select0)*v(t0) + v(select1)*v(t1) + v(select2)*v(t2) + v(select3)*v(t3)
Bsearch 0 search i = v(gate)*(1p*v(step)/8n*(1 - 2*v(selected)/v(vdd)) - 1m*v(reset)*v(search))
Csearch search 0 1p
Rsearch search 0 1e12
Blevel level 0 v = v(nominal) + v(offset) + v(sarmask)*v(search)

* X_Q from the last op-amp: 300 Ohm and 1.3 pF a side match its closed-loop
* output impedance above 100 MHz (schematic, opamp with the last integrator's sizes)
Bxqp xqpsource 0 v = v(vcm) + v(shift) + v(level)/2
Bxqn xqnsource 0 v = v(vcm) + v(shift) - v(level)/2
XRxqp xqpsource xqp 0 rppd w=2u l=2.05u b=0
XRxqn xqnsource xqn 0 rppd w=2u l=2.05u b=0
XCxqp xqp 0 cap_cmim w=29.4u l=29.4u
XCxqn xqn 0 cap_cmim w=29.4u l=29.4u
Cwirep xqp 0 15f
Cwiren xqn 0 15f

Xdut xqp xqn clkq ibq t0 t1 t2 t3 tb0 tb1 tb2 tb3 vqh vqup vqmid vqdown vql vcm vref bias_en bias_enb vddq 0 quantizer

* loads as in the loop: the sampler's banks and DAC3, the G1 network, the logic's input bridge
Xsampler xqp xqn vcm trka trkab drva drvab trkb trkbb drvb drvbb t0 t1 t2 t3
+ vqh vqup vqmid vqdown vql rp rn gp gn d3p d3n vdd 0 enhancement_sampler
XRgp d3p rp 0 rppd w=0.5u l=26.8u b=0
XRgn d3n rn 0 rppd w=0.5u l=26.8u b=0
XCgp1 gp vground cap_cmim w=7.4u l=7.4u
XCgp2 gp vground cap_cmim w=7.4u l=7.4u
XCgp3 gp vground cap_cmim w=7.4u l=7.4u
XCgn1 gn vground cap_cmim w=7.4u l=7.4u
XCgn2 gn vground cap_cmim w=7.4u l=7.4u
XCgn3 gn vground cap_cmim w=7.4u l=7.4u
.model bench_to_digital adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
Abridge [t3 t2 t1 t0] [dt3 dt2 dt1 dt0] bench_to_digital
Ct0 t0 0 5f
Ct1 t1 0 5f
Ct2 t2 0 5f
Ct3 t3 0 5f

* test currents for the loop analyses
Ifollow 0 xdut.follow dc 0 ac 0
Irail 0 vqh dc 0 ac 0
Idrive 0 xdut.drive dc 0 ac 0
Isense 0 xdut.xref dc 0 ac 0

* latches start low, since a symmetric latch would otherwise solve to its metastable point
.ic v(t0)=0 v(t1)=0 v(t2)=0 v(t3)=0 v(tb0)=1 v(tb1)=1 v(tb2)=1 v(tb3)=1

.control
set num_threads=1

* loops at the operating point, bias on
alter vforce dc = 1
op
let middle_mv = 1000 * (v(vqmid) - v(vcm))
echo "middle_mv = $&middle_mv"

* Both loops are read from the admittance matrix between two of their nodes, with
* nothing broken. The return difference is det(Y) / (y11 y22), or det(Z) / (z11 z22).
alter ifollow acmag=1
ac dec 20 1e3 3e9
alter ifollow acmag=0
alter irail acmag=1
ac dec 20 1e3 3e9
alter irail acmag=0
let v1a = ac1.v(xdut.follow)
let v2a = ac1.v(vqh)
let v1b = ac2.v(xdut.follow)
let v2b = ac2.v(vqh)
let det = v1a*v2b - v1b*v2a
let loop = det/(v1a*v2b) - 1
let loop_mag = mag(loop)
let loop_phase = cph(loop)*180/pi
meas ac ladder_ugf when loop_mag=1 fall=last
meas ac ladder_phase find loop_phase at=ladder_ugf
let ladder_pm_deg = 180 + ladder_phase
let ladder_pm_deg = ladder_pm_deg - 360*floor((ladder_pm_deg + 180)/360)
echo "ladder_pm_deg = $&ladder_pm_deg"

alter idrive acmag=1
ac dec 20 1e3 3e9
alter idrive acmag=0
alter isense acmag=1
ac dec 20 1e3 3e9
alter isense acmag=0
let v1a = ac3.v(xdut.drive)
let v2a = ac3.v(xdut.xref)
let v1b = ac4.v(xdut.drive)
let v2b = ac4.v(xdut.xref)
let det = v1a*v2b - v1b*v2a
let loop = det/(v1a*v2b) - 1
let loop_mag = mag(loop)
let loop_phase = cph(loop)*180/pi
meas ac sink_ugf when loop_mag=1 fall=last
meas ac sink_phase find loop_phase at=sink_ugf
let sink_pm_deg = 180 + sink_phase
let sink_pm_deg = sink_pm_deg - 360*floor((sink_pm_deg + 180)/360)
echo "sink_pm_deg = $&sink_pm_deg"
alter vforce dc = 0

* schedule run from power-down
save v(level) v(offset) v(search) v(clkq) v(bias_en) v(t0) v(t1) v(t2) v(t3) v(vqh) v(vql) v(vcm) v(vdd) v(xdut.tap3) v(xdut.tap1) v(xdut.tapm1) v(xdut.tapm3) i(vddq)
tran 0.1n 6875n 0 1n
rusage totcputime

let half = v(vdd)[0]/2
let nominal = 4*0.3/3
meas tran enabled when v(bias_en)=$&half rise=1

* power-down current before bias_en, quantizer supply over the code cycles
meas tran idle avg i(vddq) from=10n to=60n
meas tran supply avg i(vddq) from=440n to=1250n
let pd_current_ua = -1e6*idle
let idd_ua = -1e6*supply
echo "pd_current_ua = $&pd_current_ua"
echo "idd_ua = $&idd_ua"

* span from the discharged start
let span = v(vqh) - v(vql)
let span_error = abs(span/nominal - 1)
meas tran settled when span_error=0.01 fall=1
let ladder_settle_ns = 1e9*(settled - enabled)
echo "ladder_settle_ns = $&ladder_settle_ns"
let probe = enabled + 437.5n
meas tran span_start find span at=$&probe
let span_error_pct = 100*abs(span_start/nominal - 1)
echo "span_start_pct = $&span_error_pct"

* settled under each static code, at the end of its two cycles
let worst = 0
let code = 0
while code < 5
  let probe = (16 + 2*code)*31.25e-9 - 1n
  meas tran span_code find span at=$&probe
  let error = 100*abs(span_code/nominal - 1)
  if error > worst
    let worst = error
  end
  let code = code + 1
end
echo "span_static_pct = $&worst"
if worst > span_error_pct
  let span_error_pct = worst
end

* codes changing every cycle, read 1 ns after each decision and at each cycle's end
let worst = 0
let cycle = 24
while cycle < 40
  let probe = (cycle + 0.5)*31.25e-9 + 2n
  meas tran span_edge find span at=$&probe
  let error = 100*abs(span_edge/nominal - 1)
  if error > worst
    let worst = error
  end
  let probe = (cycle + 1)*31.25e-9 - 1n
  meas tran span_edge find span at=$&probe
  let error = 100*abs(span_edge/nominal - 1)
  if error > worst
    let worst = error
  end
  let cycle = cycle + 1
end
echo "span_toggle_pct = $&worst"
if worst > span_error_pct
  let span_error_pct = worst
end
echo "span_error_pct = $&span_error_pct"

* Thresholds, the search result against the ladder's own tap difference. A
* result at the end of the search range means the threshold lies outside it, and
* the failed measure below then voids the run. Each decision 5 mV past the result
* must come within 10 ns of clkq, or it is another edge, and the run is void too.
let lower_outer = v(xdut.tapm3) - v(xdut.tap3)
let lower_inner = v(xdut.tapm1) - v(xdut.tap1)
let upper_inner = v(xdut.tap1) - v(xdut.tapm1)
let upper_outer = v(xdut.tap3) - v(xdut.tapm3)
compose tests values 49 60 82 94 105 127 139 150 172 184 195 217
compose ramps values 0 63 0 0 108 0 0 153 0 0 198 0
let high = 0.9*v(vdd)[0]
let low = 0.1*v(vdd)[0]
let found = 1
let threshold = vector(12)
let threshold_error_mv = 0
let hysteresis_mv = 0
let decision_ns = 0
let offset_mv = 0
let b = 0
while b < 12
  let k = floor(b/3)
  let test = tests[b]
  let probe = (test + 0.5)*31.25e-9 - 1n
  meas tran result find v(search) at=$&probe
  if abs(result) > 33e-3
    let found = 0
    meas tran outside find v(nowhere) at=$&probe
    let outside_used = outside
  end
  if k eq 0
    meas tran reference find lower_outer at=$&probe
  end
  if k eq 1
    meas tran reference find lower_inner at=$&probe
  end
  if k eq 2
    meas tran reference find upper_inner at=$&probe
  end
  if k eq 3
    meas tran reference find upper_outer at=$&probe
  end
  let threshold[b] = 0.2*k - 0.3 + result
  let error = 1000*(threshold[b] - reference)
  if abs(error) > threshold_error_mv
    let threshold_error_mv = abs(error)
  end
  if b - 3*k eq 1
    if abs(error) > abs(offset_mv)
      let offset_mv = error
    end
  end

  let risen = (test + 1.5)*31.25e-9 - 2n
  let fallen = risen + 31.25e-9
  meas tran rise trig v(clkq) val=$&half rise=1 td=$&risen targ v(t$&k) val=$&high rise=1 td=$&risen
  meas tran fall trig v(clkq) val=$&half rise=1 td=$&fallen targ v(t$&k) val=$&low fall=1 td=$&fallen
  if rise > 10n
    let found = 0
    meas tran late find v(nowhere) at=$&risen
    let late_used = late
  end
  if fall > 10n
    let found = 0
    meas tran late find v(nowhere) at=$&fallen
    let late_used = late
  end
  if 1e9*rise > decision_ns
    let decision_ns = 1e9*rise
  end
  if 1e9*fall > decision_ns
    let decision_ns = 1e9*fall
  end

  let ramp = ramps[b]
  if ramp > 0
    let up_start = ramp*31.25e-9
    let up_end = (ramp + 6)*31.25e-9
    let down_end = (ramp + 11)*31.25e-9
    meas tran upflip when v(t$&k)=$&half rise=1 td=$&up_start
    meas tran downflip when v(t$&k)=$&half fall=1 td=$&up_end
    if upflip > up_end
      let found = 0
      meas tran unflipped find v(nowhere) at=$&up_end
      let unflipped_used = unflipped
    end
    if downflip > down_end
      let found = 0
      meas tran unflipped find v(nowhere) at=$&down_end
      let unflipped_used = unflipped
    end
    meas tran upper find v(offset) at=$&upflip
    meas tran lower find v(offset) at=$&downflip
    let hysteresis = 500*(upper - lower)
    if hysteresis > hysteresis_mv
      let hysteresis_mv = hysteresis
    end
  end
  let b = b + 1
end

if found > 0.5
  echo "threshold_error_mv = $&threshold_error_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
  echo "decision_ns = $&decision_ns"
  echo "offset_mv = $&offset_mv"
  let value = 1000*threshold[1]
  echo "threshold0_mv = $&value"
  let value = 1000*threshold[4]
  echo "threshold1_mv = $&value"
  let value = 1000*threshold[7]
  echo "threshold2_mv = $&value"
  let value = 1000*threshold[10]
  echo "threshold3_mv = $&value"
end
.endc
.end
