* Feedback DACs, retiming latches and the V-to-I reference

* C2MOS latch, transparent while clk is low
* x is the dynamic node (inverse of d), xb its buffered inverse
.subckt dac_latch d clk clkb x xb vdd vss
XMpd nu d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMpc x clk nu vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMnc x clkb nd vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMnd nd d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMpi xb x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMni xb x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Cx x vss 2f
Cxb xb vss 3f
.ends

* Push-pull unit, sel high sources into pos and sinks from neg
.subckt dac1_unit pos neg sel selb vbp vbn vdd vss
* 3.75 uA at about 0.35 V overdrive, for noise and 0.36 % matching
XMsrc src vbp vdd vdd sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* saturated when on, so the switch also cascodes the source
XMsp pos selb src vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMsn neg sel src vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMkn neg sel snk vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMkp pos selb snk vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 3.75 uA at about 0.3 V overdrive, long for matching
XMsnk snk vbn vss vss sg13_lv_nmos w=3u l=12u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
.ends

.subckt dac2_unit pos neg sel selb vbp vbn vdd vss
* 0.29 uA from the same gate lines, W/L scaled by I_u2/I_u1
XMsrc src vbp vdd vdd sg13_lv_pmos w=0.5u l=12.9u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMsp pos selb src vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMsn neg sel src vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMkn neg sel snk vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMkp pos selb snk vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMsnk snk vbn vss vss sg13_lv_nmos w=0.3u l=15.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends

.subckt feedback_dac vref clkg sel0 sel1 sel2 sel3 i1p i1n i2p i2n ibo1 ibo2 ibq vcm
+ bias_en bias_enb vdd vss

* tail bias, two resistor-fed diodes
XMbp biasp biasp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRb1 biasp nb1 vss rppd w=0.5u l=170u b=0
XMbps nb1 bias_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMbns nb2 bias_enb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XRb2 nb2 biasn vss rppd w=0.5u l=180u b=0
XMbn biasn biasn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cbiasp biasp vdd 10f
Cbiasn biasn vss 10f

* reference amplifier, PMOS input for the 0.3 V common mode
* The enable switch sits under the mirror, because a top switch leaves a path from the
* parked vbp through the pair into the mirror.
XMat ta biasp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* wide pair near weak inversion for white noise, area for flicker noise
XMaa da xs ta vdd sg13_lv_pmos w=40u l=1u ng=8 ad=13.6p as=13.6p pd=80.68u ps=80.68u
XMab vbp vref ta vdd sg13_lv_pmos w=40u l=1u ng=8 ad=13.6p as=13.6p pd=80.68u ps=80.68u
* low overdrive so vbp can reach 0.28 V at slow, degenerated for output resistance
XMam da da sma vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMao vbp da smo vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRma sma sm vss rppd w=0.5u l=9.6u b=0
XRmo smo sm vss rppd w=0.5u l=9.6u b=0
XMas sm bias_en vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
* sets the loop's dominant pole below the pole at x (R_ref and the pair's input capacitance)
XCvbp vbp vdd cap_cmim w=40u l=40u
* sense line into the amplifier, also the loop-break point of the testbench
Rsense x xs 20
XMpark_p vbp bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Cvbp vbp vdd 20f

* reference branch, I_ref = vref/R_ref, R_ref the same rppd unit as R_in
* R_top lifts the drain of the reference source to 2 vref, close to the DAC outputs at vcm
XMpr yd vbp vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMprs y bias_enb yd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=4 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XRtop y x vss rppd w=2u l=154.5u b=0
XRref x vss vss rppd w=2u l=154.5u b=0
Cx x vss 5f

* sink reference, drain held at vcm
XMpc dd vbp vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMpcs d bias_enb dd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=4 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMncs d bias_en nd vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMnr nd vbn vss vss sg13_lv_nmos w=3u l=12u ng=1 m=4 ad=1.02p as=1.02p pd=6.68u ps=6.68u
* R_hold gives node d a low impedance and carries no current once d equals vcm
XRhold d vcm vss rppd w=0.5u l=97u b=0
Cd d vss 5f

