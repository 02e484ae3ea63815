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

* reset switches
* In reset the op-amp closes its own loop through C_F's switches, so X_Q
* starts from vg2 and the input common mode follows the CMFB. On 1.08 V at
* slow a TG at mid-rail has little overdrive, so the switches are 2/0.5 um and
* 4/0.5 um (0.5/1 um left 0.27 V on X_Q).
* A second pair on bias_en opens them in power-down, so that X_Q floats
* there: the quantizer's arms and ladder join xqp to xqn, and with X_Q held
* at the input level they drew 8 uA from the input's sense node.
xresetnp vgp reset resetp vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xresetpp vgp resetb resetp vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xresetnn vgn reset resetn vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xresetpn vgn resetb resetn vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xawakeresetnp resetp bias_en resetrp vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xawakeresetpp resetp bias_enb resetrp vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xawakeresetnn resetn bias_en resetrn vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xawakeresetpn resetn bias_enb resetrn vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* 50 kOhm in series with the reset switches, as four units. Above about
* 5 MHz C_F then closes the loop in reset as it does while integrating,
* where a plain short made the op-amp a follower driving both tracking banks.
* A current into either virtual ground in reset moves its side of X_Q by
* 50 mV a microampere.
xrresetp1 resetrp rresetp1 vss rppd w=0.5u l=24.05u b=0
xrresetp2 rresetp1 rresetp2 vss rppd w=0.5u l=24.05u b=0
xrresetp3 rresetp2 rresetp3 vss rppd w=0.5u l=24.05u b=0
xrresetp4 rresetp3 xqp vss rppd w=0.5u l=24.05u b=0
xrresetn1 resetrn rresetn1 vss rppd w=0.5u l=24.05u b=0
xrresetn2 rresetn1 rresetn2 vss rppd w=0.5u l=24.05u b=0
xrresetn3 rresetn2 rresetn3 vss rppd w=0.5u l=24.05u b=0
xrresetn4 rresetn3 xqn vss rppd w=0.5u l=24.05u b=0

* Miller capacitor of 21 um and a 12 um nulling resistor, for the two
* tracking banks on X_Q in reset and one while integrating
xamp vgp vgn xqp xqn vcm ib bias_en bias_enb vdd vss nb ns tail fp fn cm opamp_core
+ input_width=32u input_length=0.7u input_fingers=4 tail_units=8 sink_units=18
+ miller_side=21u nulling_length=12u sense_length=1u
.ends last_integrator
