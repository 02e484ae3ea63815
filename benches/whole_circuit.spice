* Whole-circuit bench: one wake-up from power-down, then 128 cycles of conversion

.param release=400n sleep=1 wake=2 step_at=1 step_offset=0
.include whole_circuit_environment.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The control lines cannot read .param, so the pd-current window and the run
* length below assume the release at 400 ns; the wake time is measured from
* pd itself.
tran 0.1n 5.22u 0 1n
rusage time

* power-down, from the supplies and from the input's sense node
let current = -(i(vsupply) + i(vreference))
meas tran pd_current avg current from=250n to=390n
let pd_current_ua = pd_current * 1e6
print pd_current_ua
meas tran input_p_average avg i(vinput_offset_p) from=250n to=390n
meas tran input_n_average avg i(vinput_offset_n) from=250n to=390n
let input_pd_current_ua = max(abs(input_p_average), abs(input_n_average)) * 1e6
print input_pd_current_ua

meas tran released when v(pd)=0.6 fall=1
meas tran valid_at when v(data_valid)=0.6 rise=1
let wake_ns = (valid_at - released) * 1e9
print wake_ns
let window_end = valid_at + 128 * 31.25n
let supply = -(v(vdd) * i(vsupply) + v(vref) * i(vreference))
meas tran power_w avg supply from=$&valid_at to=$&window_end
let power_mw = power_w * 1e3
print power_mw

let xq = v(xdut.xqp) - v(xdut.xqn)
meas tran xq_max max xq from=$&valid_at to=$&window_end
meas tran xq_min min xq from=$&valid_at to=$&window_end
let xq_peak_v = max(abs(xq_max), abs(xq_min))
print xq_peak_v

* common modes over the window, averaged so that the switching spikes do not
* count: the first virtual ground against the input's vdd/2, the second one
* and both integrator outputs against vcm, and vcm against vdd/2
let vg1_cm = (v(xdut.vg1p) + v(xdut.vg1n) - v(vdd)) / 2
let vg2_cm = (v(xdut.vg2p) + v(xdut.vg2n)) / 2 - v(xdut.vcm)
let x1_cm = (v(xdut.x1p) + v(xdut.x1n)) / 2 - v(xdut.vcm)
let xq_cm = (v(xdut.xqp) + v(xdut.xqn)) / 2 - v(xdut.vcm)
let vcm_offset = v(xdut.vcm) - v(vdd) / 2
meas tran vg1_cm_average avg vg1_cm from=$&valid_at to=$&window_end
meas tran vg2_cm_average avg vg2_cm from=$&valid_at to=$&window_end
meas tran x1_cm_average avg x1_cm from=$&valid_at to=$&window_end
meas tran xq_cm_average avg xq_cm from=$&valid_at to=$&window_end
meas tran vcm_average avg vcm_offset from=$&valid_at to=$&window_end
let vg_cm_error_mv = abs(vg1_cm_average) * 1e3
let vg2_cm_error_mv = abs(vg2_cm_average) * 1e3
let x1_cm_error_mv = abs(x1_cm_average) * 1e3
let xq_cm_error_mv = abs(xq_cm_average) * 1e3
let vcm_error_pct = abs(vcm_average) / (v(vdd)[0] / 2) * 100
print vg_cm_error_mv vg2_cm_error_mv x1_cm_error_mv xq_cm_error_mv vcm_error_pct

.include whole_circuit_waveforms.spice
.endc
