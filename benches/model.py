#------------------------------------------------------------------------------
# model.py  -  block figures, transistor density and the modulator model
#------------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "post"))

import agreement                                                  # noqa: E402
import sine                                                       # noqa: E402
import spectrum                                                   # noqa: E402
from wavedata import (BenchError, column, crossings, main_guard,  # noqa: E402
                      print_figure, read_table)

ROOT         = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL        = os.path.join(ROOT, "model", "dsm_model.sv")
LEVELS       = [-40, -30, -20, -15, -10, -6, -4, -3, -2, -1, 0]    # dBFS
WARMUP       = 100              # model cycles before each record
RELEASE      = 0.25e-6          # pd release in the transistor run
WAIT         = 6                # cycles from release to the density record
DENSITY_BITS = 200
XIN          = 0.25
BAND         = (300.0, 3400.0)
WHITE_HZ     = (0.3e6, 3e6)     # opamp noise floor, above the flicker corner
BOLTZMANN    = 1.380649e-23


#==============================================================================
# Environment and runs
#==============================================================================
def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


class Run:
    def __init__(self):
        self.folder = environment("SIGNOFF_DIR")
        self.header = environment("SIGNOFF_HEADER")
        self.netlist = environment("SIGNOFF_NETLIST")
        self.vdd = float(environment("SIGNOFF_VDD"))
        self.temp = float(environment("SIGNOFF_TEMP"))
        self.vrefp = float(environment("SIGNOFF_VREFP"))
        self.vrefn = float(environment("SIGNOFF_VREFN"))
        self.seed = int(os.environ.get("SIGNOFF_SEED") or 1)
        self.corner = os.environ.get("SIGNOFF_CORNER") or "an unnamed corner"

    def path(self, name):
        return os.path.join(self.folder, name)

    def deck(self, name, title, body):
        kit = "\n".join(kit_cell(self.header, cell) for cell in kit_cells_missing(self.netlist, body))
        text = "\n".join([title, f".include {self.header}", f".include {self.netlist}", kit,
                          body.strip(), ".end", ""])
        with open(self.path(name + ".sp"), "w") as handle:
            handle.write(text)

    def start(self, name):
        log = open(self.path(name + ".log"), "w")
        return subprocess.Popen(["ngspice", "-b", name + ".sp"], cwd=self.folder,
                                stdout=log, stderr=subprocess.STDOUT)

    def finish(self, name, process):
        code = process.wait()
        with open(self.path(name + ".log")) as handle:
            log = handle.read()
        if code != 0:
            raise BenchError(f"ngspice {name} exited with {code}")
        for marker in ("Error", "error:", "timestep too small", "simulation(s) aborted"):
            if marker in log:
                line = next(line for line in log.splitlines() if marker in line)
                raise BenchError(f"ngspice {name}: {line.strip()}")
        return figures(log, name)

    def spice(self, name):
        return self.finish(name, self.start(name))


def figures(log, name):
    values = {}
    for match in re.finditer(r"^(\w+) = (\S+)\s*$", log, re.M):
        try:
            values.setdefault(match.group(1), []).append(float(match.group(2)))
        except ValueError:
            raise BenchError(f"ngspice {name}: {match.group(1)} is {match.group(2)}")
    return values


#==============================================================================
# Capacitors from the netlists
#==============================================================================
def cap_corner(header):
    text = open(header).read()
    match = re.search(r"^\.lib\s+(\S*cornerCAP\.lib)\s+(\w+)", text, re.M | re.I)
    if not match:
        raise BenchError("header names no capacitor corner")
    library, section = match.groups()
    body = open(library).read()
    block = re.search(rf"^\.LIB\s+{section}\s*$(.*?)^\.ENDL", body, re.M | re.I | re.S)
    if not block:
        raise BenchError(f"no section {section} in {library}")
    area = re.search(r"cap_carea\s*=\s*([0-9.eE+*-]+)", block.group(1))
    model = open(os.path.join(os.path.dirname(library), "capacitors_mod.lib")).read()
    side = re.search(r"model\s+cmim_core.*CJSW=([0-9.eE+-]+)", model, re.I)
    if not area or not side:
        raise BenchError("cap_carea or CJSW not found in the kit")
    product = 1.0
    for factor in area.group(1).split("*"):
        product *= float(factor)
    return product, float(side.group(1))


def subcircuit(path, name):
    text = open(path).read()
    block = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not block:
        raise BenchError(f"no subcircuit {name} in {path}")
    return block.group(0)


def capacitance(text, ends, area, side):
    """Sum of cap_cmim between the two nets, whole netlist lines joined."""
    total = 0.0
    for line in text.replace("\n+", " ").splitlines():
        fields = line.split()
        if "cap_cmim" not in fields or {fields[1], fields[2]} != set(ends):
            continue
        size = dict(field.split("=") for field in fields if "=" in field)
        width = float(size["w"].rstrip("u"))
        length = float(size["l"].rstrip("u"))
        total += area * width * length + 2 * side * (width + length)
    if total <= 0:
        raise BenchError(f"no capacitor between {ends[0]} and {ends[1]}")
    return total


def capacitors(run):
    area, side = cap_corner(run.header)
    first = subcircuit(run.netlist, "integ1")
    second = subcircuit(run.netlist, "integ2")
    return {"cs1": capacitance(first, ("cpr", "cpl"), area, side),
            "ci1": capacitance(first, ("vgn", "outp"), area, side),
            "cs2": capacitance(second, ("cpr", "cpl"), area, side),
            "ci2": capacitance(second, ("vgn", "outp"), area, side)}


#==============================================================================
# Decks
#==============================================================================
def kit_cell(header, name):
    """A standard cell that the listed blocks do not bring, from the kit's SPICE."""
    match = re.search(r"^\.lib\s+(\S+)/libs\.tech/ngspice/models/", open(header).read(), re.M | re.I)
    if not match:
        raise BenchError("header names no kit model path")
    return subcircuit(os.path.join(match.group(1), "libs.ref", "sg13g2_stdcell", "spice",
                                   "sg13g2_stdcell.spice"), name)


def kit_cells_missing(netlist, body):
    """Kit standard cells that a deck calls and neither the listed cells nor
    the deck define. The extracted blocks bring none of their own."""
    defined = set(re.findall(r"^\.subckt\s+(sg13g2_\w+)", open(netlist).read() + body, re.M | re.I))
    called = set(re.findall(r"\s(sg13g2_\w+)\s*$", body, re.M))
    return sorted(called - defined)


COMPARATOR_LOAD = """
.subckt comparator vss out
xmin     drain out  tail  vss   sg13_lv_nmos  w=2u  l=0.5u
vdrain   drain vss  0.6
vtail    tail  vss  0.15
cwout    out   vss  10f
.ends comparator
"""

