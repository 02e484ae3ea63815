Loop gain of the last integrator's op-amp with its X_Q loads, in reset and integrating

* The op-amp's loop is measured in the three states that it closes in use:
*   phase 1, reset: reset high, both banks tracking X_Q
*   phase 2, integrating: bank A drives G1, bank B tracks X_Q
*   phase 3, integrating: bank A drives G1, bank B idle
* pm_deg and cm_pm_deg are the worst of the three; each state's margin is
* printed as well.
.param phase=1

* The cells that are not listed in every configuration that runs this bench
.include ../cells/enhancement_sampler.spice
.include ../cells/quantizer.spice

* 1 TOhm from every node to ground defines the idle bank's floating plates
.option rshunt=1e12

* supplies and controls
vdd vdd 0 {vdd}
vcm vcm 0 dc {vdd/2} ac 0
vincm incm 0 {vdd/2}
ven bias_en 0 {vdd}
venb bias_enb 0 0
iib ib 0 10u
vreset reset 0 {phase == 1 ? vdd : 0}
vresetb resetb 0 {phase == 1 ? 0 : vdd}

* sampler phases
vtrka trka 0 {phase == 1 ? vdd : 0}
vtrkab trkab 0 {phase == 1 ? 0 : vdd}
vdrva drva 0 {phase == 1 ? 0 : vdd}
vdrvab drvab 0 {phase == 1 ? vdd : 0}
vtrkb trkb 0 {phase == 3 ? 0 : vdd}
vtrkbb trkbb 0 {phase == 3 ? vdd : 0}
vdrvb drvb 0 0
vdrvbb drvbb 0 {vdd}

* code 0 (t = 0011) and the ladder's DAC3 levels, vcm + 0.1 V x code
vt0 t0 0 {vdd}
vt1 t1 0 {vdd}
vt2 t2 0 0
vt3 t3 0 0
vqh vqh incm 0.2
vqup vqup incm 0.1
vqmid vqmid incm 0
vqdown vqdown incm -0.1
vql vql incm -0.2

* The first integrator's output is a low impedance at vcm.
xdut incm incm xqp xqn vgp vgn rp rn gp gn d3p d3n
+ vcm ib reset resetb bias_en bias_enb vdd 0 last_integrator

* What the top level hangs on X_Q and the G1 nodes: both hold banks with
* DAC3, the four comparators' input arms with their clock low, and the wires
* between the blocks (cells/praxel.spice). The sampler's and comparators'
* own vcm and taps come from incm, so that only the CMFB sees vcm's test
* signal.
xsampler xqp xqn incm trka trkab drva drvab trkb trkbb drvb drvbb t0 t1 t2 t3
+ vqh vqup vqmid vqdown vql rp rn gp gn d3p d3n vdd 0 enhancement_sampler
vclkq clkq 0 0
xcompare0 xqp xqn incm incm clkq outl0 outr0 vdd 0 quantizer_comparator
xcompare1 xqp xqn incm incm clkq outl1 outr1 vdd 0 quantizer_comparator
xcompare2 xqp xqn incm incm clkq outl2 outr2 vdd 0 quantizer_comparator
xcompare3 xqp xqn incm incm clkq outl3 outr3 vdd 0 quantizer_comparator
cxqp xqp 0 15f
cxqn xqn 0 15f
crp rp 0 5f
crn rn 0 5f
cgp gp 0 5f
cgn gn 0 5f

* operating point
* While integrating the op-amp has no DC feedback. These inductors close the
* differential loop at DC only and are open above a few hertz. In reset they
* ask for what the reset switches already hold, vgp - vgn = xqp - xqn.
eholdp holdp incm xqp xqn 0.5
eholdn holdn incm xqn xqp 0.5
lholdp holdp vgp 1e6
lholdn holdn vgn 1e6

* DAC2 output capacitance, estimate
cdacp vgp 0 20f
cdacn vgn 0 20f

* test currents at the op-amp's inputs and outputs
iinp 0 vgp dc 0 ac 0
iinn 0 vgn dc 0 ac 0
ioutp 0 xqp dc 0 ac 0
ioutn 0 xqn dc 0 ac 0

