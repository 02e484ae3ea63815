Praxel circuit design
=====================

Praxel is a second-order continuous-time delta-sigma modulator with a 5-level
quantizer and NTF enhancement, clocked at 32 MHz (Ts = 31.25 ns) for a 500 kHz
band. This page gives the signal conventions and the ports of every cell, so
that the cells can be designed and tested on their own and still fit together
in ``cells/praxel.spice``.

Conventions
-----------

Every analog signal is differential. A name ending in ``p`` is the positive
half and ``n`` the negative one, and a differential value is ``p - n``. The
common mode of every signal path is ``vcm``, a buffered ``vdd/2`` made by
``reference``.

The loop is scaled in quantizer steps (LSB). One LSB is 0.2 V differential at
the last integrator's output X_Q. The code is ``c = ones(t) - 2`` and runs
from -2 to +2. Full scale at the input is 0.6 V differential, so an input of
0.3 V differential gives an average code of +1.
The figures hold with each input driven through 100 Ohm at vdd/2 and ``vref``
through 50 Ohm, as in the whole-circuit benches. A source resistance R_s on
each input lowers the gain by R_s/(R_in + R_s).

Signs are chosen so that a positive input raises X_Q and the code:

* ``vinp`` drives ``first_integrator/vgp`` through R_in, so ``x1`` falls and
  X_Q rises.
* DAC1 element k with ``sel[k] = 1`` sinks I_u1 from ``i1p`` (first
  integrator ``vgp``) and sources I_u1 into ``i1n``. With 0 it does the
  opposite. The net current into ``vgp`` is ``-2 I_u1 c``.
* DAC2a element k with the retimed ``sel[k] = 1`` sources I_u2 into ``i2p``
  (last integrator ``vgp``) and sinks it from ``i2n``. DAC2b takes the
  retimed select delayed to the next rising edge and has the opposite sign.
* The held X_Q minus the DAC3 level drives ``gp`` through C_S, and C_g
  couples it into the last integrator, so X_Q gains ``+LPF(X_Q[n] - level)``.

Loop coefficients
-----------------

The base loop filter is matched by impulse invariance to
``NTF = (1 - z^-1)^2 / (1 - 1.219 z^-1 + 0.448 z^-2)`` with a DAC1 pulse from
Ts/2 to 3Ts/2. ``model/loop.py`` computes the coefficients and the element
values below from the NTF and the chosen capacitors.

========================== ============ ==========================================
Quantity                   Value        Made by
========================== ============ ==========================================
K1 (integrating path)      0.229        R1 = 639 kOhm, x1 to last ``vgp``
K2 (feedforward)           0.781        C_ff = 0.167 pF, x1 to last ``vgp``
KH (DAC2 pulse)            0.724        I_u2 = 0.29 uA a DAC2 element
C1 (first integrator)      2 pF         1 LSB for Ts moves x1 by 0.234 V diff
C_F (last integrator)      0.25 pF
C_g, R_g (G1)              0.25 pF,     R_g C_g = Ts/8, four 3.5 kOhm units in
                           15.6 kOhm    series and DAC3's two switches
C_S (hold bank)            1.5 pF       one a side in each of two banks
R_in                       20 kOhm      rppd, same unit as R_ref
I_ref = vref/R_ref         15 uA        R_ref = 20 kOhm
I_u1 (DAC1 element)        3.75 uA      I_ref/4, push-pull
========================== ============ ==========================================

Timing
------

================= ============================================================
Time              Event
================= ============================================================
rising edge t_n   comparators decide, bank A holds X_Q[n] and drives G1,
                  DAC2b takes -sel[n-1]
t_n + 2 ns        t[n] settled, DAC3 switches
t_n + Ts/2        the logic takes t[n]: the code, sel[n] and the DWA pointer
                  change together, sel[n] passes the open retiming latch and
                  DAC1 and DAC2a switch; bank B starts to track X_Q
================= ============================================================

The banks swap every cycle. A bank tracks from the falling edge until the next
rising edge, drives G1 for one period, then idles for half a period. Until
``reset_n`` rises both banks track X_Q and neither drives, so no bank reaches
X_Q holding a stale voltage when the loop starts, and no G1 charge reaches the
last integrator while it is held in reset.

The selects leave flip-flops in the logic, so each changes at most once a
period and never follows the comparators as they resolve one after another.
DAC1 therefore switches a flip-flop delay after the falling edge (100 ps in
the d_cosim model, about 1.3 ns at slow in the routed logic, see Logic
timing). The retiming latches stay, because their second half is the rising-edge
flip-flop that gives DAC2b its delayed select.