SIDE = """
.subckt side vdd vss vicm vref vg feedback sample hold  wci=31.6u wcs=18.2u
xci      feedback vg     cap_cmim      w={wci}  l={wci}
xmreset  feedback vss vg  vss   sg13_lv_nmos  w=1u   l=0.13u
xmsum    vg    sample  top   vss  sg13_lv_nmos  w=1u   l=0.13u
xmvicm   top   hold    vicm  vss  sg13_lv_nmos  w=1u   l=0.13u
xcs      top   bottom  cap_cmim      w={wcs}  l={wcs}
rboot    bottom  vref  3k
cwvg     vg    vss  5f
cwtop    top   vss  3f
.ends side
"""

def second_opamp(text, *names):
    """The deck text with each named subcircuit repeated as NAME2 around ota2,
    the second integrator's opamp."""
    for name in names:
        block = re.search(rf"^\.subckt {name}\s.*?^\.ends {name}\n", text, re.M | re.S).group(0)
        copy = (block.replace(f".subckt {name} ", f".subckt {name}2 ")
                .replace(f".ends {name}", f".ends {name}2")
                .replace("  ota\n", "  ota2\n"))
        text = text.replace(block, block + "\n" + copy)
    return text


OPAMP_AC = second_opamp("""
*---- opamp with a DC servo -----------------------------------------------------
* The servos sit behind large inductors, so they set the operating point and are
* open at the measured frequencies. ecm stands for the settled CMFB charge.
.subckt openloop vdd vss vicm vocm ib drive outp outn p1 p1b p2 p2b
xdut     vdd vss vss ib inp inn outp outn vocm p1 p1b p2 p2b  ota
esp      servop  vicm  vol='-0.5*(v(outp)-v(outn))'
esn      servon  vicm  vol='0.5*(v(outp)-v(outn))'
lsp      servop  inp   1e9
lsn      servon  inn   1e9
ecm      servoc  vss   vol='max(0.1, min(0.8, 0.5*(v(outp)+v(outn)) - v(vocm) + v(xdut.vbn)))'
lcm      servoc  xdut.ctrl  1e9
etestp   testp   vss   drive  vss  0.5
etestn   testn   vss   drive  vss  -0.5
ctestp   testp   inp   1
ctestn   testn   inn   1
.ends openloop

*---- integrator network of one side --------------------------------------------
""" + SIDE + """
""" + COMPARATOR_LOAD + """
*---- one integrator in p2 --------------------------------------------------------
.subckt integrating vdd vss ib vicm vocm vrefp vrefn outp outn bop bon
+ wci=31.6u wcs=18.2u wload=15.76u
xdut     vdd vss vss ib inp inn outp outn vocm 0 vdd vdd 0  ota
xsidep   vdd vss vicm vrefp inp bon vdd 0  side  wci={wci} wcs={wcs}
xsiden   vdd vss vicm vrefn inn bop vdd 0  side  wci={wci} wcs={wcs}
xloadp   bop   vss   cap_cmim  w={wload}  l={wload}
xloadn   bon   vss   cap_cmim  w={wload}  l={wload}
esp      servop  vicm  vol='-0.5*(v(bop)-v(bon))'
esn      servon  vicm  vol='0.5*(v(bop)-v(bon))'
lsp      servop  inp   1e9
lsn      servon  inn   1e9
ecm      servoc  vss   vol='max(0.1, min(0.8, 0.5*(v(outp)+v(outn)) - v(vocm) + v(xdut.vbn)))'
lcm      servoc  xdut.ctrl  1e9
.ends integrating

*---- supplies and bias -----------------------------------------------------------
.param vz=1 iz=0
vdd      vdd   0  {vdd}
vocm     vocm  0  {0.53*vdd}
vicm     vicm  0  {0.25*vdd}
vrefp    vrefp 0  {vrefp}
vhi      hi    0  {vdd}
vdrive   drive 0  dc 0 ac 1
xref1    vdd   0  0  ib1  ib2  refcm1  refocm1  iref
xref2    vdd   0  0  iba  ibc  refcm2  refocm2  iref

*---- open loop at each integrator load ------------------------------------------
xfirst   vdd 0 vicm vocm ib1 drive o1p o1n  0  hi hi 0  openloop
xload1p  o1p   0  cap_cmim  w=27u     l=27u
xload1n  o1n   0  cap_cmim  w=27u     l=27u
xsecond  vdd 0 vicm vocm ib2 drive o2p o2n  hi 0  0  hi  openloop2
xload2p  o2p   0  cap_cmim  w=15.1u   l=15.1u
xload2n  o2n   0  cap_cmim  w=15.1u   l=15.1u
xcomp2p  0  o2p  comparator
xcomp2n  0  o2n  comparator

*---- loop gain of each integrator in p2 -------------------------------------------
xa  vdd 0 iba vicm vocm vrefp vrefp oap oan nap nan  integrating  wci=31.6u  wcs=18.2u   wload=15.76u
xc  vdd 0 ibc vicm vocm vrefp vrefp ocp ocn ncp ncn  integrating2 wci=25.77u wcs=12.85u  wload=1u
xcompcp  0 ncp  comparator
xcompcn  0 ncn  comparator

vinjap   bap  oap  dc 0 ac {vz/2}
vinjan   ban  oan  dc 0 ac {-vz/2}
vinjcp   bcp  ocp  dc 0 ac {vz/2}
vinjcn   bcn  ocn  dc 0 ac {-vz/2}
iinjap   0  bap  dc 0 ac {iz/2}
iinjan   0  ban  dc 0 ac {-iz/2}
iinjcp   0  bcp  dc 0 ac {iz/2}
iinjcn   0  bcn  dc 0 ac {-iz/2}
vsensap  bap  nap  0
vsensan  ban  nan  0
vsenscp  bcp  ncp  0
vsenscn  bcn  ncn  0

.control
set num_threads=1
ac dec 40 0.1 1e9
set voltage = $curplot
alterparam vz=0
alterparam iz=1
reset
ac dec 40 0.1 1e9
set current = $curplot

let gain1 = {$voltage}.v(o1p) - {$voltage}.v(o1n)
let gain2 = {$voltage}.v(o2p) - {$voltage}.v(o2n)
foreach k a c
  let tv = -({$voltage}.v(o{$k}p)-{$voltage}.v(o{$k}n))/({$voltage}.v(b{$k}p)-{$voltage}.v(b{$k}n))
  let ti = ({$current}.i(vinj{$k}p) - {$current}.i(vinj{$k}n))/({$current}.i(vsens{$k}p) - {$current}.i(vsens{$k}n))
  let loop_{$k} = (tv*ti - 1)/(tv + ti + 2)
end
let gain1_re = real(gain1)
let gain1_im = imag(gain1)
let gain2_re = real(gain2)
let gain2_im = imag(gain2)
let loop1_re = real(loop_a)
let loop1_im = imag(loop_a)
let loop2_re = real(loop_c)
let loop2_im = imag(loop_c)
set wr_singlescale
set wr_vecnames
wrdata opamp_ac.dat gain1_re gain1_im gain2_re gain2_im loop1_re loop1_im loop2_re loop2_im

noise v(o1p,o1n) vdrive dec 20 10 10meg
setplot previous
let noise_density = inoise_spectrum
wrdata opamp_noise.dat noise_density
.endc
""", "openloop", "integrating")

