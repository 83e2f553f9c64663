"""Model bench at the default trim code 3 (trim.DEFAULT_CODE, as the hold bench): every block
parameter of the settling model simulated at the corner, the model's figures, and the transistor
step that the model's settling time is held against. Run by signoff as a command bench."""

import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import model  # noqa: E402
import trim  # noqa: E402
from measure import amplifier, hold_figures, loop_figures, loopgain, model_inputs  # noqa: E402
from measure.noise import integrate_rms  # noqa: E402
from measure.wave import MeasureError, figure, read, read_values, replace_once, run_folder, supply_voltage  # noqa: E402
from sizing import spice  # noqa: E402

CODE = trim.DEFAULT_CODE
PERIOD = 50e-9
SOURCE_OHMS = 50.0
STEP = 0.5
TOLERANCE = 0.5e-3
WARMUP = 200e-9
OFFSET_AFTER = 200e-9
OFFSET_STEP = 20e-12

# switch run: levels about vdd/2, 10 mV across each switch either way, windows late in the
# second track and the second hold
LEVELS = (-0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3)
ACROSS = 0.01
SIDES = (("forward", 1), ("reverse", -1))
FLIP_LEVEL = 0.25
TRACK_WINDOW = (88e-9, 97e-9)
HOLD_WINDOW = (65e-9, 73e-9)
HOLD_EDGE_AFTER = 40e-9
RAMP_WINDOW = (20e-9, 80e-9)

# beta from the loop gain over the open-loop gain, above the DC-state paths and below crossover
BETA_BAND = (3e6, 30e6)
NOISE_BAND = (1e3, 1e10)

# ngspice runs at once, one thread each, every run in a folder of its own; the fault that reruns
# this bench at every corner waits for its longest run, not for their sum
WORKERS = min(3, len(os.sched_getaffinity(0)))

# slew run: amplifier inputs stepped +-0.2 V per side in a long hold, the output timed through
# +-0.25 V differential, where every stage is still in saturation
SLEW_STEP = 0.2
SLEW_BAND = 0.25
SLEW_WINDOWS = {"rise": (25e-9, 50e-9), "fall": (50e-9, 75e-9)}