Wake-up from ``pd`` falling, counted in gated clock cycles: ``bias_en`` rises
after two synchronizing flip-flops, ``reset_n`` rises at cycle 16, and
``data_valid`` rises at cycle 26 (803 ns after ``pd`` falls). The quantizer
clock starts at cycle 8, so the first code is valid when the integrators leave
reset, and the bias lines and the ladder have 14 cycles (437.5 ns) from
``bias_en`` to settle. Every logic output is low in power-down, so ``reset_n``
is active low. ``pd`` must be high while ``vdd`` ramps, because only ``pd``
clears the logic's registers. With ``pd`` low at power-up the sequencer can
stop with the integrators in reset and ``data_valid`` high.

In power-down the integrators' reset switches are open as well as their
bias, through a second switch in series on ``bias_en``, so x1, X_Q and both
last virtual grounds float. Only R_in, C1 and the first op-amp's input gates
and DAC1's switches hang on the input's sense node, which then gives under
0.1 uA at fast and 100 C. The op-amps' NMOS bias lines are held at vss.

In reset each op-amp closes its own loop through the switches across its
integrating capacitor, so the input common mode follows the CMFB. The reset
switches are transmission gates of 2/0.5 um and 4/0.5 um, because on 1.08 V at
slow a gate at mid-rail has little overdrive. In the last integrator the
switches reach ``xqp`` through 50 kOhm, so that above about 5 MHz C_F alone
closes the loop, as it does while integrating. A plain short made the op-amp a
follower with both banks tracking on X_Q, and it rang near 100 MHz
(doc/notes/integrator-reset-phase-margin.md). X_Q starts from the op-amp's own
offset plus what R1's current drops across the switches and that resistor,
within 15 mV at every corner with a 0.3 V input (``integrator_wake``). Any
other current into ``vg2p`` in reset moves ``xqp`` by 50 mV a microampere.

Each op-amp's first-stage load is a fixed part and 20 uA from the CMFB. The
fixed part mirrors one tail unit through two copies of the input devices, one
on each input, so it carries the tail's own current at every corner and
wherever the inputs sit: the CMFB then corrects only mismatch, and the output
common mode stays within 10 mV of ``vcm``. A keep sink of about 5 uA on each
first-stage output, which the fixed part also carries, pulls the output stage
on if the inputs fall below the pair's range, which breaks the latch.

Cell ports
----------

``opamp`` (``cells/opamp.spice``, included by both integrators)

=========== ===== ==============================================================
Port        Dir   Description
=========== ===== ==============================================================
inp, inn    in    inputs; ``outp`` falls when ``inp`` rises
outp, outn  out   outputs, common mode held at ``vcm`` by the CMFB
vcm         in    common-mode reference
ib          in    bias: ``reference`` sinks 10 uA from this node
bias_en(b)  in    high (low) to run; every branch is cut when off
vdd, vss    sup
=========== ===== ==============================================================

``first_integrator``: ``vinp vinn x1p x1n vgp vgn vcm ib reset resetb bias_en
bias_enb vdd vss``. R_in from ``vinp`` to ``vgp``, C1 from ``vgp`` to ``x1p``
(and the mirror image), ``reset`` high shorts C1.

``last_integrator``: ``x1p x1n xqp xqn vgp vgn rp rn gp gn d3p d3n vcm ib
reset resetb bias_en bias_enb vdd vss``. R1 and C_ff from ``x1p`` to ``vgp``,
C_F from ``vgp`` to ``xqp``, C_g from ``gp`` to ``vgp``, the R_g chain from
``d3p`` to ``rp``. ``reset`` high joins ``vgp`` to ``xqp`` through two switches
and 50 kOhm. The op-amp's Miller capacitor (21 um) and nulling resistor
(12 um) are sized for X_Q loaded by both tracking banks in reset.

The plan set R_g C_g = Ts/3, but the rppd units, the drive switches and the
banks hang about 0.15 pF on ``rp``, which slowed the network to near Ts and
left the G1 path at about 0.6 of its gain. R_g C_g is therefore Ts/8, which
gives the planned gain and a pole near 0.16 in ``g1_path``.

``enhancement_sampler``: ``xqp xqn vcm trka trkab drva drvab trkb trkbb drvb
drvbb t0 t1 t2 t3 vqh vqup vqmid vqdown vql rp rn gp gn d3p d3n vdd vss``.
While ``trka`` is high, bank A's top plate follows ``xqp`` and its bottom
plate sits at ``vcm``, with the two sides' bottom plates shorted.
The bottom plates let go first, so the sample is taken on the bottom plate.
While ``drva`` is high, the top plate goes to ``rp`` and the bottom plate to
``gp``. DAC3 takes ``d3p`` to the ladder level ``vcm + 0.1 V x code`` (``vqh``,
``vqup``, ``vqmid``, ``vqdown`` or ``vql``) and ``d3n`` to the level for minus
the code, each through two switches in series. The switches are driven by
local inverters on ``t``, so the comparators' latches see one small load.

