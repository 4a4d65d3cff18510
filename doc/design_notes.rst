===================
shudsm design notes
===================

Each note records a failure met during design, with its cause and fix, or a
budget figure with the run that measured it. Until integ1 was drawn on
2026-12-23, figures came from schematic simulations (kit devices with
estimated wire capacitors). From then until every block was drawn on
2026-12-24 the modulator benches simulated the extracted integ1 (Magic,
capacitance only) with the other blocks from their schematics; since then
they simulate the extracted top level with every block in it (section 6), and
each figure says which it is. Where a note names
only a bench and a corner, the run is ``signoff sim signoff/shudsm.toml BENCH
--corner CORNER`` on the date given.

1. Budgets
==========

1.1 CPU time per clock cycle
----------------------------

The whole modulator had 327 MOS devices when the probes below ran: iref 21,
clkgen 40, comp 24 and 121 in each integrator (ota 47, six bootsw of 11, four plain switches and four
power-down clamps). The release order of section 3 added two to iref, for 329.
The first landing had 399, with bootsw of 17 and clkgen of 52. The probe below ran before the power-down hold of the clock generator's p1
stack node was added, with one device fewer. The 10-cycle probe of dsm (0.25 us of power-down, then 9.75 cycles
running, one ngspice thread each, three runs at once) measured the following.

=======  ==============  ===============  ==============  ===============
corner   first landing   first landing    this design     this design
         CPU s a cycle   points a cycle   CPU s a cycle   points a cycle
=======  ==============  ===============  ==============  ===============
typ      3.98            610              3.12            636
slow     4.40            629              3.36            654
fast     3.97            596              3.02            602
=======  ==============  ===============  ==============  ===============

Runs: ``make probe`` on 2026-12-22 for the first landing, and ``signoff sim
signoff/shudsm.toml probe --corner typ,slow,fast -j 3`` on 2026-12-23 for this
design, both schematic, with the simulator options of each (this design:
``method=gear reltol=1e-4 rshunt=1e11``, 5 ns maximum step). The same probe at
typ varied by about a quarter between runs on this machine (2.36 s a cycle in
one run with three other simulations beside it, 3.12 s in another). Every
corner still misses the 2 s budget, so the item stays open in the pending
list. The cost of a time point fell from about 6.5 ms to about 4.9 ms with the
smaller device count; the points a cycle did not fall. In a power run with
trtol=1 at typ (2026-12-22), 440 of 787 points a cycle fell in the 5 ns after
the two clock edges.

Two cheaper settings were measured at typ on 2026-12-22 and not kept. A
maximum step of 20 ns gave 1.88 s and 503 points a cycle, but the runs then
stopped at clock edges (note 2.11). trtol=1, the cure that the first landing's
review found, gave 3.40 s and 937 points a cycle with the 20 ns step.

Three looser tolerances were tried on 2026-12-23 with the 5 ns step, each on
the probe at typ and then on ``make robust`` (schematic integ1). Each cut the
points at the clock edges, and each brought the stops back, so none was kept.

=====================================  ==============  ===============  ================
simulator options added                CPU s a cycle   points a cycle   robust runs
                                                                        stopped
=====================================  ==============  ===============  ================
none (kept)                            3.72            630              0 of 8
chgtol=1e-13                           2.10            381              6 of 8
chgtol=1e-12                           1.69            258              8 of 8
reltol=2e-4 chgtol=1e-13               stopped         (probe)          not run
reltol=1e-3 in place of 1e-4           2.01            333              not run (6 of 6
                                                                        at review)
=====================================  ==============  ===============  ================

The extracted integ1 adds about 800 wiring capacitors and raises the cost of a
cycle to 4.11 s at typ, 4.52 s at slow and 3.76 s at fast (648, 692 and 610
points; ``signoff sim signoff/shudsm.toml probe --corner typ,slow,fast -j 3``,
2026-12-23, extracted integ1). The budget of 2 s stays open in the pending
list.

A later set of probes on 2026-12-23, with the extracted integ1, counted the
transient iterations, which do not depend on the machine's load as the CPU
seconds do (the same deck at typ took 3.4 to 5.2 s a cycle that day). ngspice
spends 87% of the analysis in loading the devices, so the CPU follows the
iterations. Each probe ran once with ``rusage all`` in an uncommitted copy of
the probe deck.

=====================================  ===========  ===========  ===============
options added, maximum step            iterations   iterations   stopped
                                       at typ       at slow      (robust runs)
=====================================  ===========  ===========  ===============
none, 5 ns (the step before)           20886        22072        0 of 8 (1.3,
                                                                 schematic)
none, 10 ns (kept)                     19235        20452        0 of 8 at slow
abstol=1e-9, 5 ns                      19565        20755        not run
abstol=1e-9, 10 ns                     17787        18866        1 of 24
abstol=1e-8, 10 ns                     15335        stopped      the probe
trtol=10, 5 ns                         18922        not run      not run
abstol=1e-9 trtol=10, 10 ns            15955        not run      not run
=====================================  ===========  ===========  ===============

The KLU and Sparse solvers gave the same points and CPU within the machine's
spread, and bypass, maxord=3, gmin=1e-11 and vntol changed nothing. A looser
abstol stops at the release of power-down: abstol=1e-8 stopped the probe at
slow 42 ns after its release, and abstol=1e-9 stopped one of 24 wake decks
49 ns after its release (1.3). A 10 ns step alone cuts the iterations
by 8% and stopped none of eight wake decks at slow, with the input of the
deck that stopped under abstol=1e-9 among them, so it is kept. With it the
probe gave 3.78 s, 4.61 s and 4.32 s a cycle at typ, slow and fast (558, 586
and 511 points; ``signoff sim signoff/shudsm.toml probe --corner
typ,slow,fast -j 3``, 2026-12-23, extracted integ1), against 2 s. After the
release order and edges of section 3 the same command gave 3.46, 3.54 and
3.17 s a cycle (571, 592 and 536 points), with five simulations running at
once (2026-12-23).

With every block and the top level extracted (section 6) the probe measured
5.98, 4.40 and 4.10 s a cycle at typ, slow and fast, with 572, 595 and 528
points a cycle (``make probe``, three at once, 2026-12-24, before the
capacitor reduction of note 2.36). Paired runs side by side gave 4.42, 4.45
and 4.87 s before that reduction and 4.17, 4.41 and 4.79 s after it, against
4.58 s at typ with every block a schematic in the same session, so the
extraction costs about a tenth more a cycle, mostly in time points at the
clock lines (note 2.36). The probe now runs from runs/long.toml, outside CI.

1.2 CI time and summed CPU
--------------------------

``.ci/run`` runs on a clean clone of main with an empty HOME and the shared
folder beside it, here on 8 cores. It draws and extracts integ1, ota and
bootsw, then runs ``signoff run`` on signoff/integ1.toml and on
signoff/shudsm.toml: the benches, the model bench at three corners, the
decimator benches, the flow, and the planted faults of shudsm.toml (three
until 120c77b, one of which ran the model bench again at three corners; four
since note 2.31, none of which does). The CPU is the
children's line of ``times``, which ``make check`` prints after the runs.

=========  ========  ========  =============  ===========  ==================
commit     signoff   CI time   benches of     faults of    summed CPU
           jobs                shudsm.toml    shudsm.toml  (user and system)
=========  ========  ========  =============  ===========  ==================
114be28    8         1360 s    about 1220 s   15 s         155 core-minutes
d877a69    8         2386 s    987 s          1267 s       167 core-minutes
ae559c9    12        1870 s    1040 s         715 s        171.7 core-minutes
466cc8b    9         1830 s    1005 s         697 s        172.0 core-minutes
120c77b    9         1716 s    912 s          692 s        158.6 core-minutes
9123015    9         1606 s    1274 s         182 s        156.2 core-minutes
3838eef    9         2166 s    1581 s         245 s        209.1 core-minutes
d696a39    9         1790 s    1282 s         205 s        180.6 core-minutes
e111917    9         1517 s    1137 s         166 s        158.1 core-minutes
45a46bc    9         4140 s    2798 s         886 s        320.9 core-minutes
1f15982    9         3596 s    2567 s         685 s        354.5 core-minutes
1397fdc    9         3602 s    2516 s         684 s        346.5 core-minutes
=========  ========  ========  =============  ===========  ==================

Runs: 2026-12-23 (9123015 on 2026-12-24), every transient complete, and
every figure of 466cc8b, ae559c9 and 120c77b the same. 114be28 had one circuit fault, the wake deck of 127 us and a 5 ns
step; d877a69 added the second circuit fault and the changes of note 2.27.
signoff gives each planted fault the jobs divided by the number of faults, so
with 8 jobs the model bench under its fault ran two corners and then the third
(21 minutes). With 12 jobs each fault had four, but the benches ran one and a
half to a core and the model bench took 15 to 17 minutes instead of 11 to
13. With 9 jobs each of three faults had three, and each of four has two.

With 9 jobs CI took 1830 s, 30 s over the 30 minutes that the specification
aims at. The model bench with its 207 transistor cycles takes 11 to 14 minutes
and lies twice on the critical path, once among the benches and once under
the fault, and the benches carry about 120 core-minutes, 15 minutes on 8
cores. The model bench then stood tenth among the benches, after the four
modulator benches, and the benches took 1005 s, about three minutes more than
the model bench at typ. In 120c77b the model bench stands first and the
modulator benches next; the model's folders were among the first written in
that run, the benches took 912 s and CI 1716 s, within the 30 minutes. The figures
were the same as in the run of 466cc8b.

9123015 has the model bench with its opamp curves, comparator bisection and
one-step record (946.7, 1026.9 and 885.8 s printed at typ, slow and fast),
the four faults of note 2.31, the release order and edges of section 3, and
the settle bench's step row; one long simulation of ``make sine`` ran beside it
on one of the 8 cores. Its benches took 1274 s, their critical path the model
bench at slow, and its faults 182 s, since none reruns the model bench now.

3838eef and d696a39 run every modulator bench on the extracted top level with
every block drawn, and also sign off signoff/dsm.toml (DRC, LVS, extraction
and the LEF of every block and the top level, the power-down current and a
planted wiring slip). 3838eef ran with one model bench run of its own beside
it and its stress row before note 6.2; d696a39 ran alone on the machine. The model bench printed 1119.7,
1136.5 and 1040.4 s at typ, slow and fast in d696a39 (946.7, 1026.9 and
885.8 s in 9123015), since its transistor record now runs the extracted
modulator. The wall time of each bench's runs, from the times of the files in
each run folder of d696a39 (``python3 tools/run_times.py
build/signoff/shudsm/spec``; nine jobs on eight cores, so somewhat more than
the CPU), is below.

======  ====  ==========  ============
bench   runs  minutes     longest run
======  ====  ==========  ============
wake    11    102.6       10.2
model   3     53.5        18.7
settle  6     8.1         1.7
stress  3     5.4         1.9
power   1     3.3         3.3
flow    1     2.4         2.4
loop    6     1.8         0.3
ron     2     0.7         0.4
pd      1     0.4         0.4
iref    6     0.3         0.1
ota     6     0.2         0.0
dec     1     0.2         0.2
======  ====  ==========  ============

The same command on the run folders of 1f15982 (2.0 GHz cores, 2026-12-24)
gave 205.6 minutes for the wake bench (longest run 19.7), 107.6 for the model
bench (37.6), 16.2 for settle (3.2), 11.6 for stress (4.1), 7.0 for power,
4.8 for the flow, 3.5 for loop (0.7) and under 2 minutes for each of the
rest, 359.8 minutes in all.

