=============================================
shudsm second-order delta-sigma modulator IP
=============================================

1. Description
==============

shudsm is a fully differential, second-order, one-bit switched-capacitor
delta-sigma modulator for the 300 to 3400 Hz voice channel, on IHP SG13G2 with
sg13_lv devices only. It runs from one 1.2 V rail at a 1 MHz clock, with an
oversampling ratio of about 147, and is followed by a sinc3 decimator by 32
that delivers 16-bit words at 31.25 kS/s. Every switch that passes the input or
the reference is one NMOS with a bootstrapped gate driver, because a
transmission gate barely conducts near mid-rail at 1.2 V.

The loop is the Boser-Wooley cascade of two delaying integrators with one-bit
feedback to both (a1 = 1/3, a2 = 1/4). Each integrator samples on p1 and
integrates on p2, and one capacitor per side carries both the input and the
reference charge.

::

   inp, inn --> integ1 (Cs 0.5 pF, Ci 1.5 pF) --> integ2 (Cs 0.25 pF, Ci 1.0 pF) --> comp --> bs
                  ^ vrefp, vrefn (rp, rn)           ^ vrefp, vrefn (rp, rn)               |
                  +------------------- clkgen (p1, p1d, p2, p2d, rp, rn) <----------------+
   clk -------------------------------^
   pd  ------> iref (ib1, ib2, vicm, vocm)                  bs --> sinc3_dec --> word, valid

2. Pins
=======

The modulator dsm has the pins below.

=============  =========  ===================================================
pin            direction  function
=============  =========  ===================================================
vdd, vss       supply     1.14 to 1.26 V
inp, inn       input      differential input, 0.3 to 0.9 V on each side
vrefp, vrefn   input      reference, 0.9 V and 0.3 V
clk            input      1 MHz clock
pd             input      power-down, active high
bs             output     bit stream, valid at the falling edge of clk
=============  =========  ===================================================

The decimator sinc3_dec has the pins below.

=============  =========  ===================================================
pin            direction  function
=============  =========  ===================================================
clk            input      the modulator's 1 MHz clock
rst_n          input      reset, active low, clears every register
bs             input      bit stream, sampled on the falling edge of clk
word[15:0]     output     two's complement, saturated
valid          output     one clock cycle high for each new word
=============  =========  ===================================================

3. Operating conditions
=======================

The characteristics of section 4 hold over the conditions below.

=============================  ======================================
condition                      range
=============================  ======================================
supply                         1.14 to 1.26 V
temperature                    0 to 70 C
clock                          1 MHz, 50% duty
full scale                     0.6 V differential peak
input common mode              0.6 V
=============================  ======================================

The signed-off corners are typ (tt, 1.2 V, 27 C), slow (ss, 1.14 V, 0 C,
resistors and capacitors wcs) and fast (ff, 1.26 V, 70 C, bcs), with the block
benches also at 0 and 70 C on every corner.

4. Electrical characteristics
=============================

The table below gives the worst figure over the corners that each row names,
from the CI run of 1f15982 on 2026-12-24. Every block and the top level are
drawn; the modulator benches simulate the extracted top level with every block
in it, and the block benches each block's own extraction, with each opamp
biased by the extracted reference as in the modulator. The source column
says whether a figure comes from the model or from extracted layouts.

