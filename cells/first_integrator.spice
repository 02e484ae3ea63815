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
xresetnp vgp reset x1p vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xresetpp vgp resetb x1p vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xresetnn vgn reset x1n vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xresetpn vgn resetb x1n vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

xamp vgp vgn x1p x1n vcm ib bias_en bias_enb vdd vss opamp

* wiring
cvgp vgp vss 5f
cvgn vgn vss 5f
cx1p x1p vss 10f
cx1n x1n vss 10f
.ends first_integrator
