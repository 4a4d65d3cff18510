# shudsm

shudsm is a second-order switched-capacitor delta-sigma modulator IP on IHP
SG13G2 for the 300 to 3400 Hz voice channel of a duty-cycled wearable chip. It
runs from one 1.2 V rail (1.14 to 1.26 V) at a 1 MHz clock, 0 to 70 C, with an
oversampling ratio of 147 and a one-bit output. Every switch that passes the
input or the reference is a single sg13_lv NMOS with a bootstrapped gate driver,
because a transmission gate barely conducts near mid-rail at 1.2 V.

## 1 Block diagram

The loop is the Boser-Wooley cascade of two delaying integrators with one-bit
feedback to both (a1 = 1/3, a2 = 1/4).

```
            vrefp vrefn               vrefp vrefn
               |   |                     |   |
 inp  ---+  [bootsw x6]   +------+    [bootsw x6]   +------+
         +--> Cs 0.5p --->| ota  |-o1-> Cs 0.25p -->| ota  |-o2--> comp --+--> bs
 inn  ---+   (integ1)     | Ci   |     (integ2)     | Ci   |       (StrongARM)
                          +------+                  +------+              |
                 ^  rp rn                   ^  rp rn                      |
                 +-----------+--------------+                             |
                          clkgen <----------------------------------------+ q
 clk ----------------------^   p1 p1d p2 p2d rp rn, pd restart
 pd  ---> iref (beta multiplier, ib1 ib2, vicm 0.25 vdd, vocm 0.53 vdd)
```

## 2 Blocks

Each block is one hand-written SPICE subcircuit under `cells/`.

| Cell   | Contents |
|--------|----------|
| iref   | Beta multiplier with rppd resistor, start-up, power-down switches, rhigh divider for vicm and vocm |
| ota    | First opamp: PMOS-input folded cascode, class-A output stage, cascode compensation, switched-capacitor CMFB, 9 uA tail for its noise shares |
| ota2   | Second opamp: the same circuit with the signal branches at about half the current and a vtp diode of three top fingers |
| bootsw | Bootstrapped NMOS switch, 11 MOS, gate pulled down to the boost capacitor's bottom plate, slow gate rise through an rhigh feed |
| comp   | StrongARM latch with a set-reset latch written as transistors, no series stack |
| clkgen | Non-overlapping phases from kit inverters and transistor gates, one run latch, one RC of a MOS pair and cap_cmim, 40 MOS, restart after power-down |
| integ1 | First integrator, Cs 0.5 pF, Ci 1.5 pF, six bootsw, ota |
| integ2 | Second integrator, Cs 0.25 pF, Ci 1.0 pF, six bootsw, ota2 |
| dsm    | Top level, 648.3 by 255.4 um |

Every block and the top level are drawn (`layout/`).

The sinc3 decimator by 32, `rtl/sinc3_dec.sv`, turns the bit stream into
16-bit words at 31.25 kS/s. The timed real-number model of the modulator is
`model/dsm_model.sv`. The datasheet is `doc/datasheet.rst`.

The top-level ports of dsm are listed below.

| Port  | Direction | Function |
|-------|-----------|----------|
| vdd, vss | supply | 1.14 to 1.26 V |
| inp, inn | input | differential input, 0.3 to 0.9 V each side |
| vrefp, vrefn | input | reference, 0.9 V and 0.3 V |
| clk   | input | 1 MHz clock |
| pd    | input | power-down, active high |
| bs    | output | bit stream, sampled on the falling edge of clk |

## 3 Results

