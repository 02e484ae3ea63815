# Power-down operating point failed with the extracted last integrator

In the clean-clone CI run with the extracted last integrator, dc_negative at
slow with mismatch sample 2 stopped before its first time point: gmin
stepping and source stepping both failed on a singular matrix at the last
integrator's reset switches, and so did the transient operating point. Sample
1 at slow needed the transient operating point too, which ngspice takes
silently and which can leave latches half-way.

In power-down several nodes have no DC path at all: x1 (the first
integrator's reset switches now open on bias_en), both last virtual grounds
and the R1 chain, X_Q, and the middle node of each pair of reset switches,
which sits between two open gates. The schematic's operating point needed
gmin stepping for them, and the extracted netlist, with more nets on R1 and
its coupling capacitors, tipped it over.

The whole-circuit decks now set `rshunt=1e12`, 1 TOhm from every node to
ground. The same deck then found its operating point with dynamic gmin
stepping alone and no singular matrix. At 1.3 V the shunt carries at most
1.3 pA a node, far below every figure the benches print (the input's
power-down current is judged at 0.1 uA). Holding the floating nodes in
power-down with switches of their own would be the circuit's fix; it needs
the last integrator's layout to change and is not done.
