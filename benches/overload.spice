Praxel whole circuit, 0.7 V input above full scale for 2 us, then -0.3 V
.param amplitude=0 frequency=250k phase=0 offset=0.7 step_at=3.2u step_offset=-0.3
.param release=400n sleep=1 wake=2
.include whole_circuit_environment.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The control lines cannot read .param: the step is at 3.2 us, 2 us
* after data_valid.
tran 0.1n 5.7u 0 1n
rusage time

let xq = v(xdut.xqp) - v(xdut.xqn)
let x1 = v(xdut.x1p) - v(xdut.x1n)
meas tran x1_high max x1 from=1.2u to=3.2u
meas tran x1_low min x1 from=1.2u to=3.2u
meas tran xq_high max xq from=1.2u to=3.2u
meas tran xq_low min xq from=1.2u to=3.2u
let x1_overload_peak_v = max(abs(x1_high), abs(x1_low))
let xq_overload_peak_v = max(abs(xq_high), abs(xq_low))
print x1_overload_peak_v xq_overload_peak_v
.include whole_circuit_waveforms.spice
.endc
