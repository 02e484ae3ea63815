* First integrator, active-RC

.subckt first_integrator vinp vinn x1p x1n vgp vgn vcm ib reset resetb bias_en bias_enb vdd vss
.include opamp.spice

* input resistors, 20 kOhm
xrinp vinp vgp vss rppd w=2u l=154.5u b=0
xrinn vinn vgn vss rppd w=2u l=154.5u b=0

* integrating capacitors, 2 pF
xc1p vgp x1p cap_cmim w=36.5u l=36.5u
xc1n vgn x1n cap_cmim w=36.5u l=36.5u

* reset switches
* L = 1 um keeps 0.15 V of overdrive on the NMOS at mid-rail at ss, 0 C.
* A second pair on bias_en opens them in power-down, so that x1 floats there.
* Closed, they tied the input's sense node to x1, and at fast, 100 C the
* leakage of the op-amp's output stage, DAC2 and the last integrator on x1
* drew 0.13 uA from it.
xresetnp vgp reset resetp vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xresetpp vgp resetb resetp vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xresetnn vgn reset resetn vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xresetpn vgn resetb resetn vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xawakeresetnp resetp bias_en x1p vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xawakeresetpp resetp bias_enb x1p vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xawakeresetnn resetn bias_en x1n vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xawakeresetpn resetn bias_enb x1n vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

xamp vgp vgn x1p x1n vcm ib bias_en bias_enb vdd vss opamp

* wiring
cvgp vgp vss 5f
cvgn vgn vss 5f
cx1p x1p vss 10f
cx1n x1n vss 10f
.ends first_integrator
