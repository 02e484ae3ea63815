enhancement sampler testbench: track switch, kick on X_Q, hold error and DAC3 rail current

.param ts=31.25n
.param edge=0.1n
.param gap=0.2n

* supplies, rails and references
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd}
Vcm vcm 0 {vdd/2}
Vhigh vqh 0 {vdd/2 + 0.2}
Vup vqup 0 {vdd/2 + 0.1}
Vmiddle vqmid 0 {vdd/2}
Vdown vqdown 0 {vdd/2 - 0.1}
Vlow vql 0 {vdd/2 - 0.2}

* phases: a bank tracks from a falling edge to the next rising edge, drives for a period, then idles
Vtrka trkapulse 0 pulse(0 {vdd} {1.5*ts} {edge} {edge} {ts/2-edge} {2*ts})
Vtrkab trkabpulse 0 pulse({vdd} 0 {1.5*ts} {edge} {edge} {ts/2-edge} {2*ts})
Vdrva drva 0 pulse(0 {vdd} {2*ts+gap} {edge} {edge} {ts-2*gap-edge} {2*ts})
Vdrvab drvab 0 pulse({vdd} 0 {2*ts+gap} {edge} {edge} {ts-2*gap-edge} {2*ts})
Vtrkb trkbpulse 0 pulse(0 {vdd} {2.5*ts} {edge} {edge} {ts/2-edge} {2*ts})
Vtrkbb trkbbpulse 0 pulse({vdd} 0 {2.5*ts} {edge} {edge} {ts/2-edge} {2*ts})
Vdrvb drvb 0 pulse(0 {vdd} {3*ts+gap} {edge} {edge} {ts-2*gap-edge} {2*ts})
Vdrvbb drvbb 0 pulse({vdd} 0 {3*ts+gap} {edge} {edge} {ts-2*gap-edge} {2*ts})

* Both banks track before the first cycle, as before run rises, so that no
* plate floats in the DC analyses.
Btrka trka 0 v = time < {ts} ? {vdd} : v(trkapulse)
Btrkab trkab 0 v = time < {ts} ? 0 : v(trkabpulse)
Btrkb trkb 0 v = time < {ts} ? {vdd} : v(trkbpulse)
Btrkbb trkbb 0 v = time < {ts} ? 0 : v(trkbbpulse)

* X_Q levels, four cycles each, changing at falling edges
Vxdiff xdiff 0 pwl(0 0 {4.5*ts} 0 {4.5*ts+1n} 0.4 {8.5*ts} 0.4 {8.5*ts+1n} -0.4
+ {12.5*ts} -0.4 {12.5*ts+1n} 0.2 {16.5*ts} 0.2 {16.5*ts+1n} -0.2)
Bxqp xqpsource 0 v = {vdd/2} + v(xdiff)/2
Bxqn xqnsource 0 v = {vdd/2} - v(xdiff)/2
Rxqp xqpsource xqp 1k
Rxqn xqnsource xqn 1k
Cxqp xqp 0 0.3p
Cxqn xqn 0 0.3p

* thermometer code from the quantizer, +1 in the transient, smooth in the
* code for the DC sweep
Vcode code 0 1
Bt0 t0 0 v = {vdd} / (1 + exp(-50 * (v(code) - (-1.5))))
Bt1 t1 0 v = {vdd} / (1 + exp(-50 * (v(code) - (-0.5))))
Bt2 t2 0 v = {vdd} / (1 + exp(-50 * (v(code) - (0.5))))
Bt3 t3 0 v = {vdd} / (1 + exp(-50 * (v(code) - (1.5))))

Xdut xqp xqn vcm trka trkab drva drvab trkb trkbb drvb drvbb t0 t1 t2 t3
+ vqh vqup vqmid vqdown vql rp rn gp gn d3p d3n vdd 0 enhancement_sampler

