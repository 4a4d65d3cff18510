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
| ota    | PMOS-input folded cascode, class-A output stage, cascode compensation, switched-capacitor CMFB |
| bootsw | Bootstrapped NMOS switch, 11 MOS, gate pulled down to the boost capacitor's bottom plate, slow gate rise through an rhigh feed |
| comp   | StrongARM latch with a set-reset latch written as transistors, no series stack |
| clkgen | Non-overlapping phases from kit inverters and transistor gates, one run latch, one RC of a MOS pair and cap_cmim, 40 MOS, restart after power-down |
| integ1 | First integrator, Cs 0.5 pF, Ci 1.5 pF, six bootsw, drawn (`layout/integ1.py`) |
| integ2 | Second integrator, Cs 0.25 pF, Ci 1.0 pF, six bootsw |
| dsm    | Top level |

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
run (`bash .ci/run` on a clean clone, whose `make check` runs `signoff run
signoff/shudsm.toml`) on 2026-12-23. Every measured figure comes from the
schematic: kit devices with estimated wire capacitors. Nothing is extracted
yet, and the model, the decimator and the layout are not built.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak SNDR, 300 to 3400 Hz, model with block figures of the same corner | at least 72 |  | dB |  |  |  | not measured |
| Peak SNDR stretch goal, model | at least 78 |  | dB |  |  |  | not measured (stretch) |
| Ones-density over 200 cycles, DC at +1/4 full scale: model against transistors | at most 0.02 |  |  |  |  |  | not measured |
| Bias currents within 1% of final after power-down release, clock running | at most 20 | 2.75 | us | fast | 1.75 | 2.75 | met on the schematic |
| Ones-density over the 100 cycles after the bias settles, DC at +1/4 full scale | at least 0.595, at most 0.655 | 0.63 |  | typ | 0.63 | 0.63 | met on the schematic |
| Ones-density as above, mismatch samples at the typical corner | at least 0.595, at most 0.655 | 0.63 |  | typ sample 1 | 0.62 | 0.63 | met on the schematic |
| Ones-density error against (1 + xin)/2 at DC inputs across the range | at most 0.03 | 1.1102e-16 |  | typ xin=-0.5 | 0 | 1.1102e-16 | met on the schematic |
| Modulator power with drivers and clock generator, without decimator | at most 350 | 117.33 | uW | typ | 117.33 | 117.33 | met on the schematic |
| Power-down supply current, clock held | at most 2 | 1.4102 | uA | fast | 1.4018 | 1.4102 | met on the schematic |
| First integrator settles to 0.1% of its step, extracted layout | at most 400 | 121.35 | ns | slow temp=70 | 70.473 | 121.35 | met on the schematic |
| Opamp DC gain, each opamp | at least 60 | 68.395 | dB | fast temp=70 | 68.395 | 71.607 | met on the schematic |
| Differential loop phase margin of each integrator in both phases | at least 60 | 78.731 | deg | fast temp=70 | 78.731 | 85.929 | met on the schematic |
| Common-mode loop phase margin of each opamp | at least 45 | 93.199 | deg | fast temp=0 | 93.199 | 98.695 | met on the schematic |
| Current reference within 1% of final after a supply ramp | at most 20 | 2.0198 | us | slow temp=70 | 1.9902 | 2.0198 | met on the schematic |
| Bootstrapped switch resistance, input from ground to the supply | at most 10 | 1.673 | kOhm | slow | 1.6729 | 1.673 | met on the schematic |
| Supply minus the largest gate-source, gate-drain or drain-source voltage of any MOS, through power-down, wake and full-scale input | at least 0 | -63.053 | mV | typ | -63.053 | -53.509 | missed on the schematic |
| Self-checking decimator bench around the modulator model | at most 0 |  |  |  |  |  | not measured |
| Decimator droop at 3.4 kHz | at least 0.5, at most 0.52 |  | dB |  |  |  | not measured |
| Outputs unknown after reset, Icarus | at most 0 |  |  |  |  |  | not measured |
| Routing and DRC violations of the decimator | at most 0 |  |  |  |  |  | not measured |
| Setup slack, slow library, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Hold slack, slow library, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Setup slack, fast library, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Hold slack, fast library, 5% derate | at least 0 |  | ns |  |  |  | not measured |