The summed CPU of d696a39, 180.6 core-minutes, lay 0.6 above the budget of
180. After that run the two layout faults of signoff/integ1.toml and
signoff/dsm.toml remake only the GDS that their patch touches instead of every
layout (aea901a); a full ``make -B layout`` took 40.6 s of user CPU, the
integ1 and dsm GDS alone 4.3 and 5.9 s (``/usr/bin/time``, 2026-12-24). The CI
run of e111917, the same circuit and benches with that change and the
renewed documents, alone on the machine, took 158.1 core-minutes and 1517 s,
every figure equal to those of d696a39; its model bench printed 967.8, 1015.8
and 919.9 s at typ, slow and fast. The two runs differ by 22 core-minutes for
the same simulations, far more than the faults' builds, so the summed CPU of a
run on this machine varies by more than a tenth, and the drawn modulator sits
between 158 and 181 core-minutes of the 180 allowed. The model bench cost about 13
core-minutes a corner (744, 773 and 676 s printed at typ, slow and fast in the
CI run of 120c77b; 820, 855 and 762 s in that of 466cc8b), twice over with its
fault, and about 16 in that of 9123015, once. Earlier runs: b81f683
(extracted integ1, Magic's netlist, no model) 1324 s and 133 core-minutes;
a749cdb (schematic) 779 s and 82.5 core-minutes.

45a46bc and 1f15982 ran on a machine of 8 cores of an Intel Xeon at 2.0 GHz,
alone, on 2026-12-24. There the 10-cycle probe at typ (``signoff sim
runs/long.toml probe --corner typ``) cost 7.16 s a cycle on 45a46bc and 7.68 s
on 58789ca, whose circuit is that of e111917, with 578.6 and 577.5 time points
a cycle, against 4.2 to 4.8 s in the probes of 1.1: the cores are about 1.6
times slower, not the circuit. On 45a46bc the model bench at typ passed its
40 minutes and the wake decks their 20, so eight rows had no value and the
run failed (its CPU counts the killed runs up to their time-out).
signoff/shudsm.toml now doubles every time-out (patience = 2), and 1f15982,
the same circuit and benches, passed. Its model bench printed 2186.2, 2227.4
and 2051.3 s of CPU at typ, slow and fast, and its longest run took 37.6
minutes, the wake decks 19.7, against the former time-outs of 40 and 20.
Its 354.5 core-minutes would take about three hours on two such cores, past
the 120 minutes allowed (signoff/pending, cpu_budget). 1397fdc, which reads
the opamp decks with the cell reader of tools/reduce_netlist.py and drops one
operating point of the ota bench, gave every row and fault figure of 1f15982
on the same machine. Besides the machine, the
run holds a fifth fault (six loop runs of under a minute each and the build of
ota2) and the opamp benches biased by two references, a few core-minutes.

1.3 Robustness of long transients
---------------------------------

``make robust`` runs eight wake decks at the slow corner, with xin from 0.25 to
0.2521 in steps of 3e-4, and counts the runs that stop with 'timestep too
small'. The decks ran 127 cycles until the density record was made to follow
the bias settling (note 2.27), and 106 since.

==============================================  ===========  ==================
design and options                              stopped      where
==============================================  ===========  ==================
first landing, reltol=1e-4, 5 ns step           5 of 8       4.5 to 4.7 ns after
                                                             a clock edge
this design, reltol=1e-4, 20 ns step            1 of 8       at a rising clock
                                                             edge (53.0 us)
this design, reltol=1e-4 trtol=3, 20 ns step    1 of the     at a rising clock
                                                first 4      edge (92.0 us)
this design, reltol=1e-4, 5 ns step             0 of 8
extracted integ1, abstol=1e-9, 10 ns step,      0 of 8
106 cycles
the same at typ and fast (four decks each)      0 of 8
the same at slow, xin 0.2524 to 0.2545          1 of 8       49 ns after the
                                                             release of pd
extracted integ1, 10 ns step, 106 cycles,       0 of 8
xin 0.2524 to 0.2545 (kept)
drawn modulator, every block and the top        0 of 8
level extracted, xin 0.25 to 0.2521
==============================================  ===========  ==================

Runs: ``make robust`` (the first landing with the same ``signoff sim`` line in a
checkout of its commit), 2026-12-22 and 2026-12-23, schematic; the rows with
the extracted integ1 are the same ``signoff sim`` line with the corners and
inputs named, 2026-12-23; the drawn modulator's row is ``make robust
ROBUST_JOBS=4`` at aea901a, 2026-12-24, beside ``make crossings``. Each of its
eight runs settled its bias in 4.75 us and gave a density of 0.62 or 0.63.
The trtol=3 run
was stopped by hand after its first four decks. Zero stops in 1016 cycles
bounds the rate only below about one in 340 cycles, so the stops of every
sign-off run are watched as well: a stopped run leaves its row unmeasured and
fails the run.

1.4 Common-mode levels
----------------------

The power bench prints vicm and vocm over 20 us at a quarter of full scale at
typ. With the running divider of note 2.12 and 8 pF on vicm, vicm averaged
0.2958 V (0.2465 of vdd), spanned 16.8 mV peak to peak and moved about 0.1 mV
at the end of the sampling phases, where the top plates leave it. The span is a
spike of a few ns at each rise of p1, while the two input switches of an
integrator close at slightly different times. vocm spanned 5.4 mV (0.6283 to
0.6337 V around 0.6324 V). Run: the power bench of the CI run of 9123015
(1.2). The first
landing's review measured 0.318 to 0.376 V (58 mV) around 0.332 V, and the
running divider with 2 pF still gave 52 mV (power bench, typ, 2026-12-22).

1.5 Crossings of the ranges
---------------------------

``make crossings`` runs each block's shortest bench, and the modulator's wake
bench at a quarter of full scale, at four corners of runs/crossings.toml
that the locked corners do not cover. Rows that ask for 0 and 70 C run at both
temperatures. The table gives the worst figure at each crossing.

==========================  ==============  ==============  ==============  ==============
figure (limit)              ss, 0 C,        ff, 70 C,       ss, 0 C,        ff, 70 C,
                            1.26 V,         1.14 V,         1.14 V,         1.26 V,
                            passives wcs    passives bcs    passives bcs    passives wcs
==========================  ==============  ==============  ==============  ==============
iref start-up (20 us)       2.02 us         2.02 us         2.01 us         2.02 us
ota gain (60 dB)            70.3 dB         67.8 dB         69.6 dB         68.4 dB
loop phase margin (60)      80.7 deg        79.4 deg        79.7 deg        80.5 deg
CMFB phase margin (45)      97.2 deg        93.6 deg        92.4 deg        97.8 deg
switch ron (10 kOhm)        1.09 kOhm       1.26 kOhm       1.49 kOhm       1.02 kOhm
comp resolve, 16 of 16      5.05 ns         3.71 ns         5.78 ns         3.61 ns
clkgen smallest gap         2.43 ns         1.61 ns         2.58 ns         1.70 ns
settle (400 ns)             110 ns          80.6 ns         86.1 ns         116 ns
wake bias settle (20 us)    2.75 us         1.75 us         3.75 us         3.75 us
wake ones-density           0.63            0.63            0.63            0.63
settle, extracted integ1    112 ns          82.3 ns         88.8 ns         107 ns
wake bias, extracted        2.75 us         1.75 us         2.75 us         2.75 us
wake density, extracted     0.63            0.63            0.63            0.63
==========================  ==============  ==============  ==============  ==============

Runs: ``make crossings`` on 2026-12-23, schematic (integ1 was not drawn yet),
and ``make crossings CROSSING_BENCHES="settle wake"`` with the extracted integ1
of section 4 for the last three lines, the same day; for switch ron at the first crossing ``signoff sim signoff/crossings.toml
ron --corner slow_cold_high`` after the fix of note 2.19. The comparator and
clock generator lines come from ``make crossings CROSSING_BENCHES="comp
clkgen"`` after the changes of section 3 (2026-12-23, schematic), which slowed
the comparator's decisions by its output capacitors; the other lines predate
those changes. The comparator
decided all 16 cases and the clock generator gave no runt at every crossing.
Every block works and every row holds. The one run that failed, a stop of the
ron bench at the first crossing (note 2.19), is kept as the project's own row
switch_ron_high_supply in signoff/shudsm.toml.

On the drawn modulator, with every block and the top level extracted (block
benches on each block's own extraction, the wake bench on the extracted top
level), ``make crossings CROSSING_JOBS=4`` at aea901a on 2026-12-24 gave the
figures below, with ``make robust`` running beside it. Every run completed and
every row holds at every crossing.

==========================  ==============  ==============  ==============  ==============
figure (limit)              ss, 0 C,        ff, 70 C,       ss, 0 C,        ff, 70 C,
                            1.26 V,         1.14 V,         1.14 V,         1.26 V,
                            passives wcs    passives bcs    passives bcs    passives wcs
==========================  ==============  ==============  ==============  ==============
iref start-up (20 us)       2.03 us         2.03 us         2.02 us         2.03 us
opamp gain (60 dB)          76.9 dB         70.2 dB         76.3 dB         70.5 dB
loop phase margin (60)      80.2 deg        75.1 deg        79.4 deg        75.4 deg
CMFB phase margin (45)      56.7 deg        48.9 deg        49.4 deg        54.0 deg
switch ron (10 kOhm)        1.24 kOhm       1.41 kOhm       1.82 kOhm       1.10 kOhm
comp resolve, 16 of 16      5.10 ns         3.73 ns         5.84 ns         3.63 ns
clkgen smallest gap         2.40 ns         1.57 ns         2.57 ns         1.66 ns
settle (400 ns)             131.5 ns        95.8 ns         113.8 ns        118.4 ns
wake bias settle (20 us)    3.75 us         1.75 us         4.75 us         1.75 us
wake ones-density           0.63            0.62            0.63            0.62
==========================  ==============  ==============  ==============  ==============

The CMFB margin came within 4 degrees of its limit where fast devices run
hot at the lowest supply, and where slow devices meet fast passives. Those
opamp rows were taken with an ideal 5 uA bias. With each opamp biased by the
extracted reference and ota2's CMFB devices of note 2.37, ``make crossings
CROSSING_BENCHES="ota loop settle" CROSSING_JOBS=8`` at 1f15982 (2026-12-24)
gave the figures below, in the columns above. Every row holds.

==========================  ==============  ==============  ==============  ==============
figure (limit)              ss, 0 C,        ff, 70 C,       ss, 0 C,        ff, 70 C,
                            1.26 V,         1.14 V,         1.14 V,         1.26 V,
                            passives wcs    passives bcs    passives bcs    passives wcs
==========================  ==============  ==============  ==============  ==============
opamp gain (60 dB)          77.0 dB         67.2 dB         76.3 dB         68.3 dB
loop phase margin (60)      79.3 deg        67.7 deg        78.1 deg        70.1 deg
CMFB phase margin (45)      61.3 deg        52.9 deg        55.0 deg        58.9 deg
settle (400 ns)             131.6 ns        95.6 ns         114.0 ns        116.5 ns
==========================  ==============  ==============  ==============  ==============

2. Design failures
==================

2.1 Whole-modulator transients stopped with 'timestep too small'
----------------------------------------------------------------

Symptom: wake runs of the first landing stopped a few nanoseconds after a clock
edge with 'timestep too small; trouble with node vrefp', five of eight at the
slow corner (note 1.3).

Cause: as a bootstrapped switch turned off, a Newton solve inside its driver
ran away (ctl, gate, then the reset nodes of the enable inverters), the compact
model returned NaN, and ngspice retried each smaller step from that iterate.
Several driver nodes were left floating at turn-off, and the reset inverter and
the delayed stack enable had long devices with little capacitance.

Fix: bootsw is rebuilt with 11 devices (note 2.13). Its gate is pulled down to
the bottom plate of the boost capacitor, so there is no cascode stack, and its
control node is driven from en through strong devices in both phases. The
named node vrefp was never the cause: with the sources moved in the netlist,
the same run stopped on another node.

2.2 CMFB control node below vss at release
------------------------------------------

Cause: in power-down the opamp held its CMFB control node at vss while the
integrator tied both outputs to vocm, so the sense capacitors held vocm. At
release the outputs swung as the biases came up and took the control node
0.3 V below vss, where the CMFB switch xms3p saw 1.50 V gate-source. Holding
the node at vocm instead drew 7 uA an opamp in power-down and was undone.

Fix: in power-down the control node is tied to the opamp inputs, which the
integrator ties to vicm, close to its working level. The source of the CMFB
device opens with pd, so the node draws nothing there, and vtp is still held
at vdd to keep the top devices off. The dip fell from 0.30 V to about 0.08 V
(stress bench, typ, 2026-12-22). What is left comes from the output common mode
swinging while the biases ramp up.

Tried and undone: keeping the integrator's output and virtual-ground ties on
until the first p1 after the release. The opamps fought the ties as they woke
and dragged vocm from 0.60 to 0.45 V, and the tie gates added their own
overstress (stress bench, typ, 2026-12-22).

2.3 Gate boost too fast for the turn-on from the opposite extreme
-----------------------------------------------------------------

Cause: a reference switch that closes with 0.9 V on one side and 0.3 V on the
other sees the full boosted gate against the low side if the gate rises at
once. Fix: the bottom plate of the boost capacitor follows the input through
an rhigh feed of about 85 kOhm, so the gate takes 12 to 29 ns to reach 90% of
its boost with a at 0.9 V (bootsw bench, fast to slow, 2026-12-22).

2.4 Restart latch of the clock generator cleared by its own clock
-----------------------------------------------------------------

Cause: closing the restart latch through the inverted clock raced clk against
clkn at every rising edge and cleared the latch. Fix (first landing): the latch
kept its own inverter. The clock generator is now built around one run latch
that can be set only in the 2 ns after a rising clk edge (note 2.15).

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
The stress bench found this in the comparator's set-reset latch and in the
clock generator's restart latches and reference select gates. Pin swaps moved
the excess from one input to the other. Fix: the comparator latch and the
clock generator's phase and select gates are written as transistors with no
floating series node (notes 2.14 and 2.15). The excess fell from about 0.2 V to
a few mV in each block's own bench.

2.7 Bias branch currents followed the signal
--------------------------------------------

Cause: at the slow corner the per-cycle average of the first opamp's output
load current wandered by up to 1.15% with the output swing, and the second
opamp's tail current drifted by 3% while the input common mode recovered after
wake-up, so the wake bench read 114 us for wake_bias. Both are channel-length
modulation of 1 um PMOS current sources. Fix: every device of the ib mirror in
the opamp is 2 um long, with twice the width.

2.8 Operating point fails at the fast corner and 0 C
----------------------------------------------------

Cause: the settle bench's operating point ended in NaN on every node at the
fast corner and 0 C; gmin and source stepping failed. Fix (first landing): a
shunt resistance from every node to ground, now 100 GOhm (note 2.10).

2.9 vocm low in power-down
--------------------------

Cause: the gates of the opamp's output devices floated in power-down and rose
to about 0.15 V, so the output devices pulled the integrator outputs, and
through their ties vocm, 0.16 V low. Fix: both output-stage gates are grounded
in power-down. The remaining offset seen in power-down at the start of the
modulator benches came from the transient operating point of note 2.10.

2.10 DC operating point of the modulator did not converge
---------------------------------------------------------

Cause: with reltol=1e-4 and 1 Tohm shunts, Newton could not settle the nodes
that float in power-down between switched-off devices (the opamps' switched
supply and their folded nodes, the series nodes of the reference's switches).
The iref with two opamps was enough to fail. ngspice then fell back to a
transient operating point, which left vocm and vicm about 60 mV low with a
time constant of about 10 us, so every bench started from a state that a real
power-down does not give. Fix: the shunts are 100 GOhm. The operating point
then converges by gmin stepping in every modulator bench at typ and in every
run of ``make robust`` at slow (op-only copies of the bench decks and the
robust runs, 2026-12-22 and 2026-12-23). A 100 GOhm shunt on a virtual ground
at 0.3 V moves it by about 2 uV a cycle.

2.11 Stops at clock edges with a 20 ns maximum step
---------------------------------------------------

Cause: with a maximum step of 20 ns the simulator crossed each quiet half
cycle in a few steps, and in about one run of eight the first step after a
rising clock breakpoint never converged (note 1.3). The stop was exactly at the
edge and repeated when the run was made again. trtol=3 did not remove it. Fix:
the modulator benches kept a 5 ns maximum step, at about a quarter more CPU.
With the extracted integ1 and the later drivers a 10 ns step stopped none of
eight decks at slow, and the modulator benches now take it (note 2.27).

2.12 vicm rode on the switching
-------------------------------

Cause: the divider of about 0.7 MOhm and 2 pF, which must stay below 0.5 uA
because it stays alive in power-down, could not absorb the charge that the top
plates of both integrators dump into vicm at each rise of p1, and it held its
level only to within 30 mV. Fix: a divider of the same ratios and about 1/14 of
the resistance runs in parallel while pd is low, cut by three switches into
pieces that each hang from one tap in power-down, and vicm has 8 pF.

2.13 Bootstrapped switch driver
-------------------------------

Met while the driver was rebuilt (bootsw bench and scratch decks, 2026-12-22):

- A long feed device (0.15/12 um) put about 15 fF on the gate, which at
  turn-on dragged the released bottom plate to -0.23 V. Fix: a minimum device
  behind an rhigh feed.
- A long-channel NMOS in the enable inverter, meant to release the plate late,
  coupled en into enb by 0.25 to 0.30 V. Fix: short devices.
- With the plate switch on, the bottom plate still dipped to -0.06 V, because
  charging the gate took about 150 uA through it. Fix: a second 125 fF unit
  from the bottom plate to vss.
- The gate lagged the top plate at turn-off, with 1.43 V from gate to bottom
  plate. Fix: the gate pull-up and pull-down devices are 1 um wide.
- The turn-off solve failed in 5 of 200 short perturbed decks while ctl
  depended on the tracking loop. Fix: strong devices from en to ctl, so ctl
  follows en.

2.14 Comparator latch
---------------------

Met while the latch was rebuilt (comp bench and scratch stress decks,
2026-12-22):

- Every pin order of a kit NOR or NAND latch lifted a stack node 0.15 to 0.2 V
  beyond a rail, on a repeated decision or on every toggle. Fix: a latch of
  pull-down devices and NMOS followers with a cross-coupled keeper, and no
  series stack.
- At reset the low StrongARM output rose in 0.3 ns and coupled the high one
  63 mV above vdd. Fix: a PMOS equaliser between the outputs, clocked with the
  reset devices.
- A latch written with pull-downs alone let the low side float while the
  keeper flipped, 40 to 52 mV below vss. Fix: the followers lift that side
  during the write.

2.15 Clock generator
--------------------

Met while the clock generator was rebuilt (clkgen bench and scratch stress
decks, 2026-12-22):

- Every pin order of the kit NAND, NOR and NOR3 failed the stress rule,
  because clk runs in power-down and pd moves at either clock level. Fix: no
  gate stacks pd with clk. The set stack and keeper of the run latch return to
  pd, and the phase gates take their supply from run.
- At the slow corner the keeper lifted runb only to 0.55 V, so the phases kept
  running in power-down. Fix: an NMOS on run gated by pd.
- rp gated by rn rose 0.2 V whenever q was low, because rn lags p2d. Fix: rp
  has its own inverter of q.
- Fast p1b and p2b edges pushed p1d and p2d above vdd. Fix: weak p1b and p2b
  inverters, with the delay pair rebalanced.

2.16 Settling judged against the end of its own phase
-----------------------------------------------------

Cause: the settle script took the final value 2 ns before p2 fell, so a slow
tail still moving at the end of a 500 ns phase was judged against itself. Fix:
two integrating phases of the settle bench, one step each way, are held for
3.5 us and judged against their ends. The first integrator settles in 99.5 ns
at typ and 0 C and 98.6 ns at 70 C (settle bench, typ, 2026-12-22).

2.17 Input steps coupled into the sampling plates through the layout
--------------------------------------------------------------------

Symptom: the first drawn integ1 settled in over 3 us at typ and 0 C and at
slow, against about 90 ns on the schematic. The output settled to its step as
before, then jumped by 0.9 mV when the bench stepped the input by 0.6 V in the
middle of the held integrating phase, where 0.1% of the step is 0.4 mV.

Cause: inside bootsw the input a ran on Metal3 0.22 um beside the plate side b
for 5.5 um (1.39 fF), and the input tracks of integ1 lay next to the plate
tracks cpl and cnl. The reference switch holds the plate through about 1 kOhm,
so the charge reached the integrating capacitor.

Fix: a drops to its pin 1.15 um further from b, the reference tracks lie
between the plate tracks and the input tracks, and the input switches sit at
the two ends of the row, so no input track crosses a plate stub. cpl to vinp
fell to 0.33 fF and cnl to vinn to 0.41 fF, and settle met its row at every
corner (section 4).

2.18 Phase lines coupled in the drawn integ1
--------------------------------------------

Symptom: with the extracted integ1 in place the stress bench gave -236 mV at
typ (the clock generator's p2b driver, gate-drain), with p2 kicked 0.17 V below
vss and p2b 0.12 V above vdd.

Cause: parallel phase lines. Extraction gave 25 fF between p1 and p2, 25 fF
between p2 and pd and 18 fF between p1b and p2b, mostly from the opamp's
channel lines, which run its whole width 0.3 um apart, and from the Metal4
tracks of integ1, 0.7 um apart.

Fix: vss tracks lie between the phase tracks of integ1, its control columns
beside the opamp are 1.5 um apart with vss columns between the phases, and the
opamp's lines were reordered so that pd lies between p1 and p2 and vdds between
p1b and p2b. The margin came to -97 mV at typ, where p1b then lifted the
power-down line pdb, 0.6 um away and driven by a 0.3 um inverter, 0.1 V over
vdd. A vdd line now shields pdb from p1b. In that arrangement pdb lay next to
vtp (10 fF), and its rise at release lifted vtp 0.18 V over vdd (-181 mV at
typ). pdb now lies next to the static bias vcp instead. Runs: the stress bench
at typ, slow and fast, 2026-12-23, extracted integ1.

2.19 ron bench stopped at slow devices, 0 C and 1.26 V
------------------------------------------------------

Symptom: at the first crossing of note 1.5, one of the 13 input levels of the
ron bench (0.21 V) stopped with 'timestep too small' 0.7 ns into the first
clock edge, inside the bench's clock buffers, while no switch had moved.

Cause: the same chaotic Newton failure of note 2.1, met in a kit standard cell.
Shifting the clock edge by 1 ns, a 1 pF load on the clock, reltol=1e-5 or
trtol=1 each passed the level (scratch runs of the same deck, 2026-12-23).

Fix: the ron bench sets trtol=1 for itself, which costs little in a short
bench. The case is kept as the row switch_ron_high_supply (slow corner at
1.26 V) in signoff/shudsm.toml.

2.20 Inner nets of the extracted integ1 under their schematic names
--------------------------------------------------------------------

Symptom: the wake bench stopped at its first line with an .ic syntax error.
Cause: the extracted netlist of integ1 is flat, and its inner nets keep their
schematic path with underscores (xota_rtp for xota.rtp). ngspice warned of an
.ic on a node that does not exist and then refused the line. Fix: the wake
bench names the inner nets of integ1 as extracted.

2.21 Settle row refused while its neighbours had no layout
----------------------------------------------------------

Symptom: the first ``signoff run signoff/integ1.toml`` failed the settle row
with "iref, clkgen, comp, ota, bootsw has no layout yet". Cause: a configuration
of kind analog wants every listed cell drawn. Fix: signoff/integ1.toml lists
integ1 alone, the settle bench includes the schematics of its neighbours, and
integ1.sp and integ2.sp include ota.sp and bootsw.sp, as dsm.sp includes
integ2.sp.

2.22 Bias settling of the extracted integ1
------------------------------------------

Symptom: the devices of the extracted integ1 have no schematic names, so the
wake bench can't read its branch currents. A first cut judged the gate
voltages that set them within a fixed 0.5 mV and gave a bias settling time of
110 us at typ (extracted integ1, 2026-12-23). Cause: vtp, which the CMFB sets,
moves by up to 0.65 mV from cycle to cycle with the signal, which is about 1%
of current in a device at gm/Id of 15. Fix: the bench weighs each voltage by
gm/Id of the same device in integ2, which has the same sizes and bias, so the
band is 1% of current as for the other branches. The bias settled in 1.75 us
at typ.

2.23 Fingers extracted as devices
---------------------------------

Symptom: with the extracted integ1 in place a clock cycle cost about 30% more
CPU than on the schematic. Cause: Magic extracts each finger of a
multi-finger MOS as a device of its own (208 devices in integ1 against 121 in
the schematic), and each PSP instance costs the same to evaluate whatever its
ng. Fix: tools/reduce_netlist.py writes the fingers that share their nets,
model and length back as one device with the summed width and junction areas
and ng set to the count, and drops dummies whose four terminals sit on one
net. The benches of signoff/shudsm.toml simulate that netlist through the
``extracted`` key. Two probes at typ run one after the other gave 3.67 and
3.40 s a cycle with it and 4.35 and 5.07 s with Magic's netlist (2026-12-23,
helpers' runs beside them).

2.24 Planted opamp fault hidden by the layout
---------------------------------------------

Symptom: once the opamp had a layout, a fault that changed only its
schematic would no longer reach a bench that simulates the layout. Fix: the
planted cascode-bias fault changes the diode in both the schematic and the
layout script, as a designer who chose the wrong size would. LVS still
matches, and the opamp bench gave 56.6 dB against 60 (typ, 2026-12-23).

2.25 Decimator bench and flow
-----------------------------

The decimator bench first took the all-zeros word as half of full scale, so
every impulse word failed. It now expects -32768, the negated gain. A test
fault that lost a sign extension made the measured impulse response sum to
zero and the droop print as NaN, so the bench now refuses a response that
sums to zero or less and exits non-zero. Its source once switched from bit
pattern to model on a falling clock edge, where the RTL samples bs, and now
switches on a rising edge.

The flow writes its work into the flow's own folder unless told otherwise, so
flow/run.sh always sets it under build/flow. A 120 um core was smaller than
the synthesised area (16400 um2), so the core is 190 um square. report_checks
prints rather than returns its text, so the slack reports go through
sta::redirect_file_begin. The detailed router leaves an empty report when
nothing is left, so its count is taken together with the router's last total
of violations. rst_n is synchronised inside the RTL, so the SDC gives it a
10 ns maximum delay and no hold check instead of input delays.

2.26 Model bench
----------------

ngspice run by hand in the bench's folder found no OSDI model, because the
kit's models load only from the .spiceinit that signoff writes, which ngspice
finds through HOME. The bench runs inside signoff's environment. ngspice
numbers its noise plots after the earlier ac plots, so ``setplot noise1``
failed, and the deck now takes ``setplot previous`` after ``noise``. The
known-noise test first read 0.43 dB low because its noise sines sat at half
bins and the Hann lobes of neighbours overlapped; the noise is now coherent
sines three bins apart. The white floor read at 100 kHz was 2.1 times too
high with a flicker corner of 123 kHz, and the slew read from the steepest
slope measured the wrong-way kick at the start of p2; both are now measured
as section 5 says. The opamp step deck stopped at its first time step at slow
and fast in the first CI run with the model bench ('timestep too small' at
2 ps); reltol=1e-5 in that deck alone passes all three corners.
After the release order and the slower phase edges of section 3, the clock
deck's operating point leaves p2 high at the start instead of low, and the
width read from the third rise to the third fall of p2 came out at -503 ns, so
the bench stopped and every row of the model bench went unmeasured in the CI
run of 5f18d38. The width is now read from the first rise and the first fall
after 2.2 us, whatever state p2 starts in.

2.27 Second circuit fault past the CPU budget
---------------------------------------------

Cause: a planted fault reruns its row at every corner, and the model bench
cost about 14 core-minutes a corner in the CI run of 114be28 (its run folders
span 839, 882 and 777 s, one thread each), almost all of it its 206
transistor cycles. The second circuit fault
would have taken the summed CPU from 155 to about 197 core-minutes, past the
180 that keep CI within 120 minutes on two cores. The wake bench, at 11 runs
of 127 us, was the largest user (its run folders span 5151 s together).

Fix: three changes, then the fault.

- The wake bench's 100-bit density record started a fixed 20 us after the
  release, the longest settling that the limit allows. It now starts where the
  bias has settled, which is what the row asks ("over the 100 cycles after the
  bias settles"), and the deck ends 105 us after a release at 1.25 us, where
  it ended at 127 us with a release at 5.25 us. The settling is read at the
  clock rises, 0.75, 1.75, 2.75 us and so on after the release; one of up to
  4.75 us is judged in full, and a later one leaves
  fewer than 100 bits and fails the bench, which the unit tests show. The
  longest settling measured is 2.75 us at slow, and 3.75 us at two crossing
  corners on the schematic (1.5).
- The modulator benches take a 10 ns maximum step (1.1, 1.3).
- The model bench's comparator deck takes a 2 ns step instead of 0.5 ns: 7.7
  instead of 26.6 s of CPU at typ, with the same 41 decisions to the last
  printed digit. Its eleven tone records and its DC record run in Icarus side
  by side, each with a seed of its own, so the bench waited 16 s for them
  instead of about 60 s (one trial on the Icarus runs of the CI run's typ
  folder, with eight simulations beside it), at the same CPU.

A looser abstol was tried first and dropped: it cut the iterations by another
7% but stopped a wake deck at the release (1.3). The fault that followed is
tests/faults/integ1_ref_switch.patch (section 5).

2.28 Layout builds raced on the kit's temporary files
-----------------------------------------------------

Symptom: a CI run of b985192 on a clean clone failed with exit 2. The layout
build of the planted fault ota_cascode_bias stopped with
``FileNotFoundError: /tmp/via_stack_code_pre.py`` inside the kit's PCell
library, while the build of integ1_ref_switch ran beside it.

Cause: as KLayout starts, the kit's PCell library writes a preprocessed copy of
each of its modules under a fixed name in the temporary folder, loads it and
deletes it. Two KLayout runs that start together, such as the layout builds of
two planted faults in their copies of the project, delete each other's files.

Fix: every KLayout run of the Makefile takes a temporary folder of its own,
build/tmp/TARGET inside the build folder of its copy. No fault was dropped and
no build is run alone. ``make race`` copies the sources four times, starts
``make -B layout`` in all four copies at once and prints how many failed.

=========================================================  ==================
run                                                        builds failed
=========================================================  ==================
``make race``                                               0, 0 and 0 of 4
``make race`` with tests/faults/klayout_shared_tmp.patch    1, 2 and 1 of 4
=========================================================  ==================

Each row ran three times; the patch, given as RACE_PATCH, puts every run's
temporary folder in /tmp again. Runs: 2026-12-23, 8 cores, with nothing else
running. The failures with the
patch were each a missing ``*_code_pre.py`` or PCell module, as in the CI run.
The target covers the Makefile's own KLayout runs only. KLayout runs that
signoff starts itself (DRC and LVS) were not examined.

2.29 Decimator start-up not checked
-----------------------------------

Symptom: with the first three words after each reset skipped, the dec bench
printed no failure for six of seven start-up slips in copies of the RTL: the
comb delays left out of the reset (all three, or delay3 alone), the word
phase cleared to 1 or to 31, and a reset synchroniser of one or of three
stages. Only integ3 left out of the reset failed it, through unknown words.

Cause: the skipped words were the only ones that see the cleared state, and
every later word was checked against the bits before its own strobe, so a
decimator that starts a clock early or late but stays consistent passed.

Fix: every word is checked against the response with zeros ahead of bit 0,
the first word after each reset must end on bit 28, and the bench fails
unless it checked three partial words after each reset. The slips then gave
6, 2, 2, 2, 8 and 7 failures (Icarus, the RTL, 2026-12-23). The phase
cleared to 1 fails on the latency check alone. The first slip is kept as the
planted fault tests/faults/dec_delay_reset.patch (6 failures, ``signoff sim
signoff/shudsm.toml dec`` on a patched copy, 2026-12-23).

2.30 Flow timed against the platform's Liberty
----------------------------------------------

The flow read the OpenROAD platform's copy of the cell Liberty (revision
0.1.3) instead of the installed kit's (0.1.4). Both hold the same 89 cells
with the same pins and units; the footprint names differ, so every library is
now the kit's, synthesis included, while the LEF, GDS and extraction rules
stay the platform's. Slack moved from 9.637, 0.368, 9.854 and 0.126 ns to
9.616, 0.362, 9.846 and 0.121 ns (setup and hold, slow and fast), with no
violation (``signoff sim signoff/shudsm.toml flow``, 2026-12-23).

2.31 Sign-off CPU past its budget with the model-moving fault
-------------------------------------------------------------

Cause: the CI run of 5f18d38 took 163 core-minutes of summed CPU while the
model bench stopped within a minute at typ, both among the benches and under
the planted fault integ1_ref_switch (note 2.26), and ran whole at slow and
fast. The model bench now also runs the opamps' DC sweeps, the comparator's
bisection and the one-step record, and printed cpu_s = 902 at typ (``signoff
sim signoff/shudsm.toml model --corner typ``, 2026-12-24, with one other
simulation beside it), against 744 s in the CI run of 120c77b. Its two
missing runs at typ would have taken the sign-off run to about 190
core-minutes, past the 180 that keep CI within 120 minutes on two cores. With
the fault on the settle bench the CI run of 9123015 took 156.2 core-minutes
(1.2). A
tally by bench at typ gives the same: the wake bench's eleven 106-cycle runs
about 67 core-minutes, the model bench twice at three corners about 90, the
twelve settle runs about 12 (60 s each), power, pd and stress about 10, and
the block benches, flow and builds about 10.

Fix: the fault integ1_ref_switch fails a row of the project's own on the
settle bench, integ1_step, instead of spec:model_agreement. A planted fault
reruns its row at every corner, and a settle run costs about 60 s of CPU (120 s
for the two temperatures at typ, ``signoff sim signoff/shudsm.toml settle
--corner typ``, 2026-12-24) against about 900 s for the model bench. The
wake density row was tried first: on a patched copy the wake bench at typ
stopped with 'only 7 bits after the bias settles', since the output branches
follow the loop that the slip leaves drifting, and a stop is no catch
(``signoff sim signoff/shudsm.toml wake --corner typ``, 2026-12-24).

The row integ1_step reads the two held integrating phases of the settle bench
(note 2.16). Each integrates a full-scale sample less the opposite reference,
so each steps by Cs1/Ci1 times 2 (vrefp - vrefn), 0.4 V differential, up and
then down; the figure is the larger error of the two against that step, signed,
in percent. Expected: the unit capacitors' ratio within about 0.1%, the gain
error 1/(A beta) about 0.05%, and the top-plate switches' charge, which adds a
few tenths of a mV to every step in the same direction. The limit of 1% lies
below the smallest capacitor slip, one unit of Cs1 (4) or Ci1 (12) missing on
one side, which moves the differential step by 4.5% at the least. Figures of
the extracted integ1 (``signoff sim signoff/shudsm.toml settle``, 2026-12-24;
at slow and fast read from the runs' settle.dat by the same formula, with the
nominal 0.6 V reference, before the script printed the figure):

========  ==============  ===============
corner    up step, 0 C    down step, 0 C
          and 70 C        and 70 C
========  ==============  ===============
typ       -0.19, -0.17%   -0.59, -0.57%
slow      -0.19, -0.20%   -0.30, -0.33%
fast      -0.13, -0.14%   -0.68, -0.65%
========  ==============  ===============

On the patched copy the row read 51.0% at typ, at both temperatures (the same
command, 2026-12-24). Its unit tests give the known step, a coefficient 0.5%
low, a factor of two, the worst of two unequal errors in both orders, one
reference lost (50%), an integrator of the wrong sign (200%) and a missing
reference column, which fails. The row cannot see integ2's coefficient, a
ratio error common to Cs1 and Ci1, an error under 1%, or an offset alone; the
settling of a normal phase is the settle row's.

Tried first and not kept: the model's charge transfer reading the input and
the slope from one segment of the opamp curve gave the same bits of a tone
record at typ and saved about 0.5 of its 11 s of Icarus, with other runs
beside it, so the twelve tone records of a corner (about 140 s) are not where
the budget lies. The model bench cannot be split into a short bench for the
SNDR and a long one for the agreement rows while both locked rows name figures
of the bench called model, so a fault on a model figure reruns the whole
bench. The specification's circuit fault that moves a figure of the model is
listed in signoff/pending until a short bench can carry it.

2.32 Opamps resized for their noise shares and for integ2
---------------------------------------------------------

The first opamp missed both noise shares (5.1 below). Its tail went from 7 to
9 uA (xmtail 36u/2u), its pair from 20 to 24 um2 (48u/0.5u), the folded sinks
to 16u/4u in eight fingers and the tops to 4.5u/3u in three, with the bias
diodes of vbn, vcn and vcp lengthened to match, and the compensation grew to
1.1 pF. The second integrator got an opamp of its own, cells/ota2.sp, with
the same bias branches, power-down and common-mode feedback and the signal
branches at the same current a finger: 3 uA tail, 8u/0.5u pair, 3.9 uA sinks,
2.4 uA tops, a 3 uA output stage and 0.5 pF of compensation. Its current is
57% of the first opamp's (23.1 against 40.7 uA at typ, ib included), because
the bias branches are shared overhead. Failures met on the way:

- Raising the tail with the sinks unchanged left the tops 1.4 to 1.8 uA. The
  NMOS cascode's gm fell and the loop gain peaked near 100 MHz, and in the
  first integrator's hold phase the gain margin fell from 7.5 to 1.8 dB at
  typ. Eight sink fingers keep the tops at 3.2 uA against the 9 uA tail, for
  6.5 dB at worst (fast, 0 C).
- Sinks drawn as two 7 um fingers against a 2 um diode carried 8.1 uA where
  the 7:1 ratio gives 7.1 uA. Every sink and top now uses fingers of its
  diode's width.
- In the first resize the sinks and tops sat at about 0.10 V across, below
  their vdsat. The vcn and vcp diodes (0.3u/4u and 0.3u/3u) now give about
  180 and 300 mV.
- Tops of 4u/4u put 56 um2 of gate on vtp and the CMFB margin fell to 44.9
  degrees at fast, 70 C. Fingers of 1.5 um by 3 um bring it to 58.7 degrees
  for 0.07e-10 V2 more flicker.
- A 4 uA tail in ota2 with 2.8 uA tops took its CMFB margin to 37 degrees at
  fast, 70 C. The 3 uA tail and 2.4 uA tops give at least 8.9 dB of gain margin
  and 51.6 degrees.
- The model bench's opamp step deck then stopped at its first time point at
  typ and at slow, 0 C, with reltol of 1e-5 or 1e-6. abstol=1e-14 removed every
  stop at the six corner and temperature pairs.

On the schematics (``signoff sim signoff/shudsm.toml BENCH --corner
typ,slow,fast --schematic``, 2026-12-24) the worst opamp_gain, loop_pm and
cmfb_pm were 74.8 dB, 75.0 and 59.9 degrees for the first opamp and 70.5 dB,
78.7 and 51.6 degrees for ota2. The first opamp slews 4.6 V/us at slow and
4.9 V/us at typ, under the plan's 5 V/us, because its output stage now also
drives the larger Cc; the settle row keeps a wide margin (6.1 below). Its CMFB
capacitors are 0.12 pF against Cc/2, as before the resize.

2.33 Current reference drawn
----------------------------

With the output sinks drawn as two 5 um fingers beside the core, the extracted
reference gave 4.26 uA against the schematic's 5.70 uA (typ, 0 C): the
schematic's single 10 um finger had a threshold 17 mV below a 5 um finger in
the kit's model, so the width ratio of 2.5 came out as 4.5 in current. Each
sink is now four 4 um units like xmnb, in one common-centroid row with the
core, and extracted and schematic agree within 0.2% at every corner. The sinks
now carry 6.1 to 8.6 uA over the corners at 0 and 70 C, against the 5 uA of the
plan, and the wake bench reads 6.38 uA at typ; three units would give about
4.8 uA but cannot be drawn on one centroid with the core. DRC found the
blocking and implant layers of neighbouring rhigh strings too close: each
resistor PCell draws them 0.2 um beyond its poly, so different resistors now
stand 0.85 um apart. Transistors under 0.3 um wide, whose PCell widens the
diffusion at each contact, are drawn with their own gate strap and columns.

2.34 Comparator and clock generator drawn
-----------------------------------------

The comparator's reset PMOS left pSD gaps under 0.31 um between PCells 0.4 um
apart, and one pSD rectangle over the row closed them. An ntap 0.2 um above a
latch PMOS made LVS find a parasitic pnp; it now lies clear of every PMOS.
Source and drain columns of 0.3 um fell under the Metal1 area rule and are now
0.6 um long. In the clock generator the p2d and p2b Metal3 columns ran 0.48 um
apart for 19 um, which put 5.2 fF from the inverter's input onto its output
and slowed p2 to p2d by 29%; p2d now rises between the reference slots, with
2.7 fF. Against their schematics the extracted blocks resolve 6 to 7.5% slower
(comparator, 6.6 ns at slow) and delay p1 to p1d and p2 to p2d 23 to 27% more,
from 10 to 14 fF a phase line that the estimates left out; the non-overlap
gaps moved by -2.3 to +1.5% (``signoff sim signoff/shudsm.toml comp`` and
``clkgen``, typ, slow and fast, 2026-12-24). In power-down the held-low rn
rises to 3.4 mV (0.64 mV on the schematic) through 0.54 fF to cdn, which keeps
toggling with the clock.

2.35 Opamps redrawn
-------------------

layout/ota.py draws both opamps from one floorplan and a table of sizes each
(layout/ota2.py runs it for ota2). The resized sinks, 35 um wide each, no
longer fitted the NMOS signal row and now take a row of their own under the
cascodes, output devices and bias diodes; the cell grew 2.95 um in height and
the compensation MIMs moved down over the rows. The vbn and vcn lines moved to
Metal4, where their Metal3 via stacks had landed on the CMFB switch columns.
With one finger per half, ota2's interdigitated pair has drain columns at both
ends, so its four dummy fingers are shorted to xp and none to xn (3.6 um2 of
drain area on xp), left as it is. The planted cascode-bias fault now widens
xmdcn of the first opamp only, in the schematic and in its size table; on a
patched copy opamp_gain reads 59.31 to 59.57 dB at 70 C, a narrow catch below
60 dB, and passes at 0 C.

2.36 Wire capacitors of the extracted netlists
----------------------------------------------

With every block extracted a cycle of the modulator took 571.6 time points and
1969 Newton iterations at typ, against 507.4 and 1811 with every block a
schematic (10-cycle probe, paired runs, 2026-12-24). The extra points come
from the 24 wire capacitors to the rails of the twelve clock and control nets
(p1, p1b, p1d, p2, p2b, p2d, rp, rn, clk, bs, bsb, pd), 10 to 80 fF each: with
only those the probe took 568 points, with every other rail capacitor but not
those 498, and with each split into ten parallel pieces, the same circuit, 523.
ngspice's truncation check judges each capacitor's charge against an absolute
floor, so it limits the step more for one large capacitor; removing those
points means loosening that check, which brought stops back before (1.1), so
it was not done. The top level's 2057 wire capacitors, most of them couplings
under a femtofarad, also double the matrix factor time per iteration.
tools/reduce_netlist.py therefore folds each floating net into its neighbours
(star-mesh, exact), merges parallel capacitors and lumps couplings under
0.1 fF to vss at both ends, except between rails and on a MIM capacitor's
plates. Without the plate exemption the first integrator's held-step error
moved from 0.632 to 0.554%. On dsm this leaves 1702 capacitors and 179 nets
and keeps 3662 of Magic's 3825 fF; 9.2 of 1233 fF of coupling moved to vss.
The factor time fell by 13 to 24%, the CPU a cycle by 1 to 6%, within the
machine's spread, and the wake bench's 106 bits at typ were identical. Floors
above 0.1 fF added points through the same truncation check.

2.37 Second opamp's common-mode loop on the reference's current
----------------------------------------------------------------

The ota and loop benches and the model bench's opamp decks biased each opamp
from an ideal 5 uA source, while dsm feeds them from the reference's sinks,
which carry 6.38 uA at typ, 5.39 uA at slow and 8.86 uA at fast (iref_current).
Every opamp current scales with ib, and with the sinks as the bias the row
cmfb_pm read 40.9 degrees for ota2 in p2 at fast, 70 C (42.6 degrees at ff,
1.14 V, 70 C), against 48.7 degrees with the ideal source. The benches now
take their bias from extracted iref instances, as the modulator does.

Cause: the common-mode loop runs from ctrl through xmcm into the vtp diode
xmcmd and on to the tops. The diode was one top finger (1.5u/3u) carrying half
a top's current, so the pole at vtp lay close to the loop's crossover, near
10 MHz with the 0.5 pF compensation of ota2 (schematic, fast, 70 C), where
the loop's phase fell from -97 degrees at 1 MHz to -137 degrees at 10 MHz.
Fix: xmcmd is one 4.5u/3u device carrying 1.5 times a top's current and xmcm
is 5u/4u, 2.5 vbn diodes, so ctrl stays within 16 mV of vbn and the output
common mode within 16 mV of vocm (loop bench operating points, schematic, every
corner). In weak inversion the loop gain stays about the same, while the
diode's transconductance, and with it the pole at vtp, triples.

Attempts on the schematic of ota2, loop bench at fast, 70 C, with the
reference's bias (2026-12-24):

=================================================  =============  =============
ota2 CMFB devices                                  ota2 in p2     ota2 in p1
=================================================  =============  =============
before: xmcm 2u/4u, xmcmd 1.5u/3u                  43.3 deg       49.4 deg
xmcmd 3u/3u in two fingers                         60.9 deg       66.6 deg
0.4 pF from ctrl to vss                            59.5 deg       71.2 deg
xmcm and xmcmd doubled in two fingers              56.0 deg       64.4 deg
xmcm 4u/4u, xmcmd 3u/3u, one finger each           54.5 deg       63.0 deg
xmcm 6u/4u, xmcmd 4.5u/3u                          61.2 deg       70.6 deg
xmcm 5u/4u, xmcmd 4.5u/3u (kept)                   62.1 deg       70.7 deg
=================================================  =============  =============

A diode widened alone left xmcm short of the current that it must sink, so
ctrl sat 61 to 98 mV above vbn, and with it the output common mode above
vocm; a capacitor on ctrl costs a 0.4 pF MIM. 6u/4u put the output common mode
18 mV below vocm at slow, 0 C. One wide finger of each device keeps the layout
of both opamps in one script and one floorplan, where added fingers would have
needed new straps on both rows.

On the extracted ota2 (signoff sim signoff/shudsm.toml loop --corner
typ,slow,fast, 2026-12-24) the common-mode margin of ota2 is now as below,
and the first opamp's, which did not change, is the worst of the row at
51.8 degrees (fast, 70 C, p2). ota2 at ff, 1.14 V, 70 C reads 61.8 and
70.1 degrees. The differential margins and the gains did not move by more
than 0.03 degrees and 0.05 dB (ota bench, the same corners).

======  =================  =================  =================  =================
corner  p2, 0 C            p1, 0 C            p2, 70 C           p1, 70 C
======  =================  =================  =================  =================
typ     71.2 (52.3) deg    77.2 (56.8) deg    70.6 (51.8) deg    76.6 (56.4) deg
slow    72.0 (54.8) deg    80.3 (60.8) deg    73.8 (56.2) deg    80.5 (61.5) deg
fast    68.0 (48.4) deg    73.7 (52.4) deg    60.2 (40.9) deg    68.8 (47.3) deg
======  =================  =================  =================  =================

In brackets are the figures before the change, on the same bias. At typ the
modulator's power rose from 109.4 to 112.7 uW (power bench), the stress row
read -61.1 mV at slow against -61.7 mV before (stress bench, slow), and the
settle row 111.5 ns at typ (settle bench), all on the extracted dsm or integ1
with the new ota2, 2026-12-24. The CI run of 1f15982 gave the same figures and
every other row met where it was met before (6.1). There the model bench,
whose opamp decks now take the reference's bias too, read the first opamp's
slew as 4.83, 6.19 and 9.82 V/us at slow, typ and fast (4.47 and 4.78 V/us at
slow and typ with the ideal source), and the noise shares of section 5.

tests/test_bias.py follows the ib port of every opamp of the ota and loop
benches and of the model bench's opamp decks up to the top level and fails
where it is not a sink of an iref instance or where a current source shares
it; the former decks fail it. It cannot see a reference instance that is
itself wrong (its sizes or power-down) nor a deck that the listed ones do not
name. The planted fault tests/faults/ota2_cmfb_diode.patch puts xmcm and xmcmd
of ota2 back at the first opamp's sizes in schematic and layout and fails
cmfb_pm at fast, 70 C. The row cannot see a margin lost at a crossing outside
the locked corners, nor the loop's large-signal behaviour: the loop bench is
an AC analysis about the operating point with the CMFB switches held.

3. Device stress
================

The row switch_stress judges the supply less the largest gate-source,
gate-drain or drain-source voltage of any MOS of dsm at any time point, through
power-down with the clock running, the release and 20 cycles at full-scale
input. Every switching CMOS output overshoots its rail by about its holding
resistance times its gate-drain capacitance times the edge rate of its input,
so the row cannot reach exactly 0 mV. Section 3.2 measures that floor, and the
row is held against it.

3.1 Release and clock edges
---------------------------

At the release of power-down the blocks come up in a fixed order.

- The opamp's supply switch xmsw takes pd through about 300 kOhm of rhigh
  (pdl), so vdds rises from its floating 0.7 V over about 3 ns instead of
  0.5 ns. The pdb inverter, the vbn clamp and the switch share pdl, so the ib
  and vtp ties (4 um and 1 um) let go, and xmcms closes, only once vdds is up.
- A 65 fF capacitor holds vcn, whose diode does not conduct below vss, while ib
  falls from vdd to its working level.
- The reference's core switches, clamps and start-up take pd through about
  0.5 MOhm, and its output switches close at once through an inverter of their
  own, while vn is still clamped.

In the drawn opamp vdd shields lie between pdb and vcp, between vtp and p1b and
between p1b and p2b, and vdds lies between vcp and vtp. pdb to vcp (9.5 fF)
and vcp to vtp (8.5 fF), which carried the release into vtp, fell below
0.2 fF, vdds to p1b and p2b from 7.4 and 7.9 fF to 0.1 and 0.9 fF, and p1b to
p2b from 1.8 to 0.4 fF, with a vss shield between the p1b and p2b jogs in
integ1 (extraction of 469fdb9).

At the clock edges the p1d driver is a weak inverter (0.5 and 0.3 um), whose
edges take 1.5 to 2 ns, rp and rn fall through 0.3 um devices, and a vss
column inside bootsw separates enb from en, which coupled 1.3 fF into it and
now 0.2 fF. Capacitors of 25 to 57 fF on the comparator's pair drains, latch
outputs and q and qb keep its reset feedthrough and its output edges, and
with them the clock generator's inverter of q, within about 10 mV of the
rails. A decision at 1 mV then takes 4.3 ns at typ and 6.6 ns at slow (comp
bench, 2026-12-23). Wider hold devices keep p2 in the gap after clk falls,
runb against the clk edges and the p1 stack node in power-down.

3.2 Floor
---------

tests/cases/floor.sp drives one kit inverter (sg13g2_inv_1) from the
modulator benches' clock source (50 Ohm, 2 ns edges) and a second from the
first, each with a fan-out of four, and judges both stages with the stress
script, as the row judges dsm. The second stage sees the edges that a kit
stage makes inside the design, as the clock generator's stages do. The deck
runs with ``signoff sim runs/long.toml floor --corner typ,slow,fast`` and
prints the margin of the worse stage. The first stage alone was read from the
same waveform files. The table below gives both (2026-12-23, kit cells only).

======  ===================  ===================  ==========================
corner  first stage, 2 ns    second stage         worst device and pair
        input edges          (printed margin)
======  ===================  ===================  ==========================
typ     -1.5 mV              -7.2 mV              second PMOS, drain-source
slow    -3.6 mV              -12.0 mV             second NMOS, drain-source
fast    -1.1 mV              -8.0 mV              second NMOS, drain-source
======  ===================  ===================  ==========================

A kit stage at the benches' edges stays within a few mV of the rails, and any
stage that follows one reads -7 to -12 mV. That is the floor of a design whose
clock and control paths pass through CMOS stages.

3.3 Attempts
------------

Each attempt was measured with ``signoff sim signoff/shudsm.toml stress
--corner typ,slow,fast -j 3`` on 2026-12-23, with the extracted integ1 and
bootsw and the other blocks from their schematics. The table gives the
margin, the worst device with its terminal pair and the time of each corner.
Extracted devices are named by their schematic names.

=====================================  ======  =========  ========================================
design                                 corner  margin     worst device, pair, time
=====================================  ======  =========  ========================================
before (239aa63)                       typ     -60.3 mV   integ1 opamp xmcm, drain-source, 3.252 us
                                       slow    -95.4 mV   integ1 opamp xmcm, drain-source, 3.253 us
                                       fast    -80.8 mV   integ1 opamp xmncp, drain-source,
                                                          3.252 us
1: release order, opamp couplings,     typ     -16.4 mV   clkgen inverter of q, drain-source,
slow p1d, rp and rn edges, enb                            10.005 us
shield (dab772c, b4fa279)              slow    -25.1 mV   comp buffer xbp, drain-source, 8.502 us
                                       fast    -13.7 mV   clkgen xp2bu, gate-drain, 4.502 us
2: as 1 with comparator capacitors,    typ     -10.5 mV   comp reset xrdp, gate-drain, 12.502 us
p1b and p2b shield in integ1, p2 and   slow    -10.3 mV   clkgen xp1u2, gate-source, 22.501 us
runb holds                             fast    -10.4 mV   integ1 opamp xmpcn, gate-source,
                                                          3.264 us
3: as 2 with the p1 stack node held    typ     -244.1 mV  clkgen xp1u2, gate-source, 2.001 us
by clkb instead of pd (undone)         slow    -254.2 mV  clkgen xp1u2, gate-source, 1.002 us
                                       fast    -208.6 mV  clkgen xp1u2, gate-source, 2.001 us
4: as 2 with pair-drain capacitors,    typ     -9.8 mV    integ1 opamp xmpcn, gate-source,
vcn and pdl rerouted, vbn clamp on                        3.256 us
pdl (469fdb9)                          slow    -10.2 mV   clkgen xp1u2, gate-source, 21.501 us
                                       fast    -8.5 mV    clkgen xp1bu, gate-source, 3.250 us
=====================================  ======  =========  ========================================

Before, every corner was set at the release: vdds stepped 0.5 V in 0.5 ns
and kicked vtp, ib, p1b and p2b, and pdb then rose into vcp, which lifted vtp
over vdd just as xmcms pulled cms to vss.

Attempt 1 removed the release from the top of the list. What remained were
edges: the comparator's buffers and set-reset latch, the clock generator's
inverter of q, and p2b, which p1b still reached through 1.8 fF.

Attempt 2 brought every corner to about -10 mV. What was left at release was
ib, 6 mV over vdd as vdds rose, and vcn, 5 mV under vss as pd fell, next to
the 8.8 fF of the vbn line, whose clamp let go on the fast pd edge.

Attempt 3 showed that the p1 stack node must be held in power-down: with its
hold on clkb it floats while clk is high and run low, and the cdn edge pushed
it 0.24 V below vss.

Attempt 4 is the design. At typ the worst term is still ib and vcn of integ1's
opamp at release, at slow the p1 stack node, lifted 10 mV over vdd by the rise
of clkb as p1 falls, and at fast p1, pulled 8.5 mV under vss by the pd edge
through 18 fF in integ1. The design reads -9.8, -10.2 and -8.5 mV against a
floor of -7.2, -12.0 and -8.0 mV (3.2), so it stands within 2.6 mV of the floor
at typ and fast and above it at slow. The aim of -10 mV is met at typ and fast
and missed by 0.2 mV at slow, and the row stays open at about its floor.

Tried on scratch decks and not kept (2026-12-23):

- A transmission gate of long devices in place of the resistor. Its channel
  charge lifted pdl 0.11 V over vdd as pd fell.
- A clamp of vcn on pdl in place of the capacitor. Its own channel charge took
  vcn to -35 mV at typ and -46 mV at slow as it let go.
- Reset devices of the comparator 0.5 um long. Their feedthrough lifted the
  latch outputs 53 mV over vdd at each rise of p1.
- The p1 stack node held by runb. It was still held as run rose, and the first
  p1 after the release pulled it 63 mV below vss at slow.

The comparator is slower by its capacitors, the opamp gains a resistor and a
capacitor, and the reference a resistor and two devices (329 MOS in dsm). The
other rows after attempt 4 are given below (2026-12-23, extracted integ1 and
bootsw where the bench simulates dsm or integ1).

====================================  ==================  ===================
figure (limit)                        worst               run
====================================  ==================  ===================
power at typ (350 uW)                 118.2 uW            power, typ
power-down current (2 uA)             1.41 uA             pd, fast
wake bias settling (20 us)            1.75 us typ,        wake, xin=0.25
                                      2.75 us slow
wake ones-density (0.595 to 0.655)    0.63 typ, 0.62      wake, xin=0.25
                                      slow
settle, extracted integ1 (400 ns)     124.8 ns            settle, slow, 70 C
clkgen smallest gap                   1.97, 3.14 and      clkgen, typ, slow
                                      1.40 ns             and fast
opamp gain (60 dB)                    68.4 dB             ota, fast, 70 C
loop phase margin (60 deg)            79.4 deg            loop, fast, 70 C
CMFB phase margin (45 deg)            94.1 deg            loop, fast, 0 C
reference start-up (20 us)            2.01 us             iref, typ, 70 C
====================================  ==================  ===================

The smallest gaps were 1.94, 3.10 and 1.37 ns before. The settle row and DRC
and LVS ran from signoff/integ1.toml, the others from signoff/shudsm.toml.
``make robust`` (slow corner, xin 0.25 to 0.2521, extracted integ1) stopped
none of its eight decks, with the same ones-density and bias settling as
before.
4. Layout of the first integrator
=================================

layout/integ1.py places the kit's PCells through one drawing script a block
(bootsw.py, integ1_caps.py and ota.py, with the primitives of draw.py) and
draws the wires between them. ``make layout`` writes build/gds/integ1.gds, and
``make plots`` renders doc/integ1_layout.png from it. The cell measures 164.0 by
181.6 um (29782 um2 by signoff's figure), with the blocks below.

==============  ================  ==================================================
block           size (um)         arrangement
==============  ================  ==================================================
bootsw x 6      26.0 x 23.2 each  one row over the array, input switches at the two
                                  ends, boost capacitors stacked beside the devices
integ1_caps     150.0 x 93.1      32 units of 9.08 um in 8 columns by 4 rows within
                                  a ring of 28 dummy units tied to vss, Cs in the
                                  end columns and Ci in a checkerboard, every group
                                  on one centroid, top plates on the sampling and
                                  virtual-ground side, the eight small switches
                                  along the bottom edge
ota             88.0 x 35.3       signal path mirrored about its axis, input pair
                                  in one A B B A row with two dummy fingers at each
                                  end, mirrors side by side with end dummies, the
                                  six capacitors over the devices
==============  ================  ==================================================

Wires between the blocks run on Metal4 tracks at a 1.2 um pitch in the
channels, with Metal3 stubs to the block pins and Metal3 supply straps at both
sides. vss tracks lie between the phase tracks (note 2.18).

``signoff run signoff/integ1.toml`` in the CI run of 1.2 found no DRC error in the
kit's deck and an LVS match of 179 devices and 20 ports, and the settle row on
the extracted integ1 gave the figures below. The planted layout fault
tests/faults/caps_rim_side.patch, which puts the bottom-plate vias of the p
side's integrating units on the wrong rim, fails LVS.

======  ==============  ===============
corner  settle at 0 C   settle at 70 C
======  ==============  ===============
typ     93.3 ns         95.7 ns
slow    114.9 ns        124.8 ns
fast    74.3 ns         71.6 ns
======  ==============  ===============

The extracted wiring is larger than the estimates that the schematic carried,
and those estimates are gone from integ1, ota and bootsw. The capacitor array
alone gives 34 fF from each virtual ground to vss (estimate 10 fF), 46 and
48 fF on the outputs (15 fF) and 29 fF on the top plates of Cs (5 fF), with the
couplings of the two sides equal within 0.3 fF. Inside bootsw the node bot
carries 9.6 fF (3 fF) and top plus gate about 8 fF against a boost capacitor of
about 119 fF. Figures: ``signoff extract`` of each block's layout in a scratch
configuration, 2026-12-23.

Not done: density rules (the kit's deck runs them only on cells marked dense)
and antenna rules are not run, and wire resistance is not extracted. Every bootsw of the modulator benches and of the ron bench is simulated from
the extraction of the drawn switch (ron 1.64 kOhm at slow, against 1.41 kOhm
on the schematic without wire estimates). Since section 6 the opamp benches simulate the extracted opamps too.

5. Model
========

model/dsm_model.sv is a timed real-number model of dsm in SystemVerilog. Both
delaying integrators take their coefficients from the capacitor values. It
carries the leak of finite opamp gain, single-pole settling with slewing over
the real phase time, the input-dependent resistance of the bootstrapped
switch, kT/C noise of every sampling and integrating phase at the corner's
temperature, the opamp's white and flicker noise referred to its input from
.noise (an estimate, since ngspice has no periodic noise analysis), the
comparator's offset and hysteresis, and clipping at the output range. With its
default parameters it is the ideal loop.

The model bench characterises the opamp (gain, unity-gain bandwidth and phase
margin at the integrator load, slew, output range, .noise), the switch and the
comparator at its corner, reads the capacitors from the netlist, runs dsm on
transistors (extracted integ1 and bootsw) for 206 cycles at +1/4 of full scale,
and then runs the model for the same cycles and for 65536-bit records at 11
levels from -40 to 0 dBFS (a coherent tone on bin 41, Hann window, 300 to
3400 Hz, harmonics up to the fifth in band counted as distortion).

The noise at typ, referred to the input in band, is given below against the
plan's budget (model bench, typ, 2026-12-23).

==============================  ===========  =============
source                          budget (V2)  bench (V2)
==============================  ===========  =============
kT/C of Cs1, both phases        2.1e-10      2.05e-10
opamp thermal                   1.0e-10      1.42e-10
opamp flicker                   1.5e-10      3.07e-10
quantisation at -3 dBFS         1.1e-10      1.1e-10
settling                        none         negligible
total                                        7.6e-10
==============================  ===========  =============

The total predicts 80.7 dB at -3 dBFS, where the model gave 80.4 dB. The
opamp's flicker noise is twice its budget and the largest term, with a corner
of 123 kHz, and its thermal noise is 1.4 times its budget.

After the resize of note 2.32, with each opamp biased by the extracted
reference as in the modulator, the shares are met at every corner, as below
(model bench on the extracted opamps, CI run of 1f15982, 2026-12-24). With an
ideal 5 uA bias they were exceeded by 1% and 2% at fast, 70 C (CI run of
d696a39), where the reference gives 8.9 uA. The plan states its budgets at
typ.

======  ==================  ==================  ==================
corner  kT/C of Cs1 (V2)    opamp thermal (V2)  opamp flicker (V2)
======  ==================  ==================  ==================
typ     2.05e-10            7.83e-11            1.32e-10
slow    1.70e-10            6.46e-11            1.24e-10
fast    2.61e-10            9.66e-11            1.48e-10
======  ==================  ==================  ==================


A .noise run of the first opamp at its integrator load, tt at 27 C, split the
input-referred noise by device (ngspice's summary of each device's integrated
noise, an uncommitted deck built from the model bench's open-loop circuit,
schematic, 2026-12-23). It gave 2.96e-10 V2 in 300 to 3400 Hz, nearly all
flicker, of which the input pair carries 40%, the PMOS tops (xmtopp, xmtopn,
4 um by 1 um) 35%, the folded NMOS sinks (11 um by 2 um) 22% and the NMOS
cascodes 2%. The plan had counted the pair alone. Between 0.5 and 2 MHz, where
the thermal share is read, the pair carries 42%, the sinks 30% and the tops 25%,
so the pair alone would give about 0.6e-10 V2 of the thermal share.

One attempt was made on the schematic in the same deck: the tops at 12 um by
3 um with their diode xmcmd at 6 um by 3 um, and the sinks at 22 um by 4 um
with the vbn diode, xmncp and xmcm at 4 um by 4 um, each at its old W/L. The
flicker fell to 1.48e-10 V2, within its share, with the pair then 80% of it;
the white floor fell by 7% only, because the tops and sinks keep their
transconductance. The thermal share needs the pair's transconductance raised
against the sinks' and tops', that is more tail current (the power is 118 uW
against 350 uW) or sinks and tops at a lower W/L, which costs headroom at
1.2 V. Neither was carried into cells/ota.sp: the opamp is drawn inside integ1,
so a change redraws and re-extracts integ1 and renews every figure, and the
peak SNDR already clears the specification's 72 dB by 7.7 dB at the worst
corner. The figures below come from the model bench of the CI run of
466cc8b (1.2), where each tone record has a seed of its own
(note 2.27). The model's SNDR at typ over the levels was 43.0, 53.4, 63.8,
68.9, 74.0, 77.4, 79.6, 80.4, 79.7, 75.4 and 48.1 dB at -40, -30, -20, -15,
-10, -6, -4, -3, -2, -1 and 0 dBFS, a peak of 80.4 dB at -3 dBFS. The model and
the transistors both gave a ones-density of 0.625 over the 200 cycles. The
bench printed 820 s of CPU at typ, 855 s at slow and 762 s at fast, most of
it the transistor run (14 minutes at typ in that run, beside eight other
simulations). An earlier run at typ, with
a 5 ns step, a 0.5 ns comparator deck and its Icarus records one after the
other, took 1190 s.

At the other corners the peak SNDR was 80.5 dB at slow and 79.7 dB at fast,
both at -3 dBFS, and the densities again agreed exactly. The worst corner
clears the specification's 72 dB by 7.7 dB and its stretch goal of 78 dB by
1.7 dB. Before the records had seeds of their own, the peaks were 80.3, 80.9
and 79.6 dB at typ, slow and fast, at -2 dBFS (``signoff sim
signoff/shudsm.toml model``, 2026-12-23).

The second planted circuit fault, tests/faults/integ1_ref_switch.patch, puts
integ1's fourth reference switch, which connects vrefp to the n-side sampling
plate while bs is low, on vrefn in the schematic and the layout alike (LVS
still matches, and DRC stays clean: ``signoff run signoff/integ1.toml --only
lvs,drc`` on a patched copy, 2026-12-23). The feedback then steps between
+VREF and 0, so the transistors settle at a ones-density near xin, while the
model, written from the loop's equations, keeps (1 + xin)/2. On a patched copy
the model bench at typ gave a density error of 0.37 against the limit of
0.02 (``signoff sim signoff/shudsm.toml model --corner typ``, 2026-12-23, with
abstol=1e-9, since dropped). Its entry in signoff/shudsm.toml failed
spec:model_agreement until the CPU of note 2.31 moved it to the row
integ1_step of the settle bench, which the same slip fails by 51% at typ.

5.1 Opamps at large signal and the comparator
---------------------------------------------

The model first clipped each integrator at 1.18 V differential, read from a
step driven past the rails, and used the small-signal gain up to that clip.
integ2 took integ1's slew and swing. The first integrator reaches about 0.68 V
differential at -3 dBFS, where the opamp's gain has already fallen.

The model bench now sweeps each opamp at DC inside its own integrator network
(Cs, Ci and the p2 switches of that integrator), with a servo that drives its
inputs so that the differential output follows a target from zero out to both
rails. The input that the opamp needs, less its value at zero output, is laid
on a 5 mV grid of the output and handed to the model as that opamp's curve.
The model's charge transfer conserves charge on the virtual ground with that
input, ci v + (cs + ci + cp) e(v) = ci start + (ci + cp) e(start) + cs charge,
and solves it by Newton steps inside a bracket, so the gain falls with the
output as it does on transistors and the output clips at the ends of the
curve. Each opamp's slew is read from a step of its own integrator into its
own load (Cs2 for the first, the comparator for the second).

The table gives the figures of each corner. The knee is the smallest output,
either way, at which the incremental gain has fallen by 6 dB from its value at
zero output. The two opamps are one cell, so their curves agree. Their slews
differ with their loads.

============================  ===========  ===========  ===========
figure                        typ          slow         fast
============================  ===========  ===========  ===========
swing, differential           1.135 V      1.075 V      1.250 V
knee, differential            0.865 V      0.820 V      0.895 V
slew, first opamp             6.98 V/us    6.49 V/us    7.60 V/us
slew, second opamp            9.00 V/us    7.95 V/us    10.16 V/us
comparator offset             -0.05 uV     0.03 uV      -0.03 uV
comparator hysteresis         1.46 uV      1.37 uV      1.07 uV
peak SNDR                     80.0 dB      80.7 dB      79.5 dB
============================  ===========  ===========  ===========

Run: ``signoff sim signoff/shudsm.toml model --corner typ,slow,fast -j 3``,
2026-12-23, the block decks on the schematic and the transistor record with
the extracted integ1 and bootsw. At -3 dBFS and slow the first integrator's
0.68 V peak lies at 83% of the knee, where the gain has fallen by about 2 dB.
The peak SNDR moved by -0.4, +0.2 and -0.2 dB against the CI run of 120c77b,
within the spread that the seeds of the records give.

The comparator's threshold was read from a staircase of 0.1 mV steps, which
could not resolve the offset of 0 and hysteresis of 0.1 mV that it printed.
The bench now bisects each threshold, the one after a decision of 0 and the
one after a 1, for 16 halvings of a 2 mV span (31 nV), each trial primed by a
full-span decision the other way. Both thresholds lay within 2 uV of zero at
every corner. With the comparator capacitors of section 3 they lie within
0.1 uV: the CI run of 9123015 printed an offset of -15, 0 and -15 nV and a
hysteresis of 61, 92 and 61 nV at typ, slow and fast, two and three steps of
the 31 nV resolution, so the hysteresis is resolved to about a third and the
offset only as under 31 nV. More halvings were not tried. On the drawn
comparator the CI run of 1f15982 printed an offset of -94.8, -56.8 and
-75.8 uV and a hysteresis of 15.9, 4.9 and 22.2 uV at typ, slow and fast; the
cause, presumably the extracted wiring of the input pair, was not traced.

5.2 Agreement one step ahead
----------------------------

The locked row model_agreement compares ones-densities over 200 cycles at a
quarter of full scale. There any loop with the right feedback levels settles
into a period-8 pattern with 5 ones, so the row holds with Cs1 or Cs2 doubled,
an opamp gain of 30 or a 0.3 MHz bandwidth. A replay of the transistors' bits
into the model runs open-loop, and a DC difference d grows in integ2 as about
1670 d over 200 cycles, so a 0.1 mV offset and Cs2 doubled cannot be told
apart either.

The model bench therefore saves both integrators' differential outputs of the
same transistor record at the end of every p2, with the bit decided just
after it. The model, with its noise off, starts each cycle from those outputs
and that bit, runs one p1 and one p2, and its outputs are compared with the
transistors' at the end of that p2. The figure is the RMS difference of each
integrator over the 199 steps, in % of the 0.6 V differential full scale, and
the row model_step_agreement of signoff/shudsm.toml judges the larger one at
every corner.

A sound model cannot agree exactly, and the terms it leaves out are each
small at a DC input:

- the transient's own tolerance, reltol of 1e-4 on outputs near 0.6 V, about
  60 uV a state or 0.01%;
- charge injection and feedthrough of the 1 um top-plate switches, about
  1 fC of channel charge a switch, which lands in Ci as a few tenths of a mV
  of common mode, with only its unequal share differential;
- a systematic input offset of the opamp, 0.06% for each mV;
- settling beyond the single pole with slewing, which the settle row bounds
  at 0.1% within 125 ns of a 480 ns phase, so well below 0.01% at its end.

Together they come to about 0.1% RMS, and the bench measured 0.084%, 0.066%
and 0.075% for the first integrator and 0.044%, 0.050% and 0.029% for the
second at typ, slow and fast (run of 5.1). On the recorded typ cycles the
wrong models gave 32.4% with Cs1 doubled, 20.5% with Cs2 doubled, 16.7% with
a 0.3 MHz unity-gain frequency and 1.19% with an opamp gain of 30 dB. The gain
slip is the smallest that the row must catch, so the limit is 0.5%: six times
the worst sound figure and 2.4 times below that slip.

tests/test_model.py runs the model one step ahead on that record
(tests/cases/agreement_typ, written by benches/model.py at typ in the run of
5.1): the real model passes and each of the four wrong models fails the
limit. The row cannot see noise (the model's is off and the transistors' is
silent in a transient), the comparator (the bit is the transistors'), input
tracking and the switch resistance's signal dependence (the input is DC), a
slip shared by the model and the circuit, or a wrong opamp gain above about
38 dB, where the step error, which goes as the inverse of the gain, falls
below the limit.

5.3 Distortion at the SNDR peak
-------------------------------

``make sine`` runs dsm with the extracted integ1 and bootsw at the slow
corner (1.14 V, 0 C), where the first integrator's outputs come nearest the
rails at the SNDR peak, with a 500 Hz sine at -3 dBFS through the benches'
50 ohm sources, pd released at 0.25 us with the clock running, for 3066
cycles. benches/post/sine.py drops the first 100 bits, band-limits the rest
with a 767-tap filter and fits DC, the fundamental and harmonics 2 to 5 to the
last 2200 filtered samples; the in-band residual is what the fit leaves. The
model runs the same input, length and corner with the block figures of that
corner, 24 times with its noise off and the tone started a cycle later each
time, and 24 times with its noise on and a seed each (figures: median and
standard deviation).

======================  =============  =============  ==============  ==============
figure                  transistors,   transistors,   model, noise    model, noise
                        before         after          off             on
                        section 3      section 3
======================  =============  =============  ==============  ==============
fundamental, dBFS       -3.003         -3.003         -3.002          -3.002
H2, dBc                 -115.2         -113.7         -110.0 +- 4.6   -92.4 +- 4.8
H3, dBc                 -89.6          -91.2          -94.0 +- 1.8    -91.2 +- 3.9
H4, dBc                 -100.2         -96.6          -100.1 +- 6.3   -92.4 +- 3.6
H5, dBc                 -88.9          -103.9         -99.8 +- 6.2    -92.7 +- 4.5
in-band residual, dBFS  -82.4          -81.7          -86.0 +- 1.6    -82.5 +- 2.3
o1p, o1n from a rail    185.7, 181.8   190.4, 190.8
                        mV             mV
CPU a cycle             3.89 s         3.64 s
======================  =============  =============  ==============  ==============

Runs: before section 3, ``signoff sim runs/long.toml sine --corner slow`` in
a clone of 21084a6, 2026-12-23; after it, the same command in a clone of
01c5e29, whose cells are those of main, started on 2026-12-23 and ended on
2026-12-24 (3 h 6 min of CPU); the model's records from ``make sine-model`` at
5f18d38 (the same model and cells), 2026-12-23. An earlier start of the
record after section 3 ended with the session that ran it and left no figure.

The fundamentals agree to 0.001 dB. Against the quiet model's medians, the
transistors' H3 lies 2.4 and 1.6 standard deviations above (before and after
section 3), H5 1.8 above before and 0.7 below after, and the residual 2.3 and
2.7 above; no figure lies more than one standard deviation above the noisy
model's median. The
transistors carry no noise in a transient, so the quiet records are their
nearest match, and the excess was traced stage by stage, in scripts that
are not committed, on the records' own waveforms:

- First integrator, one step ahead as in 5.2: from its output at the end of
  each p2 and the bit, the model's charge transfer with the slow corner's
  opamp curve and capacitors (CI run of 9123015) predicts the output at the
  end of the next p2 within 17.6 and 17.5 uV RMS over 2915 steps of the two
  records, with outputs from -0.66 to +0.65 V. Fitted on its output, input,
  bit and their squares and cubes, the error keeps 8.7 uV, the transient's
  own scatter. Referred to the input, the whole error series carries its
  third harmonic at -107 dBc, 16 dB below the transistors' H3.
- Second integrator and comparator, on a short copy of the sine deck at
  3125 Hz for 430 us that also saves o2 (2026-12-24): the first integrator
  again within 17.6 uV, the second within 6.1 uV RMS over 329 steps, and
  every decision equals the sign of the second integrator's output at the
  end of p2 but the first, at 0 V. A step error of the second integrator
  reaches the input scaled by about 0.11 at 1.5 kHz, where the first
  integrator's gain divides it.
- The quiet model is deterministic: a loop this close to the transistors
  still departs from it, since its bit pattern hangs on every microvolt. The
  model run with the transistors' fitted step errors of both integrators (from
  the short record) added to each step and a white input noise of 26 uV a step (three times the
  first integrator's 8.7 uV scatter, referred to its input) gave, over 24
  seeds, H3 -94.0 +- 2.7 dBc (-100.4 to -89.7) and a residual of
  -85.6 +- 1.5 dBFS; with the noise alone, H3 -93.6 +- 2.0 dBc (-98.8 to
  -91.4) and a residual of -83.8 +- 2.0 dBFS (-88.4 to -81.5). The quiet
  model's spread from shifting its tone therefore understates the error of
  one record.

No stage of the transistors departs from the model by more than a few tens of
microvolts a step, and the largest such departure gives H3 at -107 dBc, so no
mechanism was found to mend or to give the model. The transistors' H3 and
residual lie inside the spread of model records perturbed at the
transistors' own step errors, but the residual of -81.7 dBFS lies at the
edge of the noise-only set and 2.7 deviations above the set with the fitted
errors; what sets the residual of one record to within 2 dB is not shown.
At the SNDR peak the noisy model's residual, -82.5 dBFS, is the one that
counts, and the transistors' -81.7 and -82.4 dBFS equal it within its
spread. The first integrator's outputs stay 190 mV from either rail at the
slow corner after section 3 (186 and 182 mV before it).

6. Layout of the modulator
==========================

Every analog block is drawn with the kit's PCells by a short script under
layout/, and layout/dsm.py places them and joins them with straight wires.
``make layout`` writes every GDS under build/gds and the LEF abstract
build/lef/dsm.lef (layout/lef.py: each labelled pin shape a port of its net,
every metal layer blocked over its extent), and ``make plots`` renders
doc/dsm_layout.png. The macro measures 648.3 by 255.4 um. The block sizes
below are those of the build of d696a39 (2026-12-24); the areas are signoff's
figures of the CI run of 6.1.

==========  ==============  ===========  ==============================================
block       size (um)       area (um2)   arrangement
==========  ==============  ===========  ==============================================
iref        164.5 x 84.6    13917        vicm capacitor (one 72 um plate) at the left,
                                         divider strings over the vocm capacitor, the
                                         core and both sinks in one common-centroid
                                         row of 4 um units, rppd core with end dummies
integ1      164.0 x 184.4   see 6.1      as in section 4, with the resized opamp
integ2      186.0 x 162.4   see 6.1      the same script, 20 units of 9.08 um in 10
                                         columns by 2 rows within a dummy ring, Cs in
                                         the end columns, Ci in a checkerboard
ota         101.1 x 38.1    see 6.1      sinks in a row of their own (2.35)
ota2        79.4 x 38.1     see 6.1      the same floorplan and code, its own sizes
comp        21.5 x 21.5     462          input pair in one common-centroid row
                                         (inp inn inn inp), latch, reset devices and
                                         capacitors mirrored about its axis
clkgen      30.3 x 29.0     879          kit inverters in a standard-cell row at the
                                         foot, p1 and p2 gates mirrored, phase lines
                                         through the cell with pins on both edges
bootsw      26.0 x 23.2     603          as in section 4
==========  ==============  ===========  ==============================================

Both integrators face the middle of the macro with their port edges: integ1 is
placed mirrored at the left, integ2 as drawn at the right, and clkgen stands
in the gap between them above the integrators, so the phase columns to the two
switch rows are of equal kind. Each net in the gap runs on a Metal3 column of
its own at a 1 um pitch and reaches its pins on Metal4 stubs. The column
lists of layout/dsm.py put a vss shield between the phase groups and between
the phases and the reference and virtual-ground columns, but the script keeps
one column a net and gap, so only the first vss column of each gap is drawn and
tied to the vss rail; the other vss slots are empty columns, which leave 2 um
between their neighbours instead of 1 um. The channel's vss tracks are not
drawn at all, for the same reason. Every figure of this section and of the CI
runs comes from that layout; drawing every shield changes the extracted
wiring and was not done (signoff/pending, dsm_shields). A column whose stubs go left lies left of every column whose
stubs go right at the same height, so no two stubs cross. Everything that must
pass under a block (ib1, ib2, vicm, vocm and pd from iref, o1n to integ2's far
side, o2p to the comparator, p1b, p2b, p1, clk and bs) runs on Metal4 tracks at
a 1.2 um pitch in a channel under all blocks, with empty tracks where vss
tracks were meant between the groups, and the supplies run on two 3 um Metal4 rails below it. iref's vdd
strap along its top comes down beside its left side. o1n and o2p are longer
than o1p and o2n, because each integrator has its outputs on opposite edges.

The ports lie on the outline as below (LEF of the same build; x from the left
edge, y from the bottom edge, um).

=======  =======  ======  ================  ==============
port     metal    edge    x                 y
=======  =======  ======  ================  ==============
vdd      Metal4   left    0 to 2            2.0 to 5.0
vss      Metal4   left    0 to 2            6.0 to 9.0
pd       Metal3   bottom  176.35 to 176.65  0 to 1
clk      Metal3   bottom  391.35 to 391.65  0 to 1
bs       Metal4   right   647.3 to 648.3    12.35 to 12.85
inn      Metal3   top     179.35 to 179.65  254.4 to 255.4
vrefp    Metal3   top     365.35 to 365.65  254.4 to 255.4
vrefn    Metal3   top     366.35 to 366.65  254.4 to 255.4
inp      Metal3   top     367.35 to 367.65  254.4 to 255.4
=======  =======  ======  ================  ==============

tools/reduce_netlist.py merges each device's fingers and names each merged
device after the schematic device whose model, length and nets it has, where
one schematic device alone has them: LVS leaves every net of the extraction
with its schematic name (x1/n as x1_n), so the nets decide. Of the 330 devices
of the extracted dsm, 315 carry their schematic paths (xint2_xota_xmtail for
xint2/xota/xmtail); the rest lie inside kit inverters, which the schematic
does not open, or are dummies with nets of their own. The wake bench reads the
tail, sinks, tops and output loads of both opamps and both reference outputs
by these names, so the gm/Id weighting of integ1's gate voltages is gone. The
row cannot see a bias branch that the bench does not list (the ib mirrors, vbn
and vcn diodes). The unit tests name a merged device, leave devices that share
their nets or differ in length with Magic's numbers, and keep parallel
schematic devices unnamed.

The planted fault tests/faults/dsm_o1n_column.patch joins integ2's negative
input to the column of its own negative output instead of o1n; only the top
level's LVS sees it, and ``signoff run signoff/dsm.toml --only faults,lvs``
caught it (2026-12-24). LVS of the top level cannot see a wire that joins the
right nets the wrong way, such as o1n run longer than o1p, nor any coupling.

6.1 Figures on the drawn modulator
----------------------------------

The CI run of d696a39 (design notes 1.2, 2026-12-24) signed off
signoff/integ1.toml and signoff/dsm.toml with SIGNOFF PASS and
signoff/shudsm.toml with SIGNOFF OPEN, every row met at every corner but the
device stress row (6.2). The modulator figures on the extracted top level
against those of the CI run of 9123015, where only integ1 and bootsw were
extracted, are below, with those of the CI run of 1f15982, whose opamp
benches take their bias from the extracted reference and whose ota2 has the
CMFB devices of note 2.37. It ended the same way.

=============================  ==============  ==================  ==================
figure                         9123015         d696a39             1f15982
=============================  ==============  ==================  ==================
peak SNDR, worst corner        79.7 dB         81.1 dB             81.1 dB
one-step agreement, worst      0.084%          0.132%              0.129%
bias settling, worst           2.75 us         4.75 us (slow)      4.75 us (slow)
ones-density at +1/4 FS        0.62 to 0.63    0.62 to 0.63        0.62 to 0.63
power at typ                   118.2 uW        109.4 uW            112.7 uW
power-down current at fast     1.41 uA         1.39 uA             1.39 uA
integ1 settling, worst         125.6 ns        145.2 ns            144.0 ns
integ1 step, worst             0.68%           0.71%               0.72%
opamp gain, worst              68.4 dB         70.5 dB (ota2)      66.7 dB (ota2)
loop margin, worst             79.4 deg        74.6 deg            64.8 deg
CMFB margin, worst             94.1 deg        48.7 deg            51.8 deg (ota)
stress margin, worst           -10.2 mV        -61.7 mV            -61.1 mV
=============================  ==============  ==================  ==================

The SNDR rose with the first opamp's lower noise (2.32). The bias now settles
in 4.75 us at slow, against 2.75 us before; the cause was not traced. That is
the longest settling the wake deck can judge with 100 bits left before it
ends, so a slower one would fail the bench, not pass it. The opamp gain and
loop margin of 1f15982 are lower because the reference gives 8.9 uA at fast,
70 C, where the ideal source of d696a39 gave 5 uA (note 2.37).
The power fell by 8.8 uW, and rose by 3.3 uW with ota2's wider CMFB devices;
the opamps and the reference were not split branch by branch. The dsm
power-down current is 1.39 uA in every configuration. Not repeated on the drawn
modulator: the sine record of 5.3 (about 4 CPU hours).

``make crossings`` and ``make robust`` ran once on the drawn modulator at
aea901a (2026-12-24, beside each other, four jobs each): no run stopped, and
every row held at every crossing (1.3 and 1.5). On 1f15982 only the ota,
loop and settle benches ran again at the crossings (1.5), and ``make robust``
did not run.

6.2 Device stress on the drawn modulator
----------------------------------------

On the fully extracted modulator the stress row fell from about -10 mV to
-60.9, -92.0 and -47.0 mV at typ, slow and fast (CI run of 3838eef), all in the
clock generator:

- p1top, the node between the p1 pull-up's two PMOS, floats while run is low.
  It was held only in power-down, and at the first clock rise after the
  release, before run is set, clkb kicked it 91 mV below vss through the
  drawn gate and wiring overlap (xp1u2 gate-drain 1.232 V at slow). The hold
  device now takes runb instead of pd, so p1top is held whenever run is low.
- p1b, driven by a weak inverter, dipped below vss as p1 fell on the column
  beside it, 200 um long in the top level's middle gap (xp1bu drain-source
  1.20 V at slow). An empty column now lies between p1 and p1b, which doubles
  their spacing to 2 um; the vss shield meant for that slot is not drawn (6,
  dsm_shields).

With both, the row reads -34.9, -61.7 and -34.8 mV at typ, slow and fast (CI
run of d696a39), and -35.0, -61.1 and -34.8 mV with ota2's CMFB devices of
note 2.37 (CI run of 1f15982). p1top is still kicked as run is set at the first rise (xp1u2
gate-drain 1.202 V at slow), and at fast p1d's pull-up sees its gate p1b
above p1d by 1.295 V (xp1du). Not done: a hold of p1top that lets go only
after run has risen, and shields between p1b and p1d inside the clock
generator's phase lines. The row stays in the pending list.
