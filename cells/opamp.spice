* Fully differential two-stage Miller op-amp with CMFB

* The first integrator uses the defaults. Currents come in units of the
* 10 uA bias: the tail carries tail_units x 20 uA and each output branch
* sink_units x 20 uA.
.subckt opamp inp inn outp outn vcm ib bias_en bias_enb vdd vss
+ input_width=120u input_length=2u input_fingers=12 tail_units=6 sink_units=11
+ miller_side=28u nulling_length=3u sense_length=0.5u

* The devices are in opamp_core, which the drawn last integrator uses alone
* since its extraction brings its own wiring. This wrapper adds the
* estimated wire loads for the first integrator, which is not drawn.
xcore inp inn outp outn vcm ib bias_en bias_enb vdd vss nb ns tail fp fn cm opamp_core
+ input_width={input_width} input_length={input_length} input_fingers={input_fingers}
+ tail_units={tail_units} sink_units={sink_units} miller_side={miller_side}
+ nulling_length={nulling_length} sense_length={sense_length}

* wiring
cib ib vss 10f
cnb nb vss 10f
cns ns vss 10f
ctail tail vss 5f
cfp fp vss 5f
cfn fn vss 5f
coutp outp vss 10f
coutn outn vss 10f
ccm cm vss 5f
.ends opamp

.subckt opamp_core inp inn outp outn vcm ib bias_en bias_enb vdd vss nb ns tail fp fn cm
+ input_width=120u input_length=2u input_fingers=12 tail_units=6 sink_units=11
+ miller_side=28u nulling_length=3u sense_length=0.5u

* bias from ib
* In power-down ib is pulled to vdd, which turns off the diode and every
* mirror of it.
xbias ib ib vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xpu ib bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbias2 nb ib vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xnb nb nb s1 vss sg13_lv_nmos w=10u l=1u ng=1 ad=1.9p as=1.9p pd=10.76u ps=10.76u

* Both NMOS bias lines start from vss. A tail line left floating high turned
* the CMFB tails on hard at wake-up and shut the output stage off, and a slow,
* heavily loaded tail line let the sinks pull the outputs down first. Either
* way the outputs dragged the inputs below the pair's range through the reset
* switches, and the op-amp latched there. With short tail devices the tail
* line now comes up well before the sink line.
xparknb nb bias_enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xparkns ns bias_enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* The sinks get their own bias line. Sharing the tail's line let the output
* common mode reach the tail through the sinks' gate-drain capacitance.
xbias3 ns ib vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xns ns ns s2 vss sg13_lv_nmos w=20u l=2u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u

* power-down switches of the NMOS sources
* Minimum length for low leakage.
* The output stage has its own switch, because a shared source node would
* join the tail and the sinks in power-down.
xs1 s1 bias_en vss vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
xs2 s2 bias_en vss vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u

* input pair and tail
* L = 2 um because the lv NMOS has little output resistance. The default
* 120 um x 2 um pair is sized by hand from the kit's mismatch coefficient for
* a 3 sigma offset under 2 mV. The 4 um tail keeps the common-mode gain
* through the feedback capacitors low.
xinp fn inp tail vss sg13_lv_nmos w={input_width} l={input_length} ng={input_fingers}
+ ad={input_width*0.19u} as={input_width/input_fingers*(0.68u+(input_fingers-2)*0.19u)}
+ pd={input_width+input_fingers*0.38u}
+ ps={2*(input_width/input_fingers*(2+(input_fingers-2)/2)+0.68u+(input_fingers-2)*0.19u)}
xinn fp inn tail vss sg13_lv_nmos w={input_width} l={input_length} ng={input_fingers}
+ ad={input_width*0.19u} as={input_width/input_fingers*(0.68u+(input_fingers-2)*0.19u)}
+ pd={input_width+input_fingers*0.38u}
+ ps={2*(input_width/input_fingers*(2+(input_fingers-2)/2)+0.68u+(input_fingers-2)*0.19u)}
xtail tail nb s1 vss sg13_lv_nmos w=10u l=1u ng=1 m={tail_units} ad=1.9p as=1.9p pd=10.76u ps=10.76u

