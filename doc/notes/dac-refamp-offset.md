# Reference amplifier offset follows vdd

The reference amplifier is a PMOS-input OTA whose output is the PMOS gate line, vbp = vdd - 0.76 V. Its mirror diode sits near 0.42 V at every corner, so the mirror's two drains are 0.1 V apart at slow and 0.16 V apart at fast. At fast the output-side input device was also nearly in triode (tail node 0.67 V, vbp 0.57 V), and benches/reference.spice printed offset_mv = 16 with 12 dB of loop gain.

Tying the input pair's bulk to vdd raised the tail node by the body effect, and 5 kOhm rppd degeneration under the NMOS mirror raised its output resistance. The systematic offset is now -1.7 mV (tt), -3.9 mV (slow) and +1.5 mV (fast), which moves I_ref and the DAC1 full scale by the same fraction (i1_gain_err_pct = -0.57, -1.47 and +0.84 in benches/dac.spice). That is still above the 1 mV line of the DC budget. A second gain stage or a cascoded output would be needed, and the headroom at slow (vbp at 0.30 V) leaves little room for a cascode.
