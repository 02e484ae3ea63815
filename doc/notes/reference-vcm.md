# vcm divider and buffer

## Divider ratio

The first vcm divider had its only switch at the top, with the top rppd shortened by the switch's typical resistance. The switch's resistance moves with the corner while the rppd ratio does not, and vcm sat at 0.52 V at slow against 0.54 V. Both ends are now switched by devices of about the same resistance, and a small NMOS holds the divider's middle low in power-down. With the buffer described below the divider is 2 x 12.5 kOhm and only drives the buffer's input gate.

## Why vcm needs a buffer

The reference bench hangs 8 pF from vcm to a node that starts at 0 V and follows vcm from 50 ns after bias_en over 100 ns, as X_Q does when the last op-amp's bias arrives. That pushes about 48 uA into vcm for 100 ns. The old passive divider (1 kOhm, 10 pF) let vcm rise 9.4 % (tt), 11.8 % (slow) and 7.5 % (fast) above its final value, and a passive divider stiff enough for 3 % would draw about 0.7 mA. A decoupling capacitor alone would need about 270 pF, because the disturbance lasts longer than any reasonable RC.

We first tried a symmetrical OTA beside a 2 kOhm divider. It cut the excursion to 6.0 % at tt but pulled vcm 0.9 % low, because the imbalance of its output mirrors flowed into the divider with a loop gain of only about two.

## The buffer

vcm now comes from a symmetrical OTA in unity gain, with the 15 pF MIM capacitor on vcm as its only compensation, so the crossover is G/C and the mirror poles sit above it. The NMOS pair (80/1 um, 22 uA a side from six biasn units) sees the divider on one gate and vcm through a 20 Ohm sense resistor on the other, which is also the loop-break point of the testbench. Its PMOS diodes are mirrored 14:1 to the output PMOS and, through a 1:1 PMOS and an NMOS diode, 14:1 to the output NMOS. The output stage idles at about 330 uA at tt.

The excursion while the banks charge is the bank current over the buffer's transconductance, so the output ratio was sized for that, not the capacitor. With a ratio of 10 the excursion at slow was 2.8 %, and 14 gives 2.1 %. bias_en powers the buffer down with the rest of the block: the tail has a series switch, the PMOS diodes are parked at vdd, the NMOS diode and vcm are held low.

Figures from `signoff sim signoff/praxel.toml reference` on the schematic:

| Figure | tt | slow | fast |
|---|---|---|---|
| pm_vcm_deg | 64.6 | 71.2 | 60.6 |
| ugf_vcm_mhz | 46.3 | 32.7 | 53.5 |
| vcm_wake_bump_pct, rise while the banks charge | 1.47 | 2.12 | 1.48 |
| vcm_wake_pct (row, at most 3) | 2.94 | 2.85 | 2.81 |
| start_vcm_ns, first arrival within 1 % | 34.9 | 54.9 | 24.0 |
| settle_vcm_ns, within 0.1 % | 169 | 176 | 165 |
| settle_ns (row bias_settling) | 215 | 228 | 206 |
| vcm_settled_pct | 0.00 | -0.01 | 0.35 |
| pd_current_ua (reference and DAC cells) | 0.011 | 0.001 | 0.48 |
| idd_total_ua (reference and DAC cells, settled) | 625 | 428 | 928 |

Note that vcm_wake_pct takes the larger of the rise and the dip after vcm first comes within 3 %. vcm rises monotonically into that band, so the dip is the arrival point itself (just under 3 %), and the margin is in the rise. Over the 4 mismatch samples at tt, vcm_settled_pct spreads from -0.35 to +0.30 % (sigma 0.27 %, against 0.30 % for the old divider).

On the whole circuit (`signoff sim signoff/praxel.toml dc_positive`, schematic) the buffer holds vcm while converting, and the power rises because the buffer takes about 150 uA more than the old divider. The column "before" is the same bench at tt on the design with the passive divider, run on the same machine:

| Figure | tt, before | tt | slow | fast |
|---|---|---|---|---|
| error_pct | -0.39 | 0.39 | 0.00 | 0.39 |
| vcm_error_pct | 0.33 | 0.00 | 0.01 | 0.35 |
| power_mw | 3.54 | 3.73 | 2.71 | 5.02 |
| pd_current_ua | 1.10 | 1.10 | 0.92 | 3.66 |
| wake_ns | 804 | 804 | 804 | 803 |
| xq_peak_after_release_v | 0.46 | 0.48 | 0.45 | 0.48 |
| code_errors, select_errors | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| ngspice analysis time | 602 s | 582 s | 514 s | 517 s |

## Failures on the way

- Cross-coupled PMOS loads at half the diodes' width would have doubled the pair's transconductance into the mirrors at no current. The operating point then failed at every corner (gmin and source stepping both), and ngspice silently fell back to the power-down state, so we raised the output ratio instead.
- With a divider whose middle floated in power-down, the middle started at 1.0 V at wake-up and vcm followed it 7 % high. The middle is now held low in power-down. At 2 x 25 kOhm with 0.5 to 1 pF on the middle, vcm then trailed the slowly rising divider, and at fast it fell back below 3 % after arriving (3.2 % even with the keep currents below). At 2 x 12.5 kOhm the divider has settled before vcm arrives.
- Without any capacitor on the divider's middle, pm_vcm fell from 73 to 59 degrees at tt, because the pair's gate-source capacitance lets the tail drag the high-impedance input along. The 0.5 pF stays.
- While vcm slews up, the pair's off side carried no current and its diode floated up to 1.45 V at fast through the pair's gate-drain capacitance. When it came back, the output NMOS turned on late and then hard, and vcm dipped to 3.9 % below its final value after arriving. Both loads now keep about 1 uA into the tail through 260 kOhm rppd, so the off side stays biased, and being equal on both sides it cancels at the output. Small NMOS sinks from biasn did the same job, but with them the operating point failed again at slow.
- With all mirrors at L = 0.5 um, the output NMOS sat 0.1 V above its diode and vcm was 0.6 % low. The NMOS mirror now runs at a current density that puts its diode at about vcm, so both mirrors copy at their diodes' drain voltage. Lengthening that side instead (L = 1 um, the b-side diode included) left the pair's two drains 86 mV apart, and the pair's output conductance turned that into 0.4 % the other way. A larger NMOS mirror for matching (1.5/1.8 um) cost 5 degrees at fast and let vcm overshoot 5.6 % at wake-up.
