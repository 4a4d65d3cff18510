=============================
shudsm design review findings
=============================

The plan was reviewed before design work by reviewers who had only the
specification and the plan. The table below keeps each finding with its failing
case, its severity, the fix and the test or run that covers it. Findings whose
part is not built yet name the open item in the pending list instead.

1. Serious findings
===================

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A reference switch closes with 0.9 V on one side and 0.3 V on the other.
       A gate boosted at once overstresses gate-drain and the pull-down cascode.
     - serious
     - The boosted gate rises over more than 10 ns through a resistive feed, and
       the middle node of the pull-down stack is held at vdd while on.
     - stress bench (switch_stress), whole modulator through power-down, wake
       and an input that swaps between plus and minus full scale
   * - 2
     - Phase margin checked only where it is largest, while the first
       integrator in p1 drives Cs2 with a higher feedback factor.
     - serious
     - Margin is designed at typical with headroom, and every configuration is
       printed.
     - loop bench (loop_pm, cmfb_pm), both integrators in both phases
   * - 3
     - Non-overlap gaps from delay cells break the CPU budget.
     - serious
     - Gaps come from one rhigh and cap_cmim RC and a few gates.
     - CPU per cycle recorded in the design notes, CI time of each landing
   * - 4
     - A large flicker budget inflates the input pair and breaks settling.
     - serious
     - Pair of about 20 um^2 per device, flicker share 1.5e-10 V^2.
     - settle bench (settle); the model's sndr_peak is not built yet
   * - 5
     - The settling budget left out the phase-2 kick and slewing.
     - serious
     - Slew rate of at least 5 V/us, and the settle bench steps vin 0.9 V
       against vref 0.3 V every cycle, alternately up and down.
     - settle bench (settle)
   * - 6
     - Power-down with the clock running pumps the unbiased integrators below
       ground.
     - serious
     - pd forces every phase low and the phases restart with a whole p1 at the
       first rising clock edge after the release.
     - stress bench through power-down, clkgen bench (runts)
   * - 7
     - The CMFB charge is lost in power-down and recovers one step a clock.
     - serious
     - Phases stop in power-down, vicm and vocm stay alive on the divider, and
       bias settling is judged on per-cycle averages of every bias branch.
     - wake bench (wake_bias)

2. Minor findings
=================

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 8
     - Power-down current depends on the held clock level.
     - minor
     - Both levels are judged, and pd opens each bias branch with a series
       switch.
     - pd bench (pd_current), two figures
   * - 9
     - vocm at vdd/2 sat off-centre in the output window.
     - minor
     - vocm is 0.53 vdd from the divider.
     - iref bench (vocm_ratio); the model's swing limits are not built yet
   * - 10
     - The second opamp's input common mode is highest at the lowest supply.
     - minor
     - None needed inside the budget.
     - wake bench (wake_density at the slow corner)

3. Second review of the plan
============================

A later reading of the plan and the specification raised three more cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The SNDR tone at 1999 Hz puts every harmonic above the 3400 Hz band
       edge, so the row measures SNR rather than SNDR.
     - serious
     - The model bench must use a coherent tone whose harmonics up to the fifth
       stay in band (bin 41 of 65536, 626 Hz) and count them as distortion.
     - not built yet, open item model_tone in the pending list
   * - 12
     - Wake-up can pass from a charge state that a real power-down does not
       keep, because floating integrator and CMFB nodes drift in a long
       power-down.
     - serious
     - In power-down every virtual ground is tied to vicm and every integrator
       output to vocm. The wake bench starts the floating sampling plates and
       CMFB refresh capacitors at opposite rails.
     - wake bench (wake_bias, wake_density)
   * - 13
     - The extracted first integrator is never put back into the modulator.
     - serious
     - A modulator run with the extracted integ1 in place, at least the
       quarter-scale density at each corner, counted in the CPU budget.
     - not built yet, open item integ1_in_dsm in the pending list

4. Review of the first landing
==============================

