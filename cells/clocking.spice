* Praxel clocking and logic output buffers, kit cells only

.subckt clocking clk pd clkg clkq trka trkab drva drvab trkb trkbb drvb drvbb
+ lbias lreset_n lrun lsel0 lsel1 lsel2 lsel3
+ bias_en bias_enb reset resetb sel0 sel1 sel2 sel3 vdd vss

* clock input and power-down gate
xclkin clkbuf clk vdd vss sg13g2_buf_2
xpdinv enable pd vdd vss sg13g2_inv_1
xgate gated clkbuf enable vdd vss sg13g2_lgcp_1
xclkg clkg gated vdd vss sg13g2_buf_4

* Quantizer clock. The logic changes run only while the clock is low, so a
* plain AND gives no runt. The delay cell holds the decision back until the
* track switches' charge injection on X_Q has died away.
xgateq gatedq clkg lrun vdd vss sg13g2_and2_1
xclkq clkq gatedq vdd vss sg13g2_dlygate4sd3_1

* sample-and-hold phases
* qa toggles on each rising edge. Bank A drives while qa is high and bank B
* while it is low, each through a NOR with a delayed copy, so one bank lets go
* of the G1 network before the other takes it. A bank tracks in the low half
* period before it drives, and stops at the rising edge.
* Until the integrators leave reset both banks track and neither drives. A
* bank left holding 0 V from power-down and then switched onto X_Q pulled the
* last op-amp's outputs and, through its reset switches, its inputs below the
* input pair's range, and it latched there. Driving the G1 network from run
* on, eight cycles before the release, moved X_Q through the reset switches
* while the quantizer clock was already running.
xtoggle qa qb clkg qb bias_en vdd vss sg13g2_dfrbp_1
xreleaseb releaseb lreset_n vdd vss sg13g2_inv_1
xdelaya qad qa vdd vss sg13g2_dlygate4sd1_1
xdelayb qbd qb vdd vss sg13g2_dlygate4sd1_1
xdrva drva qb qbd releaseb vdd vss sg13g2_nor3_1
xdrvb drvb qa qad releaseb vdd vss sg13g2_nor3_1
xdrvab drvab drva vdd vss sg13g2_inv_1
xdrvbb drvbb drvb vdd vss sg13g2_inv_1
xtrka trka qa clkg lreset_n vdd vss sg13g2_o21ai_1
xtrkab trkab trka vdd vss sg13g2_inv_1
xtrkb trkb qb clkg lreset_n vdd vss sg13g2_o21ai_1
xtrkbb trkbb trkb vdd vss sg13g2_inv_1

* logic outputs to the analog blocks
xbias bias_en lbias vdd vss sg13g2_buf_2
xbiasb bias_enb lbias vdd vss sg13g2_inv_2
xreset reset lreset_n vdd vss sg13g2_inv_2
xresetb resetb lreset_n vdd vss sg13g2_buf_2
xsel0 sel0 lsel0 vdd vss sg13g2_buf_1
xsel1 sel1 lsel1 vdd vss sg13g2_buf_1
xsel2 sel2 lsel2 vdd vss sg13g2_buf_1
xsel3 sel3 lsel3 vdd vss sg13g2_buf_1

* wire loads
cclkg clkg vss 20f
cclkq clkq vss 10f
ctrka trka vss 5f
ctrkb trkb vss 5f
cdrva drva vss 5f
cdrvb drvb vss 5f
.ends
