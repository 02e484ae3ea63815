* Bias generator, V-to-I reference, DAC gate lines, bias outputs and vcm

.subckt reference vref vbp vbn ibo1 ibo2 ibq vcm bias_en bias_enb vdd vss

* tail bias, two resistor-fed diodes
XMbp biasp biasp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRb1 biasp nb1 vss rppd w=0.5u l=170u b=0
XMbps nb1 bias_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMbns nb2 bias_enb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XRb2 nb2 biasn vss rppd w=0.5u l=180u b=0
XMbn biasn biasn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMbpk biasp bias_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMbnk biasn bias_enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Cbiasp biasp vdd 10f
Cbiasn biasn vss 10f

* reference amplifier, folded cascode with a PMOS input for the 0.3 V common mode
* Both input devices and both folding sinks see the same drain voltage, so the
* amplifier has no systematic offset.
XMat ta biasp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* wide pair near weak inversion for white noise, area for flicker noise
XMaa fa xs ta vdd sg13_lv_pmos w=40u l=1u ng=8 ad=13.6p as=13.6p pd=80.68u ps=80.68u
XMab fb vref ta vdd sg13_lv_pmos w=40u l=1u ng=8 ad=13.6p as=13.6p pd=80.68u ps=80.68u

* folding sinks, three tail units each from their own diode
XMsd sd biasp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMfd sd sd sf vss sg13_lv_nmos w=12u l=2u ng=2 ad=1.14p as=2.28p pd=13.52u ps=22.28u
XMfa1 fa sd sf vss sg13_lv_nmos w=12u l=2u ng=2 ad=1.14p as=2.28p pd=13.52u ps=22.28u
XMfa2 fa sd sf vss sg13_lv_nmos w=12u l=2u ng=2 ad=1.14p as=2.28p pd=13.52u ps=22.28u
XMfa3 fa sd sf vss sg13_lv_nmos w=12u l=2u ng=2 ad=1.14p as=2.28p pd=13.52u ps=22.28u
XMfb1 fb sd sf vss sg13_lv_nmos w=12u l=2u ng=2 ad=1.14p as=2.28p pd=13.52u ps=22.28u
XMfb2 fb sd sf vss sg13_lv_nmos w=12u l=2u ng=2 ad=1.14p as=2.28p pd=13.52u ps=22.28u
XMfb3 fb sd sf vss sg13_lv_nmos w=12u l=2u ng=2 ad=1.14p as=2.28p pd=13.52u ps=22.28u
XMas sf bias_en vss vss sg13_lv_nmos w=16u l=0.13u ng=2 ad=3.04p as=4.56p pd=20.76u ps=31.4u
* The folding nodes drive the slew boost, so they are held low in power-down.
XMpark_fa fa bias_enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMpark_fb fb bias_enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMpark_sd sd bias_enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Csd sd vss 10f

* cascodes and the top mirror, one tail unit a side
* The top mirror is cascoded as well, so its two drains sit at the same voltage
* while vbp moves with the corner.
XMca md vcasn fa vss sg13_lv_nmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMcb vbp vcasn fb vss sg13_lv_nmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMpa md vcasp pa vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMpb vbp vcasp pb vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMma pa md vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMmb pb md vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* top cascode gate, a diode under an rppd fed by a copy of the DAC sink current
XRcp vdd pcs vss rppd w=0.5u l=130u b=0
XMcpd vcasp vcasp pcs vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMcps vcasp vbn sf vss sg13_lv_nmos w=3u l=12u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMcpt vcasp biasn sf vss sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMpark_cp vcasp bias_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Cvcasp vcasp vdd 10f

* Slew boost. While x is far below vref the input side's folding node rises
* to about 0.7 V and the first device pulls vbp down, so the gate line does
* not slew on the cascode current alone. The second device does the same on
* the mirror side when x is far above vref. Near balance both leak the same
* small current, which the mirror cancels at vbp.
XMboosta vbp fa vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMboostb md fb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* cascode gate, a cascode's own VGS plus the sinks' headroom
* Most of the headroom current is a copy of the DAC source, so the drop across
* the rppd stays near 0.2 V at every corner and the boost devices stay off at
* the fast corner. The part from biasp starts the branch while vbp is parked.
XMvp vcasn vbp vdd vdd sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMvt vcasn biasp vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XRvc vcasn nvc vss rppd w=0.5u l=70u b=0
XMvd nvc nvc sf vss sg13_lv_nmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Cvcasn vcasn vss 10f

* sets the loop's dominant pole below the pole at x (R_ref and the pair's input capacitance)
XCvbp vbp vdd cap_cmim w=52u l=52u
* sense line into the amplifier, also the loop-break point of the testbench
Rsense x xs 20
XMpark_p vbp bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMpark_md md bias_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMpark_c vcasn bias_enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Cvbp vbp vdd 20f
Cmd md vdd 10f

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

* vcm divider, read only by the buffer's input gate
XMvs vt bias_enb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=9.36u ps=17.36u
XRvt vt vdiv vss rppd w=2u l=96u b=0
XRvb vdiv vb vss rppd w=2u l=96u b=0
XMvn vb bias_en vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMpark_div vdiv bias_enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* vcm buffer, a symmetrical OTA in unity gain with the decoupling capacitor as its
* only compensation
* The output stage idles at 14 times the pair's branch current, about 330 uA,
* because the idle banks' charge must be sunk within 3 % of vcm.
XMvbt vtail biasn vts vss sg13_lv_nmos w=2u l=0.5u ng=1 m=6 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMvbs vts bias_en vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMvia bufa vdiv vtail vss sg13_lv_nmos w=80u l=1u ng=16 ad=15.2p as=16.7p pd=86.1u ps=96.7u
XMvib bufb vcms vtail vss sg13_lv_nmos w=80u l=1u ng=16 ad=15.2p as=16.7p pd=86.1u ps=96.7u
XMvla bufa bufa vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMvlb bufb bufb vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMvpm bufn bufb vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
* The NMOS mirror runs at a high current density, so that its diode sits near
* vcm and both mirrors copy at the drain voltage of their diodes.
XMvnd bufn bufn vss vss sg13_lv_nmos w=1u l=1.2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMvop vcm bufa vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 m=14 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMvon vcm bufn vss vss sg13_lv_nmos w=1u l=1.2u ng=1 m=14 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* Both loads keep about 1 uA into the tail while the pair is steered, so the off
* side's diode neither floats above vdd nor leaves its output device dark at the
* end of the wake-up slew. Equal on both sides, it cancels at the output.
XRvka bufa vtail vss rppd w=0.5u l=500u b=0
XRvkb bufb vtail vss rppd w=0.5u l=500u b=0
XMpark_la bufa bias_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMpark_lb bufb bias_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMpark_nd bufn bias_enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* sense line into the buffer, also the loop-break point of the testbench
Rsense_cm vcm vcms 20
XMvk vcm bias_enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XCvcm vcm vss cap_cmim w=100u l=100u
Cvcm vcm vss 20f
* grounds the divider for the pair, so that the tail cannot drag vdiv along
XCvdiv vdiv vss cap_cmim w=18u l=18u
.ends