OPAMP_STEP = second_opamp("""
*---- each integrator in p2, bottom plates stepped ---------------------------------
* A step far beyond the output range, so the output slews and then clips.
""" + SIDE + COMPARATOR_LOAD + """
* With the sign-off options this deck stopped at its first step at slow and
* fast ('timestep too small' at 2 ps). With ota2 in it, reltol=1e-5 and 1e-6
* alone stopped at the first time point too, at typ and at slow, 0 C, and
* abstol=1e-14 took every stop away: typ, slow and fast at 0 and 70 C, each
* with four step levels 0.1 mV apart.
.option reltol=1e-5 abstol=1e-14

.subckt stepped vdd vss vicm vocm ib refp refn outp outn  wci=31.6u wcs=18.2u
xdut     vdd vss vss ib inp inn outp outn vocm 0 vdd vdd 0  ota
xsidep   vdd vss vicm refp inp outn vdd 0  side  wci={wci} wcs={wcs}
xsiden   vdd vss vicm refn inn outp vdd 0  side  wci={wci} wcs={wcs}
esp      servop  vicm  vol='-0.5*(v(outp)-v(outn))'
esn      servon  vicm  vol='0.5*(v(outp)-v(outn))'
lsp      servop  inp   1e9
lsn      servon  inn   1e9
ecm      servoc  vss   vol='max(0.1, min(0.8, 0.5*(v(outp)+v(outn)) - v(vocm) + v(xdut.vbn)))'
lcm      servoc  xdut.ctrl  1e9
.ends stepped

vdd      vdd   0  {vdd}
vocm     vocm  0  {0.53*vdd}
vicm     vicm  0  {0.25*vdd}
xref     vdd   0  0  ib1  ib2  refcm  refocm  iref
vstepp   refp  0  pwl(0 {0.5*vdd} 20n {0.5*vdd} 21n {0.5*vdd - 2.5})
vstepn   refn  0  pwl(0 {0.5*vdd} 20n {0.5*vdd} 21n {0.5*vdd + 2.5})

*---- first integrator into Cs2, second into the comparator -----------------------
xfirst   vdd 0 vicm vocm ib1 refp refn o1p o1n  stepped  wci=31.6u  wcs=18.2u
xload1p  o1p   0   cap_cmim  w=15.76u  l=15.76u
xload1n  o1n   0   cap_cmim  w=15.76u  l=15.76u
xsecond  vdd 0 vicm vocm ib2 refp refn o2p o2n  stepped2 wci=25.77u wcs=12.85u
xcomp2p  0  o2p  comparator
xcomp2n  0  o2n  comparator

.control
set num_threads=1
tran 0.1n 1.5u
let out1 = v(o1p) - v(o1n)
let out2 = v(o2p) - v(o2n)
set wr_singlescale
set wr_vecnames
wrdata opamp_step.dat out1 out2
.endc
""", "stepped")

OPAMP_DC = second_opamp("""
*---- each opamp in its integrator, output held by a DC servo ------------------------
* The servo drives the inputs so that the differential output follows vx. The
* input it needs is the opamp's error at that output. Each input stays within
* 0.1 V of vicm, because far outside its range the pair's junctions conduct and
* a second operating point appears. ecm stands for the settled CMFB charge, with
* enough gain to hold the output common mode within a few mV. The sweeps of vx
* and vy start at zero, so each follows the solution from the working point
* outwards, up and down.
""" + SIDE + """
.option reltol=1e-6

.subckt held vdd vss vicm vocm ib target outp outn  wci=31.6u wcs=18.2u
xdut     vdd vss vss ib inp inn outp outn vocm 0 vdd vdd 0  ota
xsidep   vdd vss vicm vss inp outn vdd 0  side  wci={wci} wcs={wcs}
xsiden   vdd vss vicm vss inn outp vdd 0  side  wci={wci} wcs={wcs}
esp      inp   vicm  vol='max(-0.1, min(0.1, -0.5*(v(outp)-v(outn)-v(target))))'
esn      inn   vicm  vol='max(-0.1, min(0.1, 0.5*(v(outp)-v(outn)-v(target))))'
ecm      servoc  vss   vol='max(0.1, min(0.8, 20*(0.5*(v(outp)+v(outn)) - v(vocm)) + v(xdut.vbn)))'
rcm      servoc  xdut.ctrl  1
.ends held

vdd      vdd   0  {vdd}
vocm     vocm  0  {0.53*vdd}
vicm     vicm  0  {0.25*vdd}
xref     vdd   0  0  ib1  ib2  refcm  refocm  iref
vx       x     0  0
vy       y     0  0
etarget  target  0  vol='v(x) - v(y)'

xfirst   vdd 0 vicm vocm ib1 target o1p o1n  held  wci=31.6u  wcs=18.2u
xsecond  vdd 0 vicm vocm ib2 target o2p o2n  held2 wci=25.77u wcs=12.85u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
""" + "".join(f"""dc {source} 0 1.4 5m
let out1 = v(o1p) - v(o1n)
let in1 = v(xfirst.inp) - v(xfirst.inn)
let out2 = v(o2p) - v(o2n)
let in2 = v(xsecond.inp) - v(xsecond.inn)
let common1 = 0.5*(v(o1p) + v(o1n)) - v(vocm)
let common2 = 0.5*(v(o2p) + v(o2n)) - v(vocm)
wrdata opamp_dc_{side}.dat out1 in1 out2 in2 common1 common2
""" for side, source in (("up", "vx"), ("down", "vy"))) + """.endc
""", "held")

SWITCH = """
*---- input switch of the first integrator ------------------------------------------
.param fraction = 0.5
.param level    = {vrefn + fraction*(vrefp - vrefn)}
.param itest    = 2u
.option trtol=1

vdd     vdd   0     {vdd}
vclk    clk   0     pulse(0 {vdd} 100n 2n 2n 478n 1u)
rclk    clk   clkr  50
xbufa   enb   clkr  vdd   0     sg13g2_inv_1
xbufb   en    enb   vdd   0     sg13g2_inv_1
vin     src   0     {level}
rin     src   a     50
xsw     vdd   0     en    a     b     bootsw
xcsa    b     0     cap_cmim  w=8.9u  l=8.9u
xcsb    b     0     cap_cmim  w=8.9u  l=8.9u
xcsc    b     0     cap_cmim  w=8.9u  l=8.9u
xcsd    b     0     cap_cmim  w=8.9u  l=8.9u
itest   b     0     pwl(0 0 1320n 0 1322n {itest} 1560n {itest} 1562n 0)

.control
set num_threads=1
let points = 7
let k = 0
while k < points
  let x = k/(points - 1)
  alterparam fraction = $&x
  reset
  tran 1n 1.6u
  let d = v(a) - v(b)
  meas tran level_v find v(a) at=1300n
  meas tran base find d at=1300n
  meas tran loaded find d at=1550n
  let ron_ohm = (loaded - base)/2e-6
  echo "level_v = $&level_v"
  echo "ron_ohm = $&ron_ohm"
  let k = k + 1
end
.endc
"""

