* Praxel modulator, top level

* The six blocks come from the configuration's library (cells/NAME.spice),
* so they are not included here, to avoid a second copy of each.

* The logic runs in Icarus through d_cosim. Its vectors are listed MSB first,
* as praxel_cosim packs them. The input bridge has one threshold: with a band
* between in_low and in_high it passes an unknown on every edge, and Verilog
* counts 0 to x and x to 1 as two rising edges.
.model praxel_digital d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/praxel_cosim.vvp"]
.model praxel_to_digital adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model praxel_to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

.subckt praxel vdd vss vinp vinn vref clk pd code2 code1 code0 data_valid

xclock clk pd clkg clkq trka trkab drva drvab trkb trkbb drvb drvbb
+ lbias lreset lrun lsel0 lsel1 lsel2 lsel3
+ bias_en bias_enb reset resetb sel0 sel1 sel2 sel3 vdd vss clocking

* logic
* data_valid and code leave as the logic drives them, since the logic's own
* output cells will drive the pins.
ainputs [clkg pd t3 t2 t1 t0] [dclk dpd dt3 dt2 dt1 dt0] praxel_to_digital
alogic [dclk dpd dt3 dt2 dt1 dt0] [dbias dreset drun dvalid dsel3 dsel2 dsel1 dsel0 dcode2 dcode1 dcode0] praxel_digital
aoutputs [dbias dreset drun dvalid dsel3 dsel2 dsel1 dsel0 dcode2 dcode1 dcode0]
+ [lbias lreset lrun data_valid lsel3 lsel2 lsel1 lsel0 code2 code1 code0] praxel_to_analog

* loop filter
xfirst vinp vinn x1p x1n vg1p vg1n vcm ibo1 reset resetb bias_en bias_enb vdd vss first_integrator
xlast x1p x1n xqp xqn vg2p vg2n rp rn gp gn d3p0 d3p1 d3p2 d3p3 d3n0 d3n1 d3n2 d3n3
+ vcm ibo2 reset resetb bias_en bias_enb vdd vss last_integrator

* quantizer and enhancement path
xquantizer xqp xqn clkq ibq t0 t1 t2 t3 tb0 tb1 tb2 tb3 vqh vql vcm bias_en bias_enb vdd vss quantizer
xsampler xqp xqn vcm trka trkab drva drvab trkb trkbb drvb drvbb t0 t1 t2 t3 tb0 tb1 tb2 tb3 vqh vql
+ rp rn gp gn d3p0 d3p1 d3p2 d3p3 d3n0 d3n1 d3n2 d3n3 vdd vss enhancement_sampler

* reference and DACs
xdac vref clkg sel0 sel1 sel2 sel3 vg1p vg1n vg2p vg2n ibo1 ibo2 ibq vcm bias_en bias_enb vdd vss feedback_dac

* wires between blocks
cx1p x1p vss 10f
cx1n x1n vss 10f
cxqp xqp vss 15f
cxqn xqn vss 15f
cvcm vcm vss 20f
crp rp vss 5f
crn rn vss 5f
cgp gp vss 5f
cgn gn vss 5f
.ends