A reading of every cell, bench and run of the first landing raised six more
cases, listed below with the repair made for each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - Long whole-modulator transients stop with 'timestep too small' a few
       ns after a clock edge, when a Newton solve inside a switch driver runs
       away and the compact model returns NaN. Four of six perturbed wake runs
       stopped at the slow corner.
     - serious
     - A bootstrapped switch driver of 11 devices whose nodes are driven in
       both phases, and a 5 ns maximum step in the modulator benches, after
       a 20 ns step and trtol=3 both still stopped at clock edges.
     - ``make robust`` (eight perturbed wake runs at the slow corner), and
       every run of the sign-off completing
   * - 15
     - The CPU of one clock cycle is twice the 2 s budget before the cure
       for the stops, and three times after it.
     - serious
     - A leaner switch driver (17 to 11 devices) and clock generator (52 to
       40). The budget is still missed at 3.0 to 3.4 s a cycle and stands in
       the pending list.
     - the probe bench at every corner, and the summed CPU of a sign-off run
       in the design notes
   * - 16
     - Devices overstressed at wake and in kit gates: the CMFB control node
       goes 0.3 V below vss after the release, and stack nodes of kit NOR and
       AND-OR gates float 0.15 to 0.2 V beyond a rail.
     - serious
     - The control node is held at the inputs in power-down, so the sense
       capacitors keep their working charge. The comparator latch and the
       clock generator's gates are written as transistors with no floating
       stack node.
     - stress bench (switch_stress), still missed by coupling of a few tens
       of mV at clock edges, on the pending list
   * - 17
     - vicm rides on the switching, 0.318 to 0.376 V around 0.332 V at a
       quarter of full scale.
     - serious
     - A divider of the same ratios and about 1/14 of the resistance runs in
       parallel while pd is low, and vicm has 8 pF.
     - power bench (vicm_pp_mv, vicm_sampled_pp_mv, vicm_ratio)
   * - 18
     - Bias settling leaves out the top currents of each opamp, which the
       CMFB sets and which recover last.
     - minor
     - The wake bench averages the top currents of both opamps too.
     - wake bench (wake_bias)
   * - 19
     - Settling is judged against the end of its own phase, so a slow tail
       still moving at the end is judged against itself.
     - minor
     - Two integrating phases of the settle bench, one step in each
       direction, are held for 3.5 us and judged against their true final
       values.
     - settle bench (settle), and a unit test with a slow tail

5. Cases met in drawing integ1 and at the crossings
===================================================

Drawing the first integrator, extracting it into the modulator benches and
running the blocks at the crossings of the ranges raised the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - An input step in the integrating phase couples through the drawn
       switch and the input tracks into the sampling plates, 0.9 mV at the
       output against 0.4 mV for 0.1% of the step.
     - serious
     - The input wire inside bootsw moves away from the plate wire, and the
       reference tracks lie between the plate and input tracks.
     - settle bench on the extracted integ1 (settle in signoff/integ1.toml
       and signoff/shudsm.toml)
   * - 21
     - Parallel phase lines in the drawn integ1 and its opamp (up to 25 fF
       between p1 and p2) kick the phases 0.17 V beyond a rail.
     - serious
     - vss tracks and columns between the phases, the opamp's lines
       reordered, pdb shielded from p1b and kept away from vtp.
     - stress bench on the extracted integ1 (switch_stress, on the pending
       list with its figures)
   * - 22
     - One level of the ron bench stops in the simulator at slow devices,
       0 C and 1.26 V, at the first clock edge.
     - minor
     - trtol=1 in the ron bench.
     - switch_ron_high_supply, a row of the project's own in
       signoff/shudsm.toml, and ``make crossings``
   * - 23
     - The extracted integ1 has no device names, so the wake bench can't
       read its branch currents, and a fixed band on its gate voltages
       fails on signal-dependent movement of vtp.
     - minor
     - Its bias voltages are weighed by gm/Id of the same devices in integ2.
     - wake bench (wake_bias), and unit tests of the voltage band and of a
       voltage with no weight
   * - 24
     - A slip in the layout script, such as a bottom-plate via on the wrong
       rim, would leave the array miswired with the schematic unchanged.
     - serious
     - LVS of integ1 against its schematic in its own configuration.
     - planted fault tests/faults/caps_rim_side.patch (fails lvs)

6. Cases met in building the model, the decimator and its flow
==============================================================