``quantizer``: ``xqp xqn clkq ib t0 t1 t2 t3 tb0 tb1 tb2 tb3 vqh tap2 middle
tapm2 vql vcm vref bias_en bias_enb vdd vss``. On the rising edge of ``clkq``,
``tK`` goes high when ``xqp - xqn`` exceeds -0.3, -0.1, +0.1 and +0.3 V for
K = 0 to 3, and the SR latches hold it until the next rising edge. The
thresholds are ±vref/3 and ±vref, and ``vqh - vql`` is 4 vref/3 about ``vcm``.
An amplifier holds vref/2 across three units of the ladder's own kind below
it, so the span is a ratio of resistors. A low-gain common-mode loop trims the
ladder's source so that its middle sits at ``vcm``, and a capacitor in series
with its load resistor gives that amplifier its full gain below about 0.8 MHz,
so the middle stays within 2 mV of ``vcm`` at every corner once settled. DAC3
takes its charge from ``vqh`` and returns it into ``vql`` within one edge, and
at fast the span dips by up to 2 % for some 8 ns after each switching. A
capacitor across the span held it, but made ngspice stop on a time step, so
the dip is open (doc/notes/quantizer-span-dac3-charge.md).
Each comparator sees X_Q minus its threshold through two rppd arms, so its
single input pair balances at the threshold. ``tap2``, ``middle`` and
``tapm2`` are the ladder's levels for DAC3.

``reference``: ``vref vbp vbn ibo1 ibo2 ibq vcm bias_en bias_enb vdd vss``.
The bias generator, the reference amplifier that forces ``vref`` across R_ref
(I_ref = vref/R_ref), the sink-line amplifier, the DAC gate lines ``vbp`` and
``vbn``, the bias outputs and ``vcm``. ``ibo1`` and ``ibo2`` sink 10 uA,
and ``ibq`` sinks I_ref. ``vcm`` is ``vdd/2`` from a 2 x 12.5 kOhm divider
through a unity-gain buffer, a symmetrical OTA whose output stage idles at about
330 uA with 15 pF on ``vcm`` as its compensation. It holds ``vcm`` within about
2 % while the idle banks' 8 pF charge from 0 V, which the old passive divider
let rise 7.5 to 11.8 % (doc/notes/reference-vcm.md). The whole cell
powers down with ``bias_en``, and ``vcm`` is held at ``vss`` in power-down.

``feedback_dac``: ``clkg sel0 sel1 sel2 sel3 i1p i1n i2p i2n vbp vbn bias_en
bias_enb vdd vss``. ``sel`` passes a latch that is open while ``clkg`` is low
for DAC1 and DAC2a, and a second latch makes the rising-edge copy for DAC2b.
DAC2's units take gate lines of their own, made from DAC1's devices by ratios
of identical devices, so that each unit sources what it sinks. A DAC1 element's
source is four copies of the reference's PMOS device, two in series by two in
parallel, which keeps the reference's W/L and threshold and halves the source's
mismatch. Its sink is one copy of the reference's NMOS device, since a larger
sink would load ``vbn`` beyond what the sink-line amplifier settles in 250 ns.

``clocking``: ``clk pd clkg clkq trka trkab drva drvab trkb trkbb drvb drvbb
lbias lreset_n lrun lsel0 lsel1 lsel2 lsel3 bias_en bias_enb reset resetb sel0
sel1 sel2 sel3 vdd vss``, kit cells only. The ``l`` inputs come from the logic
and leave buffered (``reset`` inverted from ``lreset_n``). ``clkq`` is the gated clock ANDed with ``run``, delayed so
that the comparators decide after the track switches have let go of X_Q.

``praxel_logic_cosim`` (``cells/logic.spice``): ``clk pd t3 t2 t1 t0 bias_en
reset_n run data_valid sel3 sel2 sel1 sel0 code2 code1 code0``. The logic of
``rtl/praxel_logic.sv`` in Icarus through d_cosim, with its input and output
bridges. It is not a listed cell, since it holds no transistors.

Logic timing
------------

The logic is built by the stock OpenROAD flow for ihp-sg13g2
(``flow/config.mk``, ``flow/praxel_logic.sdc``, ``make flow``) on a 60 x 60 um
core. It has 20 flip-flops after synthesis, since ``reset_n`` and
``converting`` are one register. The logic's ``clk`` pin carries ``clkg``,
which also clocks the quantizer through ``clkq`` and the DAC's retiming
latches, so every port budget counts from the clock at that pin and none
from the registers behind the logic's own clock tree. The flow repairs the
slow and fast Liberty corners together. The bench ``flow`` then times the
routed database with the flow's SPEF once per corner, with that corner's
Liberty alone and a derate of 0.95 early and 1.05 late on cells and nets.