.control
set num_threads=1
set worst = 1000
set cm_worst = 1000
foreach phase 2 3 1
  if $phase = 1
    set state = reset
  end
  if $phase = 2
    set state = tracking
  end
  if $phase = 3
    set state = idle
  end
  alterparam phase = $phase
  reset
  op
  if $phase = 2
    let idd_ma = -i(vdd)*1e3
    echo "idd_ma = $&idd_ma"
    let xq_cm_v = v(xqp)
    echo "xq_cm_v = $&xq_cm_v"
*   input-referred offset: the DC loop holds the output difference at zero
    let offset_mv = (v(vgp) - v(vgn)) * 1e3
    echo "offset_mv = $&offset_mv"
    let cm_error_mv = abs(v(xqp) - v(vcm)) * 1e3
    echo "cm_error_mv = $&cm_error_mv"
  end

* differential: the two-node admittance matrix from two test currents
  alter iinp acmag=1
  alter iinn acmag=1
  alter iinn acphase=180
  ac dec 20 1e3 3e9
  set first = $curplot
  alter iinp acmag=0
  alter iinn acmag=0
  alter ioutp acmag=1
  alter ioutn acmag=1
  alter ioutn acphase=180
  ac dec 20 1e3 3e9
  alter ioutp acmag=0
  alter ioutn acmag=0

* The reciprocal part of the matrix is the passive network and the rest is
* the op-amp's transconductance, so the return difference is the determinant
* over the determinant of the reciprocal part.
  let v1a = ({$first}.v(vgp)-{$first}.v(vgn))/2
  let v2a = ({$first}.v(xqp)-{$first}.v(xqn))/2
  let v1b = (v(vgp)-v(vgn))/2
  let v2b = (v(xqp)-v(xqn))/2
  let det = v1a*v2b-v1b*v2a
  let y11 = v2b/det
  let y12 = -v1b/det
  let y21 = -v2a/det
  let y22 = v1a/det
  let loop = -(y21-y12)*y12/(y11*y22-y12*y12)
  let loop_mag = mag(loop)
  let loop_phase = cph(loop)*180/pi
  let amp_db = db((y21-y12)/(y22+y12))
  meas ac ugf when loop_mag=1 fall=last
  meas ac phase_ugf find loop_phase at=ugf
  meas ac gain_low find amp_db at=1e3
  let pm = 180+phase_ugf
  let pm = pm-360*floor((pm+180)/360)
  let ugf_mhz = ugf/1e6
  echo "pm_{$state}_deg = $&pm"
  echo "ugf_{$state}_mhz = $&ugf_mhz"
  if pm < $worst
    set worst = "$&pm"
  end
* The model takes the integrating loop with a bank tracking, the heavier of
* the two loads that alternate in every period.
  if $phase = 2
    echo "ugf_mhz = $&ugf_mhz"
    echo "gain_db = $&gain_low"
  end

* common mode: the CMFB compares the output common mode with vcm, so the
* response to vcm is T/(1+T)
  alter vcm acmag=1
  ac dec 20 1e3 3e9
  alter vcm acmag=0
  let cm = (v(xqp)+v(xqn))/2
  let cm_loop = cm/(1-cm)
  let cm_mag = mag(cm_loop)
  let cm_phase = cph(cm_loop)*180/pi
  meas ac cm_ugf when cm_mag=1 fall=last
  meas ac cm_phase_ugf find cm_phase at=cm_ugf
* With the CMFB open, the positive common-mode path through the feedback
* capacitors can leave a right-half-plane pole in the plant, and the phase
* then rises through 180 deg at high loop gain. Both margins are therefore
* wrapped into -180 to 180 deg.
  let cm_pm = 180+cm_phase_ugf
  let cm_pm = cm_pm-360*floor((cm_pm+180)/360)
  let cm_ugf_mhz = cm_ugf/1e6
  echo "cm_pm_{$state}_deg = $&cm_pm"
  echo "cm_ugf_{$state}_mhz = $&cm_ugf_mhz"
  if cm_pm < $cm_worst
    set cm_worst = "$&cm_pm"
  end
end
echo "pm_deg = $worst"
echo "cm_pm_deg = $cm_worst"
rusage time
.endc
.end