Building the model and its bench, the decimator with its benches and flow,
and the datasheet raised the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - With only shaped noise in the record, leaving out the window costs
       1.3 dB, so a test of the window on such a record shows little.
     - minor
     - The window test adds a strong tone between bins, where a missing
       window costs 30 dB.
     - tests/test_spectrum.py
   * - 26
     - The opamp's white noise read at 100 kHz is 2.1 times too high, because
       the flicker corner is about 123 kHz.
     - minor
     - The white floor is the least density between 0.3 and 3 MHz, and the
       corner is fitted to the integral over the band.
     - model bench (opamp_white_nv, opamp_flicker_corner_hz)
   * - 27
     - The steepest slope of the integrator's step is the wrong-way kick at
       the start of p2, not the slew.
     - minor
     - Slew is taken between 25% and 75% of the clipped final value.
     - model bench (opamp_slew_v_per_us)
   * - 28
     - The decimator bench switched its source on a falling clock edge, where
       the RTL samples bs.
     - minor
     - The source switches on a rising edge.
     - dec bench (failures)
   * - 29
     - Once the opamp had a layout, a fault in its schematic alone would no
       longer reach the layout's netlist.
     - minor
     - The planted fault changes the schematic and the layout script alike.
     - planted fault tests/faults/ota_cascode_bias.patch (fails opamp_gain)
   * - 30
     - Each finger of an extracted device is simulated as a device of its
       own, about 30% more CPU a cycle.
     - serious
     - tools/reduce_netlist.py merges the fingers back for simulation.
     - its unit tests, and LVS of the merged netlist in signoff's run
   * - 31
     - The model bench costs about 14 core-minutes a corner, so the circuit
       fault that must move a model figure would take the sign-off run from
       155 to about 197 core-minutes, past 180.
     - serious
     - The wake bench's density record follows the bias settling and its
       deck ends 105 us after the release (127 us before); the modulator
       benches take a 10 ns step; the model bench's comparator deck takes a
       2 ns step and its Icarus runs go side by side. The fault is planted
       (tests/faults/integ1_ref_switch.patch).
     - the CI run's summed CPU (design notes, 1.2); unit tests of the wake
       script (record after the settling, too short a record fails)
   * - 32
     - abstol=1e-9, tried to cut the CPU further, stopped one of 24 wake
       decks 49 ns after the release of power-down; abstol=1e-8 stopped the
       probe at slow 42 ns after its release.
     - serious
     - Not taken: the default abstol stays.
     - robust runs of the wake deck (design notes, 1.3)
   * - 33
     - signoff divides its jobs among the planted faults, so with one job a
       core the model bench under its fault ran two corners and then the
       third, and CI took 2386 s.
     - minor
     - make check runs signoff with one job more than cores, three for each
       fault on 8 cores. CI then took 1830 s, 30 s over the 30 minutes aimed
       at, until the bench order of row 34.
     - the CI runs of design notes 1.2
   * - 34
     - The model bench, the longest, stood tenth among the benches, after
       the four modulator benches, and the benches of shudsm.toml took
       1005 s, about three minutes more than the model bench at typ took in
       the same run.
     - minor
     - The model bench stands first in signoff/shudsm.toml, then the
       modulator benches, then the block benches. The benches then took
       912 s and CI 1716 s.
     - the CI run of design notes 1.2
   * - 35
     - The plan's noise budget gave the first opamp's flicker and thermal
       shares to the input pair alone; the PMOS tops and the folded NMOS
       sinks carry 57% of the flicker and 55% of the white floor, and the
       opamp's noise is 2.0 and 1.4 times its two shares.
     - minor
     - The first opamp was resized: a 9 uA tail, a 24 um2 pair, sinks and
       tops at L = 4 and 3 um, 1.1 pF compensation (design notes, 2.32).
       Both shares are met at typ and at slow, and exceeded by 1 to 2% at
       fast, 70 C (design notes, section 5).
     - the model bench's noise figures at each corner in the CI run


7. Review of the built specification
====================================