* sink-line amplifier, NMOS input at vcm
* The pair is degenerated between split tails, so its gm is about 2/R_deg and the
* loop through node d stays slower than the pole at d. Slewing keeps the full tail current.
XMbs tsb bias_en vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMbta sa biasn tsb vss sg13_lv_nmos w=2u l=0.5u ng=1 m=3 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMbtb sb biasn tsb vss sg13_lv_nmos w=2u l=0.5u ng=1 m=3 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRdeg sa sb vss rppd w=0.5u l=78u b=0
XMba db ds sa vss sg13_lv_nmos w=8u l=2u ng=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMbb vbn vcm sb vss sg13_lv_nmos w=8u l=2u ng=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMbm db db vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMbo vbn db vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Rsense_d d ds 20
XMpark_n vbn bias_enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMpark_db db bias_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Cvbn vbn vss 20f

* bias outputs
XMq ibq vbn vss vss sg13_lv_nmos w=6u l=6u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMo1 ibo1 vbn vss vss sg13_lv_nmos w=4u l=6u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMo2 ibo2 vbn vss vss sg13_lv_nmos w=4u l=6u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* common-mode divider, pulled to vss when off
XMvs vt bias_enb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
* About 1 kOhm and 10 pF. The idle sample-and-hold banks hang 8 pF between
* X_Q and vcm while the loop starts, and a weaker divider let the op-amps'
* common mode drag vcm, and with it their own CMFB target, down to vss.
* The top resistor is short by the switch's resistance.
XRvt vt vcm vss rppd w=2u l=14.6u b=0
XRvb vcm vss vss rppd w=2u l=15.4u b=0
XCvcm vcm vss cap_cmim w=80u l=80u
Cvcm vcm vss 20f

* clock phases
XMckp clkb clkg vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMckn clkb clkg vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Cclkg clkg vss 10f
Cclkb clkb vss 10f

* retiming, DAC1 and DAC2a
* The first latch is open while clkg is low, so its output moves on the falling edge.
* sel settles within a few ns of the rising edge and is steady while this latch is open,
* so it acts as the falling-edge flip-flop at half the transistor count.
XL0 sel0 clkg clkb n0 p0 vdd vss dac_latch
XL1 sel1 clkg clkb n1 p1 vdd vss dac_latch
XL2 sel2 clkg clkb n2 p2 vdd vss dac_latch
XL3 sel3 clkg clkb n3 p3 vdd vss dac_latch

* retiming, DAC2b
* open while clkg is high, so with the first latch it is a rising-edge flip-flop
XD0 n0 clkb clkg d0 db0 vdd vss dac_latch
XD1 n1 clkb clkg d1 db1 vdd vss dac_latch
XD2 n2 clkb clkg d2 db2 vdd vss dac_latch
XD3 n3 clkb clkg d3 db3 vdd vss dac_latch

* Clear the second latches in power-down, since they hold a dynamic node while clkg idles low.
XMr0 d0 bias_enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMr1 d1 bias_enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMr2 d2 bias_enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMr3 d3 bias_enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* DAC1, sel high sinks from i1p
XU10 i1n i1p p0 n0 vbp vbn vdd vss dac1_unit
XU11 i1n i1p p1 n1 vbp vbn vdd vss dac1_unit
XU12 i1n i1p p2 n2 vbp vbn vdd vss dac1_unit
XU13 i1n i1p p3 n3 vbp vbn vdd vss dac1_unit

* DAC2a, sel high sources into i2p
XU20 i2p i2n p0 n0 vbp vbn vdd vss dac2_unit
XU21 i2p i2n p1 n1 vbp vbn vdd vss dac2_unit
XU22 i2p i2n p2 n2 vbp vbn vdd vss dac2_unit
XU23 i2p i2n p3 n3 vbp vbn vdd vss dac2_unit

* DAC2b, opposite sign on the delayed select
XU30 i2n i2p d0 db0 vbp vbn vdd vss dac2_unit
XU31 i2n i2p d1 db1 vbp vbn vdd vss dac2_unit
XU32 i2n i2p d2 db2 vbp vbn vdd vss dac2_unit
XU33 i2n i2p d3 db3 vbp vbn vdd vss dac2_unit

Ci1p i1p vss 5f
Ci1n i1n vss 5f
Ci2p i2p vss 5f
Ci2n i2n vss 5f
.ends