Every transistor row is met at every corner but the device stress row, which
edge coupling of a few tens of mV beyond a rail misses (design notes, section
3). The run ended in SIGNOFF OPEN, with every transient complete, in 779 s on
8 cores and about 82.5 core-minutes of simulation. `signoff/pending` lists
every open item with its figures and corners, and every CI run prints it.

## 4 Use

Two commands set everything up on a fresh machine that has the tools below.
The first runs the main job, the whole modulator on transistors at the typical
corner with a DC input at +1/4 full scale, and prints the ones-density and the
bias settling time after power-down. The second passes the tests.

```
make demo
make check
```

`make check` runs the unit tests of the bench scripts, draws integ1
(`make layout`), then runs `signoff run signoff/integ1.toml` (DRC, LVS and the
settle row of the drawn first integrator) and `signoff run signoff/shudsm.toml`
whole, then prints `signoff/pending`. `make sim BENCH=ota CORNER=slow` runs one
bench at one corner while designing.

## 5 Simulation

Every bench but one is a plain ngspice deck under `benches/`, and
`signoff/shudsm.toml` lists them. The model bench is a command,
`benches/model.py`. At each corner it writes and runs its own decks for the
opamp (gain, bandwidth, loop margin, slew, output range and noise), the
bootstrapped switch and the comparator, reads the capacitors from the netlist,
runs dsm on transistors for 206 cycles at +1/4 full scale, and then runs the
SystemVerilog model `model/dsm_model.sv` in Icarus with those figures. It
prints the peak SNDR over eleven levels from -40 to 0 dBFS (65536 bits each,
`benches/post/spectrum.py`) and the ones-density of the model against the
transistors. Its opamp noise figures are estimates from .noise. The simulator options in its `[spice]` table (gear integration,
reltol 1e-4) add 100 GOhm from every node to ground (rshunt), so that the DC
operating point converges with nodes that float in power-down. The modulator
benches take a maximum time step of 5 ns. With a 20 ns step, long runs stopped
with 'timestep too small' at clock edges (design notes, note 2.11).

`make robust` runs eight wake decks at the slow corner with the input moved in
steps of 3e-4 and prints how many stopped. A stop is deterministic but chaotic,
so one passing run shows nothing.

`make probe` runs the 10-cycle CPU probe of the whole modulator at each corner.

`make crossings` runs each block's shortest bench and the wake bench at four
corners that the locked corners leave out (slow devices cold at the highest
supply, fast devices hot at the lowest, and each with the passives at the
other extreme), from `signoff/crossings.toml`. It is not part of CI.

## 6 Layout

The first integrator is drawn by `layout/integ1.py`, which places the kit's
PCells through one script a block (`bootsw.py`, `integ1_caps.py`, `ota.py`,
sharing `draw.py`) and draws the wires between them. `make layout` writes
`build/gds/integ1.gds`, which is not committed, and `make plots` renders
`doc/integ1_layout.png` from it. Every modulator bench simulates the
extracted integ1, and the other blocks from their schematics.

![integ1 layout](doc/integ1_layout.png)

## 7 Tools

The project needs ngspice 45, KLayout 0.30 with the kit's PCells, the IHP
SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off command. Only a last
line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`.

## 8 References

- D. Strle, "Design considerations of low power mixed signal front-end for voice
  applications", Informacije MIDEM, 1999. Sections 3.2.1 to 3.2.4.
- H.-L. Chen, Y.-S. Lee, J.-S. Chiang, "Low power sigma delta modulator with
  dynamic biasing for audio applications", Tamkang University. Sections II and III.