The design was reviewed again once every row of the specification but device
stress was met, from a clean-clone CI run, the model against an ideal loop,
the decimator against its own reference and flow, the stress bench at typ and
a transistor record with a sine input. Rows 36 to 41 are repairs of the built
design. Rows 42 to 46 come from a reading of the plan for the drawn modulator
and the low-power mode, and were fixed in the plan before that work starts.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - CI on a clean clone failed: the layout builds of two planted faults
       ran at once, and the kit's PCell library deleted the other's
       temporary module (via_stack_code_pre.py).
     - serious
     - Every KLayout run of the Makefile takes a temporary folder of its own
       in its build folder. No fault is dropped and no build runs alone.
     - make race, four layout builds at once, 0 of 4 failed three times and
       1 to 2 of 4 with the fix removed by a patch (design notes 2.28); every
       CI run
   * - 37
     - The locked density row holds for Cs1 or Cs2 doubled, a gain of 30 or
       a 0.3 MHz bandwidth, because any loop with the right feedback levels
       falls into the same period-8 pattern at a quarter of full scale; a
       replay of the bits runs open-loop and cannot tell an offset from a
       capacitor slip.
     - serious
     - A row of the project's own compares the integrator outputs one step
       ahead, the model started each cycle from the transistors' own state
       and bit, noise off; limit 0.5% from the analysis of design notes 5.2.
     - model_step_agreement in signoff/shudsm.toml at every corner;
       tests/test_model.py, where the four wrong models fail it on a recorded
       run and the real model passes
   * - 38
     - The model carried the small-signal gain up to a clip 45 mV from each
       rail, and integ2 borrowed integ1's slew and swing, while integ1
       swings 0.68 V differential at -3 dBFS.
     - minor
     - The model bench sweeps each opamp at DC in its own integrator and the
       model conserves charge with that curve; each opamp has its own slew
       and swing; the comparator's thresholds are bisected to 31 nV.
     - the model bench's curve, knee, swing, slew and comparator figures at
       each corner (design notes 5.1); tests/test_model.py
   * - 39
     - The stress row was called out of reach on a -13 mV inverter-chain
       deck that was not kept, while -60 to -95 mV came from the release:
       the opamp's supply switch stepped vdds 0.5 V in 0.5 ns, and pdb
       coupled through vcp into vtp as its tie let go; the rest came from
       0.3 ns phase edges into the switches' enable inverters.
     - serious
     - The supply switch, the ties and the reference release in order
       through rhigh feeds; shields in the drawn opamp; slower p1d, rp and
       rn edges and comparator edges. -9.8, -10.2 and -8.5 mV against a
       committed floor deck of -7.2, -12.0 and -8.0 mV.
     - switch_stress (stress bench, open in signoff/pending at about its
       floor); tests/cases/floor.sp through ``signoff sim
       runs/long.toml floor``; design notes section 3
   * - 40
     - Word k of the decimator ends on bit 28 + 32k after reset and the first
       three words are partial, which the datasheet did not give and the dec
       bench skipped; the flow read the platform's Liberty (revision 0.1.3),
       not the kit's (0.1.4).
     - minor
     - The datasheet gives the latency and the partial words; the dec bench
       checks every word against zeros ahead of bit 0; the flow reads the
       kit's Liberty.
     - dec bench and the planted fault dec_delay_reset (design notes 2.29);
       flow bench (design notes 2.30)
   * - 41
     - No transistor record with a sine input existed, and the record taken
       at review, at typ and -6 dBFS, kept integ1 0.28 V from a rail, where
       no compression shows.
     - minor
     - make sine: the whole modulator at the slow corner, -3 dBFS, 500 Hz,
       3066 cycles, beside the model with the same input, noise off and
       with 24 seeds, both through one least-squares fit.
     - make sine, recorded in design notes 5.3 and the datasheet;
       tests/test_sine.py
   * - 42
     - The CPU table of the plan for the drawn modulator summed to 190 of
       180 core-minutes, and the split model bench would leave the
       reference-switch fault uncaught.
     - serious
     - The modulator is drawn and every modulator bench runs its
       extraction; a probe measured the cycle, the probe left CI, the faults
       remake only what their rows read and the wire capacitors are reduced.
       The split model bench cannot hold the locked rows, and the summed CPU
       stays over its budget.
     - the CI run's summed CPU (design notes, 1.2); signoff/pending
       (cpu_budget, model_fault)
   * - 43
     - The wake bench reads integ2's opamp and iref by device name and
       weighs integ1's gate voltages by the same device in integ2, so it
       cannot run once every block is extracted.
     - serious
     - The finger merge names each merged device after the schematic device
       whose nets LVS gave it, and the wake bench reads every current by
       name on the extracted top level (design notes, section 6).
     - the wake bench in CI; tests/test_reduce_netlist.py
   * - 44
     - The low-power goal of 80 uW does not follow from halving the p1
       currents, and sinks left fixed would step the tops at every p1 and
       move integ1's output common mode by some 20 mV.
     - minor
     - The sinks switch with the tail, the static bias overhead and the
       running divider are cut, and the power is budgeted branch by branch.
     - not built yet: signoff/pending (low_power_mode)

   * - 45
     - With the one-step record, the DC sweeps and the comparator's
       bisection, the model bench costs about 900 s a corner, and rerun at
       every corner under the reference-switch fault it takes the sign-off
       run to about 190 core-minutes; its clock deck also stopped at typ
       once the operating point left p2 high.
     - serious
     - The reference-switch fault fails integ1_step, a row of the settle
       bench (about a minute a run) on the first integrator's step against
       Cs1/Ci1; the clock deck reads p2 after 2.2 us. No planted fault
       moves a figure of the model until a short bench can carry one.
     - the CI run's summed CPU (design notes, 1.2 and 2.31); the planted
       fault integ1_ref_switch; tests/test_post.py; signoff/pending
       (model_fault)
   * - 46
     - A wire of the top level joined to the wrong column passes every block's
       own LVS.
     - serious
     - signoff/dsm.toml checks the whole macro's LVS, and a planted slip
       joins integ2's negative input to the column of its own output.
     - the planted fault dsm_o1n_column of signoff/dsm.toml
   * - 47
     - On the reference's 8.9 uA at fast, ota2's common-mode margin is
       40.9 degrees; the benches used 5 uA.
     - minor
     - Benches take iref's sinks; ota2's vtp diode carries 1.5 times a top.
     - loop bench (cmfb_pm); tests/test_bias.py; fault ota2_cmfb_diode