* first-stage loads
* Each load is a fixed part and 20 uA from the CMFB. The fixed part mirrors
* a tail unit through two copies of the input devices, so it follows the
* tail's current at every corner and wherever the inputs sit. Taken from ib
* instead, it left the PMOS/NMOS spread to the sense pairs, and the output
* common mode sat 39 mV low at slow and 62 mV high at fast.
* The keep sinks take 5 uA from each first-stage output, and the fixed part
* carries that much more. With the inputs below the pair's range the tail and
* the fixed part both stop, and the keep sinks pull the output stage on, so
* an op-amp in reset cannot rest with its outputs and inputs near vss.
xfixed fixed fixed vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xfixedcopyp fixed inp fixedtail vss sg13_lv_nmos w={input_width/tail_units*(1+0.5/(tail_units-2))} l={input_length} ng=1
+ ad={input_width/tail_units*(1+0.5/(tail_units-2))*0.34u} as={input_width/tail_units*(1+0.5/(tail_units-2))*0.34u}
+ pd={2*input_width/tail_units*(1+0.5/(tail_units-2))+1.36u} ps={2*input_width/tail_units*(1+0.5/(tail_units-2))+1.36u}
xfixedcopyn fixed inn fixedtail vss sg13_lv_nmos w={input_width/tail_units*(1+0.5/(tail_units-2))} l={input_length} ng=1
+ ad={input_width/tail_units*(1+0.5/(tail_units-2))*0.34u} as={input_width/tail_units*(1+0.5/(tail_units-2))*0.34u}
+ pd={2*input_width/tail_units*(1+0.5/(tail_units-2))+1.36u} ps={2*input_width/tail_units*(1+0.5/(tail_units-2))+1.36u}
xfixedunit fixedtail nb s1 vss sg13_lv_nmos w={10u*(1+0.5/(tail_units-2))} l=1u ng=1
+ ad={10u*(1+0.5/(tail_units-2))*0.19u} as={10u*(1+0.5/(tail_units-2))*0.19u} pd={20u*(1+0.5/(tail_units-2))+0.76u} ps={20u*(1+0.5/(tail_units-2))+0.76u}
xkeepp fp nb s1 vss sg13_lv_nmos w=3.8u l=1u ng=1 ad=1.29p as=1.29p pd=8.28u ps=8.28u
xkeepn fn nb s1 vss sg13_lv_nmos w=3.8u l=1u ng=1 ad=1.29p as=1.29p pd=8.28u ps=8.28u
xloadp fp fixed vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 m={tail_units-2} ad=2.72p as=2.72p pd=16.68u ps=16.68u
xloadn fn fixed vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 m={tail_units-2} ad=2.72p as=2.72p pd=16.68u ps=16.68u
xcmfbp fp cm vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xcmfbn fn cm vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* The first-stage outputs are held at vdd in power-down. Left floating, they
* sit low enough for the wide output devices to leak microamps into the
* feedback network.
xoffp fp bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoffn fn bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* output stage
* 10 uA per 8 um PMOS unit, the same density as the loads, so the first-stage
* level tracks the loads. Sinks at L = 2 um for gain.
xoutp outp fp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 m={2*sink_units} ad=2.72p as=2.72p pd=16.68u ps=16.68u
xoutn outn fn vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 m={2*sink_units} ad=2.72p as=2.72p pd=16.68u ps=16.68u
xsinkp outp ns s2 vss sg13_lv_nmos w=20u l=2u ng=2 m={sink_units} ad=3.8p as=6.8p pd=20.76u ps=41.36u
xsinkn outn ns s2 vss sg13_lv_nmos w=20u l=2u ng=2 m={sink_units} ad=3.8p as=6.8p pd=20.76u ps=41.36u

* Miller compensation
* A nulling resistor above 1/gm of the output stage puts the zero in the
* left half-plane.
xrzp fp zp vss rppd w=1u l={nulling_length} b=0
xrzn fn zn vss rppd w=1u l={nulling_length} b=0
xccp zp outp cap_cmim w={miller_side} l={miller_side}
xccn zn outn cap_cmim w={miller_side} l={miller_side}

* CMFB
* Two pairs compare each output with vcm, so a differential swing cancels in
* the summed sense current and no resistive sense loads the outputs.
xsensep cm outp ta vss sg13_lv_nmos w=8u l={sense_length} ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xrefp cmreference vcm ta vss sg13_lv_nmos w=8u l={sense_length} ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xsensen cm outn tb vss sg13_lv_nmos w=8u l={sense_length} ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xrefn cmreference vcm tb vss sg13_lv_nmos w=8u l={sense_length} ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xtaila ta nb s1 vss sg13_lv_nmos w=10u l=1u ng=1 ad=1.9p as=1.9p pd=10.76u ps=10.76u
xtailb tb nb s1 vss sg13_lv_nmos w=10u l=1u ng=1 ad=1.9p as=1.9p pd=10.76u ps=10.76u
* The reference side drains into a copy of the sense diode, so both sides of
* each pair see the same drain voltage. Drained into vdd, it put the output
* common mode 10 mV high.
xcmreference cmreference cmreference vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xcm cm cm vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u
.ends opamp_core