=====================================================  ==============  ============  ==========================
characteristic                                         limit           worst         source, corner
=====================================================  ==============  ============  ==========================
peak SNDR, 300 to 3400 Hz                              >= 72 dB        81.1 dB       model, fast
ones-density, model against transistors, 200 cycles    <= 0.02         0             model and extracted
one-step outputs, model against transistors (RMS)      <= 0.5%         0.129%        model and extracted, fast
bias within 1% after power-down release                <= 20 us        4.75 us       extracted, slow
ones-density at +1/4 full scale                        0.595 to 0.655  0.62 to 0.63  extracted, every corner
the same over 5 mismatch samples                       0.595 to 0.655  0.62 to 0.63  extracted, typ
DC transfer error, xin -0.5, 0, 0.5                    <= 0.03         0.01          extracted, typ
power without decimator                                <= 350 uW       112.7 uW      extracted, typ
power-down current, clock held                         <= 2 uA         1.39 uA       extracted, fast
integ1 settling to 0.1%                                <= 400 ns       144.0 ns      extracted, slow, 70 C
integ1 step against Cs1/Ci1                            <= 1%           0.72%         extracted, fast, 70 C
opamp DC gain                                          >= 60 dB        66.7 dB       extracted ota2, fast, 70 C
loop phase margin                                      >= 60 deg       64.8 deg      extracted, fast, 70 C
CMFB phase margin                                      >= 45 deg       51.8 deg      extracted ota, fast, 70 C
reference start-up                                     <= 20 us        2.03 us       extracted, slow, 70 C
switch resistance, 0 V to supply                       <= 10 kOhm      1.65 kOhm     extracted, slow
the same at 1.26 V                                     <= 10 kOhm      1.24 kOhm     extracted, slow, 1.26 V
device stress margin                                   >= 0 mV         -61.1 mV      extracted, slow (missed)
decimator droop at 3.4 kHz                             0.50 to 0.52    0.509 dB      RTL
decimator setup and hold slack, 5% derate              >= 0 ns         0.121 ns      routed, fast library hold
=====================================================  ==============  ============  ==========================

The reference's sinks carry 5.4 to 8.9 uA over the corners, and every opamp
current scales with them. The second opamp's CMFB margin is 60.2 degrees at
worst, at fast, 70 C.

signoff labels the modulator rows "on the schematic" because the benches load
bs with a kit inverter, which has no layout of the project's. The device
stress row misses 0 mV by 34.8 to 61.1 mV over the corners, in the clock
generator: its node p1top is kicked below vss as run is set at the first
clock rise after the release (design notes, 6.2). With only integ1 extracted
the row read -8.5 to -10.2 mV, about the floor that the benches' 2 ns edges
set for any CMOS stage that follows another.

Distortion at the SNDR peak, slow corner (1.14 V, 0 C), a 500 Hz sine at
-3 dBFS, 2200 cycles fitted after 866 (``make sine``; transistors with the
extracted integ1 and bootsw and the first opamp before its resize, the other
blocks schematic, run ended 2026-12-24, not repeated on the drawn modulator; model with the block
figures of the same corner, 24 records each, median and standard deviation,
2026-12-23):

======================  ===========  ==============  ==============
figure                  transistors  model, noise    model, noise
                                     off             on
======================  ===========  ==============  ==============
fundamental, dBFS       -3.003       -3.002          -3.002
H2, dBc                 -113.7       -110.0 +- 4.6   -92.4 +- 4.8
H3, dBc                 -91.2        -94.0 +- 1.8    -91.2 +- 3.9
H4, dBc                 -96.6        -100.1 +- 6.3   -92.4 +- 3.6
H5, dBc                 -103.9       -99.8 +- 6.2    -92.7 +- 4.5
in-band residual, dBFS  -81.7        -86.0 +- 1.6    -82.5 +- 2.3
======================  ===========  ==============  ==============

The transistors carry no noise in a transient. Their integrators follow the
model within 18 uV a step, and their H3 and residual lie within the range of
24 model records perturbed by a white noise of 26 uV a step at the input; no
distortion mechanism beyond the model's was found (design notes, 5.3).

5. Typical curves
=================

The bias currents of the reference and of both opamps settle within 3 us of
the release of power-down, and the bit stream starts at the first clock cycle
(wake bench, typ, xin 0.25, extracted modulator, CI run of 1f15982).

.. image:: wake.png

The model's SNDR peaks at 81.7 dB at -3 dBFS at typ (81.5 and 80.7 dB at -4
and -2 dBFS) and falls to 75.6 dB at -1 dBFS and 48.0 dB at 0 dBFS, where the
loop overloads (model bench, typ, CI run of 1f15982, 2026-12-24).

.. image:: sndr_levels.png

At the peak the in-band floor is flat at about -110 dBFS a bin, set by kT/C
and opamp noise, and the shaped quantisation noise rises above the band
(model bench, typ, the same run).

.. image:: spectrum.png

The decimator's response follows sinc3 with nulls at multiples of 31.25 kHz
(impulse response read from the RTL by the dec bench).

.. image:: decimator_response.png

6. Power-down and wake-up
=========================

While pd is high every bias branch is open, every phase and the comparator
clock are low, and the integrators hold their virtual grounds at vicm and their
outputs at vocm. The vicm and vocm divider stays alive, so neither has to
recover. The phases restart at the first rising edge of clk after pd falls,
with no runt phase. The bias is within 1% of final after at most 4.75 us, and
the ones-density over the 100 cycles that follow is within its limits at every
corner.

