Praxel whole circuit, +0.3 V, power-down for 1 us in mid-conversion, then a second wake-up
.param amplitude=0 frequency=250k phase=0 offset=0.3 step_at=1 step_offset=0
.param release=400n sleep=1.75u wake=2.75u
.include whole_circuit_environment.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The control lines cannot read .param: the second release is at 2.75 us
* and the run ends 128 cycles after the second data_valid.
tran 0.1n 7.6u 0 1n
rusage time

meas tran released when v(pd)=0.6 fall=2
meas tran valid_at when v(data_valid)=0.6 rise=2
let wake_ns = (valid_at - released) * 1e9
print wake_ns

* supply current once the sleep has settled
let current = -(i(vsupply) + i(vreference))
meas tran sleep_current avg current from=2.5u to=2.74u
let sleep_current_ua = sleep_current * 1e6
print sleep_current_ua

.include whole_circuit_waveforms.spice
.endc
