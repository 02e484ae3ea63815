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

* DAC3 switch. Each level passes two in series, so every code sees the same
* resistance, and L = 0.3 um keeps the overdrive at mid-rail at slow.
.subckt sampler_level_switch a b on onb vdd vss
XN1 a on b vss sg13_lv_nmos w=8u l=0.3u ng=2 ad=1.2p as=1.6p pd=10u ps=13u
XP1 a onb b vdd sg13_lv_pmos w=16u l=0.3u ng=4 ad=2.3p as=2.9p pd=19u ps=24u
.ends sampler_level_switch

* switch gate driver, so that the comparators' latches see one small inverter
.subckt sampler_level_driver in out outb vdd vss
XN1 outb in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP1 outb in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XN2 out outb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XP2 out outb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
.ends sampler_level_driver

* one level of one side, taken when first and second are both high
.subckt sampler_level level out first firstb second secondb vdd vss
Xfirst level inner first firstb vdd vss sampler_level_switch
Xsecond inner out second secondb vdd vss sampler_level_switch
.ends sampler_level

.subckt enhancement_sampler xqp xqn vcm trka trkab drva drvab trkb trkbb drvb drvbb
+ t0 t1 t2 t3 vqh vqup vqmid vqdown vql rp rn gp gn d3p d3n vdd vss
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
* Each side takes its level straight from the quantizer's ladder, vcm + 0.1 V
* times the code on d3p and times minus the code on d3n, so the level is the
* quantizer's own and no current flows from one tap to another. Inverters
* between vqh and vql, mixed through the R_g units, drew 5 to 12 uA from rail
* to rail and moved the ladder's span with the code.
Xdrive0 t0 s0 sb0 vdd vss sampler_level_driver
Xdrive1 t1 s1 sb1 vdd vss sampler_level_driver
Xdrive2 t2 s2 sb2 vdd vss sampler_level_driver
Xdrive3 t3 s3 sb3 vdd vss sampler_level_driver
Xlevelp2 vqh d3p s3 sb3 s3 sb3 vdd vss sampler_level
Xlevelp1 vqup d3p s2 sb2 sb3 s3 vdd vss sampler_level
Xlevelp0 vqmid d3p s1 sb1 sb2 s2 vdd vss sampler_level
Xlevelpm1 vqdown d3p s0 sb0 sb1 s1 vdd vss sampler_level
Xlevelpm2 vql d3p sb0 s0 sb0 s0 vdd vss sampler_level
Xleveln2 vql d3n s3 sb3 s3 sb3 vdd vss sampler_level
Xleveln1 vqdown d3n s2 sb2 sb3 s3 vdd vss sampler_level
Xleveln0 vqmid d3n s1 sb1 sb2 s2 vdd vss sampler_level
Xlevelnm1 vqup d3n s0 sb0 sb1 s1 vdd vss sampler_level
Xlevelnm2 vqh d3n sb0 s0 sb0 s0 vdd vss sampler_level

* wire loads
Crp rp vss 10f
Crn rn vss 10f
Cgp gp vss 10f
Cgn gn vss 10f
Cxqp xqp vss 10f
Cxqn xqn vss 10f
Cd3p d3p vss 5f
Cd3n d3n vss 5f
.ends enhancement_sampler
