* Praxel logic in Icarus through d_cosim, with its bridges

* Vectors are listed MSB first, as praxel_cosim packs them. The input bridge
* has one threshold: with a band between in_low and in_high it passes an
* unknown on every edge, and Verilog counts 0 to x and x to 1 as two rising
* edges.
* Every output is low in power-down, reset_n too, because d_cosim starts
* its outputs at 0: the operating point is then the power-down state.
* d_cosim's delay stands for the flip-flops' clock-to-output time. It is set
* here because its default of 1 ns let an output that changed twice within it
* keep its middle value (doc/notes/logic-cosim-lost-select.md).
.model praxel_digital d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/praxel_cosim.vvp"] delay=100p
.model praxel_to_digital adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model praxel_to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

.subckt praxel_logic_cosim clk pd t3 t2 t1 t0 bias_en reset_n run data_valid sel3 sel2 sel1 sel0
+ code2 code1 code0
ainputs [clk pd t3 t2 t1 t0] [dclk dpd dt3 dt2 dt1 dt0] praxel_to_digital
alogic [dclk dpd dt3 dt2 dt1 dt0] [dbias dreset_n drun dvalid dsel3 dsel2 dsel1 dsel0 dcode2 dcode1 dcode0]
+ praxel_digital
aoutputs [dbias dreset_n drun dvalid dsel3 dsel2 dsel1 dsel0 dcode2 dcode1 dcode0]
+ [bias_en reset_n run data_valid sel3 sel2 sel1 sel0 code2 code1 code0] praxel_to_analog
.ends praxel_logic_cosim