def deck(body, **params):
    """A run deck: signoff's models and cells, then the body with its includes resolved."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    overrides = "".join(f".param {key}={value}\n" for key, value in params.items())
    return f"* model run\n{header}\n{cells}\n{body.replace('$ROOT', str(ROOT))}\n{overrides}.end\n"


def bench_text(name):
    """A project deck without its title line, its .end and its control section."""
    text = (ROOT / "benches" / name).read_text().partition("\n")[2]
    netlist, found, _ = text.partition("\n.control\n")
    if not found:
        raise MeasureError(f"benches/{name} has no control section")
    return netlist + "\n"


CAPS_PORTS = ("sump", "sumn", "platep", "platen", "vcmi", "p1ab", "vss")


def caps_instance(name, cells, **nets):
    """An instance of the fa_caps leaf, its nets given by port name and placed in the port order
    of the subcircuit that signoff simulates (schematic or extracted)."""
    found = [line.split()[2:] for line in cells.splitlines()
             if [word.lower() for word in line.split()[:2]] == [".subckt", "fa_caps"]]
    if len(found) != 1:
        raise MeasureError(f"the simulated netlist has {len(found)} subcircuits fa_caps")
    ports = [port.lower() for port in found[0]]
    if sorted(ports) != sorted(CAPS_PORTS) or sorted(nets) != sorted(CAPS_PORTS):
        raise MeasureError(f"fa_caps has the ports {' '.join(ports)}, and the bench joins {' '.join(sorted(nets))}")
    return f"{name} {' '.join(nets[port] for port in ports)} fa_caps"


# switch run

def level_name(offset):
    if offset == 0:
        return "cm"
    return f"cm_{'plus' if offset > 0 else 'minus'}_{abs(offset):.2f}".replace(".", "p") + "v"


def switch_body(cells):
    probes = [f"v{side}{k}" for k in range(len(LEVELS)) for side, _ in SIDES]
    probes += [f"v{kind}{side}" for kind in ("flip", "reset") for side, _ in SIDES]
    lines = [
        ".include $ROOT/circuits/sha.spice",
        ".include $ROOT/benches/common/supply.spice",
        ".include $ROOT/benches/common/sha_fixture.spice",
        "",
        "* clocks, bias and the common-mode blocks on the clocks, as in the top level",
        "xclock ph1 ph1a ph2 p1 p1b p1a p1ab p2 p2b vdd 0 clkbuf",
        "xbias iref trim0 trim1 trim2 itail1 itail2 en1 en1b en2 en2b en4 en4b vcmi vref1 vcmo vb1 vb23 vdd 0 bias",
        "rtail1 itail1 0 20k",
        "rtail2 vdd itail2 20k",
        "xcmfb1 vref1 vref1 vb1 vref1 vb1 p1 p1b p2 p2b vdd 0 cmfb1",
        "xcmfb23 outp outn cm23 vcmo vb23 p1 p1b p2 p2b vdd 0 cmfb23",
        "xwires vref1 vref1 vb1 cm23 p1 p1b p1a p1ab p2 p2b vcmi vref1 vcmo itail1 itail2 0 sha_wires",
        "",
        "* input switches in track, each level twice, with 10 mV across either way",
    ]
    for k, offset in enumerate(LEVELS):
        lines.append(f"vlevel{k} level{k} 0 {{vdd/2{offset:+.3f}}}")
        for side, sign in SIDES:
            lines += [f"v{side}{k} {side}{k} 0 {{vdd/2{offset + sign * ACROSS:+.4f}}}",
                      f"xinput{side}{k} level{k} {side}{k} p1 p1b vdd 0 bootsw"]
    lines += [
        "",
        "* output equaliser between the held outputs",
        "vequalp outp 0 {vdd/2+0.005}",
        "vequaln outn 0 {vdd/2-0.005}",
        "xequalp outp outn p1 p1b vdd 0 bootsw",
        "xequaln outn outp p1 p1b vdd 0 bootsw",
        "",
        "* flip switches from a plate, for the turn-on at the hold edge",
        f"vplate plate 0 {{vdd/2+{FLIP_LEVEL}}}",
    ]
    for side, sign in SIDES:
        lines += [f"vflip{side} flip{side} 0 {{vdd/2+{FLIP_LEVEL + sign * ACROSS:.4f}}}",
                  f"xflip{side} plate flip{side} p2 p2b vdd 0 bootsw"]
    lines += [
        "",
        "* summing-node resets, 10 mV above vcmi on the p side and below it on the n side, each",
        "* plate tied to its summing node so that the capacitors carry no current",
        "ereference reference 0 vcmi 0 1",
    ]
    for side, sign in SIDES:
        lines.append(f"vreset{side} reset{side} reference {sign * ACROSS}")
    lines += [
        caps_instance("xreset", cells, sump="resetforward", sumn="resetreverse", platep="resetforward",
                      platen="resetreverse", vcmi="reference", p1ab="p1ab", vss="0"),
        "",
        "* p-side sampling capacitor on a voltage ramp at its plate, every other port grounded",
        "* The current is taken where it leaves the summing node, so that a drawn plate's own load to",
        "* ground is not counted, and the reset gates stay off the clock, whose edges a second load",
        "* would move.",
        "vramp ramp 0 pwl(0 {vdd/2-0.3} 10n {vdd/2-0.3} 90n {vdd/2+0.3})",
        "vsense sense 0 0",
        caps_instance("xsample", cells, sump="sense", sumn="0", platep="ramp", platen="0", vcmi="0",
                      p1ab="0", vss="0"),
        ".option method=gear reltol=1e-4",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(ph2) v(ramp) i(vsense) " + " ".join(f"i({name})" for name in probes),
        # a 50 ps step moved the resistances by 0.01% and the delay by 0.6 ps from a 20 ps one
        "tran 5p 100n 0 50p",
        "let ramp_current = i(vsense)",
    ]
    lines += [f"let {name[1:]} = -i({name})" for name in probes]
    lines += ["wrdata switches.txt v(ph2) v(ramp) ramp_current " + " ".join(name[1:] for name in probes),
              ".endc"]
    return "\n".join(lines) + "\n"


def switches(folder, vdd):
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    spice.run(deck(switch_body(cells), code=CODE), folder / "switches", name="switches", timeout=1800)
    names = ["v(ph2)", "v(ramp)", "ramp_current"]
    names += [f"{side}{k}" for k in range(len(LEVELS)) for side, _ in SIDES]
    names += [f"{kind}{side}" for kind in ("flip", "reset") for side, _ in SIDES]
    table = read(folder / "switches" / "switches.txt", ["time"] + names)
    t = table["time"]

    def resistance_of(forward, reverse, window):
        return model_inputs.on_resistance(t, table[forward], table[reverse], ACROSS, *window)

    levels = [vdd / 2 + offset for offset in LEVELS]
    resistance = [resistance_of(f"forward{k}", f"reverse{k}", TRACK_WINDOW) for k in range(len(LEVELS))]
    reset = resistance_of("resetforward", "resetreverse", TRACK_WINDOW)
    flip = resistance_of("flipforward", "flipreverse", HOLD_WINDOW)
    flip_current = [(a - b) / 2 for a, b in zip(table["flipforward"], table["flipreverse"])]
    delay = model_inputs.turn_on_delay(t, table["v(ph2)"], vdd / 2, flip_current, ACROSS / flip,
                                       after=HOLD_EDGE_AFTER)
    capacitance = model_inputs.ramp_capacitance(t, table["v(ramp)"], table["ramp_current"], *RAMP_WINDOW)
    return levels, resistance, reset, flip, delay, capacitance


# loop gain, open loop and slewing, noise

def loop(folder):
    spice.run(deck(loop_figures.single_code_body(CODE)), folder / "loop", name="loop", timeout=3600)
    frequency, gain = loop_figures.loop_gain(folder / "loop", CODE)
    margin = loopgain.phase_margin(frequency, gain)[0]
    return margin, frequency, gain


def slew_source(sign):
    points = [(0, 0), (2e-9, 0), (2.15e-9, -1), (25e-9, -1), (25.15e-9, 1), (50e-9, 1), (50.15e-9, -1)]
    return "pwl(" + " ".join(f"{t:.6g} {sign * value * SLEW_STEP:.3g}" for t, value in points) + ")"


# DC sweep: a loop of the bench, open above a millihertz, holds the output at each level
STATIC_LOOP = """
.param close=0
vlevel level 0 dc 0
eshort short 0 vol='v(level) - v(outp) + v(outn)'
rslow short slow 1g
cslow slow 0 1
einp ampp_dc 0 vol='v(xdut.vcmi) + close*0.5*v(slow)'
einn ampn_dc 0 vol='v(xdut.vcmi) - close*0.5*v(slow)'
"""
STATIC_LEVELS = (-0.65, 0.65, 0.05)
STATIC_MISS = 5e-3

OPEN_LOOP_CONTROL = f"""
.control
set wr_singlescale
set wr_vecnames
alterparam vstep = 0
reset
ac dec 20 100 20g
let gain = v(outp) - v(outn)
wrdata ol.txt gain
destroy all

