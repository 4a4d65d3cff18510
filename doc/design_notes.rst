===================
shudsm design notes
===================

Each note records a failure met during design, with its cause and fix, or a
budget figure with the run that measured it. Figures come from schematic
simulations (kit devices with estimated wire capacitors). Where a note names
only a bench and a corner, the run is ``signoff sim signoff/shudsm.toml BENCH
--corner CORNER`` on 2026-12-22.

1. Budgets
==========

1.1 CPU time per clock cycle
----------------------------

The whole modulator has 399 MOS devices: iref 18, clkgen 52, comp 23 and 153 in
each integrator (ota 43, six bootsw of 17, four plain switches and four
power-down clamps). The 10-cycle probe of dsm (the probe bench, 0.25 us of
power-down and then 9.75 cycles running, one ngspice thread each, three runs at
once) measured:

=======  ===============  ===============
corner   CPU s a cycle    points a cycle
=======  ===============  ===============
typ      3.98             610
slow     4.40             629
fast     3.97             596
=======  ===============  ===============

Run: ``make probe`` (``signoff sim signoff/shudsm.toml probe --corner
typ,slow,fast``), 2026-12-22, schematic. Every corner misses the 2 s budget by
about a factor of two. The plan assumed about 250 transistors and 500 points a
cycle; each bootsw has 17 devices where the plan assumed about 8, and the clock
generator has 52 where the plan allows 40. The item stays open in the pending
list. At this cost a wake run of 127 us takes about 9 minutes of one core.

1.2 CI time
-----------

The whole ``signoff run signoff/shudsm.toml`` on 8 cores took 698 s for its
spec check on 2026-12-22 (schematic), well inside the 30 minutes, but only
because the runs that stop (failure 2.1) end early. Eleven wake runs of about
9 minutes each on 8 cores take two rounds, so a run in which every transient
completes would need about 20 minutes for the wake bench alone. The CI script
prints its own time at the end of every run.

2. Design failures
==================

2.1 Whole-modulator transients stop with 'timestep too small'
-------------------------------------------------------------

Symptom: wake runs stop a few nanoseconds after a clock edge, either as clk
starts to move or as p1 or p2 starts to rise, with 'timestep too small;
trouble with node vrefp'. At the slow corner three to five of nine wake runs
stopped in each try; at the typical corner two of nine did in one CI run.

What was found: the named node is not the cause. With the top-level sources
moved behind the modulator in the netlist, the same run stopped at the same
time on the first node of iref, so the Newton iteration fails on every node at
once and ngspice names the first. Pin capacitance of 1 pF on vrefp, 10 aF or
1 fF from every node to ground, looser abstol and vntol, the KLU solver, a
larger pivrel, ten times the Newton iterations, trapezoidal integration, and
ideal resistors or capacitors in place of the kit's (for diagnosis only) each
moved the failures to other runs and other edges without removing them; the
kit's compact models carry no limiting functions. The cause is not found.

Two more findings narrow it. With every kit resistor replaced by an ideal one,
seven of eight runs that had stopped went past their stopping time; with the
rhigh of the clock generator's delay alone replaced, one of nine slow-corner
runs stopped instead of three to five. And ngspice, after a failed Newton
iteration, retries a smaller step from the last iterate rather than from the
last accepted solution, which the kit's compact models (compiled Verilog-A
without limiting) do not recover from.

What stays: 1 Tohm from every node to ground (rshunt), which also fixes the
operating point of note 2.8 at the fast corner, and the delay of the clock
generator as a pair of MOS with static gates in place of the rhigh resistor.
Runs: the wake decks of ``signoff sim signoff/shudsm.toml wake --corner slow``
and of ``signoff run signoff/shudsm.toml``, 2026-12-22, rerun by hand with one
change at a time, schematic. Open: the rows whose runs still stop stand in the
pending list with this reason.

2.2 Power-down clamps of the opamp and the integrator disagreed
---------------------------------------------------------------

Cause: the opamp pulled its outputs to vss in power-down, while the integrators
tie the same outputs to vocm so that the state at wake-up is defined. The two
clamps fought and loaded the vocm divider. Fix: the opamp's output clamps are
removed; it keeps only the clamp of its CMFB control node, at vss. Holding that
node at vocm instead, so that the sense capacitors would hold zero volts, drew
7 uA an opamp through the CMFB device in power-down (pd bench, typical corner,
14.7 uA) and was undone. Open: with the outputs at vocm and the control node
at vss, the sense capacitors hold vocm, and at release they take the control
node 0.3 V below vss, where the stress bench finds 1.50 V gate-source on the
CMFB switch xms3p of the first opamp (typical corner, in the whole
``signoff run signoff/shudsm.toml`` of 2026-12-22).

2.3 Gate boost too fast for the turn-on from the opposite extreme
-----------------------------------------------------------------

Cause: a reference switch that closes with 0.9 V on one side and 0.3 V on the
other sees the full boosted gate against the low side if the gate rises at
once. Fix: the bottom plate of the boost capacitor follows the input through an
rhigh feed, so the gate takes more than 10 ns to reach its full boost, and the
release of the pull-down stack is delayed until the bottom plate is at vss.

2.4 Restart latch of the clock generator cleared by its own clock
-----------------------------------------------------------------

Cause: closing the restart latch through the inverted clock raced clk against
clkn at every rising edge and cleared the latch. Fix: the latch keeps its own
inverter.

2.5 Start-up pull-up of the reference coupled the power-down edge
------------------------------------------------------------------

Cause: the start-up pull-up of iref had its gate on pd. Its 1.5 um^2 gate
coupled the falling pd edge into the start-up node, which went 0.28 V below vss
while the core node above it still sat at vdd, so a start-up device saw 1.48 V
gate-drain (stress bench, typical corner). Fix: the pull-up's gate is tied to
vss. It now runs in power-down too, against the start-up node's pull-down, for
about 50 nA.

2.6 Floating stack nodes of the standard cells exceed the supply
----------------------------------------------------------------

Cause: in a NOR or AND-OR gate whose two inputs switch at different times, the
node between two series devices floats while the device nearer the output is
off, and the edge of the other gate lifts it 0.15 to 0.2 V beyond the rail.
The stress bench finds this in the comparator's set-reset latch and in the
clock generator's restart latches and reference select gates. Tries: the set
inputs of the comparator latch were moved to the pin whose device sits at the
output end of the stack, which lowered that latch's excess from 0.20 to 0.18 V;
the same swap in the clock generator moved the excess to the other input of
each gate and was undone. Open: switch_stress stays on the pending list with
its best figure.

2.7 Bias branch currents followed the signal
--------------------------------------------

Cause: at the slow corner the per-cycle average of the first opamp's output
load current wandered by up to 1.15% with the output swing, and the second
opamp's tail current drifted by 3% while the input common mode recovered after
wake-up, so the wake bench read 114 us for wake_bias. Both are channel-length modulation of 1 um
PMOS current sources. Fix: every device of the ib mirror in the opamp is 2 um
long, with twice the width.

2.8 Operating point fails at the fast corner and 0 C
----------------------------------------------------

Cause: the settle bench's operating point ended in NaN on every node at the
fast corner and 0 C; gmin and source stepping failed. Fix: the rshunt option of
note 2.1. The operating point then converges by gmin stepping.
