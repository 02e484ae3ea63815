Comparator thresholds at vcm, the quantizer bench's search alone, for the mismatch samples

* Schedule
* After the ladder has settled, each comparator in turn: a cycle at its ladder
* value, a successive-approximation search of seven decisions, and the result
* read before the eighth.
Bnominal nominal 0 v = pwl(v(cycle),
+ 0,0, 19,0, 20,-0.3, 31,-0.3, 32,-0.1, 43,-0.1, 44,0.1, 55,0.1, 56,0.3, 66,0.3)
Boffset offset 0 v = 0
Bshift shift 0 v = 0
Bstep step 0 v = pwl(v(cycle),
+ 0,0, 20,0, 21,0.016, 22,0.008, 23,0.004, 24,0.002, 25,0.002, 26,0.001, 27,0.0005, 28,0,
+ 32,0, 33,0.016, 34,0.008, 35,0.004, 36,0.002, 37,0.002, 38,0.001, 39,0.0005, 40,0,
+ 44,0, 45,0.016, 46,0.008, 47,0.004, 48,0.002, 49,0.002, 50,0.001, 51,0.0005, 52,0,
+ 56,0, 57,0.016, 58,0.008, 59,0.004, 60,0.002, 61,0.002, 62,0.001, 63,0.0005, 64,0, 66,0)
Breset reset 0 v = pwl(v(cycle),
+ 0,0, 19,0, 20,1, 21,0, 31,0, 32,1, 33,0, 43,0, 44,1, 45,0, 55,0, 56,1, 57,0, 66,0)
Bsarmask sarmask 0 v = pwl(v(cycle),
+ 0,0, 20,0, 21,1, 31,1, 32,0, 33,1, 43,1, 44,0, 45,1, 55,1, 56,0, 57,1, 66,1)
Bselect0 select0 0 v = pwl(v(cycle), 0,1, 31,1, 32,0, 66,0)
Bselect1 select1 0 v = pwl(v(cycle), 0,0, 31,0, 32,1, 43,1, 44,0, 66,0)
Bselect2 select2 0 v = pwl(v(cycle), 0,0, 43,0, 44,1, 55,1, 56,0, 66,0)
Bselect3 select3 0 v = pwl(v(cycle), 0,0, 55,0, 56,1, 66,1)

.include quantizer_environment.spice

.control
set num_threads=1
save v(search) v(clkq) v(t0) v(t1) v(t2) v(t3) v(vdd) v(xdut.tap3) v(xdut.tap1) v(xdut.tapm1) v(xdut.tapm3)
tran 0.1n 2040n 0 1n
rusage totcputime

* Each result against the ladder's own tap difference. A result at the end of
* the search range means the threshold lies outside it, and the failed measure
* below then voids the run.
let lower_outer = v(xdut.tapm3) - v(xdut.tap3)
let lower_inner = v(xdut.tapm1) - v(xdut.tap1)
let upper_inner = v(xdut.tap1) - v(xdut.tapm1)
let upper_outer = v(xdut.tap3) - v(xdut.tapm3)
compose tests values 28 40 52 64
let offset_mv = 0
let k = 0
while k < 4
  let test = tests[k]
  let probe = (test + 0.5)*31.25e-9 - 1n
  meas tran result find v(search) at=$&probe
  if abs(result) > 33e-3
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