alterparam close = 1
reset
dc vlevel {STATIC_LEVELS[0]} {STATIC_LEVELS[1]} {STATIC_LEVELS[2]}
let vout = v(outp) - v(outn)
let vid = v(ampp) - v(ampn)
wrdata static.txt vout vid
destroy all
$AMPLIFIER
alterparam close = 0

* slewing: the clocks held in hold for 99 ns
* A 50 ps step moved the slew rates by 0.04% from a 20 ps one at tt and ss_hot.
alterparam period = 200n
reset
save outp outn
tran 10p 75n 0 50p
let vout = v(outp) - v(outn)
wrdata slew.txt vout
.endc
"""


def open_loop_body():
    body = bench_text("ol.spice")
    body = replace_once(body, r"^einp ampp_dc 0 xdut\.vcmi 0 1\neinn ampn_dc 0 xdut\.vcmi 0 1$",
                        STATIC_LOOP.strip(), "benches/ol.spice")
    body = replace_once(body, r"^(vacp ampp ampp_dc dc 0 ac 0\.5)$", rf"\1 {slew_source(1)}", "benches/ol.spice")
    body = replace_once(body, r"^(vacn ampn ampn_dc dc 0 ac -0\.5)$", rf"\1 {slew_source(-1)}", "benches/ol.spice")
    return body + OPEN_LOOP_CONTROL


# The amplifier's half circuits are taken where the step settles, at the held level of the
# positive step, and the two halves averaged, since one sits 0.25 V above the common mode and the
# other as far below it.
PROBES_PER_LINE = 40


def amplifier_control(text):
    """Control lines for the operating point at the held level, printing every value that the
    half-circuit figures read, and the netlist and names to read them with."""
    netlist = amplifier.flatten(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    nets, prefix = amplifier.instance_path(text, ["xdut", "xota"])
    names = amplifier.probes(netlist, nets, prefix)
    lines = ["reset", f"alter vlevel dc = {STEP}", "op"]
    for start in range(0, len(names), PROBES_PER_LINE):
        lines.append(f"print {' '.join(names[start:start + PROBES_PER_LINE])} {'>' if start == 0 else '>>'} amplifier.txt")
    lines.append("destroy all")
    return "\n".join(lines), netlist, nets, prefix


def open_loop(folder, vdd):
    text = deck(open_loop_body(), code=CODE)
    control, netlist, nets, prefix = amplifier_control(text)
    spice.run(text.replace("$AMPLIFIER", control), folder / "ol", name="ol", timeout=1800)
    values = read_values(folder / "ol" / "amplifier.txt")
    half = amplifier.mean([amplifier.half_circuit(netlist, nets, prefix, values, side, vdd) for side in ("p", "n")])
    table = read(folder / "ol" / "ol.txt", ["frequency", "gain", "gain.imag"])
    gain = [complex(real, imag) for real, imag in zip(table["gain"], table["gain.imag"])]

    # the output moves with the input where the low-frequency gain is positive
    slew = read(folder / "ol" / "slew.txt", ["time", "vout"])
    follows = gain[0].real > 0
    rates = {edge: model_inputs.slew_rate(slew["time"], slew["vout"], *window, SLEW_BAND,
                                          (edge == "rise") == follows)
             for edge, window in SLEW_WINDOWS.items()}

    # the bench's loop is negative feedback only where the amplifier follows its input
    if not follows:
        raise MeasureError("the open-loop gain is negative, so the DC sweep's loop is positive")
    static = read(folder / "ol" / "static.txt", ["v-sweep", "vout", "vid"])
    curve = model_inputs.static_curve(static["v-sweep"], static["vout"], static["vid"], STATIC_MISS)
    return table["frequency"], gain, rates, curve, half


# The neighbours' load on the outputs and on the stage-1 outputs in hold, with the amplifier left
# out: each pair driven differentially at its hold level, the summing nodes held at vcmi. The
# output's figure holds all of Cs, of which the loop sees (1 - beta) Cs in series with the summing
# node, so beta Cs comes off it later.
LOAD_FREQUENCY = 100e6
LOAD_BODY = """
.include $ROOT/circuits/fa.spice
.include $ROOT/circuits/sha.spice
.include $ROOT/benches/common/supply.spice
.include $ROOT/benches/common/sha_fixture.spice
xclock ph1 ph1a ph2 p1 p1b p1a p1ab p2 p2b vdd 0 clkbuf
xbias iref trim0 trim1 trim2 itail1 itail2 en1 en1b en2 en2b en4 en4b vcmi vref1 vcmo vb1 vb23 vdd 0 bias
rtail1 itail1 0 20k
rtail2 vdd itail2 20k
xfa inp inn sump sumn outp outn vcmi p1 p1b p1a p1ab p2 p2b vdd 0 fa
xcmfb1 o1p o1n cm1 vref1 vb1 p1 p1b p2 p2b vdd 0 cmfb1
xcmfb23 outp outn cm23 vcmo vb23 p1 p1b p2 p2b vdd 0 cmfb23
xwires o1p o1n cm1 cm23 p1 p1b p1a p1ab p2 p2b vcmi vref1 vcmo itail1 itail2 0 sha_wires