============================ ================================ ==========================================
Port                         Budget                           Reason
============================ ================================ ==========================================
``thermometer[3:0]`` in      3.01 ns after the rising edge    ``clkq`` 1.01 ns after ``clkg`` at slow
                             (0.48 ns at the earliest)        (0.48 ns at fast, clocking bench), then
                                                              the decision_time row's 2 ns (1.25 ns at
                                                              slow in the quantizer bench)
``sel[3:0]`` out             1.60 ns after the falling edge   DAC1 and DAC2a switch within 2 ns of the
                                                              edge, less 0.40 ns for the buffer in
                                                              ``clocking`` and the open latch at slow
                                                              (select_delay bench)
``run`` out                  Ts/4 before the rising edge      gates ``clkg`` in an AND in ``clocking``,
                                                              so it must settle while ``clkg`` is low
``bias_en``, ``reset_n`` out Ts/4 before the rising edge      plain budget
``code[2:0]``,               Ts/4 before the rising edge      taken outside on the rising edge, hold 0
``data_valid`` out
``pd`` in                    every register within Ts,        asynchronous, and the two-stage
                             no hold check                    synchronizer holds every register for two
                                                              edges after the release
============================ ================================ ==========================================

The 2 ns on the selects is our own budget. With the loop's coefficients, a
DAC1 and DAC2a pulse that starts 2 ns late lifts the NTF's out-of-band peak
from 1.50 to 1.67 and leaves the in-band NTF as it is (``loop.ntf_peak``).
Loads are the clocking cells' inputs plus 5 fF of wire, and 20 fF on the
pins as in the whole-circuit benches. Note that the Liberty corners are not
the simulation corners: slow is 1.08 V at 125 C and fast 1.32 V at -40 C.

The bench ``flow`` (``signoff sim signoff/praxel.toml flow --corner tt
--samples 0``, working copy of branch flow) gave:

========================= ========== ========== ===========
Figure                    slow       fast       Limit
========================= ========== ========== ===========
route_violations          0                     0
setup slack (ns)          0.713      1.229      at least 0
hold slack (ns)           0.299      0.126      at least 0
========================= ========== ========== ===========

The worst setup path at both corners is a select. At slow ``sel`` reaches
its pin 0.89 ns after the falling edge (0.39 ns of clock tree and inverter,
0.27 ns in the flip-flop, 0.07 ns in the inverter that makes its set state
from a reset flip-flop and 0.15 ns in the output buffer), so DAC1 switches
about 1.3 ns after the edge (an NTF peak of 1.59), against 100 ps in the
d_cosim model. At fast the
pin is reached after 0.37 ns. The worst hold path is the synchronizer at fast.
Two runs of the bench gave the same figures and took 79 and 85 CPU-seconds
(62 and 68 s user, 17 and 18 s system) and 65 and 72 s of wall time, with
the flow on two threads.

Layout of the last integrator
-----------------------------

The last integrator is the one drawn block. ``layout/last_integrator.tcl``
places the kit's Magic generators (``sg13_lv_nmos``, ``sg13_lv_pmos``,
``rppd``, ``cap_cmim``) in rows and writes ``build/layout/last_integrator.gds``
(``make layout``). Magic leaves the rppd's EXTBlock (111/0) out of its GDS, so
``scripts/extblock.py`` adds it over every resistor. The op-amp's devices are
in ``opamp_core``, which the last integrator instantiates with its own sizes.
The ``opamp`` wrapper adds the estimated wire loads for the first integrator,
which is not drawn, and the last integrator's schematic carries none, since
its extraction brings its own.

Each row is written as its left half. The right half is its mirror image with
the p and n nets exchanged, so the two halves of the differential circuit are
mirror-symmetric about the block's vertical axis, and a row's shared devices
sit on the axis. The rows, from the bottom:

================ ==============================================================
Row              Contents
================ ==============================================================
resistor         the reset's series resistor, four 0.5 x 24.05 um bars a side
                 at the outer end, whose ends go down to the channel below the
                 row; R1, 32 bars of 0.5 x 39.03 um a side with ``vgp`` at its
                 outer end, and R_g, four 0.5 x 6.7 um bars a side with ``rp``
                 next to the axis, both ending at the top of the row; dummy
                 bars between the chains
capacitor_1, _2  C_F, C_ff and C_g from one 7.4 um MIM unit, four units a side
                 and row, mixed (C_F, C_g, C_ff in each row) with a dummy unit
                 at each end; capacitor_1 is drawn upside down
