* Praxel quantizer: four StrongARM comparators, latches and the threshold ladder

* StrongARM behind a resistive subtractor
* outl falls when (inp - inn) > (refp - refn). Each gate sits halfway between
* an X_Q side and a tap, so the pair sees half of (X_Q - threshold) and stays
* linear at every threshold.
.subckt quantizer_comparator inp inn refp refn clkq outl outr vdd vss
* subtractor, 120 kOhm arms with 100 fF across each to take the kick-back
XR1 inp left vss rppd w=0.5u l=230.5u b=0
XR2 refn left vss rppd w=0.5u l=230.5u b=0
XR3 inn right vss rppd w=0.5u l=230.5u b=0
XR4 refp right vss rppd w=0.5u l=230.5u b=0
XC1 inp left cap_cmim w=8.2u l=8.2u
XC2 refn left cap_cmim w=8.2u l=8.2u
XC3 inn right cap_cmim w=8.2u l=8.2u
XC4 refp right cap_cmim w=8.2u l=8.2u

* clocked tail
XN0 tail clkq vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* input pair, L = 1 um for a low threshold at mid-rail
XN1 diffl left tail vss sg13_lv_nmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XN2 diffr right tail vss sg13_lv_nmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* regenerative pair
XN5 outl outr diffl vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XN6 outr outl diffr vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP5 outl outr vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XP6 outr outl vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* reset
XP1 diffl clkq vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XP2 diffr clkq vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XP3 outl clkq vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XP4 outr clkq vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends quantizer_comparator

* Latch behind the comparator. An inverter on each comparator output gives both
* outputs the same fixed load whatever the latch holds, which removes the hysteresis.
* The pull-downs overpower the weak cross-coupled pair.
.subckt quantizer_latch outl outr q qb vdd vss
* buffers
XP1 set outl vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.2p as=0.2p pd=1.88u ps=1.88u
XN1 set outl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XP2 reset outr vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.2p as=0.2p pd=1.88u ps=1.88u
XN2 reset outr vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u

* set and reset pull-downs
XN3 qb set vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XN4 q reset vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* hold pair, PMOS sized to pull its output up within 2 ns at slow
XP5 q qb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.27p as=0.27p pd=2.28u ps=2.28u
XN5 q qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XP6 qb q vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.27p as=0.27p pd=2.28u ps=2.28u
XN6 qb q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
Cset set vss 1f
Creset reset vss 1f
.ends quantizer_latch

.subckt quantizer xqp xqn clkq ib t0 t1 t2 t3 tb0 tb1 tb2 tb3 vqh tap2 middle tapm2 vql vcm vref bias_en bias_enb vdd vss
* bias input, feedback_dac sinks I_ref = 15 uA
XP1 ib ib vdd vdd sg13_lv_pmos w=6u l=1u ng=3 ad=0.76p as=1.52p pd=5.52u ps=11.0u
XP2 ib bias_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XP5 sinkgate ib vdd vdd sg13_lv_pmos w=6u l=1u ng=3 ad=0.76p as=1.52p pd=5.52u ps=11.0u
XN1 sinkgate sinkgate sinkfoot vss sg13_lv_nmos w=6u l=1u ng=3 ad=0.76p as=1.52p pd=5.52u ps=11.0u
XN2 sinkfoot bias_en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XN3 sinkgate bias_enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u

* ladder sink
* The span is vref/2 across three ladder units, so it is a ratio of resistors
* whatever the mirrors do. The follower below vql sets the ladder current.
XRq1 xref q1 vss rppd w=50u l=19.8u b=0
XRq2 q1 q2 vss rppd w=50u l=19.8u b=0
XRq3 q2 vss vss rppd w=50u l=19.8u b=0
* 0.7 % more current, to center the span over DAC3's switched load, which
* draws up to about 5 uA on average from vqh to vql when the code swings
XRq4 xref vss vss rppd w=1u l=170u b=0
XN11 vql drive xref vss sg13_lv_nmos w=240u l=0.5u ng=24 ad=45.6p as=50.2p pd=264u ps=288u
XN12 drive bias_enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* vref/2, cut in power-down
XRd1 vref half vss rppd w=0.5u l=115.2u b=0
XRd2 half dividerfoot vss rppd w=0.5u l=115.2u b=0
XN13 dividerfoot bias_en vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=2.7p pd=12u ps=16u

* sink amplifier, PMOS input at vref/2, second stage matched to the mirror
XP10 sensetail ib vdd vdd sg13_lv_pmos w=6u l=1u ng=3 ad=0.76p as=1.52p pd=5.52u ps=11.0u
XP11 sensemirror xref sensetail vdd sg13_lv_pmos w=16u l=2u ng=4 ad=2.3p as=3.0p pd=18u ps=22u
XP12 senseout half sensetail vdd sg13_lv_pmos w=16u l=2u ng=4 ad=2.3p as=3.0p pd=18u ps=22u
XN15 sensemirror sensemirror vss vss sg13_lv_nmos w=16u l=4u ng=2 ad=3.0p as=4.6p pd=19u ps=28u
XN16 senseout sensemirror vss vss sg13_lv_nmos w=16u l=4u ng=2 ad=3.0p as=4.6p pd=19u ps=28u
XN17 drive senseout vss vss sg13_lv_nmos w=61.2u l=4u ng=8 ad=11.6p as=13.1p pd=69u ps=76u
XP13 drive ib vdd vdd sg13_lv_pmos w=12u l=1u ng=6 ad=1.52p as=2.28p pd=14.28u ps=19.04u
XRz senseout zero vss rppd w=0.5u l=5.5u b=0
XCc zero drive cap_cmim w=25.8u l=25.8u

