Praxel whole circuit, 171.875 kHz sine at -3 dBFS for 2048 cycles after data-valid
.param amplitude={0.6*pow(10, -3/20)} frequency=171.875k phase=0 offset=0 step_at=1 step_offset=0
.param release=400n sleep=1 wake=2
.include whole_circuit_environment.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 2048 cycles after data_valid at 1.2 us, 11 periods of the sine
tran 0.1n 65.3u 0 1n
rusage time

let xq = v(xdut.xqp) - v(xdut.xqn)
let clkq = v(xdut.clkq)
let reset = v(xdut.reset)
let sel0 = v(xdut.xdac.p0)
let sel1 = v(xdut.xdac.p1)
let sel2 = v(xdut.xdac.p2)
let sel3 = v(xdut.xdac.p3)
wrdata bits.txt v(clk) v(pd) v(data_valid) v(code2) v(code1) v(code0) xq clkq reset sel0 sel1 sel2 sel3
.endc
