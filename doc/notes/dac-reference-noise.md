# Reference amplifier noise and the pole at x

The first reference amplifier (PMOS pair 20/1 um, NMOS mirror 2/1 um) gave 47 nV/rtHz at 100 kHz at tt, referred to vref, and was flicker-limited up to that frequency. The mirror's flicker noise was the largest term. Enlarging the pair to 40/2 um and the mirror to 8/4 um cut the noise to 24 nV/rtHz but dropped pm_deg to 15 at tt. The pair's input capacitance with R_ref (20 kOhm) puts a pole at x, and the large mirror adds one at its diode node.

The design now uses a 40/1 um pair, a 4/2 um degenerated mirror, and a 2.4 pF MIM from vbp to vdd that keeps the crossover near 12 MHz. With R_ref drawn as the same 2 um wide unit as R_in, pm_deg is 53.5 (tt), 57.2 (slow) and 56.4 (fast). The noise is 24 to 28 nV/rtHz at 100 kHz and 185 to 225 nV/rtHz at 1 kHz, so the 10 nV/rtHz target and the 10 kHz flicker corner are not met.