COMPARATOR_SPAN   = 1e-3      # differential input, each side of zero
COMPARATOR_HALVES = 16        # bisection steps, a resolution of 31 nV


def comparator_body():
    """A bisection on each threshold: the level at which the comparator turns to
    1 after a 0, and to 0 after a 1. Each trial runs four cycles: -SPAN for a 0,
    the trial level up, +SPAN for a 1, the trial level down. The input steps
    400 ns before each rise of the clock."""
    levels = ["{-span}", "{up}", "{span}", "{down}"]
    points_p = [f"0 {{vcm + {levels[0]}/2}}"]
    points_n = [f"0 {{vcm - {levels[0]}/2}}"]
    for cycle in range(1, len(levels)):
        edge = cycle * 1000 - 390
        for moment, level in ((edge, levels[cycle - 1]), (edge + 2, levels[cycle])):
            points_p.append(f"{moment}n {{vcm + {level}/2}}")
            points_n.append(f"{moment}n {{vcm - {level}/2}}")
    return f"""
.param vcm  = {{0.53*vdd}}
.param span = {COMPARATOR_SPAN}
.param up   = 0
.param down = 0
vdd   vdd   0  {{vdd}}
vddl  vddl  0  {{vdd}}
vclk  clk_src  0  pulse(0 {{vdd}} 10n 2n 2n 478n 1u)
rclk  clk_src  clk  50
vinp  inp_src  0  pwl({"  ".join(points_p)})
vinn  inn_src  0  pwl({"  ".join(points_n)})
rinp  inp_src  inp  50
rinn  inn_src  inn  50
xdut  vdd 0 clk inp inn q qb  comp
cinp  inp  0  1p
cinn  inn  0  1p
xbs   bs    q   vddl  0      sg13g2_inv_1
xqn   qn    q   vddl  0      sg13g2_inv_1
xrn   rn    p2b q     vddl 0 sg13g2_nor2_1
vp2b  p2b   0  0
cwq   q     0  5f

.control
set num_threads=1
let low_up = -{COMPARATOR_SPAN}
let high_up = {COMPARATOR_SPAN}
let low_down = -{COMPARATOR_SPAN}
let high_down = {COMPARATOR_SPAN}
let k = 0
while k < {COMPARATOR_HALVES}
  let trial_up = (low_up + high_up)/2
  let trial_down = (low_down + high_down)/2
  alterparam up = $&trial_up
  alterparam down = $&trial_down
  reset
  tran 2n 4u
  meas tran supply find v(vdd) at=0.45u
  meas tran q0 find v(q) at=0.45u
  meas tran q1 find v(q) at=1.45u
  meas tran q2 find v(q) at=2.45u
  meas tran q3 find v(q) at=3.45u
  echo "trial = $&trial_up $&q1 $&trial_down $&q3 $&q0 $&q2 $&supply"
  if q1 > supply/2
    let high_up = trial_up
  else
    let low_up = trial_up
  end
  if q3 > supply/2
    let high_down = trial_down
  else
    let low_down = trial_down
  end
  let k = k + 1
end
.endc
"""


def modulator_body(cycles):
    stop = RELEASE + cycles * 1e-6 + 0.6e-6
    return f"""
.param xin={XIN}
.param vcm={{(vrefp + vrefn) / 2}}
.param vhalf={{xin * (vrefp - vrefn) / 2}}

vdd     vdd   0     {{vdd}}
vrp     vrp   0     {{vrefp}}
rrp     vrp   vrefp 50
vrn     vrn   0     {{vrefn}}
rrn     vrn   vrefn 50
vinp    xinp  0     {{vcm + vhalf}}
rinp    xinp  inp   50
vinn    xinn  0     {{vcm - vhalf}}
rinn    xinn  inn   50
vclk    clks  0     pulse(0 {{vdd}} 0 2n 2n 498n 1u)
rclk    clks  clk   50
vpd     pds   0     pwl(0 {{vdd}} {RELEASE * 1e9:.0f}n {{vdd}} {RELEASE * 1e9 + 2:.0f}n 0)
rpd     pds   pd    50

xdut    vdd   0     inp   inn   vrefp vrefn clk   pd    bs    dsm
xload   bsl   bs    vdd   0     sg13g2_inv_1

.save v(clk) v(bs) v(vdd) v(xdut.p1) v(xdut.p2) v(xdut.p1d)
.save v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)
.control
set num_threads=1
tran 10n {stop * 1e6:.2f}u
let clk = v(clk)
let bs = v(bs)
let vdd = v(vdd)
let p1 = v(xdut.p1)
let p1d = v(xdut.p1d)
let p2 = v(xdut.p2)
let o1 = v(xdut.o1p) - v(xdut.o1n)
let o2 = v(xdut.o2p) - v(xdut.o2n)
set wr_singlescale
set wr_vecnames
wrdata modulator.dat clk bs vdd p1 p1d p2 o1 o2
.endc
"""


CLOCK = """
*---- clock generator with the phase loads of dsm ----------------------------------
* The loads are the wire estimates of dsm with the gates of both integrators.
vdd     vdd   0     {vdd}
vclk    clks  0     pulse(0 {vdd} 0 2n 2n 498n 1u)
rclk    clks  clk   50
vpd     pd    0     0
vq      q     0     0
xclk    vdd   0     clk   pd    q     p1    p1b   p1d   p2    p2b   p2d   rp    rn    clkgen
cp1     p1    0     60f
cp1b    p1b   0     20f
cp1d    p1d   0     40f
cp2     p2    0     60f
cp2b    p2b   0     20f
cp2d    p2d   0     20f
crp     rp    0     40f
crn     rn    0     40f

* The width is read from the first rise of p2 after 2.2 us, so that the state
* the operating point leaves p2 in at the start does not matter
.control
set num_threads=1
tran 1n 5u
let half = v(vdd)[0]/2
meas tran width trig v(p2) val=$&half td=2.2u rise=1 targ v(p2) val=$&half td=2.2u fall=1
echo "p2_width = $&width"
.endc
"""


#==============================================================================
# Figures from the block runs
#==============================================================================
def table(run, name):
    return read_table(run.path(name))


