# Parked PMOS gate line leaked through the reference amplifier

The first power-down scheme cut the reference amplifier with a PMOS switch above its tail and parked vbp at vdd with a small PMOS. The reference testbench at tt showed vbp at 0.94 V in power-down instead of 1.2 V. The parked vbp drove current backwards through the output-side input device into the tail node, through the other input device and into the NMOS mirror, so the park device was fighting a DC path and the DAC sources were not fully off.

The enable switch now sits under the NMOS mirror (between the degeneration resistors and vss) and the tail source goes straight to vdd, which cuts that path and the tail branch with one switch. vbp parks at 1.2 V, and idd_pd_ua in benches/dac.spice is 0.025 uA at tt and 0.27 uA at fast.
