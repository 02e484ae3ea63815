* Last integrator, sums the integrating, feedforward and G1 paths

.subckt last_integrator x1p x1n xqp xqn vgp vgn rp rn gp gn d3p d3n
+ vcm ib reset resetb bias_en bias_enb vdd vss
.include opamp.spice

* R1, 639 kOhm as four units
xr1p1 x1p r1p1 vss rppd w=0.5u l=314.3u b=0
xr1p2 r1p1 r1p2 vss rppd w=0.5u l=314.3u b=0
xr1p3 r1p2 r1p3 vss rppd w=0.5u l=314.3u b=0
xr1p4 r1p3 vgp vss rppd w=0.5u l=314.3u b=0
xr1n1 x1n r1n1 vss rppd w=0.5u l=314.3u b=0
xr1n2 r1n1 r1n2 vss rppd w=0.5u l=314.3u b=0
xr1n3 r1n2 r1n3 vss rppd w=0.5u l=314.3u b=0
xr1n4 r1n3 vgn vss rppd w=0.5u l=314.3u b=0

* capacitors from one 83.3 fF unit: C_ff 2, C_F 3, C_g 3
xcffp1 x1p vgp cap_cmim w=7.4u l=7.4u
xcffp2 x1p vgp cap_cmim w=7.4u l=7.4u
xcffn1 x1n vgn cap_cmim w=7.4u l=7.4u
xcffn2 x1n vgn cap_cmim w=7.4u l=7.4u
xcfp1 vgp xqp cap_cmim w=7.4u l=7.4u
xcfp2 vgp xqp cap_cmim w=7.4u l=7.4u
xcfp3 vgp xqp cap_cmim w=7.4u l=7.4u
xcfn1 vgn xqn cap_cmim w=7.4u l=7.4u
xcfn2 vgn xqn cap_cmim w=7.4u l=7.4u
xcfn3 vgn xqn cap_cmim w=7.4u l=7.4u
xcgp1 gp vgp cap_cmim w=7.4u l=7.4u
xcgp2 gp vgp cap_cmim w=7.4u l=7.4u
xcgp3 gp vgp cap_cmim w=7.4u l=7.4u
xcgn1 gn vgn cap_cmim w=7.4u l=7.4u
xcgn2 gn vgn cap_cmim w=7.4u l=7.4u
xcgn3 gn vgn cap_cmim w=7.4u l=7.4u

* R_g, four 3.5 kOhm units in series, 14 kOhm with DAC3's two switches
* making up the 15.6 kOhm (Ts/8 over C_g). One chain from the selected level
* carries a sixteenth of the rppd area of four parallel units, so rp carries
* less capacitance.
xrgp0 d3p rgp1 vss rppd w=0.5u l=6.7u b=0
xrgp1 rgp1 rgp2 vss rppd w=0.5u l=6.7u b=0
xrgp2 rgp2 rgp3 vss rppd w=0.5u l=6.7u b=0
xrgp3 rgp3 rp vss rppd w=0.5u l=6.7u b=0
xrgn0 d3n rgn1 vss rppd w=0.5u l=6.7u b=0
xrgn1 rgn1 rgn2 vss rppd w=0.5u l=6.7u b=0
xrgn2 rgn2 rgn3 vss rppd w=0.5u l=6.7u b=0
xrgn3 rgn3 rn vss rppd w=0.5u l=6.7u b=0

* common-mode anchor
* While reset is high (power-down included) both virtual grounds sit at the
* common mode of x1, which rests at the input level in power-down and at vcm
* once the first op-amp runs. With its inputs free, the last op-amp sank to
* vss in power-down or fell there while its bias came up, and with the reset
* switches closed it stayed latched below the input pair's range. The short
* between the two keeps x1's difference off the inputs. It opens in
* power-down, since through R_in, both R1 and the reset switches it drew
* 0.23 uA from the input's sense node while the modulator slept.
xanchornp x1p reset vgp vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xanchorpp x1p resetb vgp vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xanchornn x1n reset vgn vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xanchorpn x1n resetb vgn vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xshortn vgp reset shorted vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xshortp vgp resetb shorted vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xawaken shorted bias_en vgn vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xawakep shorted bias_enb vgn vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* reset switches
* Small, because C_F is only 0.25 pF. L = 1 um keeps the overdrive at slow.
* They also open in power-down, through a second pair on bias_en, so that X_Q
* floats there: the quantizer's arms and ladder join xqp to xqn, and with X_Q
* held at the input level they drew 8 uA from the input's sense node.
xresetnp vgp reset resetp vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xresetpp vgp resetb resetp vdd sg13_lv_pmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xresetnn vgn reset resetn vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xresetpn vgn resetb resetn vdd sg13_lv_pmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xawakeresetnp resetp bias_en xqp vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xawakeresetpp resetp bias_enb xqp vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xawakeresetnn resetn bias_en xqn vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xawakeresetpn resetn bias_enb xqn vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

xamp vgp vgn xqp xqn vcm ib bias_en bias_enb vdd vss nb ns tail fp fn cm opamp_core
+ input_width=32u input_length=0.7u input_fingers=4 tail_units=8 sink_units=18
+ miller_side=14u nulling_length=2u sense_length=1u
.ends last_integrator
