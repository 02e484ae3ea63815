# Sink-line loop oscillated

The amplifier that drives the NMOS gate line (vbn) holds node d, where a PMOS copy of I_ref meets the NMOS reference, at vcm. The first cut had no resistor at d and an undegenerated NMOS pair. Node d and vbn are then both high-impedance poles, and the pair sits near weak inversion, so the loop crossed near 45 MHz. A private wake-up run at tt (/tmp/praxel_dac, deck wake.sp) showed vbn and d ringing for the whole 600 ns, with vcm dragged along through d.

We added R_hold (50 kOhm rppd) from d to vcm, which carries no current once d equals vcm and puts the pole at d well above the crossover. The pair was split into two tails with a 40 kOhm rppd between the sources, so its transconductance is about 2/R_deg at every corner while slewing still uses the tail current. benches/reference.spice now prints pm_sink_deg = 48.4 (tt), 45.1 (slow) and 52.0 (fast) at about 10 MHz.
