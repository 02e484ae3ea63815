# Logic counted two clock edges a cycle

The first whole-circuit run at tt (dc_positive, build/signoff/sim_lead) raised
data_valid 304 ns after power-down release, ten clock cycles instead of twenty.
The input adc_bridge had in_low at 0.4 vdd and in_high at 0.6 vdd, and between
the two it passes an unknown. Each clock edge then reached Icarus as 0 to x and
x to 1, and Verilog takes both as rising edges, so the sequencer counted and the
DWA pointer stepped twice a cycle.

The bridge now has a single threshold at vdd/2. Every analog signal that feeds
the logic is a rail-to-rail kit-cell or latch output, so a band is not needed.