def opamp_figures(run):
    ac = table(run, "opamp_ac.dat")
    frequency = column(ac, "frequency")
    result = {}
    for index in (1, 2):
        gain = column(ac, f"gain{index}_re") + 1j * column(ac, f"gain{index}_im")
        loop = column(ac, f"loop{index}_re") + 1j * column(ac, f"loop{index}_im")
        magnitude = np.abs(gain)
        result[f"gain{index}"] = float(np.interp(1.0, frequency, magnitude))
        result[f"unity{index}"] = unity(frequency, magnitude, f"opamp {index}")
        crossing = unity(frequency, np.abs(loop), f"loop {index}")
        phase = np.unwrap(np.angle(loop))
        result[f"crossover{index}"] = crossing
        result[f"margin{index}"] = 180 + math.degrees(
            np.interp(math.log(crossing), np.log(frequency), phase))
    noise = table(run, "opamp_noise.dat")
    frequency = column(noise, "frequency")
    density = column(noise, "noise_density")
    fine = np.geomspace(*BAND, 2000)
    in_band = np.trapezoid(np.interp(fine, frequency, density) ** 2, fine)
    floor = (frequency >= WHITE_HZ[0]) & (frequency <= WHITE_HZ[1])
    if not np.any(floor):
        raise BenchError("noise run does not reach the white floor")
    white = float(np.min(density[floor])) ** 2
    result["noise_band"] = in_band
    result["noise_white"] = white
    result["flicker_corner"] = max(0.0, (in_band / white - (BAND[1] - BAND[0]))
                                   / math.log(BAND[1] / BAND[0]))

    step = table(run, "opamp_step.dat")
    up = table(run, "opamp_dc_up.dat")
    down = table(run, "opamp_dc_down.dat")
    for index in (1, 2):
        result[f"slew{index}"] = slew(column(step, "time"), column(step, f"out{index}"), index)
        grid, needed = opamp_curve(up, down, index)
        result[f"curve{index}"] = (grid, needed)
        result[f"swing{index}"] = float(min(-grid[0], grid[-1]))
        result[f"knee{index}"] = knee(grid, needed)
    return result


def slew(moment, output, index):
    """Slew rate from a step that drives the output into its clip, between a
    quarter and three quarters of the final value."""
    final = output[-1]
    if abs(final) < 0.3:
        raise BenchError(f"opamp {index} step ended at {final:.3f} V, no clipping")
    early = crossings(moment, output / final, 0.25, rising=True)
    late = crossings(moment, output / final, 0.75, rising=True)
    if not len(early) or not len(late):
        raise BenchError(f"opamp {index} step does not cross a quarter and three quarters of its end")
    return 0.5 * abs(final) / (late[0] - early[0])


CURVE_STEP = 5e-3           # V, even output grid of the opamp curves


def opamp_curve(up, down, index):
    """Differential input that opamp index needs against its differential output,
    from the two DC sweeps that start at zero output and run outwards. Each sweep
    is kept while its output still moves outwards; the input is taken from its
    value at zero output and laid on an even output grid."""
    parts = []
    for sweep, sign in ((down, -1), (up, 1)):
        out = column(sweep, f"out{index}")
        needed = column(sweep, f"in{index}")
        if abs(out[0]) > 1e-3:
            raise BenchError(f"opamp {index} sweep starts at {out[0]:.4f} V, not at zero")
        stalled = np.nonzero(np.diff(sign * out) <= 1e-6)[0]
        stop = stalled[0] + 1 if len(stalled) else len(out)
        if stop < 10:
            raise BenchError(f"opamp {index} output does not follow its sweep")
        parts.append((out[:stop], needed[:stop]))
    out = np.concatenate((parts[0][0][::-1], parts[1][0][1:]))
    needed = np.concatenate((parts[0][1][::-1], parts[1][1][1:]))
    first = math.ceil(out[0] / CURVE_STEP)
    last = math.floor(out[-1] / CURVE_STEP)
    grid = np.arange(first, last + 1) * CURVE_STEP
    return grid, np.interp(grid, out, needed) - np.interp(0.0, out, needed)


def knee(grid, needed):
    """Smallest output, either way, at which the incremental gain has fallen by
    6 dB from its value at zero output."""
    gain = np.gradient(grid, needed)
    centre = int(np.argmin(np.abs(grid)))
    limits = []
    for indices in (range(centre, len(grid)), range(centre, -1, -1)):
        low = [k for k in indices if gain[k] < gain[centre] / 2]
        if not low:
            raise BenchError("opamp gain does not fall by 6 dB within its curve")
        limits.append(abs(grid[low[0]]))
    return float(min(limits))


def write_curve(path, grid, needed, note):
    with open(path, "w") as handle:
        handle.write(f"# {note}\n")
        for out, value in zip(grid, needed):
            handle.write(f"{out:.6f} {value:.9e}\n")


def unity(frequency, magnitude, what):
    above = np.nonzero(magnitude >= 1)[0]
    if len(above) == 0 or above[-1] + 1 >= len(magnitude) or magnitude[0] < 1:
        raise BenchError(f"{what} has no unity-gain crossing")
    index = above[-1]
    # log-log interpolation between the two points around the crossing
    fraction = math.log(magnitude[index]) / math.log(magnitude[index] / magnitude[index + 1])
    return float(math.exp(math.log(frequency[index])
                          + fraction * math.log(frequency[index + 1] / frequency[index])))


def switch_figures(values):
    level = np.array(values.get("level_v", []))
    resistance = np.array(values.get("ron_ohm", []))
    if len(level) < 3 or len(level) != len(resistance) or not np.all(resistance > 0):
        raise BenchError("switch deck gave no resistance over the range")
    slope, middle = np.polyfit(level - np.mean(level), resistance, 1)
    return {"ron": float(middle), "ron_slope": float(slope), "ron_max": float(resistance.max())}


def comparator_thresholds(log_text):
    """Offset and hysteresis from the bisection trials of comparator_body.

    Each trial line holds the level tried after a 0 and its decision, the level
    tried after a 1 and its decision, the two priming decisions and the supply.
    The thresholds lie between the last levels on either side of each bisection."""
    trials = re.findall(r"^trial = (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", log_text, re.M)
    if len(trials) != COMPARATOR_HALVES:
        raise BenchError(f"comparator deck gave {len(trials)} trials, {COMPARATOR_HALVES} expected")
    try:
        values = np.array(trials, dtype=float)
    except ValueError:
        raise BenchError("comparator deck gave a trial that is not a number")
    up, after_zero, down, after_one, primed_zero, primed_one, supply = values.T
    half = supply / 2
    if np.any(primed_zero > half) or np.any(primed_one < half):
        raise BenchError("comparator did not decide the priming levels")
    bounds = {}
    for name, level, decision in (("up", up, after_zero > half), ("down", down, after_one > half)):
        ones, zeros = level[decision], level[~decision]
        if not len(ones) or not len(zeros):
            raise BenchError(f"comparator threshold {name} lies outside the span")
        if ones.min() <= zeros.max():
            raise BenchError(f"comparator decisions {name} are not monotonic in the input")
        bounds[name] = (zeros.max(), ones.min())
    threshold_up = sum(bounds["up"]) / 2
    threshold_down = sum(bounds["down"]) / 2
    resolution = max(bounds["up"][1] - bounds["up"][0], bounds["down"][1] - bounds["down"][0])
    return {"comp_offset": (threshold_up + threshold_down) / 2,
            "comp_hysteresis": threshold_up - threshold_down,
            "comp_resolution": resolution}


def clock_figures(values):
    widths = values.get("p2_width", [])
    if len(widths) != 1 or not 400e-9 < widths[0] < 500e-9:
        raise BenchError(f"clock deck gave p2 widths {widths}")
    return {"p2_width": widths[0]}