7. Decimator words and timing
=============================

The decimator integrates the bit stream as +1 and -1 at 1 MHz in three 17-bit
integrators and differentiates it in three combs every 32 clock cycles. The
gain is 32^3, so a stream of all ones gives 32767 and all zeros -32768 after
saturation. valid is high for one clock cycle with each new word, and word
holds its value until the next.

Clock edges and bits are counted from the release of rst_n. The first rising
edge of clk after rst_n rises is edge 1, and bit n is the bit that bs carries
at the falling edge after edge n + 2, so bit 0 is the first bit taken. The
table below gives the timing of word k (k = 0, 1, 2, ...).

==========================  ====================================
quantity                    value
==========================  ====================================
newest bit in word k        bit 28 + 32k
oldest bit in word k        bit 32k - 65
valid asserted              at edge 34 + 32k, for one cycle
==========================  ====================================

Words 0, 1 and 2 reach back before bit 0, where the cleared integrators and
combs count as an input of zero (mid-scale, not a run of 0 bits), so they are
partial. An all-ones stream from bit 0 gives 4495, 26226 and 32767 in them.
Word 3 is the first whose window holds 94 bits of the stream. The dec bench
checks every word after each reset against this response, and the first word
against this latency (RTL in Icarus, 2026-12-23).

Through the kit's OpenROAD flow (``flow/run.sh``, the installed kit's slow and
fast Liberty of revision 0.1.4, 5% derate) the routed block has no routing or
DRC violation, a worst setup slack of 9.6 ns at the slow corner on the reset
port's 10 ns bound and a worst hold slack of 0.12 ns at the fast corner (flow
bench, 2026-12-23).

.. image:: decimator_routed.png

8. Views delivered
==================

The views below are delivered and kept in the repository.

===========================  =====================================================
view                         files
===========================  =====================================================
schematics                   ``cells/*.sp``
layout of every block        ``layout/*.py`` (the GDS and LEF are built by ``make layout``)
decimator RTL                rtl/sinc3_dec.sv
decimator flow               flow/
model                        model/dsm_model.sv
benches and sign-off         benches/, signoff/
===========================  =====================================================

9. Layout
=========

The macro dsm measures 648.3 by 255.4 um (0.165 mm2) with every block drawn
with the kit's PCells and joined by straight wires on Metal3 and Metal4, with
one vss shield column in each gap between the blocks. Its abstract for the chip's floorplan is build/lef/dsm.lef, made
by ``make layout``. Metal5 and TopMetal1 are used inside the capacitor arrays;
the LEF blocks every metal over the whole macro.

.. image:: dsm_layout.png

The ports lie on the outline as below (x from the left edge, y from the
bottom edge, um).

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

The blocks take the areas below (signoff's figures, CI run of 1f15982).

==========  ==============  ===========
block       size (um)       area (um2)
==========  ==============  ===========
iref        164.5 x 84.6    13917
integ1      164.0 x 184.4   30242
integ2      186.0 x 162.4   30206
ota         101.1 x 38.1    3852
ota2        79.4 x 38.1     3025
bootsw      26.0 x 23.2     603
comp        21.5 x 21.5     462
clkgen      30.3 x 29.0     879
dsm         648.3 x 255.4   165580
==========  ==============  ===========

The opamps and the bootstrapped switches lie inside the integrators, six
switches each. The blocks take 46% of the macro, and the gaps and channels between them the rest.

The drawn first integrator is shown below.

.. image:: integ1_layout.png

10. Open items
==============

The open items stand in signoff/pending with their figures. The device stress
row misses 0 mV by 34.8 to 61.1 mV, in the clock generator. The CPU of one
simulated clock cycle of the whole modulator is more than twice its budget of
2 s, and the sign-off run's summed CPU, 158 to 181 core-minutes on the
earlier machines, was 354.5 on 2.0 GHz cores against 180.
No planted circuit fault moves a figure of the model. The reference's sinks
carry 6.4 uA against the plan's 5 uA, the first opamp slews 4.8 V/us at slow
against 5 V/us, and the CMFB capacitors are smaller than half the
compensation. The low-power mode is not built.
