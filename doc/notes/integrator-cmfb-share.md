# CMFB share too small for the load mismatch

In the first version of the CMFB on the first-stage loads, the loads were a fixed part from ib plus one 10 uA unit driven by the CMFB diode. loop_first at slow found the outputs at 2 mV and the op-amp drawing 0.19 mA.

The fixed loads are PMOS mirrors of ib while the tail is an NMOS mirror through a second PMOS mirror. Their ratio moves by 5 to 15 % over the corners (drain voltage of the mirrors), which is more than a 10 uA trim can absorb. With the CMFB off, the fixed loads alone could exceed the pair current, so the outputs ran low and stayed there.

We gave the CMFB 20 uA a side and set the fixed part two units below half the tail. The output common mode now sits 14 mV above vcm at slow, 30 mV at tt and up to 61 mV at fast (x1_cm_v and xq_cm_v in the loop benches). A larger CMFB current would cut the error further at the cost of common-mode bandwidth.
