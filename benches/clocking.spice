Praxel clocking: gated clock and sample-and-hold phases
.param ts=31.25n

vsupply vdd 0 {vdd}
vground vss 0 0
vclock clk_source 0 pulse(0 {vdd} {ts/2} 100p 100p {ts/2 - 100p} {ts})
rclock clk_source clk 50
vpowerdown pd 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
vbias lbias 0 pwl(0 0 170n 0 170.1n {vdd})
vrun lrun 0 pwl(0 0 410n 0 410.1n {vdd})
vrelease lreset_n 0 pwl(0 0 453.3n 0 453.4n {vdd})
vlow low 0 0

xclock clk pd clkg clkq trka trkab drva drvab trkb trkbb drvb drvbb
+ lbias lreset_n lrun low low low low
+ bias_en bias_enb reset resetb sel0 sel1 sel2 sel3 vdd vss clocking

* loads: sample-and-hold switch gates, comparator clocks, flip-flops
ctrka trka 0 20f
ctrkab trkab 0 20f
ctrkb trkb 0 20f
ctrkbb trkbb 0 20f
cdrva drva 0 20f
cdrvab drvab 0 20f
cdrvb drvb 0 20f
cdrvbb drvbb 0 20f
cclkq clkq 0 60f
cclkg clkg 0 80f

.save i(vsupply) v(clk) v(clkg) v(clkq) v(trka) v(trkb) v(drva) v(drvb) v(pd)

.control
set num_threads=1
tran 20p 600n 0 1n
rusage time

* power-down current with the clock running
meas tran pd_supply avg i(vsupply) from=40n to=95n
let pd_current_ua = -pd_supply * 1e6
print pd_current_ua

* first gated edge after the release, and the first quantizer clock after run
meas tran release_edge when v(clkg)=0.6 rise=1
let gate_delay_ns = (release_edge - 109.375n) * 1e9
print gate_delay_ns
meas tran first_clkq when v(clkq)=0.6 rise=1
let clkq_delay_ns = (first_clkq - 421.875n) * 1e9

print clkq_delay_ns

* in steady state: edge at 500 ns, falling edge at 515.625 ns
meas tran drive_a_off when v(drva)=0.6 fall=last
meas tran drive_b_on when v(drvb)=0.6 rise=last
meas tran track_b_off when v(trkb)=0.6 fall=last
meas tran track_a_on when v(trka)=0.6 rise=last
meas tran clock_fall when v(clk)=0.6 fall=last
meas tran clock_rise when v(clk)=0.6 rise=last
let drive_gap_ps = (drive_b_on - drive_a_off) * 1e12
let track_drive_gap_ps = (drive_b_on - track_b_off) * 1e12
let track_after_fall_ns = (track_a_on - clock_fall) * 1e9
let hold_after_rise_ps = (track_b_off - clock_rise) * 1e12
print drive_gap_ps track_drive_gap_ps track_after_fall_ns hold_after_rise_ps

* comparators fire after the last track phase has ended
meas tran track_a_off when v(trka)=0.6 fall=last
meas tran decision_clock when v(clkq)=0.6 rise=last
let track_off = (track_a_off + track_b_off + abs(track_a_off - track_b_off)) / 2
let decision_after_track_ps = (decision_clock - track_off) * 1e12
print decision_after_track_ps
.endc
