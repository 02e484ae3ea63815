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

.include whole_circuit_waveforms.spice
.endc
