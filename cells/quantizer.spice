* Praxel quantizer: four StrongARM comparators, latches and the threshold ladder

* StrongARM with two input pairs, X_Q on one and the ladder taps on the other.
* outl falls when (inp - inn) > (refp - refn).
.subckt quantizer_comparator inp inn refp refn clkq outl outr vdd vss
* clocked tail
XN0 tail clkq vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* input pairs, L = 1 um for 0.15 V of overdrive at slow below vcm, narrow against kick-back
XN1 diffl inp tail vss sg13_lv_nmos w=1.5u l=1u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XN2 diffr inn tail vss sg13_lv_nmos w=1.5u l=1u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XN3 diffl refn tail vss sg13_lv_nmos w=1.5u l=1u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XN4 diffr refp tail vss sg13_lv_nmos w=1.5u l=1u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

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

.subckt quantizer xqp xqn clkq ib t0 t1 t2 t3 tb0 tb1 tb2 tb3 vqh vql vcm bias_en bias_enb vdd vss
* bias input, feedback_dac sinks I_ref = 15 uA
XP1 ib ib vdd vdd sg13_lv_pmos w=6u l=1u ng=3 ad=0.76p as=1.52p pd=5.52u ps=11.0u
XP2 ib bias_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u

* ladder top, 8 I_ref
XP3 topsource ib vdd vdd sg13_lv_pmos w=48u l=1u ng=24 ad=9.1p as=9.6p pd=56u ps=60u
XP4 vqh bias_enb topsource vdd sg13_lv_pmos w=12u l=0.13u ng=3 ad=2.28p as=3.04p pd=13.52u ps=18u

* ladder sink, 8 I_ref
XP5 sinkgate ib vdd vdd sg13_lv_pmos w=6u l=1u ng=3 ad=0.76p as=1.52p pd=5.52u ps=11.0u
XN1 sinkgate sinkgate sinkfoot vss sg13_lv_nmos w=6u l=1u ng=3 ad=0.76p as=1.52p pd=5.52u ps=11.0u
XN2 sinkfoot bias_en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XN3 sinkgate bias_enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XN4 vql sinkgate ladderfoot vss sg13_lv_nmos w=46u l=1u ng=23 ad=8.7p as=9.5p pd=54u ps=59u
XN5 ladderfoot bias_en vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=3.8p pd=20u ps=25u

* ladder, eight equal units of 0.05 V
XR1 vqh tap3 vss rppd w=2u l=3.0u b=0
XR2 tap3 tap2 vss rppd w=2u l=3.0u b=0
XR3 tap2 tap1 vss rppd w=2u l=3.0u b=0
XR4 tap1 middle vss rppd w=2u l=3.0u b=0
XR5 middle tapm1 vss rppd w=2u l=3.0u b=0
XR6 tapm1 tapm2 vss rppd w=2u l=3.0u b=0
XR7 tapm2 tapm3 vss rppd w=2u l=3.0u b=0
XR8 tapm3 vql vss rppd w=2u l=3.0u b=0

* rail and tap decoupling
XC1 vqh vss cap_cmim w=115u l=115u
XC2 vql vss cap_cmim w=115u l=115u
XC3 tap3 vss cap_cmim w=36.5u l=36.5u
XC4 tap1 vss cap_cmim w=36.5u l=36.5u
XC5 tapm1 vss cap_cmim w=36.5u l=36.5u
XC6 tapm3 vss cap_cmim w=36.5u l=36.5u

* common-mode loop
* A follower feeds the ladder middle. From a discharged start it gives a few
* hundred uA, so both rails charge through half the ladder each and reach their
* span together.
XN6 ampsource sinkgate amptail vss sg13_lv_nmos w=4u l=1u ng=2 ad=0.76p as=1.14p pd=5.52u ps=8.28u
XN7 amptail bias_en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XN8 mirror vcm ampsource vss sg13_lv_nmos w=8u l=2u ng=2 ad=1.52p as=2.28p pd=9.52u ps=14.28u
XN9 follow middle ampsource vss sg13_lv_nmos w=7.1u l=2u ng=2 ad=1.35p as=2.0p pd=8.6u ps=13u
XP6 mirror mirror vdd vdd sg13_lv_pmos w=4u l=2u ng=1 ad=0.76p as=0.76p pd=4.76u ps=4.76u
XP7 follow mirror vdd vdd sg13_lv_pmos w=4u l=2u ng=1 ad=0.76p as=0.76p pd=4.76u ps=4.76u
XN10 follow bias_enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
* bleed, so the follower always sources about I_ref/3 while the halves stay equal
XN14 middle sinkgate ladderfoot vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* long channel for a low threshold, so the gate stays below vdd at slow
XN11 followdrain follow middle vss sg13_lv_nmos w=40u l=1u ng=10 ad=7.6p as=8.4p pd=44u ps=48u
XP8 followdrain bias_enb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.28p pd=9.52u ps=14.28u

* rails to ground in power-down
XN12 vqh bias_enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XN13 vql bias_enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* comparators, thresholds -0.3, -0.1, +0.1, +0.3 V
* Each comparator takes its taps through 1 kOhm and 75 fF, so its own kick-back
* scales the reference as it scales X_Q (about 1 kOhm and 0.3 pF shared by four).
Xcompare0 xqp xqn low0 high0 clkq outl0 outr0 vdd vss quantizer_comparator
Xcompare1 xqp xqn low1 high1 clkq outl1 outr1 vdd vss quantizer_comparator
Xcompare2 xqp xqn high2 low2 clkq outl2 outr2 vdd vss quantizer_comparator
Xcompare3 xqp xqn high3 low3 clkq outl3 outr3 vdd vss quantizer_comparator

* reference copies
XR9 tapm3 low0 vss rppd w=2u l=7.6u b=0
XR10 tap3 high0 vss rppd w=2u l=7.6u b=0
XR11 tapm1 low1 vss rppd w=2u l=7.6u b=0
XR12 tap1 high1 vss rppd w=2u l=7.6u b=0
XR13 tapm1 low2 vss rppd w=2u l=7.6u b=0
XR14 tap1 high2 vss rppd w=2u l=7.6u b=0
XR15 tapm3 low3 vss rppd w=2u l=7.6u b=0
XR16 tap3 high3 vss rppd w=2u l=7.6u b=0
XC7 low0 vss cap_cmim w=7u l=7u
XC8 high0 vss cap_cmim w=7u l=7u
XC9 low1 vss cap_cmim w=7u l=7u
XC10 high1 vss cap_cmim w=7u l=7u
XC11 low2 vss cap_cmim w=7u l=7u
XC12 high2 vss cap_cmim w=7u l=7u
XC13 low3 vss cap_cmim w=7u l=7u
XC14 high3 vss cap_cmim w=7u l=7u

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
