# Output common mode off vcm at slow and fast

loop_last gave an output common mode of 0.610, 0.501 and 0.722 V at tt, slow
and fast against vcm of 0.600, 0.540 and 0.660 V, so 39 mV low at slow and
62 mV high at fast; the first integrator was 53 mV high at fast.

The first-stage loads were a fixed part mirrored from ib and 20 uA a side from
the CMFB. The tail comes from ib through a second PMOS mirror and an NMOS
diode, at another drain voltage: at fast the tail carried 184 uA against
160 uA, at slow 165 uA with its drain at 0.15 V. The CMFB had to make up the
difference, and its sense pairs give only about 0.15 mS, so 12 uA cost 70 mV.

The fixed part now mirrors a tail unit through two copies of the input
devices (one on each input), so it carries the tail's own current at every
corner, and the reference side of each sense pair drains into a copy of the
sense diode instead of vdd, which removed a further 10 mV. loop_last then
gave +1.3, -0.8 and +8.2 mV, loop_first -1.7, -4.8 and +3.8 mV (tt, slow,
fast, schematic).