pair_1, pair_2   input pair, eight 8/0.7 um fingers as a checkerboard over two
                 rows (common centroid), the fixed part's input copies on the
                 axis, dummies; the reset switches' NMOS at the ends of pair_2
output           output stage, 36 fingers of 8 um a side, and the reset
                 switches' PMOS at the ends; the n well starts here
load             the fixed-load mirror and the CMFB loads and diodes on the
                 axis, the ib mirror, the power-down switches of fp and fn
sink             output sinks, 18 fingers of 20 um a side, the ns diode and its
                 park switch on the axis, the sinks' power-down switch
tail             the nb mirror interdigitated (eight tail units, the CMFB
                 tails, the diode and the fixed unit on the axis), the keep
                 sinks and the CMFB pairs
compensation     the Miller capacitors (21 um) at the ends and the nulling
                 resistors (1 x 12 um) beside them; in the tail row their
                 height left the middle devices beyond 20 um from a substrate
                 tie (LU.b)
================ ==============================================================

Each rppd bar's heads add 140 Ohm, so R1's bars are 8 um shorter in all than
the schematic's 1257.2 um, which keeps its 639 kOhm. Every finger is as wide
as its schematic device's ``w``, because the kit's model gives a narrower
finger a higher threshold, and a mirror whose diode and outputs had other
finger widths carried 64 % more current (doc/notes/layout-finger-width.md).

