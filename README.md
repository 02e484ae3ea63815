# Praxel

Praxel is a duty-cycled continuous-time delta-sigma modulator for processor
power telemetry on IHP SG13G2 at 1.2 V. It digitises a differential sense
voltage (full scale ±0.6 V) over a 500 kHz band from a 32 MHz clock (OSR 32),
and it wakes from power-down between telemetry bursts. A stable second-order
loop with a 5-level quantizer gets a third noise-shaping zero from NTF
enhancement: a passive sample-and-hold holds the loop-filter output at each
clock edge, the quantizer level is subtracted, and the error is fed through
G1(s) = sTs/(sTs + 3) into the last integrator.

```
 vinp/vinn ──R_in──►[first integrator]──x1──►[last integrator]──X_Q──►[quantizer]──t[3:0]──►[logic: DWA,
                ▲                        R1, C_ff ▲   ▲    ▲ C_g    │  4 StrongARM, ladder  │  sequencer,
                │ DAC1 (NRZ, Ts/2 late)           │   │    └── gp ◄─┤      taps ──┐         │  encoder]──► code, data_valid
                │                      DAC2a−DAC2b │   └─ R_g ◄─ rp ◄─[enhancement S&H, DAC3] ◄── t
 vref ──►[reference: bias, V-to-I, vcm]──►[feedback_dac: DAC1, DAC2, retiming] ◄──── sel[3:0] ◄───┘
 clk, pd ──►[clocking: clock gate, S&H phases, logic buffers (kit cells)]
```

The circuit is described in [doc/design.rst](doc/design.rst), the review of
its plan in [doc/design_review.rst](doc/design_review.rst), and each design
failure met so far in [doc/notes](doc/notes).

## Results

The clean-clone CI run of commit 6608a6d ended SIGNOFF OPEN, with only the
rows of `signoff/pending` failing; its report is
`build/signoff/praxel/report.json` and its per-corner figures
`build/signoff/praxel/spec/values.csv`. The tables below have not been
refreshed from it yet: most figures are from the earlier run of c76f0d9, and
the rows that the changes since then moved (input current, wake-up, ladder,
vcm, DAC1, G1 gain) are described in `signoff/pending` and `doc/notes`. The last integrator
is drawn, and every bench that contains it (loop_last, g1_path and the
whole-circuit benches) simulates its extracted netlist with the parallel
fingers merged (doc/design.rst, Layout of the last integrator). The other
blocks are schematics with junction areas and estimated wire loads. The
Python model (`model/modulator.py`) runs from block figures, but no command
bench feeds it from the corner benches yet. The whole-circuit benches start from
power-down with every bias line and rail discharged, release `pd` at 400 ns,
and measure over the 128 cycles after `data_valid`. The mismatch samples are
three fixed seeds a corner for the DC rows and four at tt for the block rows.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| sine_typical, fitted amplitude error at -3 dBFS, 250 kHz | ≤ 2 % | 1.03 % | | | met |
| dc_positive, error at +0.3 V | ≤ 2 % | 0.39 % | 0.39 % | 0.78 % | met |
| dc_negative, error at -0.3 V | ≤ 2 % | 0.39 % | 0.00 % | 0.39 % | met |
| dc_offsets, -0.3 V, worst of 3 mismatch samples | ≤ 2 % | 0.78 % | 0.78 % | 1.56 % | met |
| dc_offsets_positive (ours), +0.3 V, worst of 3 samples | ≤ 2 % | 1.17 % | 0.78 % | 1.17 % | met |
| wakeup, `pd` release to `data_valid` | ≤ 1000 ns | 804 ns | 804 ns | 804 ns | met |
| wakeup_stretch | ≤ 500 ns | 804 ns | 804 ns | 804 ns | stretch, missed |
| power while converting | ≤ 4.2 mW | 3.55 mW | (2.65 mW) | (4.64 mW) | met |
| powerdown_current | ≤ 5 uA | (1.10 uA) | (0.92 uA) | 3.78 uA | met |
| pm_first, first op-amp in its loaded loop | ≥ 55° | 74.9° | 79.0° | 71.0° | met |
| pm_last, last op-amp in its loaded loop | ≥ 55° | 73.0° | 73.9° | 72.3° | met (extracted) |
| cm_pm_first | ≥ 45° | 83.6° | 85.5° | 82.0° | met |
| cm_pm_last | ≥ 45° | 62.1° | 64.9° | 60.5° | met (extracted) |
| pm_reference | ≥ 45° | 56.3° | 60.2° | 58.7° | met |
| pm_sink_line | ≥ 45° | 56.3° | 53.6° | 60.5° | met |
| pm_ladder | ≥ 45° | 68.7° | 64.2° | 78.1° | met |
| logic_checks, logic_reset (Icarus) | 0 | 0, 0 | | | met |
| sndr, enhancement, agreement (model) | | | | | open, model bench not built |
| flow_routing, flow_setup, flow_hold | | | | | open, flow not built |