def transistor_record(run):
    """Ones-density of the transistors over DENSITY_BITS bits from WAIT cycles
    after the release, the time of the first bit, and the integrator states of
    the same cycles for the one-step agreement."""
    data = table(run, "modulator.dat")
    moment = data["time"]
    if moment[-1] < RELEASE + (WAIT + DENSITY_BITS) * 1e-6:
        raise BenchError(f"modulator run stopped at {moment[-1] * 1e6:.2f} us")
    half = column(data, "vdd") / 2
    falls = crossings(moment, column(data, "clk") - half, 0.0, rising=False)
    samples = falls[falls > RELEASE + WAIT * 1e-6 - 0.5e-6][:DENSITY_BITS]
    if len(samples) < DENSITY_BITS:
        raise BenchError(f"only {len(samples)} bits in the modulator run")
    rows = agreement.states(data, samples[0], DENSITY_BITS)
    return float(np.mean(rows[:, 2])), samples[0], rows


#==============================================================================
# Model runs in Icarus
#==============================================================================
def overrides(parameters):
    def value(item):
        return f'"{item}"' if isinstance(item, str) and item.endswith(".txt") else item
    return ",\n    ".join(f".{name}({value(item)})" for name, item in parameters.items())


def testbench(run, parameters, body, tasks=""):
    """A bench around dsm_model fed with the DC input at XIN, with the body as its
    initial block after the input is set."""
    return f"""`timescale 1ns/1ps
module bench;
  logic clk = 1'b1, pd = 1'b1, bs;
  real inp, inn, vcm, amplitude;
  integer bitfile, densityfile, statefile, predictfile, ones;

  dsm_model #(
    {overrides(parameters)}
  ) dut (.clk(clk), .pd(pd), .inp(inp), .inn(inn), .bs(bs));

  always #500 clk = ~clk;
{tasks}
  initial begin
    vcm = {(run.vrefp + run.vrefn) / 2};
    inp = vcm + {XIN * (run.vrefp - run.vrefn) / 2};
    inn = vcm - {XIN * (run.vrefp - run.vrefn) / 2};
{body}
    $finish;
  end
endmodule
"""


def density_body(first_bit_time):
    """The DC density, released like the transistor run. The first model bit is
    read at the same clock fall as the first transistor bit."""
    wait = int(round((first_bit_time - RELEASE) / 1e-6 - 0.5))
    return f"""    #{RELEASE * 1e9:.0f};
    pd = 1'b0;
    ones = 0;
    repeat ({wait}) @(negedge clk);
    for (int n = 0; n < {DENSITY_BITS}; n++) begin
      @(negedge clk);
      #1;
      ones += bs;
    end
    densityfile = $fopen("model_density.txt", "w");
    $fwrite(densityfile, "%0d %0d\\n", ones, {DENSITY_BITS});
    $fclose(densityfile);"""


TONE_TASK = """
  // the input is set at each rise, half a cycle before it is sampled
  task automatic record(input real level, input real tone_bin, input integer length,
                        input integer bits);
    real phase;
    amplitude = FULL_SCALE * (10.0 ** (level / 20.0));
    pd = 1'b1;
    repeat (2) @(negedge clk);
    pd = 1'b0;
    for (int n = -WARMUP; n < bits; n++) begin
      @(posedge clk);
      #1;
      phase = 2.0 * 3.14159265358979 * tone_bin * (n + 0.5) / length;
      inp = vcm + amplitude / 2.0 * $sin(phase);
      inn = vcm - amplitude / 2.0 * $sin(phase);
      @(negedge clk);
      #1;
      if (n >= 0) $fwrite(bitfile, "%0d", bs);
    end
  endtask
"""


def tone_task(run):
    return (TONE_TASK.replace("FULL_SCALE", f"{run.vrefp - run.vrefn}")
            .replace("WARMUP", str(WARMUP)))


def tone_body(name, label, level, tone_bin, length, bits):
    """One tone record of bits, a line of the bit file name: the label, then
    the bits."""
    return f"""    bitfile = $fopen("{name}", "w");
    $fwrite(bitfile, "{label} ");
    record({level:.2f}, {tone_bin}, {length}, {bits});
    $fwrite(bitfile, "\\n");
    $fclose(bitfile);"""


# One step ahead: at each rise of the clock, where the model has just ended a
# p2, the bench reads the model's outputs, then sets its integrators to the
# transistors' outputs at the end of the same p2 and its bit to the
# transistors' decision. The next p1 and p2 then start from the transistors'
# own state.
STEP_BODY = """    statefile = $fopen("agreement_states.txt", "r");
    predictfile = $fopen("agreement_model.txt", "w");
    if (statefile == 0) $fatal(1, "no agreement_states.txt");
    #RELEASE_NS;
    pd = 1'b0;
    begin : steps
      string line;
      real v1, v2, previous;
      integer decision, count;
      count = 0;
      previous = 0.0;
      while ($fgets(line, statefile)) begin
        if (line.len() == 0 || line[0] == "#") continue;
        if ($sscanf(line, "%f %f %d", v1, v2, decision) != 3) $fatal(1, "bad state %s", line);
        @(posedge clk);
        #1;
        if (count > 0) $fwrite(predictfile, "%.9e %.9e\\n", dut.v1, dut.v2);
        #1;
        dut.v1 = v1;
        dut.v2 = v2;
        dut.held1 = previous;
        dut.held2 = previous;
        dut.bs = decision;
        previous = decision ? HALF_REF : -HALF_REF;
        count = count + 1;
      end
    end
    $fclose(predictfile);"""


def step_body(run):
    return (STEP_BODY.replace("RELEASE_NS", f"{RELEASE * 1e9:.0f}")
            .replace("HALF_REF", f"{(run.vrefp - run.vrefn) / 2}"))


SINE_TASK = """
  // The input is set at each rise of the clock to its value at the next fall,
  // where p1 samples it, and the bit is read at each fall, as on transistors.
  // shift moves the tone's start by whole cycles, to draw another trajectory of
  // the same loop with its noise off.
  task automatic sine_record(input real level, input real tone_hz, input integer bits,
                             input real shift);
    real moment;
    amplitude = FULL_SCALE * (10.0 ** (level / 20.0));
    moment = 0.5e-6 + shift;
    inp = vcm + amplitude / 2.0 * $sin(2.0 * 3.14159265358979 * tone_hz * moment);
    inn = vcm - amplitude / 2.0 * $sin(2.0 * 3.14159265358979 * tone_hz * moment);
    #RELEASE_NS;
    pd = 1'b0;
    for (int n = 0; n < bits; n++) begin
      @(negedge clk);
      #1;
      $fwrite(bitfile, "%0d", bs);
      @(posedge clk);
      moment = $realtime * 1.0e-9 + 0.5e-6 + shift;
      inp = vcm + amplitude / 2.0 * $sin(2.0 * 3.14159265358979 * tone_hz * moment);
      inn = vcm - amplitude / 2.0 * $sin(2.0 * 3.14159265358979 * tone_hz * moment);
    end
  endtask
"""


