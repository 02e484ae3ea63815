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

RESULTS_TABLE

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

CPU_TABLE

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