Every terminal goes by a Metal2 stub (Metal4 for the capacitors' plates) to
a Metal3 track beside its row, and tracks of one net meet on a Metal4 column
at the block's edge, p-side nets on the left and n-side nets on the right.
In each channel the nets that reach least far in take the tracks next to the
row, so few stubs cross another net's track, and a net shares its track with
its mirror image. Substrate ties run between the rows into a guard ring, and
well ties between the PMOS rows.

What couples to ``vgp`` from ``xqp`` adds to C_F, and while the integrator
runs the awake switch joins ``resetp`` to ``xqp`` through the series
resistor, so the layout keeps both away from ``vgp``
(doc/notes/layout-virtual-ground-coupling.md). The two
capacitor rows face each other with the ``xqp`` plates of C_F, and C_g and
C_ff take both plates out on the far side. The reset switch and its awake
switch are one two-finger device with ``vgp`` on its outer strip, placed at
the top of its row and at the row's far end, next to the columns. The
virtual grounds and the G1 nodes run between grounded shields and keep free
tracks beside them. Every port is labelled on metal in the top cell. The
layout is drawn in ``doc/last_integrator_layout.png`` (generated by
``scripts/plot_layout.py``).

Magic extracts every finger as a transistor of its own, which cost the
whole-circuit benches a fifth more CPU (doc/notes/layout-extraction-cpu.md).
``make extract`` therefore runs ``signoff extract`` and
``scripts/merge_fingers.py``, which merges every group of parallel fingers
(the same nets, W and L) into one instance with ``m`` and drops the shorted
dummies and the rppd bodies' unconnected nets. The ``extracted`` key of the
last_integrator cell in ``signoff/praxel.toml`` makes ``loop_last``,
``g1_path`` and the whole-circuit benches simulate that netlist (capacitance
only, 45 transistors as in the schematic), and signoff matches it against
the schematic. Note that merged fingers share one mismatch draw, as the
schematic's ``m`` does.

``signoff/last_integrator.toml`` holds the block's DRC, LVS and extraction and
one row on the block alone (pm_last on ``loop_last``, finger by finger). Its
planted fault draws the tail units 8 um wide, which LVS must catch. Its
figures, from ``signoff run signoff/last_integrator.toml`` (SIGNOFF PASS):

=================================== ========================================
Figure                              Value
=================================== ========================================
DRC (KLayout deck)                  0 violations
LVS                                 matched
last_integrator.area_um2            53264 (164.8 x 322.0 um)
last_integrator.wiring_fF           1783 (sum of Magic's wire capacitances)
``vgp`` to ground                   46.7 fF
``vgp`` to ``x1p``, ``xqp``         3.6 fF, 3.5 fF
``vgp`` to ``resetp``, ``gp``       1.0 fF, 4.4 fF
``gp`` to ground                    13.4 fF
``rp``                              0.9 fF
=================================== ========================================

With the merged netlist, the clean-clone ``.ci/run`` of commit 4241bb1 gave
(no mismatch):

================================= ======== ========== ========== ==============
Bench, figure                     tt       slow       fast       Limit
================================= ======== ========== ========== ==============
loop_last, pm_deg (worst state)   68.7     79.2       62.7       at least 55
loop_last, in reset               68.7     82.4       62.7
loop_last, integrating, tracking  85.6     94.7       84.7
loop_last, cm_pm_deg              82.2     91.8       77.3       at least 45
g1_path, g1_gain                  0.951    0.961      0.959      0.95 to 1.05
g1_path, g1_pole                  0.174    0.239      0.169      0.04 to 0.24
dc_positive, error_pct            0.39     0.78       0.39       at most 2 %
dc_negative, error_pct            0.39     0.78       0.39       at most 2 %
dc_positive, release peak         0.464 V  0.424 V    0.486 V    at most 0.55 V
dc_negative, release peak         0.452 V  0.421 V    0.477 V    at most 0.55 V
================================= ======== ========== ========== ==============

Every run of the two DC benches had no code or select error. On the
schematic, g1_path gives 0.952, 0.960 and 0.960, so the drawn block costs the
G1 gain at most 0.1 %. The Miller capacitor that the reset needs slows the
integrator's answer to each G1 charge step, and the G1 rows are met with
little margin (doc/notes/integrator-reset-phase-margin.md).

CPU. On the layout before the reset resistor and the compensation row,
dc_positive at tt was run on the schematic and on the merged netlist at the
same time, each on one thread (``signoff sim ... --out build/dcp-sch``
with ``--schematic``, and ``--out build/dcp-ext``), and again from copies of
the two run decks with ``rusage all``:

================================= ============ ============
dc_positive, tt                   Schematic    Extracted
================================= ============ ============
analysis time, ``signoff sim``    330.5 s      338.5 s
analysis time, copies             336.7 s      344.8 s
transient iterations              92131        92126
time points                       21934        21871
accepted, rejected                18209, 3725  18176, 3695
circuit equations                 2861         3299
================================= ============ ============

The extracted run takes 2.4 % more, with the same time points and
iterations, where finger by finger it took 21 % more.

The block is 37 % smaller than in the first pass (83922 um2). What is left
empty lies beside the resistor row, the narrow pair rows and the Miller
capacitors, which rows placed side by side would take.

Model
-----

``model/modulator.py`` is the behavioural model that the SNDR and
enhancement rows are judged on. It runs the loop once a clock period, with
each block as a function or a small class whose docstring gives the equation
it implements, and takes every non-ideal figure from a ``Parameters`` record
that is ideal by default. ``python3 model/modulator.py`` (``make model``)
prints the ideal figures, and ``python3 model/modulator.py FILE.json``
prints those of a JSON file that must give every field of ``Parameters``
and nothing else. A missing or unknown key, NaN, a list of the wrong length
or a value out of range makes it exit with status 1.

The two integrators are one linear system. Time is in Ts, the input u in
codes (0.3 V differential is one code), x1 in units of 0.3 V Ts/(R_in C1)
and X_Q in LSB::

    dw1/dt = r (u - d1) - a1 w1
    dx1/dt = b1 (w1 - x1)
    dq2/dt = r (K1 x1 - KH k2 d2) + K2 dx1/dt - a2 q2
    dy/dt  = b2 (q2 - y)

    X_Q    = V_s tanh(LSB (y + g) / V_s)

Here r = 1/(1 + rc_error), and each integrator is w_i/(s + w_i/A) times
w_u/(s + w_u), the two real poles of the gain-error function GE(s) in
"Noise-Shaping Enhancement in Continuous-Time Delta-Sigma Modulators"
(Section 4.2, eq. 4.8 and 4.9). The leak a = w_i/A is the integrator's unity
frequency (1/(R_in C1) or 1/(R1 C_F), both scaled by r) over the op-amp's DC
gain, and b = 2 pi f_u Ts comes from the unity-gain frequency of the loaded
loop as ``loop_first`` and ``loop_last`` print it. The capacitive path K2
passes through the same leak and pole, as in eq. 4.12 there. d1 is DAC1's
level and d2 is DAC2a's code less DAC2b's, and k2 is ``dac2_ratio``. DAC1
and DAC2a switch at Ts/2 plus ``excess_delay`` after each edge, DAC2b at
``excess_delay``. The inputs are constant between those times, so the model
maps the state from one edge to the next exactly with matrix exponentials
and needs no sub-steps. The input is held from each edge to the next.

The other blocks work at the edges:

* Quantizer. ``t_k = X_Q > threshold_k + offset_k`` with thresholds of
  -0.3, -0.1, 0.1 and 0.3 V, and the code is the number of ones less 2, so a
  bubble counts as the logic counts it.
* DAC1. Element k is selected when ``(k - pointer) mod 4 < ones``, and the
  pointer then steps by the number of ones, exactly as
  ``rtl/praxel_logic.sv`` does (``tests/cases/dwa_trace.txt`` checks both).
  The level is ``sum_k (sel_k - 1/2)(1 + e_k)``, which is the code when every
  element error e_k is zero.
* G1 path. The error e[n] = X_Q[n] - code[n] reaches X_Q[n + 1 + m] as
  ``g1_gain (1 - p) p^m e[n]``, which is how ``g1_path`` fits its gain and
  pole. Because that bench already contains the last integrator, the model
  adds G1's share to X_Q past the last op-amp's pole, to avoid counting it
  twice.
* Output compression. The static curve ``V_s tanh(x/V_s)`` has the
  incremental gain ``1 - (X_Q/V_s)^2``, the shape of eq. 4.13 of the same
  thesis, and ``last_swing_1db_v`` is the output at which it is 1 dB down.
* Thermal noise. A white input-referred density N0 is added to each period's
  input as a Gaussian sample of variance N0^2/(2 Ts). It is off by default,
  and when it is on the command line says that the SNDR includes it and that
  it is an estimate from ``.noise``.

``transfer_functions`` gives the STF and NTF of the same equations with the
quantizer taken as gain 1, ``v = (H_u u + (1 - G) q)/(1 + L)``, and
``closed_loop_poles`` gives the poles of the linear loop. The tests use them
as the equations that the time-stepped loop must follow.

Parameters
~~~~~~~~~~

======================== ================ ======== =========================================
Field                    Unit             Ideal    Taken from
======================== ================ ======== =========================================
first_gain_db            dB               inf      ``loop_first``, gain_db
first_ugf_mhz            MHz              inf      ``loop_first``, ugf_mhz
last_gain_db             dB               inf      ``loop_last``, gain_db
last_ugf_mhz             MHz              inf      ``loop_last``, ugf_mhz (integrating,
                                                   a bank tracking)
last_swing_1db_v         V at X_Q         inf      no bench prints it yet
rc_error                 relative         0        the corner's RC spread (+21 % slow,
                                                   -19 % fast)
comparator_offsets_v     V at X_Q, four   0        ``comparator_offset``, threshold{k}_mv
                                                   less the ideal threshold
dac1_errors              relative, four   0        ``dac``, dac1_unit{k}_ua over 3.75 uA,
                                                   less 1
dac2_ratio               relative         1        ``dac``, i2_ratio
g1_gain                  relative         1        ``g1_path``, g1_gain
g1_pole                  discrete pole    e^-3     ``g1_path``, g1_pole
excess_delay             Ts               0        ``dac``, i1_delay_ns over 31.25 ns
thermal_noise_v_rthz     V/rtHz, diff.    0        ``.noise`` estimate at the input
======================== ================ ======== =========================================

Figures
~~~~~~~

The SNDR is taken at -3 dBFS from 8192 cycles after 512 of warm-up, with the
input on bin 39 (152.3 kHz, so H3 at 457 kHz falls in band), a Hann window,
the signal as its bin and two either side, and the band from bin 2 to bin
128 (500 kHz). ``qnoise_reduction_db`` compares the in-band power of that
record without the G1 path (``g1_gain`` = 0) and with it, leaving out the
signal and harmonic bins, with thermal noise off. All figures below are from
the model (``model.figures``) on the working copy of branch model, with every
other parameter ideal.

============================================= ======= =========== =========== =========
Case                                          SNDR    SNDR        qnoise      Peak X_Q
                                              (dB)    without G1  reduction   (V)
                                                      (dB)        (dB)
============================================= ======= =========== =========== =========
ideal (G1 pole e^-3)                          81.0    58.9        18.7        0.500
plan's pole with C_S (0.142)                  79.5    58.9        17.3        0.489
g1_path at tt, extracted (0.954, 0.166)       79.6    58.9        18.1        0.491
plan's pole, G1 gain 40 % low                 67.9    58.9        7.1         0.425
excess delay 0.1 Ts                           80.9    61.4        18.0        0.526
excess delay 0.3 Ts                           78.3    59.8        17.7        0.694
excess delay 0.4 Ts                           75.0    60.9        14.5        1.09
excess delay 0.41 Ts                          5.2     59.9        -55         runs away
============================================= ======= =========== =========== =========

The ideal loop already brings X_Q to 0.500 V at -3 dBFS, the edge of the
quantizer's range. Extra loop delay raises the enhanced NTF's out-of-band
gain (2.86 ideal, 6.2 at 0.4 Ts), and from 0.41 Ts the quantizer overloads
and the loop runs away, although the linear loop's poles are still inside
the unit circle (0.86). Without G1 the same delay stays stable. The X_Q limit
of 0.55 V is passed from about 0.2 Ts. A G1 gain 40 % low leaves 7.1 dB of
reduction, under the specification's 10 dB.

Tests
~~~~~

``tests/test_modulator.py`` checks each figure against its equation. The
values are from ``python3 -m pytest -q tests`` on the working copy of branch
model.

==================================== ============================== ============================ ===========
Case                                 Figure                         Equation                     Tolerance
==================================== ============================== ============================ ===========
NTF fitted to the codes of a 0.3137  poles -1.2195, 0.4482,         target -1.219, 0.448,        0.005
code input, no G1                    zeros -2.0005, 1.0005          -2, 1
same, with G1 (e^-3)                 poles -1.26877, 0.50866,       -1.26879, 0.50869,           0.005
                                     -0.02224                       -0.02230
linear NTF against the target        4.8e-5 (relative)              0                            1e-3
linear STF at 250 kHz                1.0142                         1.014                        0.001
first op-amp at 20 dB and 16 MHz,    1.004227 + 0.000735j           1.004233 + 0.000737j         1e-4
STF at 152.3 kHz                                                    (ideal 1.0052 + 0.0146j)
both op-amps at 20 dB, DC code of 1  0.99329                        L0/(1 + L0) = 150/151        3e-4
first op-amp alone at 20 dB          0.99988                        1                            3e-4
rc_error +21 %, -19 %                +2.0 dB, -2.5 dB               +3.3 dB, -3.6 dB             2 dB
offsets within half a step, input 0  every code 0                   0                            exact
+0.1 V comparator at -0.02 V         first code +1, mean 0.0000     +1, 0                        1e-3
same with both op-amps at 20 dB      mean code 0.00269              -X_Q/L0 = 0.00270            5 %
and no G1
DWA against the logic's trace        12 of 12 selects               tests/cases/dwa_trace.txt    exact
element errors 2, 0, 1.5, 0.5 %      running sum 0.010              within 0.030                 bound
                                     (33.6 without DWA)
same, in-band error power            32.1 dB below unshaped         first-order shaped           > 20 dB
same, DC code of 1                   0.99011                        1/(1 + 1 %) = 0.99010        1e-3
qnoise reduction, G1 gain 1, 0.8,    18.7, 12.2, 7.8 dB             21.1, 13.4, 7.8 dB           -3 to +0.5
0.6 (pole e^-3)                                                     for white q                  dB
same, gain 1, pole 0.3               16.5 dB                        18.5 dB                      -3 to +0.5
planned pole, gain 1 and 0.6         SNDR 79.5, 67.9 dB             about 80, about 69 dB        1.5, 2 dB
excess delay 0.05 Ts                 noise -1.1 dB                  0.0 dB                       2 dB
excess delay 0.25 Ts, 0.5 Ts         peak X_Q 0.60 V, 6.9e8 V       bounded, runs away           0.65, 10 V
thermal noise 1 uV/rtHz              +0.2 dB                        N0^2 abs(STF)^2 fs/N a bin   1 dB
compression at last_swing_1db_v      -1.0000 dB                     -1 dB                        1e-4 dB
==================================== ============================== ============================ ===========

The quantization error is not quite white in this loop, since it runs close
to overload with G1 (its in-band density is about 1 dB over the flat one),
so the record's reduction falls up to 2.4 dB short of the white-noise
integral. A single 8192-cycle record also scatters by about 1 dB between
nearby parameter sets, which is why the noise comparisons allow 2 dB.

Note that a comparator offset cannot move the mean code of a DC input while
the integrators are ideal, because it is shaped like quantization error.
Beyond half a step it moves the code itself: at zero input the first code is
+1, and the loop then rests X_Q inside what is left of the zero window. The
mean code moves only through the integrators' leak, by the resting X_Q over
the DC loop gain L0 = 1.5 A1 A2, and G1, whose DC gain is 1, takes even that
away.

What the model leaves out
~~~~~~~~~~~~~~~~~~~~~~~~~

* Op-amp poles beyond the first, slew rate and output current limits, and
  any change of the op-amps' gain with the first integrator's swing.
* DAC2 and DAC3 element mismatch (DAC2 follows the DWA selects, and DAC3's
  errors are shaped by the last integrator), DAC pulse-edge asymmetry, and
  clock jitter.
* DAC3's switching 2 ns after the edge and the hold capacitor's charge
  sharing, except as ``g1_path`` folds them into its gain and pole.
* Comparator hysteresis, metastability and decision time beyond what
  ``excess_delay`` carries, the ladder's span error and DAC3's droop of the
  rails.
* The integrators' offsets, the reference amplifier's offset, and the 100
  Ohm source, all of which enter the DC rows but not the SNDR.
* Noise other than a white input-referred density: no 1/f noise, no noise of
  the last integrator or the quantizer, and no jitter.
* Anything between the edges beyond the linear system: the peak of X_Q is
  taken at the decisions, and compression acts only there, where the
  comparators and the hold capacitor read X_Q.
* The wake-up sequence. The loop starts from zero state with DWA's pointer at
  0, as it does when the integrators leave reset.
