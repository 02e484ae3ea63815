Select path from the logic pin through the clocking buffer and the open retiming latch

* clkg is held low, so the first retiming latch stays open as it does from
* the falling edge on, and the delay is the part of the select path that lies
* outside the logic. The DAC is powered down with its bias lines at the
* rails, which leaves the latch its real gate loads.
vsupply vdd 0 {vdd}
vground vss 0 0
vclkg clkg 0 0
venable bias_en 0 0
venableb bias_enb 0 {vdd}
vpbias vbp 0 {vdd}
vnbias vbn 0 0
vvirtual vg 0 {vdd/2}
vselect lsel 0 pulse(0 {vdd} 2n 100p 100p 10n 20n)
vlow low 0 0

xbuffer sel lsel vdd vss sg13g2_buf_1
xdac clkg sel low low low vg vg vg vg vbp vbn bias_en bias_enb vdd vss feedback_dac

.control
set num_threads=1
tran 2p 25n
let half = 0.5*v(vdd)[0]
meas tran input_rise when v(lsel)=$&half rise=1
meas tran output_rise when v(xdac.p0)=$&half rise=1
meas tran input_fall when v(lsel)=$&half fall=1
meas tran output_fall when v(xdac.p0)=$&half fall=1
let rise_ns = (output_rise - input_rise)*1e9
let fall_ns = (output_fall - input_fall)*1e9
let select_delay_ns = max(rise_ns, fall_ns)
print rise_ns fall_ns select_delay_ns
rusage totcputime
.endc
