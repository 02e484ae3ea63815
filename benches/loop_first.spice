Loop gain of the first integrator's op-amp, differential and common mode

* supplies and controls
vdd vdd 0 {vdd}
vcm vcm 0 dc {vdd/2} ac 0
vincm incm 0 {vdd/2}
ven bias_en 0 {vdd}
venb bias_enb 0 0
vreset reset 0 0
vresetb resetb 0 {vdd}
iib ib 0 10u

* source, 100 Ohm a side
rsourcep vinp incm 100
rsourcen vinn incm 100

xdut vinp vinn x1p x1n vgp vgn vcm ib reset resetb bias_en bias_enb vdd 0 first_integrator

* operating point
* The integrator has no DC feedback. These inductors close the differential
* loop at DC only and are open above a few hertz. The common mode is left to
* the source and the CMFB, because tying it to the outputs makes a second,
* latching operating point.
eholdp holdp incm x1p x1n 0.5
eholdn holdn incm x1n x1p 0.5
lholdp holdp vgp 1e6
lholdn holdn vgn 1e6

* DAC1 output capacitance, estimate
cdacp vgp 0 50f
cdacn vgn 0 50f

* load: R1 and C_ff of the last integrator into its virtual ground
xr1p1 x1p r1p1 0 rppd w=0.5u l=314.3u b=0
xr1p2 r1p1 r1p2 0 rppd w=0.5u l=314.3u b=0
xr1p3 r1p2 r1p3 0 rppd w=0.5u l=314.3u b=0
xr1p4 r1p3 incm 0 rppd w=0.5u l=314.3u b=0
xcffp x1p incm cap_cmim w=7.4u l=7.4u
xr1n1 x1n r1n1 0 rppd w=0.5u l=314.3u b=0
xr1n2 r1n1 r1n2 0 rppd w=0.5u l=314.3u b=0
xr1n3 r1n2 r1n3 0 rppd w=0.5u l=314.3u b=0
xr1n4 r1n3 incm 0 rppd w=0.5u l=314.3u b=0
xcffn x1n incm cap_cmim w=7.4u l=7.4u
cwirep x1p 0 20f
cwiren x1n 0 20f

* test currents at the op-amp's inputs and outputs
iinp 0 vgp dc 0 ac 0
iinn 0 vgn dc 0 ac 0
ioutp 0 x1p dc 0 ac 0
ioutn 0 x1n dc 0 ac 0

.control
set num_threads=1
op
let idd_ma = -i(vdd)*1e3
echo "idd_ma = $&idd_ma"
let x1_cm_v = v(x1p)
echo "x1_cm_v = $&x1_cm_v"
* input-referred offset: the DC loop holds the output difference at zero
let offset_mv = (v(vgp) - v(vgn)) * 1e3
echo "offset_mv = $&offset_mv"
let cm_error_mv = abs(v(x1p) - v(vcm)) * 1e3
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
let v2a = (ac1.v(x1p)-ac1.v(x1n))/2
let v1b = (v(vgp)-v(vgn))/2
let v2b = (v(x1p)-v(x1n))/2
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
let cm = (v(x1p)+v(x1n))/2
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
