* Praxel modulator, top level

* The six blocks come from the configuration's library (cells/NAME.spice),
* so they are not included here, to avoid a second copy of each.

* The logic runs in Icarus through d_cosim (cells/logic.spice).
.include logic.spice

.subckt praxel vdd vss vinp vinn vref clk pd code2 code1 code0 data_valid

xclock clk pd clkg clkq trka trkab drva drvab trkb trkbb drvb drvbb
+ lbias lreset_n lrun lsel0 lsel1 lsel2 lsel3
+ bias_en bias_enb reset resetb sel0 sel1 sel2 sel3 vdd vss clocking

* logic
* data_valid and code leave as the logic drives them, since the logic's own
* output cells will drive the pins.
xlogic clkg pd t3 t2 t1 t0 lbias lreset_n lrun data_valid lsel3 lsel2 lsel1 lsel0 code2 code1 code0
+ praxel_logic_cosim

* loop filter
xfirst vinp vinn x1p x1n vg1p vg1n vcm ibo1 reset resetb bias_en bias_enb vdd vss first_integrator
xlast x1p x1n xqp xqn vg2p vg2n rp rn gp gn d3p d3n
+ vcm ibo2 reset resetb bias_en bias_enb vdd vss last_integrator

* quantizer and enhancement path
xquantizer xqp xqn clkq ibq t0 t1 t2 t3 tb0 tb1 tb2 tb3 vqh vqup vqmid vqdown vql vcm vref bias_en bias_enb vdd vss quantizer
xsampler xqp xqn vcm trka trkab drva drvab trkb trkbb drvb drvbb t0 t1 t2 t3
+ vqh vqup vqmid vqdown vql rp rn gp gn d3p d3n vdd vss enhancement_sampler

* reference, bias and DACs
xref vref vbp vbn ibo1 ibo2 ibq vcm bias_en bias_enb vdd vss reference
xdac clkg sel0 sel1 sel2 sel3 vg1p vg1n vg2p vg2n vbp vbn bias_en bias_enb vdd vss feedback_dac

* wires between blocks
cx1p x1p vss 10f
cx1n x1n vss 10f
cxqp xqp vss 15f
cxqn xqn vss 15f
cvcm vcm vss 20f
cvbp vbp vdd 20f
cvbn vbn vss 20f
crp rp vss 5f
crn rn vss 5f
cgp gp vss 5f
cgn gn vss 5f
.ends
