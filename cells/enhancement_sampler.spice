* Praxel enhancement sampler: ping-pong hold banks and DAC3

* Track gate. L = 0.3 um keeps enough overdrive at mid-rail at slow and
* carries less channel charge than longer devices of the same resistance.
.subckt sampler_track_gate a b on onb vdd vss
XN1 a on b vss sg13_lv_nmos w=20u l=0.3u ng=5 ad=2.9p as=3.5p pd=25u ps=30u
XP1 a onb b vdd sg13_lv_pmos w=40u l=0.3u ng=10 ad=5.6p as=6.8p pd=50u ps=60u
.ends sampler_track_gate

* Drive gate, in series with R_g. Its channel charge is taken from the G1
* network at every bank swap, so it is short and narrow.
.subckt sampler_drive_gate a b on onb vdd vss
XN1 a on b vss sg13_lv_nmos w=4u l=0.2u ng=1 ad=0.8p as=0.8p pd=5.4u ps=5.4u
XP1 a onb b vdd sg13_lv_pmos w=8u l=0.2u ng=2 ad=1.2p as=1.6p pd=10u ps=13u
.ends sampler_drive_gate

* Drive gate on the gp side, minimum length. It sits between C_S and C_g, so
* its channel charge and junctions come straight out of the G1 state.
.subckt sampler_ground_gate a b on onb vdd vss
XN1 a on b vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.4u ps=4.4u
XP1 a onb b vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=0.9p as=1.2p pd=7.5u ps=10u
.ends sampler_ground_gate

* Bottom-plate gates. During track a short between the two sides' bottom
* plates carries the differential charge and small gates hold them at vcm.
* This halves the junctions on each plate, whose charge comes out of the G1
* state when the bank starts to drive.
.subckt sampler_bottom_short a b on onb vdd vss
XN1 a on b vss sg13_lv_nmos w=10u l=0.3u ng=3 ad=1.4p as=1.9p pd=13u ps=17u
XP1 a onb b vdd sg13_lv_pmos w=20u l=0.3u ng=5 ad=2.9p as=3.5p pd=25u ps=30u
.ends sampler_bottom_short

.subckt sampler_bottom_gate a b on onb vdd vss
XN1 a on b vss sg13_lv_nmos w=2u l=0.3u ng=1 ad=0.4p as=0.4p pd=3.4u ps=3.4u
XP1 a onb b vdd sg13_lv_pmos w=4u l=0.3u ng=1 ad=0.8p as=0.8p pd=5.4u ps=5.4u
.ends sampler_bottom_gate

* Top-gate driver, one inverter pair. The top gates let go of X_Q one pair of
* inverter delays after the bottom gates let go of vcm, so the sample is
* taken with the bottom plate and the top gate's channel charge returns to
* X_Q instead of landing on C_S.
.subckt sampler_gate_driver in out vdd vss
XN1 middle in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP1 middle in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XN2 out middle vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.02p pd=5.36u ps=8.04u
XP2 out middle vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.36p as=1.7p pd=10.72u ps=13.4u
.ends sampler_gate_driver

* one side of one bank, C_S = 1.5 pF
.subckt sampler_bank input vcm output ground bottom trk trkb toptrk toptrkb drv drvb vdd vss
Xtracktop input top toptrk toptrkb vdd vss sampler_track_gate
Xtrackbottom bottom vcm trk trkb vdd vss sampler_bottom_gate
Xdrivetop top output drv drvb vdd vss sampler_drive_gate
Xdrivebottom bottom ground drv drvb vdd vss sampler_ground_gate
XC1 top bottom cap_cmim w=31.6u l=31.6u
Ctop top vss 5f
Cbottom bottom vss 5f
.ends sampler_bank

* DAC3 inverter between the ladder rails
.subckt sampler_level_inverter in out vqh vql vdd vss
XN1 out in vql vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP1 out in vqh vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends sampler_level_inverter

.subckt enhancement_sampler xqp xqn vcm trka trkab drva drvab trkb trkbb drvb drvbb
+ t0 t1 t2 t3 tb0 tb1 tb2 tb3 vqh vql rp rn gp gn d3p0 d3p1 d3p2 d3p3
+ d3n0 d3n1 d3n2 d3n3 vdd vss
* bank A
Xdriveta trka topa vdd vss sampler_gate_driver
Xdrivetab trkab topab vdd vss sampler_gate_driver
Xbankap xqp vcm rp gp bottomap trka trkab topa topab drva drvab vdd vss sampler_bank
Xbankan xqn vcm rn gn bottoman trka trkab topa topab drva drvab vdd vss sampler_bank
Xshorta bottomap bottoman trka trkab vdd vss sampler_bottom_short

* bank B
Xdrivetb trkb topb vdd vss sampler_gate_driver
Xdrivetbb trkbb topbb vdd vss sampler_gate_driver
Xbankbp xqp vcm rp gp bottombp trkb trkbb topb topbb drvb drvbb vdd vss sampler_bank
Xbankbn xqn vcm rn gn bottombn trkb trkbb topb topbb drvb drvbb vdd vss sampler_bank
Xshortb bottombp bottombn trkb trkbb vdd vss sampler_bottom_short

* DAC3
Xlevelp0 tb0 d3p0 vqh vql vdd vss sampler_level_inverter
Xlevelp1 tb1 d3p1 vqh vql vdd vss sampler_level_inverter
Xlevelp2 tb2 d3p2 vqh vql vdd vss sampler_level_inverter
Xlevelp3 tb3 d3p3 vqh vql vdd vss sampler_level_inverter
Xleveln0 t0 d3n0 vqh vql vdd vss sampler_level_inverter
Xleveln1 t1 d3n1 vqh vql vdd vss sampler_level_inverter
Xleveln2 t2 d3n2 vqh vql vdd vss sampler_level_inverter
Xleveln3 t3 d3n3 vqh vql vdd vss sampler_level_inverter

* wire loads
Crp rp vss 10f
Crn rn vss 10f
Cgp gp vss 10f
Cgn gn vss 10f
Cxqp xqp vss 10f
Cxqn xqn vss 10f
.ends enhancement_sampler
