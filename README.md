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
                ▲                        R1, C_ff ▲   ▲    ▲ C_g    │     4 StrongARM      │  sequencer,
                │ DAC1 (NRZ, Ts/2 late)           │   │    └── gp ◄─┤                      │  encoder]──► code, data_valid
                │                      DAC2a−DAC2b │   └─ R_g ◄─ rp ◄─[enhancement S&H, DAC3] ◄── t, tb
 vref ──►[feedback_dac: reference, DAC1, DAC2, retiming, vcm] ◄──────────────── sel[3:0] ◄───────┘
 clk, pd ──►[clocking: clock gate, S&H phases, logic buffers (kit cells)]
```

The circuit is described in [doc/design.rst](doc/design.rst), the review of
its plan in [doc/design_review.rst](doc/design_review.rst), and each design
failure met so far in [doc/notes](doc/notes).

## Results

Every figure below comes from the schematic (transistor level, with junction
areas and estimated wire loads), from the run named beside it. Nothing is drawn
or extracted yet, and the Python model is not built yet.

The run is `make test` (`signoff run signoff/praxel.toml`, its report in
`build/signoff/praxel/report.json`). The whole-circuit benches start from
power-down with every bias line and rail discharged, release `pd` at 400 ns,
and measure over the 128 clock cycles after `data_valid`.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| sine_typical, fitted amplitude error at -3 dBFS, 250 kHz | ≤ 2 % | 1.18 % | | | met |
| dc_positive, error at +0.3 V | ≤ 2 % | 0.00 % | 1.95 % | 0.78 % | met |
| dc_negative, error at -0.3 V | ≤ 2 % | 0.39 % | 1.95 % | 10.9 % | open at fast |
| dc_offsets, -0.3 V, 3 mismatch samples at tt | ≤ 2 % | 0.78 % worst | | | met |
| dc_offsets_positive (ours), +0.3 V, 3 samples at tt | ≤ 2 % | 1.17 % worst | | | met |
| wakeup, `pd` release to `data_valid` | ≤ 1000 ns | 617 ns | 617 ns | 617 ns | met |
| wakeup_stretch | ≤ 500 ns | 617 ns | 617 ns | 617 ns | stretch, missed |
| power while converting | ≤ 4.2 mW | 2.93 mW | (2.03 mW) | (3.92 mW) | met |
| powerdown_current | ≤ 5 uA | | | 1.54 uA | met |
| pm_first, first op-amp in its loaded loop | ≥ 55° | 74.3° | 78.7° | 70.0° | met |
| pm_last, last op-amp in its loaded loop | ≥ 55° | 69.4° | 70.2° | 68.6° | met (schematic) |
| cm_pm_first | ≥ 45° | 75.6° | 75.7° | 75.2° | met |
| cm_pm_last | ≥ 45° | 51.4° | 47.4° | 53.6° | met (schematic) |
| pm_reference | ≥ 45° | 53.5° | 57.2° | 56.4° | met |
| logic_checks, logic_reset (Icarus) | 0 | 0, 0 | | | met |
| virtual_ground_cm (ours) | ≤ 50 mV | 0.36 mV | 2.33 mV | 1.76 mV | met |
| track_switch (ours) | ≤ 1.5 kOhm | 0.55 | 1.15 | 0.37 | met |
| bank_overlap, track_after_fall (ours) | ≥ 100 ps, 0 to 2 ns | met at every corner | | | met |
| ladder_settled, decision_time (ours) | ≤ 1 %, ≤ 2 ns | 0.58 %, 0.65 ns | 5.4 %, 1.19 ns | no value | open |
| sndr, enhancement, agreement (model) | | | | | open, model not built |
| flow_routing, flow_setup, flow_hold | | | | | open, flow not built |

The loop also prints, at tt, an X_Q peak of 0.48 V differential on the sine
(the plan's bound is 0.55 V) and 0.38 V on the DC inputs. At slow, X_Q
saturates briefly after reset release (1.06 V peak), which is where the DC
errors of 1.95 % come from.

![codes and X_Q of the sine at tt](doc/sine_tt.png)

The plot is the sine bench at tt from the same run, drawn by
`scripts/plot_bitstream.py`.

## Using it

Two commands do all set-up and checking:

| Command | What it does |
|---|---|
| `make sine` | builds the logic, runs the whole circuit at typical with a 250 kHz -3 dBFS sine through `signoff sim`, and plots its codes and X_Q to `doc/sine_tt.png` |
| `make test` | builds the logic, runs the unit tests, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |

The project needs these tools on the PATH: `signoff` (the sign-off command
that judges every row), ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`,
Icarus Verilog, and Python 3 with the packages of `requirements.txt`.
`.ci/run` installs the Python packages and runs `make test`.

`signoff run` ends with one verdict line. Only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending` with its reason, which is the state of this project today.

## CPU time

Each whole-circuit transient (5.1 us, 163 clock cycles, 11 nodes saved) took
441 to 500 s of ngspice analysis time in the `make test` run, with eight
running at once. Run alone on one thread, the sine and dc_positive benches at
tt took 455 and 454 CPU-seconds (`/usr/bin/time` around
`signoff sim signoff/praxel.toml BENCH --corner tt`). The plan's budget is
360 s, so this is about a quarter over budget. The first 1.3 us of the dc bench took 11,753
time points, about 280 a clock cycle against the plan's 110. What was tried:

| Change | Effect on the 1.3 us run |
|---|---|
| reltol from 1e-4 to ngspice's default 1e-3 | time points halved, kept |
| KLU solver (`.option klu` in the whole-circuit deck only) | 20 % less CPU, kept |
| trtol = 20 | no change |
| trapezoidal integration instead of Gear | 22 % less CPU, not kept: not run at slow and fast |

The whole `.ci/run` (unit tests, then `make test`) took 1114 s on 8 cores on a
clean clone; its CPU time is
about 13 whole-circuit transients of 7.5 minutes (about 100 CPU-minutes) plus
the block benches and faults, within the plan's 150 CPU-minutes. On a 2-core
machine that is about an hour.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, the op-amp, and the top level `praxel.spice` |
| `benches/` | ngspice testbenches, one a bench of `signoff/praxel.toml` |
| `rtl/` | the logic in SystemVerilog and its d_cosim wrapper |
| `model/` | the loop coefficients and a time-stepped loop in Python |
| `scripts/` | measurements of the whole-circuit benches and the plot |
| `signoff/` | the configuration, the locked limits and the list of open items |
| `tests/` | unit tests, the logic testbench, test inputs (`cases/`) and planted faults (`faults/`) |