def sine_body(name, label, level, tone_hz, bits, shift=0):
    return f"""    bitfile = $fopen("{name}", "w");
    $fwrite(bitfile, "{label} ");
    sine_record({level:.2f}, {tone_hz}, {bits}, {shift * 1e-6:.1e});
    $fwrite(bitfile, "\\n");
    $fclose(bitfile);"""


def sine_records(run, parameters, count):
    """The sine record of benches/sine.sp on the model, count times with its
    noise off, the tone started 0 to count - 1 cycles late, and count times with
    its noise on, each with a seed of its own. Returns the two bit files."""
    task = (SINE_TASK.replace("FULL_SCALE", f"{run.vrefp - run.vrefn}")
            .replace("RELEASE_NS", f"{sine.RELEASE * 1e9:.0f}"))
    quiet = dict(parameters, thermal_noise="1'b0", opamp_density="0.0")
    jobs, parts = [], {"quiet": [], "seeds": []}
    for k in range(count):
        name = f"model_sine_quiet{k}"
        jobs.append((name, testbench(run, quiet, sine_body(
            name + ".txt", f"quiet{k}", sine.LEVEL_DBFS, sine.TONE_HZ, sine.RECORD_CYCLES, k), task)))
        parts["quiet"].append(name)
        seed = run.seed + k
        name = f"model_sine_seed{seed}"
        jobs.append((name, testbench(run, dict(parameters, seed=seed), sine_body(
            name + ".txt", f"seed{seed}", sine.LEVEL_DBFS, sine.TONE_HZ, sine.RECORD_CYCLES), task)))
        parts["seeds"].append(name)
    icarus(run, jobs)
    files = []
    for kind, names in parts.items():
        files.append(run.path(f"model_sine_{kind}.txt"))
        with open(files[-1], "w") as joined:
            for name in names:
                try:
                    joined.write(open(run.path(name + ".txt")).read())
                except OSError:
                    raise BenchError(f"model wrote no sine record {name}")
    return files


def icarus(run, jobs):
    """Compile and run each (name, bench text) in Icarus, side by side."""
    processes = []
    for name, text in jobs:
        with open(run.path(name + ".sv"), "w") as handle:
            handle.write(text)
        build = subprocess.run(["iverilog", "-g2012", "-o", name + ".vvp", name + ".sv", MODEL],
                               cwd=run.folder, capture_output=True, text=True)
        if build.returncode != 0:
            raise BenchError(f"iverilog failed on {name}: {build.stderr.strip()}")
    for name, _ in jobs:
        with open(run.path(name + ".log"), "w") as log:
            processes.append((name, subprocess.Popen(["vvp", "-n", name + ".vvp"], cwd=run.folder,
                                                     stdout=log, stderr=subprocess.STDOUT)))
    failed = [name for name, process in processes if process.wait() != 0]
    for name, _ in jobs:
        if "FATAL" in open(run.path(name + ".log")).read():
            failed.append(name)
    if failed:
        raise BenchError(f"vvp failed on {', '.join(sorted(set(failed)))}")


def run_model(run, parameters, first_bit_time):
    """The DC density and each tone record are separate Icarus runs, each with a
    seed of its own, run side by side; the records are then joined into
    model_bits.txt."""
    jobs = [("model_density", testbench(run, parameters, density_body(first_bit_time)))]
    for index, level in enumerate(LEVELS):
        seeded = dict(parameters, seed=parameters["seed"] + 1 + index)
        body = tone_body(f"model_bits_{index}.txt", f"{level:.1f}", level,
                         spectrum.TONE_BIN, spectrum.RECORD, spectrum.RECORD)
        jobs.append((f"model_level{index}", testbench(run, seeded, body, tone_task(run))))
    icarus(run, jobs)
    try:
        ones, bits = (int(field) for field in open(run.path("model_density.txt")).read().split())
    except (OSError, ValueError):
        raise BenchError("model wrote no density")
    if bits != DENSITY_BITS:
        raise BenchError(f"model density over {bits} bits")
    with open(run.path("model_bits.txt"), "w") as joined:
        for index in range(len(LEVELS)):
            try:
                joined.write(open(run.path(f"model_bits_{index}.txt")).read())
            except OSError:
                raise BenchError(f"model wrote no record {index}")
    return ones / bits, spectrum.read_records(run.path("model_bits.txt"))


def one_step(run, parameters, rows, note):
    """RMS step errors of the model, noise off, started at each cycle from the
    transistor states rows, in % of full scale for each integrator."""
    agreement.write_states(run.path("agreement_states.txt"), rows, note)
    quiet = dict(parameters, thermal_noise="1'b0", opamp_density="0.0")
    icarus(run, [("model_agreement", testbench(run, quiet, step_body(run)))])
    predictions = agreement.read_predictions(run.path("agreement_model.txt"), len(rows))
    return agreement.step_errors(rows, predictions)


def write_parameters(path, parameters, note):
    with open(path, "w") as handle:
        handle.write(f"# {note}\n")
        for name, value in parameters.items():
            handle.write(f"{name} {value}\n")


def read_parameters(path):
    parameters = {}
    with open(path) as handle:
        for line in handle:
            if line.startswith("#") or not line.strip():
                continue
            name, value = line.split()
            parameters[name] = int(value) if name == "seed" else value
    return parameters


#==============================================================================
# Bench
#==============================================================================
def characterise(run):
    """Block figures at the corner: capacitors, opamps, switch and comparator."""
    caps = capacitors(run)
    run.deck("opamp_ac", "ota gain, bandwidth, loop margin and noise for the model bench",
             OPAMP_AC)
    run.spice("opamp_ac")
    run.deck("opamp_step", "ota slew in each integrator for the model bench", OPAMP_STEP)
    run.spice("opamp_step")
    run.deck("opamp_dc", "ota input against output in each integrator for the model bench",
             OPAMP_DC)
    run.spice("opamp_dc")
    opamp = opamp_figures(run)

    run.deck("switch", "bootsw resistance over the input range for the model bench", SWITCH)
    switch = switch_figures(run.spice("switch"))

    run.deck("comparator", "comp offset and hysteresis for the model bench", comparator_body())
    run.spice("comparator")
    comparator = comparator_thresholds(open(run.path("comparator.log")).read())

    run.deck("clock", "clkgen phase widths for the model bench", CLOCK)
    clock = clock_figures(run.spice("clock"))
    return caps, opamp, switch, comparator, clock


