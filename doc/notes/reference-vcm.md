# vcm ratio and its dip while waking

The vcm divider had its only switch at the top, with the top rppd shortened by the switch's typical resistance. The switch's resistance moves with the corner while the rppd ratio does not, and vcm sat at 0.52 V at slow against 0.54 V. Both ends are now switched, a wide PMOS at the top and an NMOS of about the same resistance at the bottom, and a small NMOS holds vcm low in power-down. vcm_settled_pct is -0.33 (tt), -0.50 (slow) and 0.00 (fast), reference bench, schematic.

The dip while waking is open. The bench hangs 8 pF from vcm to a node that starts at 0 V and follows vcm from 50 ns after bias_en over 100 ns, as X_Q does when the last op-amp's bias arrives. That moves 4.8 pC into vcm at about 48 uA, and the 1 kOhm divider lets vcm rise 9.4 % (tt), 11.8 % (slow) and 7.5 % (fast) above its final value. Without the bank load the excursion is 1.3 %, from node d through R_hold while the sink loop starts. A passive divider would need about 400 Ohm to hold 3 %, which is 0.7 mA. Holding it needs an active vcm buffer, for example an amplifier driving a shunt with a resistive pull-up, with a crossover well above the 10 MHz of a 100 ns disturbance.

We tried a symmetrical OTA beside a 2 kOhm divider, sourcing and sinking eight times its 5 uA branch current. It cut the excursion to 6.0 % at tt, but it pulled vcm 0.9 % low, because the imbalance of its output mirrors flows into the divider with a loop gain of only about two, and the operating point of the testbench no longer converged without source stepping. We removed it.