* G1 network: the R_g chain from each DAC3 output, C_g into the last integrator's virtual ground
XRgp d3p rp 0 rppd w=0.5u l=26.8u b=0
XRgn d3n rn 0 rppd w=0.5u l=26.8u b=0
XCgp gp virtualground cap_cmim w=12.9u l=12.9u
XCgn gn virtualground cap_cmim w=12.9u l=12.9u
Vvirtual virtualground 0 {vdd/2}

* static copy for the track switch: bank A tracking and driving at once, bank B
* tracking so that none of its plates floats in the DC sweep
Vsweep xstatic 0 0.55
Voffset xstatic rstatic -10m
Von on 0 {vdd}
Voff off 0 0
Xstatic xstatic xstatic vcm on off on off on off off on t0 t1 t2 t3
+ vqh vqup vqmid vqdown vql rstatic rstatic gstatic gstatic s0 s1 vdd 0 enhancement_sampler
Vground gstatic 0 {vdd/2}

.control
set num_threads=1

* Track switch resistance over the signal range, one operating point at a
* time. A DC sweep needs more Newton steps per point than ngspice allows at
* slow and falls back to a transient start at every point.
set worst = 0
foreach level 0.25 0.275 0.3 0.325 0.35 0.375 0.4 0.425 0.45 0.475 0.5 0.525 0.55 0.575 0.6 0.625 0.65 0.675 0.7 0.725 0.75 0.775 0.8 0.825 0.85
  alter Vsweep dc = $level
  op
  let resistance = 2 * abs(v(xstatic) - v(xstatic.xbankap.top)) / abs(i(Voffset))
  if resistance > $worst
    set worst = $&resistance
  end
  destroy
end
let switch_kohm = $worst / 1000
echo "switch_kohm = $&switch_kohm"

* DAC3 current out of any ladder level at each code
alter Vsweep dc = 0.55
dc Vcode -2 2 1
let rail = max(max(max(abs(i(Vhigh)), abs(i(Vup))), max(abs(i(Vmiddle)), abs(i(Vdown)))), abs(i(Vlow))) * 1e6
let dac3_rail_ua = vecmax(rail)
print rail
echo "dac3_rail_ua = $&dac3_rail_ua"

save v(xqp) v(xqn) v(xdiff) v(xdut.xbankap.top) v(xdut.bottomap) v(xdut.xbankan.top) v(xdut.bottoman) v(xdut.xbankbp.top) v(xdut.bottombp) v(xdut.xbankbn.top) v(xdut.bottombn)
tran 0.02n 625n 0 0.1n
rusage totcpu

* kick on X_Q during the 2 ns after each rising edge, cycles 2 to 19
let kick = abs(v(xqp) - v(xqn) - v(xdiff))
let worst = 0
let cycle = 2
while cycle < 20
  let start = cycle * 31.25e-9
  let stop = start + 2e-9
  meas tran peak max kick from=$&start to=$&stop
  if peak > worst
    let worst = peak
  end
  let cycle = cycle + 1
end
let kick_mv = 1000 * worst
echo "kick_mv = $&kick_mv"

* hold error, bank A at even edges and bank B at odd ones, just after the track gate opens
let helda = v(xdut.xbankap.top) - v(xdut.bottomap) - v(xdut.xbankan.top) + v(xdut.bottoman)
let heldb = v(xdut.xbankbp.top) - v(xdut.bottombp) - v(xdut.xbankbn.top) + v(xdut.bottombn)
let worst = 0
let cycle = 4
while cycle < 20
  let hold = cycle * 31.25e-9
  let probe = hold + 0.18e-9
  meas tran source find v(xdiff) at=$&hold
  if cycle % 2 = 0
    meas tran held find helda at=$&probe
  else
    meas tran held find heldb at=$&probe
  end
  let error = abs(held - source)
  if error > worst
    let worst = error
  end
  let cycle = cycle + 1
end
let error_mv = 1000 * worst
echo "error_mv = $&error_mv"
.endc
.end