def model_parameters(run, caps, opamp, switch, comparator, clock):
    """The model's parameters at the corner, with the opamp curves written to
    curve1.txt and curve2.txt in the run folder."""
    for index in (1, 2):
        grid, needed = opamp[f"curve{index}"]
        write_curve(run.path(f"curve{index}.txt"), grid, needed,
                    f"opamp {index} input against output, written by benches/model.py "
                    f"at {run.corner}")
    beta1 = opamp["crossover1"] / opamp["unity1"]
    beta2 = opamp["crossover2"] / opamp["unity2"]
    parameters = {
        "cs1": caps["cs1"], "ci1": caps["ci1"], "cs2": caps["cs2"], "ci2": caps["ci2"],
        "cp1": max(0.0, caps["ci1"] / beta1 - caps["ci1"] - caps["cs1"]),
        "cp2": max(0.0, caps["ci2"] / beta2 - caps["ci2"] - caps["cs2"]),
        "vrefp": run.vrefp, "vrefn": run.vrefn,
        "unity1_hz": opamp["unity1"], "unity2_hz": opamp["unity2"],
        "slew1": opamp["slew1"], "slew2": opamp["slew2"],
        "curve1": "curve1.txt", "curve2": "curve2.txt",
        "gap_ns": 500.0 - clock["p2_width"] * 1e9,
        "ron": switch["ron"], "ron_slope": switch["ron_slope"],
        "thermal_noise": "1'b1", "temperature": run.temp,
        "opamp_density": math.sqrt(opamp["noise_white"]),
        "flicker_corner": opamp["flicker_corner"],
        "seed": run.seed,
        "comp_offset": comparator["comp_offset"],
        "comp_hysteresis": comparator["comp_hysteresis"],
    }
    return {name: (f"{value:.6e}" if isinstance(value, float) else value)
            for name, value in parameters.items()}


def print_blocks(run, caps, opamp, switch, comparator, clock):
    print_figure("cs1_pf", caps["cs1"] * 1e12)
    print_figure("ci1_pf", caps["ci1"] * 1e12)
    print_figure("cs2_pf", caps["cs2"] * 1e12)
    print_figure("ci2_pf", caps["ci2"] * 1e12)
    for index in (1, 2):
        print_figure(f"opamp{index}_gain_db", 20 * math.log10(opamp[f"gain{index}"]))
        print_figure(f"opamp{index}_unity_mhz", opamp[f"unity{index}"] / 1e6)
        print_figure(f"loop{index}_crossover_mhz", opamp[f"crossover{index}"] / 1e6)
        print_figure(f"loop{index}_pm_deg", opamp[f"margin{index}"])
        print_figure(f"opamp{index}_slew_v_per_us", opamp[f"slew{index}"] / 1e6)
        print_figure(f"opamp{index}_swing_v", opamp[f"swing{index}"])
        print_figure(f"opamp{index}_knee_v", opamp[f"knee{index}"])
    print_figure("opamp_white_nv", math.sqrt(opamp["noise_white"]) * 1e9)
    print_figure("opamp_flicker_corner_hz", opamp["flicker_corner"])
    print_figure("ron_mid_kohm", switch["ron"] / 1e3)
    print_figure("ron_slope_kohm_per_v", switch["ron_slope"] / 1e3)
    print_figure("comp_offset_mv", comparator["comp_offset"] * 1e3)
    print_figure("comp_hysteresis_mv", comparator["comp_hysteresis"] * 1e3)
    print_figure("comp_resolution_mv", comparator["comp_resolution"] * 1e3)
    print_figure("p2_width_ns", clock["p2_width"] * 1e9)

    # noise budget referred to the input, in band (estimates from .noise)
    share = (BAND[1] - BAND[0]) / (1e6 / 2)
    ktc = 4 * BOLTZMANN * (run.temp + 273.15) / caps["cs1"] * share
    crossover = opamp["crossover1"]
    thermal = opamp["noise_white"] * math.pi / 2 * crossover * share
    flicker = opamp["noise_white"] * opamp["flicker_corner"] * math.log(BAND[1] / BAND[0])
    print_figure("ktc_noise_v2", ktc)
    print_figure("opamp_thermal_v2", thermal)
    print_figure("opamp_flicker_v2", flicker)


def cpu_seconds():
    now = os.times()
    return now.children_user + now.children_system + now.user + now.system


def main():
    run = Run()
    begin = cpu_seconds()

    # the long transistor run goes first, beside the block decks
    run.deck("modulator", "dsm ones-density at a quarter of full scale for the model bench",
             modulator_body(WAIT + DENSITY_BITS))
    modulator = run.start("modulator")
    try:
        blocks = characterise(run)
    except BaseException:
        modulator.kill()
        raise
    parameters = model_parameters(run, *blocks)
    write_parameters(run.path("model_parameters.txt"), parameters,
                     f"model parameters, written by benches/model.py at {run.corner}")
    run.finish("modulator", modulator)
    density_transistors, first_bit, rows = transistor_record(run)
    density_model, records = run_model(run, parameters, first_bit)
    step1, step2 = one_step(run, parameters, rows,
                            f"transistor outputs at the end of each p2 and the next bit, "
                            f"written by benches/model.py at {run.corner}")

    print_blocks(run, *blocks)

    # model against transistors, and the spectrum
    figures = []
    for level, bits in records:
        sndr, measured = spectrum.analyse(spectrum.bipolar(bits))
        print(f"level {level:6.1f} dBFS: measured {measured:7.2f} dBFS, sndr {sndr:6.2f} dB")
        print_figure(f"sndr_db_at_{abs(level):.0f}_dbfs", sndr)
        figures.append((level, sndr))
    best, level = spectrum.peak(figures)
    print_figure("peak_level_dbfs", level)
    print_figure("sndr_peak_db", best)
    print_figure("density_transistors", density_transistors)
    print_figure("density_model", density_model)
    print_figure("density_error", abs(density_model - density_transistors))
    print_figure("step_error1_pct", step1)
    print_figure("step_error2_pct", step2)
    print_figure("step_error_pct", max(step1, step2))
    print_figure("cpu_s", cpu_seconds() - begin)


SINE_SEEDS = 24


def main_sine():
    """The model with the sine input of benches/sine.sp at the corner, with the
    block figures of the same corner: the record with its noise off, the median
    and spread of SINE_SEEDS such records with the tone started later, and those
    of SINE_SEEDS records with their noise on, each with a seed of its own."""
    run = Run()
    begin = cpu_seconds()
    blocks = characterise(run)
    parameters = model_parameters(run, *blocks)
    print_blocks(run, *blocks)
    quiet, seeded = sine_records(run, parameters, SINE_SEEDS)
    results = [sine.fit(bits) for _, bits in sine.read_records(quiet)]
    for name, value in results[0].items():
        print_figure(f"quiet_{name}", value)
    for name, value in sine.spread(results).items():
        print_figure(f"quiet_{name}", value)
    results = [sine.fit(bits) for _, bits in sine.read_records(seeded)]
    for name, value in sine.spread(results).items():
        print_figure(name, value)
    print_figure("cpu_s", cpu_seconds() - begin)


def command():
    modes = {(): main, ("--sine",): main_sine}
    mode = modes.get(tuple(sys.argv[1:]))
    if mode is None:
        raise BenchError("usage: model.py [--sine]")
    mode()


if __name__ == "__main__":
    main_guard(command)
