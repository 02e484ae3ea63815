Comparator thresholds at vcm, the quantizer bench's search alone, for the mismatch samples

* Schedule
* After the ladder has settled, each comparator in turn: a cycle at its ladder
* value, a successive-approximation search of eight decisions, and the result
* read before the ninth. The first step of 32 mV widens the quantizer bench's
* range to 65.5 mV, since a mismatch sample can put a threshold beyond 33 mV.
Bnominal nominal 0 v = pwl(v(cycle),
+ 0,0, 19,0, 20,-0.3, 32,-0.3, 33,-0.1, 45,-0.1, 46,0.1, 58,0.1, 59,0.3, 70,0.3)
Boffset offset 0 v = 0
Bshift shift 0 v = 0
Bstep step 0 v = pwl(v(cycle),
+ 0,0, 20,0, 21,0.032, 22,0.016, 23,0.008, 24,0.004, 25,0.002, 26,0.002, 27,0.001, 28,0.0005, 29,0,
+ 33,0, 34,0.032, 35,0.016, 36,0.008, 37,0.004, 38,0.002, 39,0.002, 40,0.001, 41,0.0005, 42,0,
+ 46,0, 47,0.032, 48,0.016, 49,0.008, 50,0.004, 51,0.002, 52,0.002, 53,0.001, 54,0.0005, 55,0,
+ 59,0, 60,0.032, 61,0.016, 62,0.008, 63,0.004, 64,0.002, 65,0.002, 66,0.001, 67,0.0005, 68,0, 70,0)
Breset reset 0 v = pwl(v(cycle),
+ 0,0, 19,0, 20,1, 21,0, 32,0, 33,1, 34,0, 45,0, 46,1, 47,0, 58,0, 59,1, 60,0, 70,0)
Bsarmask sarmask 0 v = pwl(v(cycle),
+ 0,0, 20,0, 21,1, 32,1, 33,0, 34,1, 45,1, 46,0, 47,1, 58,1, 59,0, 60,1, 70,1)
Bselect0 select0 0 v = pwl(v(cycle), 0,1, 32,1, 33,0, 70,0)
Bselect1 select1 0 v = pwl(v(cycle), 0,0, 32,0, 33,1, 45,1, 46,0, 70,0)
Bselect2 select2 0 v = pwl(v(cycle), 0,0, 45,0, 46,1, 58,1, 59,0, 70,0)
Bselect3 select3 0 v = pwl(v(cycle), 0,0, 58,0, 59,1, 70,1)

.include quantizer_environment.spice

.control
set num_threads=1
save v(search) v(clkq) v(t0) v(t1) v(t2) v(t3) v(vdd) v(xdut.tap3) v(xdut.tap1) v(xdut.tapm1) v(xdut.tapm3)
tran 0.1n 2160n 0 1n
rusage totcputime

* Each result against the ladder's own tap difference. A result at the end of
* the search range means the threshold lies outside it, and the failed measure
* below then voids the run.
let lower_outer = v(xdut.tapm3) - v(xdut.tap3)
let lower_inner = v(xdut.tapm1) - v(xdut.tap1)
let upper_inner = v(xdut.tap1) - v(xdut.tapm1)
let upper_outer = v(xdut.tap3) - v(xdut.tapm3)
compose tests values 29 42 55 68
let offset_mv = 0
let k = 0
while k < 4
  let test = tests[k]
  let probe = (test + 0.5)*31.25e-9 - 1n
  meas tran result find v(search) at=$&probe
  if abs(result) > 65e-3
    meas tran outside find v(nowhere) at=$&probe
    let outside_used = outside
  end
  if k eq 0
    meas tran reference find lower_outer at=$&probe
  end
  if k eq 1
    meas tran reference find lower_inner at=$&probe
  end
  if k eq 2
    meas tran reference find upper_inner at=$&probe
  end
  if k eq 3
    meas tran reference find upper_outer at=$&probe
  end
  let threshold_mv = 1000*(0.2*k - 0.3 + result)
  let error = threshold_mv - 1000*reference
  if abs(error) > abs(offset_mv)
    let offset_mv = error
  end
  echo "threshold{$&k}_mv = $&threshold_mv"
  let k = k + 1
end
echo "offset_mv = $&offset_mv"
.endc
.end
