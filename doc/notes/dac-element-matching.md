# DAC1 element mismatch came from the source and the sink alike

The dac bench at tt gave dac1_unit_error_pct = 0.60 % sigma over the four mismatch samples, against 0.54 %. A 3/6 um source had not moved it.

Each element's differential current is the sum of its source and its sink current, so its error is the mean of theirs. We moved the threshold of one device of element 0 by 1 mV at a time (private operating-point deck, tt, schematic):

| Device | Change of its own current | Sigma of the threshold |
| --- | --- | --- |
| source, PMOS 2/4 um | 0.46 % | 0.78 mV |
| sink, NMOS 3/12 um | 0.65 % | 0.65 mV |
| PMOS switch, the source's cascode | 0.001 % | 6.1 mV |
| NMOS switch, its on-resistance against the sink's output conductance | 0.004 % | 10.8 mV |

The sink-line amplifier, the reference branch and the gate lines are shared by all four elements, so they move the full scale and i1_cm_ua but not one element against another. With the kit's coefficients (NMOS 3.9 mV um and 0.5 % um, PMOS 2.2 mV um and 0.33 % um, and 4 nm of width a device) the source comes to 0.43 % and the sink to 0.46 %, so an element had about 0.31 %. Operating points over 24 seeds of the same deck gave 0.44 %, 0.54 % and 0.37 %. The worst of four elements, signed, then spreads by about 1.35 times the element's sigma, which is what the row reads.

Matching needs area at the W/L and threshold of the reference devices, which stay as they are. One device of four times the area is also twice as long, and long devices have lower thresholds: a 6/24 um sink sank 17 % more than 3/12 um at the same gate voltage, and a 4/8 um source 2.6 % less. Four copies of the reference device, two in series by two in parallel, keep W/L and threshold. Such a source moves the element's current by 0.0, +0.43 and -0.02 % at tt, slow and fast, because the stack's output conductance differs from the single device's.

With both source and sink made so, an element has 0.17 % and the row reads 0.23 %. The sinks then double the gate capacitance on vbn, which the sink-line amplifier slews on its tail current, so bias_settling became 306 ns at tt (reference bench). Only the source is now a four-device stack. vbp carries the 2.4 pF compensation capacitor already, so its extra gate area costs little.

| Run | Element sigma (24 seeds) | dac1_unit_error_pct, sigma of 4 |
| --- | --- | --- |
| before | 0.37 % | 0.60 % |
| source and sink stacked | 0.17 % | 0.23 % |
| source stacked | 0.23 % | 0.34 % |

The other figures, before and after, from `signoff sim signoff/praxel.toml dac` and `reference` at each corner (schematic):

| Figure | tt | slow | fast |
| --- | --- | --- | --- |
| bias_settling (ns) | 217.0, 209.7 | 230.4, 244.9 | 212.7, 205.6 |
| pm_reference (deg) | 56.3, 61.4 | 60.2, 64.4 | 58.7, 64.0 |
| pm_sink_line (deg) | 56.3, 56.2 | 53.6, 53.6 | 60.5, 60.4 |
| i1_gain_err_pct | -0.08, 0.14 | -0.28, 0.10 | 0.26, 0.48 |
| i1_cm_ua | -0.006, 0.027 | 0.043, 0.095 | -0.089, -0.053 |
| dac2_cm_na, after | 2.8 | 14.8 | -4.7 |
| i2_ratio, after | 0.0775 | 0.0759 | 0.0788 |

At slow vbn still lands within 0.1 % 245 ns after bias_en. It rises at the same rate as before but starts about 3 ns later behind vbp, and its ringing on landing decides the figure. The sink is untouched, so the switches' and the sink's capacitance on the first integrator's virtual grounds is as before.
