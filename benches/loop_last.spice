Loop gain of the last integrator's op-amp, differential and common mode

* supplies and controls
vdd vdd 0 {vdd}
vcm vcm 0 dc {vdd/2} ac 0
vincm incm 0 {vdd/2}
ven bias_en 0 {vdd}
venb bias_enb 0 0
vreset reset 0 0
vresetb resetb 0 {vdd}
iib ib 0 10u

* DAC3 level for code 0 is vcm on both sides

* The first integrator's output is a low impedance at vcm.
xdut incm incm xqp xqn vgp vgn rp rn gp gn vcm vcm
+ vcm ib reset resetb bias_en bias_enb vdd 0 last_integrator

* operating point
* The integrator has no DC feedback. These inductors close the differential
* loop at DC only and are open above a few hertz.
eholdp holdp incm xqp xqn 0.5
eholdn holdn incm xqn xqp 0.5
lholdp holdp vgp 1e6
lholdn holdn vgn 1e6

* DAC2 output capacitance, estimate
cdacp vgp 0 20f
cdacn vgn 0 20f

* load of X_Q: comparator inputs and the tracking bank through its switch
ccompp xqp 0 20f
ccompn xqn 0 20f
rtrackp xqp trackp 1k
rtrackn xqn trackn 1k
ctrackp trackp incm 2p
ctrackn trackn incm 2p

* holding bank between rp and gp, switches of 1 kOhm
rholdtopp rp holdtopp 1k
rholdtopn rn holdtopn 1k
choldp holdtopp holdbotp 2p
choldn holdtopn holdbotn 2p
rholdbotp holdbotp gp 1k
rholdbotn holdbotn gn 1k
rleakp gp incm 1e9
rleakn gn incm 1e9

* test currents at the op-amp's inputs and outputs
iinp 0 vgp dc 0 ac 0
iinn 0 vgn dc 0 ac 0
ioutp 0 xqp dc 0 ac 0
ioutn 0 xqn dc 0 ac 0

.control
set num_threads=1
op
let idd_ma = -i(vdd)*1e3
echo "idd_ma = $&idd_ma"
let xq_cm_v = v(xqp)
echo "xq_cm_v = $&xq_cm_v"
* input-referred offset: the DC loop holds the output difference at zero
let offset_mv = (v(vgp) - v(vgn)) * 1e3
echo "offset_mv = $&offset_mv"
let cm_error_mv = abs(v(xqp) - v(vcm)) * 1e3
echo "cm_error_mv = $&cm_error_mv"

* differential: the two-node admittance matrix from two test currents
alter iinp acmag=1
alter iinn acmag=1
alter iinn acphase=180
ac dec 20 1e3 3e9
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
let v1a = (ac1.v(vgp)-ac1.v(vgn))/2
let v2a = (ac1.v(xqp)-ac1.v(xqn))/2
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
let pm_deg = 180+phase_ugf
let pm_deg = pm_deg-360*floor((pm_deg+180)/360)
let ugf_mhz = ugf/1e6
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "gain_db = $&gain_low"

* common mode: the CMFB compares the output common mode with vcm, so the
* response to vcm is T/(1+T)
alter vcm acmag=1
ac dec 20 1e3 3e9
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
let cm_pm_deg = 180+cm_phase_ugf
let cm_pm_deg = cm_pm_deg-360*floor((cm_pm_deg+180)/360)
let cm_ugf_mhz = cm_ugf/1e6
echo "cm_pm_deg = $&cm_pm_deg"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
rusage totcputime
.endc
.end
