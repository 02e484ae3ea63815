* Whole-circuit bench environment: sources, loads and start state

.include ../cells/praxel.spice

* KLU is some 20 % faster on this netlist, and no .noise runs here. A charge
* tolerance of 100 fC instead of 10 fC cut the CPU time of a dc run by a
* third with the same codes, X_Q spread and errors. With the earlier two-pair
* comparators it gave wrong codes, so code_errors is watched at every corner.
* Trapezoidal integration, reltol 2e-3 and a clock without breakpoints each
* stopped on a time step in some runs.
* In power-down x1, both last virtual grounds, X_Q and the reset switches'
* middle nodes float, and with the extracted last integrator the operating
* point failed on a singular matrix at slow (mismatch sample 2). 1 TOhm from
* every node to ground defines them and moves no figure by more than a
* picoampere.
* abstol 0.1 pA and gmin 10 pS: two runs stopped on a time step about 1 ns
* after a rising edge, where the comparators regenerate, at the same time
* point whatever the charge tolerance. Each ran through with these, at 3 to
* 4 % more CPU and with the same figures (doc/notes/integrator-reset-phase-margin.md).
.option klu chgtol=1e-13 rshunt=1e12 abstol=1e-13 gmin=1e-11

.param ts=31.25n

* supplies, reference and input through their source impedances
vsupply vdd 0 {vdd}
vground vss 0 0
vreference vref_source 0 {vref}
rreference vref_source vref 50
vinput_p input_p 0 sin({vdd/2} {amplitude/2} {frequency} 0 0 {phase})
vinput_n input_n 0 sin({vdd/2} {-amplitude/2} {frequency} 0 0 {phase})
vinput_offset_p vinp_source input_p pwl(0 {offset/2} {step_at} {offset/2} {step_at + 1n} {step_offset/2})
vinput_offset_n input_n vinn_source pwl(0 {offset/2} {step_at} {offset/2} {step_at + 1n} {step_offset/2})
rinput_p vinp_source vinp 100
rinput_n vinn_source vinn 100

* clock and power-down request, 100 ps edges through 50 Ohm
vclock clk_source 0 pulse(0 {vdd} {ts/2} 100p 100p {ts/2 - 100p} {ts})
rclock clk_source clk 50
vpowerdown pd_source 0 pwl(0 {vdd} {release} {vdd} {release + 100p} 0
+ {sleep} 0 {sleep + 100p} {vdd} {wake} {vdd} {wake + 100p} 0)
rpowerdown pd_source pd 50

xdut vdd vss vinp vinn vref clk pd code2 code1 code0 data_valid praxel

* output pins
ccode2 code2 0 20f
ccode1 code1 0 20f
ccode0 code0 0 20f
cvalid data_valid 0 20f

* after a long power-down, with the quantizer's latches resolved (an
* operating point leaves them balanced, which no real latch stays)
.ic v(xdut.vcm)=0 v(xdut.vqh)=0 v(xdut.vql)=0
+ v(xdut.t0)=0 v(xdut.t1)=0 v(xdut.t2)=0 v(xdut.t3)=0
+ v(xdut.tb0)={vdd} v(xdut.tb1)={vdd} v(xdut.tb2)={vdd} v(xdut.tb3)={vdd}

.save v(clk) v(pd) v(data_valid) v(code2) v(code1) v(code0) v(xdut.xqp) v(xdut.xqn)
+ v(xdut.x1p) v(xdut.x1n) v(xdut.vg1p) v(xdut.vg1n) v(xdut.vg2p) v(xdut.vg2n) v(xdut.vcm)
+ v(vdd) v(vref) i(vsupply) i(vreference) i(vinput_offset_p) i(vinput_offset_n)
+ v(xdut.clkq) v(xdut.reset) v(xdut.xdac.p0) v(xdut.xdac.p1) v(xdut.xdac.p2) v(xdut.xdac.p3)

