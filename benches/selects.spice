Praxel logic through d_cosim: DAC selects against the code, thermometer bits 10 ps apart
.include ../cells/logic.spice

.param ts=31.25n

vsupply vdd 0 {vdd}
vclock clk_source 0 pulse(0 {vdd} {ts/2} 100p 100p {ts/2 - 100p} {ts})
rclock clk_source clk 50
vpowerdown pd_source 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
rpowerdown pd_source pd 50

* Thermometer code from three sines, so that the codes and the pointer walk
* through every step. t2 and t1 come from one sine through bridges 10 ps
* apart: two changes in one analog step, as the comparators give them when
* their decisions are close. With the selects drawn straight from the
* thermometer code, d_cosim then kept a select on for the rest of the run.
vtop top 0 sin({vdd/2} {vdd/2} 1.7meg 0 0 0)
vmiddle middle 0 sin({vdd/2} {vdd/2} 2.5meg 0 0 90)
vbottom bottom 0 sin({vdd/2} {vdd/2} 3.3meg 0 0 180)
.model praxel_to_digital_late adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p
aclock [clk pd top middle bottom] [dclk dpd dt3 dt2 dt0] praxel_to_digital
alate [middle] [dt1] praxel_to_digital_late
alogic [dclk dpd dt3 dt2 dt1 dt0] [dbias dreset drun dvalid dsel3 dsel2 dsel1 dsel0 dcode2 dcode1 dcode0]
+ praxel_digital
aoutputs [dvalid dsel3 dsel2 dsel1 dsel0 dcode2 dcode1 dcode0]
+ [data_valid sel3 sel2 sel1 sel0 code2 code1 code0] praxel_to_analog

* the kit buffers of the clocking cell load each select
xbuffer0 buffered0 sel0 vdd 0 sg13g2_buf_1
xbuffer1 buffered1 sel1 vdd 0 sg13g2_buf_1
xbuffer2 buffered2 sel2 vdd 0 sg13g2_buf_1
xbuffer3 buffered3 sel3 vdd 0 sg13g2_buf_1
cvalid data_valid 0 20f
ccode2 code2 0 20f
ccode1 code1 0 20f
ccode0 code0 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 2.5u 0 1n
rusage time
let sel0 = v(buffered0)
let sel1 = v(buffered1)
let sel2 = v(buffered2)
let sel3 = v(buffered3)
wrdata selects.txt v(clk) v(data_valid) v(code2) v(code1) v(code0) sel0 sel1 sel2 sel3
.endc