Rows of our own, each covering a fault of a review (doc/design_review.rst):

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| select_errors in the whole circuit, select_path bench | 0 | 0 | 0 | 0 | met |
| code_errors against the ideal thresholds, outside 30 mV | 0 | 0 | 0 | 0 | met |
| peak \|X_Q\| from reset release, ±0.3 V | ≤ 0.55 V | 0.48 V | 0.45 V | 0.52 V | met |
| first and last integrator output common mode against vcm | ≤ 20 mV | 2.5, 5.6 mV | 5.5, 11.5 mV | 4.1, 8.6 mV | met |
| vcm against vdd/2, converting | ≤ 1 % | 0.33 % | 0.49 % | 0.00 % | met |
| last virtual ground against vcm | ≤ 50 mV | 1.1 mV | 1.5 mV | 1.6 mV | met |
| input current in power-down | ≤ 0.1 uA | 0.004 uA | 0.001 uA | 0.13 uA | open at fast |
| integrator_wake: settle from bias_en, X_Q common mode at release | ≤ 437.5 ns, ≤ 20 mV | 171 ns, 5.6 mV | 437 ns, 22.8 mV | 127 ns, 8.8 mV | open at slow |
| threshold error, hysteresis, decision at 5 mV | ≤ 20 mV, 5 mV, 2 ns | 3.0 mV, 1 mV, 0.67 ns | 1.8 mV, 1 mV, 1.28 ns | 3.3 mV, 1 mV, 0.48 ns | met |
| ladder span at release, settled and under every DAC3 code | ≤ 1 % | 0.64 % | 0.58 % | 1.32 % | open at fast |
| comparator offset sigma, 4 samples | ≤ 15 mV | 13.6 mV | | | met |
| sampler hold error | ≤ 10 mV | 4.3 mV | 7.0 mV | 7.4 mV | met |
| DAC3 current between ladder taps | ≤ 0.1 uA | 0.001 uA | 0.000 uA | 0.019 uA | met |
| G1 path gain, pole (g1_path, extracted) | 0.95 to 1.05, 0.04 to 0.24 | 0.954, 0.166 | 0.967, 0.207 | 0.961, 0.165 | met, 0.4 % above the limit at tt (0.955 on the schematic) |
| reference offset, systematic | ±1 mV | -0.22 mV | -0.34 mV | -0.23 mV | met |
| reference offset with mismatch, DAC1 element matching, vcm while waking | | | | | open |
| bias lines settled from bias_en | ≤ 250 ns | 217 ns | 230 ns | 213 ns | met |
| duty cycling: 1 us power-down mid-conversion, DC error and second wake-up | ≤ 2 %, ≤ 1000 ns | 0.00 %, 797 ns | | | met |
| overload recovery from 0.7 V to -0.3 V | ≤ 32 cycles | 12 cycles | | | met |

Figures in parentheses are printed but not judged there. The rows still open
stand in `signoff/pending` with their reasons.

Runs outside CI: `make long-sine` ran 2048 cycles of a -3 dBFS sine at
171.875 kHz at tt on the schematic of commit e796814, with reltol 2e-3 and
looser vntol and abstol that were dropped later (doc/long_sine.md, 5950
CPU-seconds). The in-band SNDR was 70.7 dB on transistors, against 77.6 dB
for the time-stepped ideal loop on the same input and record and 62.6 dB for
that loop without G1, so the transistors keep about half of the 15 dB that
the enhancement gives the ideal loop. What holds the rest back is not found
yet.

`make crossings` ran dc_positive and dc_negative at six crossings of process,
supply, temperature and passives at commit 8ed1638 (doc/crossings.md). All
twelve runs completed and met every row that they judge. The power at 1.32 V
(4.35 mW at tt, 4.25 mW with ff devices, wcs passives and 100 C) is above
4.2 mW, which the specification sets at typical, 1.2 V and 27 C only. `make
duty-corners` ran duty cycling and overload at slow and fast at the same
commit (doc/duty_cycle.md): the DC error after the second data_valid was
0.78 % (slow) and 0.39 % (fast), the second wake-up 797 ns at both, and the
overload recovery 14 and 11 cycles. Each run took 369 to 575 CPU-seconds with
four to six runs at once.

![codes and X_Q of the sine at tt](doc/sine_tt.png)

The plot is the sine bench at tt from the same CI run, drawn by
`scripts/plot_bitstream.py`. X_Q stays near zero while the integrators are in
reset and the loop starts from there at cycle 16.

## Using it

Two commands do all set-up and checking:

| Command | What it does |
|---|---|
| `make sine` | builds the logic, runs the whole circuit at typical with a 250 kHz -3 dBFS sine through `signoff sim`, and plots its codes and X_Q to `doc/sine_tt.png` |
| `make test` | builds the logic, runs the unit tests, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |

Before a bench is run by hand with `signoff sim`, `make rtl extract` builds
the logic, draws the last integrator and writes its merged extracted netlist.

Longer runs outside CI write a page each to `doc/`: `make crossings` (the
DC benches at six crossings of process, supply, temperature and passives),
`make duty-corners` (duty cycling and overload at slow and fast) and `make
long-sine` (2048 cycles of a sine at typical beside the ideal loop, about 100
CPU-minutes).

The project needs these tools on the PATH: `signoff` (the sign-off command
that judges every row), ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`,
Icarus Verilog, Magic (which draws the last integrator), and Python 3 with
the packages of `requirements.txt`, with a `$PYTHON_EXE` that has KLayout's
Python module. `.ci/run` installs the Python packages and runs `make test`.

`signoff run` ends with one verdict line. Only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending` with its reason, which is the state of this project today.

## CPU time

The figures are ngspice's analysis time in the `signoff run` named under
Results, with eight runs at once on 8 cores. That clean-clone `.ci/run` of
commit 6608a6d took 18726 CPU-seconds (312 CPU-minutes) and 2633 s on 8
cores, against the budget of 180 CPU-minutes; whole-circuit transients took
366 to 426 s each. 

| Bench | Runs | CPU each |
|---|---|---|
| dc_positive, dc_negative (5.3 us, 3 corners and 3 mismatch samples a corner) | 24 | 386 to 450 s |
| dc_positive with the extracted last integrator, fingers merged (tt, no mismatch, `signoff sim`, at the same time as the schematic's 330.5 s) | 1 | 338.5 s |
| sine (5.3 us, tt) | 1 | 433 s |
| duty_cycle (7.6 us, tt) | 1 | 527 s |
| overload (5.7 us, tt) | 1 | 421 s |
| quantizer (3 corners and 4 mismatch samples at tt, reltol 1e-4) | 7 | about 510 to 850 s |
| every other bench | | under 90 s |

The 27 whole-circuit transients took 188 CPU-minutes, and the whole run about
275, against budgets of 5 CPU-minutes a transient and 180 CPU-minutes for the
run. On 8 cores `.ci/run` took 57 minutes on a clean clone (the spec group 3383 s); on 2 cores it would not fit in
CI's 120 minutes. The overrun is listed in `signoff/pending`. What was tried on
the whole-circuit transient, each on a full dc_positive run at tt:

| Change | Effect |
|---|---|
| reltol from 1e-4 to ngspice's default 1e-3 (earlier) | time points halved, kept |
| KLU solver (`.option klu`, whole-circuit decks only) | 20 % less CPU, kept |
| maximum step 2 ns instead of 1 ns | no change |
| trapezoidal integration | 25 % less CPU, but stopped on a time step with chgtol 3e-14 |
| chgtol 30 fC, 50 fC, 100 fC (default 10 fC) | 29, 34 and 33 % less CPU, same codes; with the earlier comparators 100 fC gave wrong codes, so 100 fC is kept with `code_errors` watched |
| reltol 2e-3 | 14 to 19 % fewer iterations with the same mean code, X_Q spread and release peak, but stopped on a time step in 3 of 16 runs of the crossings and duty-cycling benches, dropped |
| vntol 10 uV and abstol 100 pA with it | 5 % fewer iterations, stopped on a time step in 3 more runs, dropped |
| trtol 14, itl4 25 | no change in the iterations or time points |
| bridge edges of 200 ps instead of 50 ps | 2 % fewer time points, not kept |
| a clock from a smooth B source, without breakpoints | stopped on a time step |

Most time points fall in the 3 ns after each clock edge, where the
comparators regenerate and the switches and bridges move, so the step count
follows the circuit rather than the tolerances. The mismatch samples of the
comparators now run a 2 us search bench (`comparator_offset`) instead of the
whole 6.9 us quantizer schedule, whose threshold search needs reltol 1e-4.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, the op-amp, and the top level `praxel.spice` |
| `benches/` | ngspice testbenches, one a bench of `signoff/praxel.toml` |
| `layout/` | the Magic script that draws the last integrator (`make layout`) |
| `rtl/` | the logic in SystemVerilog and its d_cosim wrapper (`cells/logic.spice` places it in ngspice) |
| `flow/` | the logic's configuration, constraints and run script for the stock OpenROAD flow (`make flow`) |
| `model/` | the loop coefficients, and the modulator model with every block's non-ideal figures |
| `scripts/` | measurements of the whole-circuit benches, the long-sine comparison, the collector of run pages, the plots, the finger merge of the extracted netlist and the flow's figures |
| `crossings/` | the configuration of the runs outside CI (crossings, duty cycling at slow and fast, the long sine) |
| `signoff/` | the configuration, the locked limits and the list of open items |
| `tests/` | unit tests, the logic testbench, test inputs (`cases/`) and planted faults (`faults/`) |
