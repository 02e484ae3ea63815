* Whole-circuit bench environment: sources, loads, start state and measures

.include ../cells/praxel.spice

* KLU is some 20 % faster on this netlist, and no .noise runs here.
.option klu

.param ts=31.25n
.param release=400n

* supplies, reference and input through their source impedances
vsupply vdd 0 {vdd}
vground vss 0 0
vreference vref_source 0 {vref}
rreference vref_source vref 50
vinput_p input_p 0 sin({vdd/2} {amplitude/2} {frequency} 0 0 {phase})
vinput_n input_n 0 sin({vdd/2} {-amplitude/2} {frequency} 0 0 {phase})
vinput_offset_p vinp_source input_p {offset/2}
vinput_offset_n input_n vinn_source {offset/2}
rinput_p vinp_source vinp 100
rinput_n vinn_source vinn 100

* clock and power-down request, 100 ps edges through 50 Ohm
vclock clk_source 0 pulse(0 {vdd} {ts/2} 100p 100p {ts/2 - 100p} {ts})
rclock clk_source clk 50
vpowerdown pd_source 0 pwl(0 {vdd} {release} {vdd} {release + 100p} 0)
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
+ v(xdut.vg1p) v(xdut.vg1n) v(vdd) v(vref) i(vsupply) i(vreference)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The control lines cannot read .param, so the pd-current window and the run
* length below assume the release at 400 ns; the wake time is measured from
* pd itself.
tran 0.1n 5.1u 0 1n
rusage time

let current = -(i(vsupply) + i(vreference))
meas tran pd_current avg current from=250n to=390n
let pd_current_ua = pd_current * 1e6
print pd_current_ua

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
* virtual-ground common mode against vdd/2, averaged over the window, so the
* DAC's switching spikes do not count
let vg_cm = (v(xdut.vg1p) + v(xdut.vg1n) - v(vdd)) / 2
meas tran vg_cm_average avg vg_cm from=$&valid_at to=$&window_end
let vg_cm_error_mv = abs(vg_cm_average) * 1e3
print vg_cm_error_mv

wrdata bits.txt v(clk) v(pd) v(data_valid) v(code2) v(code1) v(code0) xq
.endc