The table below is copied from `build/signoff/shudsm/spec/table.md` of the CI
run (`bash .ci/run` on a clean clone of 1f15982, whose `make check` runs
`signoff run` on signoff/integ1.toml, signoff/dsm.toml and
signoff/shudsm.toml) on 2026-12-24. Every block and the top level are drawn.
The wake, power, pd, stress, transfer and agreement rows come from benches
that simulate the extracted top level with every block in it; the settle,
step, opamp, phase-margin, reference and switch rows from each block's own
extraction, each opamp biased by the extracted reference as in the modulator;
the SNDR rows from the model with block figures of the same corner; the
decimator rows from the RTL and its routed layout. signoff marks a row "on the
schematic" when some cell of its bench has no layout, which here is only a kit
standard cell of the bench around the circuit, such as the inverter that loads
bs.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak SNDR, 300 to 3400 Hz, model with block figures of the same corner | at least 72 | 81.119 | dB | fast | 81.119 | 82.339 | met |
| Peak SNDR stretch goal, model | at least 78 | 81.119 | dB | fast | 81.119 | 82.339 | met (stretch) |
| Ones-density over 200 cycles, DC at +1/4 full scale: model against transistors | at most 0.02 | 0 |  | typ | 0 | 0 | met |
| Bias currents within 1% of final after power-down release, clock running | at most 20 | 4.75 | us | slow | 1.75 | 4.75 | met on the schematic |
| Ones-density over the 100 cycles after the bias settles, DC at +1/4 full scale | at least 0.595, at most 0.655 | 0.62 |  | typ | 0.62 | 0.63 | met on the schematic |
| Ones-density as above, mismatch samples at the typical corner | at least 0.595, at most 0.655 | 0.62 |  | typ sample 1 | 0.62 | 0.63 | met on the schematic |
| Ones-density error against (1 + xin)/2 at DC inputs across the range | at most 0.03 | 0.01 |  | typ xin=0.5 | 0 | 0.01 | met on the schematic |
| Modulator power with drivers and clock generator, without decimator | at most 350 | 112.72 | uW | typ | 112.72 | 112.72 | met on the schematic |
| Power-down supply current, clock held | at most 2 | 1.3929 | uA | fast | 1.3844 | 1.3929 | met on the schematic |
| First integrator settles to 0.1% of its step, extracted layout | at most 400 | 144 | ns | slow temp=70 | 82.846 | 144 | met |
| Opamp DC gain, each opamp | at least 60 | 66.73 | dB | fast temp=70 | 66.73 | 83.607 | met |
| Differential loop phase margin of each integrator in both phases | at least 60 | 64.766 | deg | fast temp=70 | 64.766 | 86.049 | met |
| Common-mode loop phase margin of each opamp | at least 45 | 51.773 | deg | fast temp=70 | 51.773 | 80.514 | met |
| Current reference within 1% of final after a supply ramp | at most 20 | 2.0296 | us | slow temp=70 | 1.9918 | 2.0296 | met |
| Bootstrapped switch resistance, input from ground to the supply | at most 10 | 1.6473 | kOhm | slow | 1.6472 | 1.6473 | met on the schematic |
| Supply minus the largest gate-source, gate-drain or drain-source voltage of any MOS, through power-down, wake and full-scale input | at least 0 | -61.109 | mV | slow | -61.109 | -34.773 | missed on the schematic |
| Self-checking decimator bench around the modulator model | at most 0 | 0 |  | typ | 0 | 0 | met |
| Decimator droop at 3.4 kHz | at least 0.5, at most 0.52 | 0.5089 | dB | typ | 0.5089 | 0.5089 | met |
| Outputs unknown after reset, Icarus | at most 0 | 0 |  | typ | 0 | 0 | met |
| Routing and DRC violations of the decimator | at most 0 | 0 |  | typ | 0 | 0 | met |
| Setup slack, slow library, 5% derate | at least 0 | 9.616 | ns | typ | 9.616 | 9.616 | met |
| Hold slack, slow library, 5% derate | at least 0 | 0.362 | ns | typ | 0.362 | 0.362 | met |
| Setup slack, fast library, 5% derate | at least 0 | 9.846 | ns | typ | 9.846 | 9.846 | met |
| Hold slack, fast library, 5% derate | at least 0 | 0.121 | ns | typ | 0.121 | 0.121 | met |
| Integrator outputs one cycle ahead from the transistors' own state, model against transistors, RMS share of full scale | at most 0.5 | 0.12933 | % | fast | 0.047821 | 0.12933 | met |
| First integrator's step in a held integrating phase against Cs1/Ci1 times the full-scale sample less the opposite reference, extracted layout | at most 1 | 0.71559 | % | fast temp=70 | 0.51916 | 0.71559 | met |
| Bootstrapped switch resistance as in switch_ron, slow corner at 1.26 V | at most 10 | 1.2385 | kOhm | slow vdd=1.26 | 1.2385 | 1.2385 | met on the schematic |