* pairs driven at their levels, summing nodes held
eoutputs outputs 0 vcmo 0 1
voutp outp outputs dc 0 ac {0.5*drive_out}
voutn outn outputs dc 0 ac {-0.5*drive_out}
efirst first 0 vref1 0 1
vfirstp o1p first dc 0 ac {0.5*drive_first}
vfirstn o1n first dc 0 ac {-0.5*drive_first}
esump sump 0 vcmi 0 1
esumn sumn 0 vcmi 0 1

* control nodes and flip-switch gates at their hold levels, as benches/common/sha_state.spice
ecm1state cm1state 0 vol='(v(o1p)+v(o1n))/2 + v(vb1) - v(vref1)'
rcm1state cm1state cm1 3.3meg noisy=0
ectlstate ctlstate 0 vol='(v(outp)+v(outn))/2 + v(vb23) - v(vcmo)'
rctlstate ctlstate xcmfb23.ctl 3.3meg noisy=0
egatepstate gatepstate 0 vol='v(xfa.platep) + 0.84*vdd'
rgatepstate gatepstate xfa.xflipp.gate 3.3meg noisy=0
egatenstate gatenstate 0 vol='v(xfa.platen) + 0.84*vdd'
rgatenstate gatenstate xfa.xflipn.gate 3.3meg noisy=0
.param drive_out=1 drive_first=0
.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
alterparam vstep = 0
reset
ac lin 1 $FREQUENCY $FREQUENCY
let output = imag(i(voutn) - i(voutp)) / (2*pi*frequency)
wrdata load_output.txt output
destroy all
alterparam drive_out = 0
alterparam drive_first = 1
reset
ac lin 1 $FREQUENCY $FREQUENCY
let first = imag(i(vfirstn) - i(vfirstp)) / (2*pi*frequency)
wrdata load_first.txt first
.endc
"""


def loads(folder):
    """Capacitance per side that the neighbours put on the outputs and on the stage-1 outputs."""
    body = LOAD_BODY.replace("$FREQUENCY", f"{LOAD_FREQUENCY:g}")
    spice.run(deck(body, code=CODE), folder / "load", name="load", timeout=1800)
    output = read(folder / "load" / "load_output.txt", ["frequency", "output"], rows=1)["output"][0]
    first = read(folder / "load" / "load_first.txt", ["frequency", "first"], rows=1)["first"][0]
    if not output > 0 or not first > 0:
        raise MeasureError(f"the neighbours' load is {output:.4g} F on the outputs and {first:.4g} F on o1")
    return output, first


NOISE_CONTROL = """
.control
set wr_singlescale
set wr_vecnames
alterparam vstep = 0
reset
noise v(outp,outn) vinp dec 20 1k 10g
setplot noise1
wrdata hold_noise.txt onoise_spectrum
.endc
"""


def hold_noise(folder):
    spice.run(deck(bench_text("noise.spice") + NOISE_CONTROL, code=CODE), folder / "noise", name="noise",
              timeout=1800)
    table = read(folder / "noise" / "hold_noise.txt", ["frequency", "onoise_spectrum"])
    return integrate_rms(table["frequency"], table["onoise_spectrum"], *NOISE_BAND)


# Transistor step at 20 MS/s, as the first transient of benches/hold.spice, and the held offset,
# two runs. Each stops after the holds it measures, following four warm-up cycles: two for the
# step (one of each sign, within 3.3 ps of the settling time after six cycles at ss_hot) and one
# for the offset (within 0.1 uV of the next hold from 5 ns on, at tt and ss_hot).

TRANSISTOR_NETLIST = """
.include $ROOT/circuits/fa.spice
.include $ROOT/circuits/sha.spice
.include $ROOT/benches/common/supply.spice
.include $ROOT/benches/common/sha_fixture.spice
xdut inp inn outp outn ph1 ph1a ph2 iref trim0 trim1 trim2 vdd 0 sha
.include $ROOT/benches/common/sha_state.spice
.option method=gear reltol=1e-4
"""

STEP_CONTROL = """
.control
set wr_singlescale
set wr_vecnames
save inp inn outp outn ph1 ph2
tran 10p 330n 0 50p
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
wrdata step.txt vout vin v(ph1) v(ph2)
.endc
"""

OFFSET_CONTROL = """
.control
set wr_singlescale
set wr_vecnames
save inp inn outp outn ph1 ph2
tran 10p 280n 0 100p
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
wrdata offset.txt vout vin v(ph1) v(ph2)
.endc
"""

COLUMNS = ["time", "vout", "vin", "v(ph1)", "v(ph2)"]


def transistor_step(folder):
    spice.run(deck(TRANSISTOR_NETLIST + STEP_CONTROL, code=CODE), folder / "step", name="step", timeout=3600)
    return read(folder / "step" / "step.txt", COLUMNS)


def transistor_offset(folder):
    spice.run(deck(TRANSISTOR_NETLIST + OFFSET_CONTROL, code=CODE, vstep=0), folder / "offset", name="offset",
              timeout=3600)
    return read(folder / "offset" / "offset.txt", COLUMNS)


# figures and files

UNITS = {
    "vdd": "V", "temperature": "C", "code": "1", "sampling_capacitance": "F", "feedback_factor": "1",
    "dc_gain": "V/V", "ota_noise": "Vrms", "source_resistance": "ohm",
    "reset_resistance": "ohm", "period": "s", "hold_time": "s", "hold_delay": "s",
    "gm_input": "S", "gm_second": "S", "gm_third": "S", "gm_pullup": "S", "gm_dfc": "S",
    "g_first": "S", "g_second": "S", "g_dfc": "S", "g_output": "S",
    "c_first": "F", "c_second": "F", "c_dfc": "F", "c_output": "F", "miller_first": "F",
    "miller_second": "F", "tail_current": "A", "first_load": "F", "output_load": "F",
    "settling_time": "s", "sfdr_db": "dB", "static_gain_error": "1", "full_scale_gain_error": "1",
    "held_error": "V", "slewing_time": "s", "sampled_noise": "Vrms", "total_noise": "Vrms",
    "output_offset": "V", "slew_rate": "V/s", "unity_gain_frequency": "Hz", "zeta": "1",
    "natural_frequency": "Hz", "zeta_eq8": "1", "natural_frequency_eq9": "Hz", "doublet_zero": "Hz",
    "doublet_pole": "Hz", "equation_dc_gain": "V/V", "loop_error_db": "dB", "loop_error_deg": "deg",
}

# model figure: printed name and scale
PRINTED = {
    "settling_time": ("ts_model_ns", 1e9),
    "static_gain_error": ("static_gain_error_pct", 100),
    "full_scale_gain_error": ("full_scale_gain_error_pct", 100),
    "held_error": ("held_error_uv", 1e6),
    "slewing_time": ("model_slewing_ns", 1e9),
    "sampled_noise": ("sampled_noise_uvrms", 1e6),
    "total_noise": ("total_noise_uvrms", 1e6),
    "output_offset": ("output_offset_uv", 1e6),
    "slew_rate": ("model_slew_rate_v_per_us", 1e-6),
    "unity_gain_frequency": ("unity_gain_frequency_mhz", 1e-6),
    "zeta": ("zeta", 1),
    "natural_frequency": ("natural_frequency_mhz", 1e-6),
    "zeta_eq8": ("zeta_eq8", 1),
    "natural_frequency_eq9": ("natural_frequency_eq9_mhz", 1e-6),
    "doublet_zero": ("doublet_zero_mhz", 1e-6),
    "doublet_pole": ("doublet_pole_mhz", 1e-6),
    "equation_dc_gain": ("equation_dc_gain", 1),
    "loop_error_db": ("loop_error_db", 1),
    "loop_error_deg": ("loop_error_deg", 1),
}


def parameter_lines(inputs, figures):
    """'name = value unit' lines of every scalar input and every model figure, in SI units."""
    scalars = {name: value for name, value in inputs.items() if not hasattr(value, "__len__")}
    lines = []
    outputs = {name: value for name, value in figures.items() if name not in scalars}
    for name, value in list(scalars.items()) + list(outputs.items()):
        if name not in UNITS:
            raise MeasureError(f"no unit for the model quantity {name}")
        lines.append(f"{name} = {value:.8g} {UNITS[name]}")
    return "\n".join(lines) + "\n"


def write_step(path, times, model_output, transistor):
    rows = ["time model transistor"]
    rows += [f"{t:.6e} {m:.8e} {v:.8e}" for t, m, v in zip(times, model_output, transistor)]
    path.write_text("\n".join(rows) + "\n")


def write_spectrum(path, frequency, power):
    # the record's empty bins lie at the numerical floor, written as -300 dB
    rows = ["frequency power_db"]
    rows += [f"{f:.8e} {p if math.isfinite(p) else -300.0:.6g}" for f, p in zip(frequency, power)]
    path.write_text("\n".join(rows) + "\n")


def corner_temperature():
    try:
        return float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_TEMP is not set") from None


def main():
    folder = run_folder()
    vdd = supply_voltage()
    temperature = corner_temperature()
    started = time.monotonic()

    # block runs, side by side, the longest first
    with ThreadPoolExecutor(WORKERS) as pool:
        step_job = pool.submit(transistor_step, folder)
        offset_job = pool.submit(transistor_offset, folder)
        open_job = pool.submit(open_loop, folder, vdd)
        load_job = pool.submit(loads, folder)
        switch_job = pool.submit(switches, folder, vdd)
        loop_job = pool.submit(loop, folder)
        noise_job = pool.submit(hold_noise, folder)
        levels, resistance, reset, flip, delay, capacitance = switch_job.result()
        margin, loop_frequency, loop_gain = loop_job.result()
        open_frequency, open_gain, rates, (static_output, static_input), half = open_job.result()
        output_neighbours, first_neighbours = load_job.result()
        noise = noise_job.result()
        step, offset_table = step_job.result(), offset_job.result()

    beta, spread = model_inputs.feedback_factor(loop_frequency, loop_gain, open_frequency, open_gain, *BETA_BAND)
    held_offset = model_inputs.held_offset(offset_table, vdd, OFFSET_AFTER)
    offset_time, offset_output = model_inputs.offset_response(offset_table, vdd, OFFSET_AFTER, OFFSET_STEP)
    pairs, _ = hold_figures.sample_errors(step, vdd, WARMUP)
    windows = model_inputs.hold_windows(step, pairs, vdd)
    hold_time = min(end - start for start, end, _ in windows)

    inputs = {
        "vdd": vdd,
        "temperature": temperature,
        "code": CODE,
        "sampling_capacitance": capacitance,
        "feedback_factor": beta,
        "dc_gain": abs(open_gain[0]),
        "ota_noise": noise,
        "source_resistance": SOURCE_OHMS,
        "reset_resistance": reset,
        "period": PERIOD,
        "hold_time": hold_time,
        "hold_delay": delay,
        "switch_levels": levels,
        "switch_resistance": resistance,
        "loop_frequency": loop_frequency,
        "loop_gain": loop_gain,
        "static_output": static_output,
        "static_input": static_input,
        "offset_time": offset_time,
        "offset_output": offset_output,
    }
    inputs.update(half.__dict__)
    inputs["first_load"] = first_neighbours
    inputs["output_load"] = output_neighbours - beta * capacitance
    try:
        results = model.evaluate(model.inputs_from(inputs))
    except MeasureError:
        for name, value in inputs.items():
            if not hasattr(value, "__len__"):
                print(f"model input {name} = {value!r}", file=sys.stderr)
        raise
    figures = results.figures()

    # the locked SFDR row first, so that a late failure still leaves it
    figure("sfdr_db", figures["sfdr_db"])

    # block parameters
    figure("vdd_v", vdd)
    figure("temperature_c", temperature)
    figure("code", CODE)
    figure("sampling_capacitance_pf", 1e12 * capacitance)
    figure("beta", beta)
    figure("beta_spread_pct", 100 * spread)
    figure("dc_gain_db", 20 * math.log10(abs(open_gain[0])))
    figure("slew_rate_v_per_us", 1e-6 * min(rates.values()))
    figure("slew_rise_v_per_us", 1e-6 * rates["rise"])
    figure("slew_fall_v_per_us", 1e-6 * rates["fall"])
    figure("held_offset_uv", 1e6 * held_offset)
    figure("offset_uv", 1e6 * held_offset * beta)
    figure("ota_noise_uvrms", 1e6 * noise)
    figure("source_ohms", SOURCE_OHMS)
    figure("reset_ohms", reset)
    figure("flip_ohms", flip)
    figure("output_neighbours_pf", 1e12 * output_neighbours)
    figure("first_neighbours_pf", 1e12 * first_neighbours)
    figure("period_ns", 1e9 * PERIOD)
    figure("hold_time_ns", 1e9 * hold_time)
    figure("hold_delay_ps", 1e12 * delay)
    for offset, value in zip(LEVELS, resistance):
        figure(f"switch_ohms_at_{level_name(offset)}", value)
    figure("switch_ohms_max", max(resistance))
    figure("loop_pm_deg", margin)

    # model figures
    for name, value in figures.items():
        if name == "sfdr_db":
            continue
        if name not in PRINTED:
            raise MeasureError(f"the model gives {name}, which the bench does not print")
        printed, scale = PRINTED[name]
        # A model step that never settles (a broken switch, say) has no settling time. It is left
        # out, so model_agreement fails as unmeasured while the SFDR row keeps its figure.
        if name == "settling_time" and not math.isfinite(value):
            print("model: the model's step does not settle to 0.1% within the hold", file=sys.stderr)
            continue
        figure(printed, scale * value)

    # files for the plots
    (folder / "parameters.txt").write_text(parameter_lines(inputs, figures))
    frequency, power = model.spectrum(results)
    write_spectrum(folder / "spectrum.txt", frequency, power)
    positive = next(window for window in windows if window[2] > 0)
    times, transistor = model_inputs.held_phase(step, positive)
    write_step(folder / "step.txt", times, model.step_response(results, times), transistor)

    # The transistor step against the model comes last. A hold that never settles has no
    # settling time, so both figures are left out and model_agreement fails as unmeasured; the
    # other figures still stand.
    _, settling = hold_figures.hold_timing(step, pairs, vdd, TOLERANCE)
    figure("seconds", time.monotonic() - started)
    if math.isfinite(settling) and math.isfinite(figures["settling_time"]):
        figure("ts_transistor_ns", 1e9 * settling)
        figure("ts_error_pct", 100 * abs(figures["settling_time"] - settling) / settling)
    elif not math.isfinite(settling):
        print("model: the transistor step does not settle to 0.1% within the hold", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, RuntimeError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