* ladder source, 29 I_ref from the mirror and the rest from the trim device
XP3 topsource ib vdd vdd sg13_lv_pmos w=174u l=1u ng=87 ad=33.1p as=34.8p pd=204u ps=218u
XP9 topsource follow vdd vdd sg13_lv_pmos w=36u l=1u ng=9 ad=6.8p as=7.6p pd=40u ps=44u
XP4 vqh bias_enb topsource vdd sg13_lv_pmos w=48u l=0.13u ng=12 ad=9.1p as=9.6p pd=54u ps=60u

* ladder, eight equal units of 0.05 V
* Wide and long, so the contact resistance stays near 1 % of a unit and the
* ratio holds over the corners.
XR1 vqh tap3 vss rppd w=50u l=19.8u b=0
XR2 tap3 tap2 vss rppd w=50u l=19.8u b=0
XR3 tap2 tap1 vss rppd w=50u l=19.8u b=0
XR4 tap1 middle vss rppd w=50u l=19.8u b=0
XR5 middle tapm1 vss rppd w=50u l=19.8u b=0
XR6 tapm1 tapm2 vss rppd w=50u l=19.8u b=0
XR7 tapm2 tapm3 vss rppd w=50u l=19.8u b=0
XR8 tapm3 vql vss rppd w=50u l=19.8u b=0

* rail and tap decoupling
XC1 vqh vss cap_cmim w=115u l=115u
XC2 vql vss cap_cmim w=115u l=115u
XC3 tap3 vss cap_cmim w=36.5u l=36.5u
XC4 tap1 vss cap_cmim w=36.5u l=36.5u
XC5 tapm1 vss cap_cmim w=36.5u l=36.5u
XC6 tapm3 vss cap_cmim w=36.5u l=36.5u

* common-mode loop
* The trim device takes up the difference between the mirrored source and the
* sink. The ladder's capacitance integrates it, so the amplifier is kept at low
* gain (the resistor across the mirror) with its output pole above the loop's
* crossover. The capacitor in series with that resistor gives the amplifier its
* full gain below about 0.8 MHz, since the trim current needed differs by corner
* and the low gain alone left the middle 15 mV off vcm at slow and fast.
XN6 ampsource sinkgate amptail vss sg13_lv_nmos w=4u l=1u ng=2 ad=0.76p as=1.14p pd=5.52u ps=8.28u
XN7 amptail bias_en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XN8 mirror middle ampsource vss sg13_lv_nmos w=8u l=2u ng=2 ad=1.52p as=2.28p pd=9.52u ps=14.28u
XN9 follow vcm ampsource vss sg13_lv_nmos w=8u l=2u ng=2 ad=1.52p as=2.28p pd=9.52u ps=14.28u
XP6 mirror mirror vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=0.76p as=0.76p pd=4.76u ps=4.76u
XP7 follow mirror vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=0.76p as=0.76p pd=4.76u ps=4.76u
XRshunt follow lag vss rppd w=0.5u l=190u b=0
XClag lag mirror cap_cmim w=36.5u l=36.5u
XP8 follow bias_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u

* The ladder floats in power-down. The comparators' arms then hold it at the
* level of X_Q, which rests at the input's common mode, so no current flows
* from the input's sense node; with the rails pulled to vss the arms drew 7 uA
* from it.

* comparators, thresholds -0.3, -0.1, +0.1, +0.3 V
Xcompare0 xqp xqn tapm3 tap3 clkq outl0 outr0 vdd vss quantizer_comparator
Xcompare1 xqp xqn tapm1 tap1 clkq outl1 outr1 vdd vss quantizer_comparator
Xcompare2 xqp xqn tap1 tapm1 clkq outl2 outr2 vdd vss quantizer_comparator
Xcompare3 xqp xqn tap3 tapm3 clkq outl3 outr3 vdd vss quantizer_comparator

Xlatch0 outl0 outr0 t0 tb0 vdd vss quantizer_latch
Xlatch1 outl1 outr1 t1 tb1 vdd vss quantizer_latch
Xlatch2 outl2 outr2 t2 tb2 vdd vss quantizer_latch
Xlatch3 outl3 outr3 t3 tb3 vdd vss quantizer_latch

* wire loads
Cclkq clkq vss 10f
Ctap3 tap3 vss 5f
Ctap1 tap1 vss 5f
Ctapm1 tapm1 vss 5f
Ctapm3 tapm3 vss 5f
Cvqh vqh vss 10f
Cvql vql vss 10f
.ends quantizer