signoff/integ1.toml and signoff/dsm.toml ended in SIGNOFF PASS: no DRC error
and an LVS match for every block and the top level (9 cells), the LEF
abstract true of the layout, the settle row on the extracted integ1, the
power-down current of the extracted modulator (1.39 uA at fast), and both
planted layout faults caught. signoff/shudsm.toml ended in SIGNOFF OPEN: every
row is met at every corner but the device stress row, which misses 0 mV by
34.8 to 61.1 mV in the clock generator (design notes, 6.2). Its five planted
faults were caught: the first opamp's cascode bias (opamp_gain, 59.6 dB),
ota2's CMFB devices at the first opamp's sizes (cmfb_pm, 40.9 degrees),
integ1's fourth reference switch on the wrong reference (integ1_step, 51%), a
comb delay in the decimator and the comb delays left out of its reset
(decimator_bench, 3041 and 6 failures). CI took 3596 s on 8 cores of a 2.0 GHz
Xeon, and the simulations of the three runs took 352 min 44 s of user and
1 min 45 s of system CPU, 354.5 core-minutes against the 180 allowed. On these
cores a modulator cycle costs 7.2 to 7.7 s of CPU against 4.2 to 4.8 s on the
machines of the earlier runs, which took 158.1 to 180.6 core-minutes with the
same simulations but for the opamp benches' bias and the fifth fault (design
notes, 1.2).
`signoff/pending` lists every open item with its figures and corners, and
every CI run prints it.

## 4 Use

Two commands set everything up on a fresh machine that has the tools below.
The first runs the main job, the whole modulator on transistors at the typical
corner with a DC input at +1/4 full scale, and prints the ones-density and the
bias settling time after power-down. The second passes the tests.

```
make demo
make check
```

`make check` runs the unit tests of the bench scripts, draws and extracts
every block and the top level (`make layout extract`), then runs `signoff run`
on `signoff/integ1.toml` (DRC, LVS and the settle row of the drawn first
integrator), `signoff/dsm.toml` (DRC, LVS and extraction of every block and
the top level, the LEF abstract, and the power-down current of the extracted
modulator) and `signoff/shudsm.toml` whole, then prints `signoff/pending`. `make sim BENCH=ota CORNER=slow` runs one
bench at one corner while designing.

## 5 Simulation

Every bench but one is a plain ngspice deck under `benches/`, and
`signoff/shudsm.toml` lists them. The model bench is a command,
`benches/model.py`. At each corner it writes and runs its own decks for each
opamp in its own integrator, biased by the extracted reference (gain,
bandwidth, loop margin, slew, .noise, and the input it needs against its
output from a DC sweep, which the model uses in its charge transfer), the
bootstrapped switch, the comparator (offset and
hysteresis by bisection to 31 nV) and the clock generator's phase width, reads
the capacitors from both integrators' extracted netlists, runs the extracted
dsm on transistors for 206 cycles at +1/4 full scale, and then runs the SystemVerilog model `model/dsm_model.sv` in
Icarus with those figures. It prints the peak SNDR over eleven levels from -40
to 0 dBFS (65536 bits each, `benches/post/spectrum.py`), the ones-density of
the model against the transistors, and the model's integrator outputs one
cycle ahead of the transistors' own (`benches/post/agreement.py`): each cycle
the model starts from the transistors' outputs and bit, its noise off, and the
RMS difference in % of full scale is the project's row model_step_agreement.
Its opamp noise figures are estimates from .noise. The simulator options in its `[spice]` table (gear integration,
reltol 1e-4) add 100 GOhm from every node to ground (rshunt), so that the DC
operating point converges with nodes that float in power-down. The modulator
benches take a maximum time step of 10 ns. With a 20 ns step, long runs stopped
with 'timestep too small' at clock edges (design notes, note 2.11), and a
looser abstol stopped them at the release of power-down (note 2.27).

