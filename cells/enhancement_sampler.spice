* Praxel enhancement sampler: ping-pong hold banks and DAC3

* Track gate. L = 0.5 um lowers both thresholds so the gate keeps 0.15 V of
* overdrive at mid-rail at slow, 1.5 kOhm or less from 0.25 to 0.85 V.
.subckt sampler_track_gate a b on onb vdd vss
XN1 a on b vss sg13_lv_nmos w=12u l=0.5u ng=4 ad=1.7p as=2.3p pd=15u ps=20u
XP1 a onb b vdd sg13_lv_pmos w=24u l=0.5u ng=8 ad=3.4p as=4.1p pd=30u ps=36u
.ends sampler_track_gate

* Drive gate, in series with 41.7 kOhm of R_g, so a few kOhm will do
.subckt sampler_drive_gate a b on onb vdd vss
XN1 a on b vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=0.6p as=0.6p pd=4.4u ps=4.4u
XP1 a onb b vdd sg13_lv_pmos w=6u l=0.5u ng=2 ad=0.9p as=1.2p pd=7.5u ps=10u
.ends sampler_drive_gate

* one side of one bank
.subckt sampler_bank input vcm output ground trk trkb drv drvb vdd vss
Xtracktop input top trk trkb vdd vss sampler_track_gate
Xtrackbottom bottom vcm trk trkb vdd vss sampler_track_gate
Xdrivetop top output drv drvb vdd vss sampler_drive_gate
Xdrivebottom bottom ground drv drvb vdd vss sampler_drive_gate
XC1 top bottom cap_cmim w=36.5u l=36.5u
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
Xbankap xqp vcm rp gp trka trkab drva drvab vdd vss sampler_bank
Xbankan xqn vcm rn gn trka trkab drva drvab vdd vss sampler_bank

* bank B
Xbankbp xqp vcm rp gp trkb trkbb drvb drvbb vdd vss sampler_bank
Xbankbn xqn vcm rn gn trkb trkbb drvb drvbb vdd vss sampler_bank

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
