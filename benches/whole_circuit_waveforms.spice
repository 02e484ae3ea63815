* Waveforms for scripts/bitstream.py, written by every whole-circuit bench
let xq = v(xdut.xqp) - v(xdut.xqn)
let clkq = v(xdut.clkq)
let reset = v(xdut.reset)
let sel0 = v(xdut.xdac.p0)
let sel1 = v(xdut.xdac.p1)
let sel2 = v(xdut.xdac.p2)
let sel3 = v(xdut.xdac.p3)
wrdata bits.txt v(clk) v(pd) v(data_valid) v(code2) v(code1) v(code0) xq clkq reset sel0 sel1 sel2 sel3
