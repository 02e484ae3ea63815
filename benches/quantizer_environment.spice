* Quantizer bench environment: supplies, phases, bias, the search, X_Q source and loads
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