The settle bench holds two integrating phases of the first integrator for
3.5 us, one step each way, and prints the settling to 0.1% and each held
step's error against Cs1/Ci1 times the full-scale sample less the opposite
reference, the project's row integ1_step (`benches/post/settle.py`).

`make robust` runs eight wake decks at the slow corner with the input moved in
steps of 3e-4 and prints how many stopped. A stop is deterministic but chaotic,
so one passing run shows nothing.

`make probe` runs the 10-cycle CPU probe of the whole modulator at each
corner, from `runs/long.toml`; it is not part of CI.

`make sine` runs the whole modulator at the slow corner with a 500 Hz sine at
-3 dBFS for 3066 cycles (about 4 CPU hours), and the model with the same input
and the block figures of the same corner, its noise off and with 24 seeds
(`make sine-model` alone). `benches/post/sine.py` fits the fundamental,
harmonics 2 to 5 and DC to each band-limited record and prints the fundamental
in dBFS, the harmonics in dBc and the in-band residual. Both runs are
configured in `runs/long.toml` and are not part of CI.

`make race` starts four layout builds at once, each in a copy of the sources,
and prints how many failed. Every KLayout run has a temporary folder of its
own, because the kit's PCell library writes and deletes its modules under
fixed names there.

`make crossings` runs each block's shortest bench and the wake bench at four
corners that the locked corners leave out (slow devices cold at the highest
supply, fast devices hot at the lowest, and each with the passives at the
other extreme), from `runs/crossings.toml`. It is not part of CI.

`make flow` runs the decimator through the kit's OpenROAD flow (`flow/run.sh`,
slow and fast Liberty, 5% derate) and prints routing violations and slack at
both corners. The dec and dec_reset benches run the decimator in Icarus
Verilog around the model.

## 6 Layout

Every analog block is drawn by a short script under `layout/` that places the
kit's PCells and draws the wires between them (`iref.py`, `ota.py` and
`ota2.py`, `bootsw.py`, `comp.py`, `clkgen.py`, `integ1.py` with
`integ1_caps.py`, and `integ2.py`, sharing `draw.py`). `layout/dsm.py` places
the blocks, both integrators facing the middle gap with the clock generator,
and joins them with straight Metal3 columns and Metal4 stubs and tracks; of
the vss shields meant between them only the first of each gap is drawn
(design notes, section 6). `make layout` writes every GDS under `build/gds/` and the LEF
abstract `build/lef/dsm.lef`, none of which is committed, and `make plots`
renders `doc/dsm_layout.png` and `doc/integ1_layout.png`. `make extract`
extracts each of them, merges each device's fingers back, names each merged
device after its schematic device and reduces the wire capacitors
(`tools/reduce_netlist.py`). Every modulator bench simulates the extracted
top level, and every block bench the block's own extraction.

![dsm layout](doc/dsm_layout.png)

## 7 Tools

The project needs ngspice 45, KLayout 0.30 with the kit's PCells, Icarus
Verilog 13, Yosys with read_slang, OpenROAD-flow-scripts under `$FLOW_HOME`,
the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy and pytest
(matplotlib for `tools/plots.py`), and `signoff`, the project's sign-off command. Only a last
line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`.

## 8 References

- D. Strle, "Design considerations of low power mixed signal front-end for voice
  applications", Informacije MIDEM, 1999. Sections 3.2.1 to 3.2.4.
- H.-L. Chen, Y.-S. Lee, J.-S. Chiang, "Low power sigma delta modulator with
  dynamic biasing for audio applications", Tamkang University. Sections II and III.
