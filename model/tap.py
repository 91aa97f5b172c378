"""Tap block simulation: port admittances and the gain exponent n."""

import math
import re
from pathlib import Path

from . import equations, spice

FREQUENCY = 2e9
TRIMS = (0.5, 0.7)

# The drawn tap 1 comes from the sign-off netlist, the schematic copy for taps 2 to 5 from
# cells/. Each runs on its own position's master current, tap 1's and tap 2's.
CELLS = {"dtf_tapcore": [], "dtf_tap": ["cells/dtf_tap.sp"]}
BIAS = {"dtf_tapcore": 1, "dtf_tap": 2}

# The drain nodes are held near the drain line's DC level so that the tap sees its own load
CIRCUIT = """
vsupply vdd 0 {{vdd}}
xbias ibias1 ibias2 ibias3 ibias4 ibias5 vcas vdd 0 dtf_bias
{loads}
vtrim trim 0 0.6
vbit0 b0 0 0
vbit1 b1 0 0
vbit2 b2 0 {{vdd}}
vline_p line_p 0 dc 0 ac 1
vline_n line_n 0 dc 0 ac 1 180
vdrain_p drain_p 0 dc {{vdd-0.1}} ac 0
vdrain_n drain_n 0 dc {{vdd-0.1}} ac 0
xtap line_p line_n drain_p drain_n b0 b1 b2 trim ibias{bias} vcas vdd 0 {cell}
"""

EXPONENT = """
.control
op
let supply = v(vdd)
set supply = $&supply
let index = 0
foreach trim {trims}
  alter vtrim dc = $trim

  * steered current, code 4 less code 0
  alter vbit2 dc = 0
  op
  let idle = -(i(vdrain_p) + i(vdrain_n))/2
  set idle = $&idle
  alter vbit2 dc = $supply
  op
  let current = -(i(vdrain_p) + i(vdrain_n))/2 - $idle
  print current

  * transconductance at the line, differential
  ac lin 1 {frequency} {frequency}
  let gm = mag((i(vdrain_p) - i(vdrain_n))/(v(line_p) - v(line_n)))
  print gm
end

* port admittances per half at the nominal trim
alter vtrim dc = 0.6
ac lin 1 {frequency} {frequency}
let input = -i(vline_p)/v(line_p)
let input_real = real(input)
let input_imag = imag(input)
print input_real input_imag
alter vline_p ac = 0
alter vline_n ac = 0
alter vdrain_p ac = 1
alter vdrain_n ac = -1
ac lin 1 {frequency} {frequency}
let output = -i(vdrain_p)/v(drain_p)
let output_real = real(output)
let output_imag = imag(output)
print output_real output_imag
.endc
"""


def circuit(cell):
    if cell not in CELLS:
        raise ValueError(f"{cell} is not a tap cell")
    loads = "\n".join(f"xload{index} 0 0 load{index}_p load{index}_n trim ibias{index} vdd 0 dtf_tailref"
                      for index in range(1, 6) if index != BIAS[cell])
    return CIRCUIT.format(cell=cell, bias=BIAS[cell], loads=loads)


def characterise(cell="dtf_tapcore", header=None):
    """Tap admittances per half at 2 GHz, the steered current at code 4 and n, on the given header or the corner's."""
    body = circuit(cell) + EXPONENT.format(trims=" ".join(f"{trim:g}" for trim in TRIMS), frequency=f"{FREQUENCY:g}")
    text = spice.deck(f"dtf5 model, tap block {cell}", body, CELLS[cell], header)
    log = spice.run_log("model_tap" if cell == "dtf_tapcore" else f"model_{cell}", text)
    currents = spice.every(log, "current")
    transconductances = spice.every(log, "gm")
    if len(currents) != len(TRIMS) or len(transconductances) != len(TRIMS):
        raise spice.SpiceError("model_tap: expected one current and one gm per trim")
    values = spice.values(log, ["input_real", "input_imag", "output_real", "output_imag"])
    omega = 2 * math.pi * FREQUENCY
    result = {
        "exponent": equations.exponent(currents, transconductances),
        "input_conductance": values["input_real"],
        "input_capacitance": values["input_imag"] / omega,
        "output_conductance": values["output_real"],
        "output_capacitance": values["output_imag"] / omega,
        "currents": currents,
        "transconductances": transconductances,
    }
    print(f"model: {cell} n = {result['exponent']:.3f}, input {result['input_capacitance'] * 1e15:.1f} fF, "
          f"output {result['output_capacitance'] * 1e15:.1f} fF per half")
    return result


# Steered current over the trim range, then gm and drain noise over frequency at codes 0 and 7.
# The noise output is each drain source's current through a 1 ohm CCVS, which adds no noise.
# Plots are numbered across analyses, so each noise spectrum is reached as the plot before the totals.
SPECTRA = """
hnoise_p noise_p 0 vdrain_p 1
hnoise_n noise_n 0 vdrain_n 1

.control
op
let supply = v(vdd)
set supply = $&supply

* steered current at code 7 less code 0
foreach trim {trims}
  alter vtrim dc = $trim
  alter vbit0 dc = 0
  alter vbit1 dc = 0
  alter vbit2 dc = 0
  op
  let idle = -(i(vdrain_p) + i(vdrain_n))
  set idle = $&idle
  alter vbit0 dc = $supply
  alter vbit1 dc = $supply
  alter vbit2 dc = $supply
  op
  let steered = -(i(vdrain_p) + i(vdrain_n)) - $idle
  print steered
end
alter vtrim dc = {nominal}

* code 0, then code 7
alter vbit0 dc = 0
alter vbit1 dc = 0
alter vbit2 dc = 0
ac lin {points} {start} {stop}
let gm = -(i(vdrain_p) - i(vdrain_n))/(v(line_p) - v(line_n))
wrdata {prefix}_gm_code0.txt real(gm) imag(gm)
noise v(noise_p, noise_n) vline_p lin {points} {start} {stop}
setplot previous
wrdata {prefix}_noise_code0.txt onoise_spectrum

alter vbit0 dc = $supply
alter vbit1 dc = $supply
alter vbit2 dc = $supply
ac lin {points} {start} {stop}
let gm = -(i(vdrain_p) - i(vdrain_n))/(v(line_p) - v(line_n))
wrdata {prefix}_gm_code7.txt real(gm) imag(gm)
noise v(noise_p, noise_n) vline_p lin {points} {start} {stop}
setplot previous
wrdata {prefix}_noise_code7.txt onoise_spectrum
.endc
"""

TRIM_SWEEP = (0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0)
NOMINAL_TRIM = 0.6
LEAKAGE = 1e-9


def spectra(cell, frequencies):
    """Transconductance and differential drain noise of one tap over the grid, and its trim transfer.

    Returns the unit's gm(f) (code 7 less code 0, over 7), the off tap's gm(f), the noise
    current densities at codes 0 and 7 in A/sqrt(Hz), and the steered current at each trim.
    """
    points, start, stop = spice.grid(frequencies)
    prefix = f"model_{cell}"
    body = circuit(cell) + SPECTRA.format(trims=" ".join(f"{trim:g}" for trim in TRIM_SWEEP), nominal=NOMINAL_TRIM,
                                          points=points, start=f"{start:.9g}", stop=f"{stop:.9g}", prefix=prefix)
    log = spice.run_log(f"{prefix}_spectra", spice.deck(f"dtf5 model, tap spectra {cell}", body, CELLS[cell]))
    steered = spice.every(log, "steered")
    if len(steered) != len(TRIM_SWEEP) or min(steered) < -LEAKAGE or steered[TRIM_SWEEP.index(NOMINAL_TRIM)] <= LEAKAGE:
        raise spice.SpiceError(f"{prefix}_spectra: expected a steered current at each of {len(TRIM_SWEEP)} trims, "
                               f"none negative and the nominal one positive")

    # Take a tap that is off at the bottom of the range as drawing nothing
    steered = [max(value, 0.0) for value in steered]
    gm = {code: spice.complex_record(f"{prefix}_gm_code{code}.txt", frequencies) for code in (0, 7)}
    noise = {code: spice.real_record(f"{prefix}_noise_code{code}.txt", frequencies) for code in (0, 7)}
    result = {
        "unit": (gm[7] - gm[0]) / 7,
        "off": gm[0],
        "noise_off": noise[0],
        "noise_full": noise[7],
        "trims": list(TRIM_SWEEP),
        "steered": steered,
        "nominal_trim": NOMINAL_TRIM,
    }
    print(f"model: {cell} steered current at code 7 " + " ".join(f"{value * 1e3:.2f}" for value in steered)
          + f" mA over trims {TRIM_SWEEP[0]:g} to {TRIM_SWEEP[-1]:g} V")
    return result


# Mismatch parameters of the kit's MOS, each perturbed by one sigma in turn
MISMATCH = {"delvto": "delvto_mm", "factuo": "factuo_mm", "w": "dw_mm", "l": "dl_mm"}
KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
SIZE = re.compile(r"\b(w|l|m)\s*=\s*([0-9.eE+-]+)([munp]?)", re.I)
SCALE = {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}

# The block circuit sits at code 4 (b2 high)
SENSITIVITY = """
.control
{steps}
.endc
"""


def kit_mismatch(header):
    """One-sigma coefficients of the kit's MOS mismatch, read beside the MOS corner library that the header names."""
    found = re.search(r"^\.lib\s+(\S*cornerMOSlv\.lib)\s", Path(header).read_text(), re.M | re.I)
    if not found:
        raise spice.SpiceError(f"{header} names no cornerMOSlv.lib")
    path = Path(found[1]).parent / "sg13g2_moslv_mismatch.lib"
    if not path.is_file():
        raise spice.SpiceError(f"{path}: no such kit file")
    text = path.read_text()
    coefficients = {}
    for kind in KINDS.values():
        for parameter, suffix in MISMATCH.items():
            value = re.search(rf"^\.param\s+sg13g2_lv_{kind}_{suffix}\s*=\s*([0-9.eE+-]+)", text, re.M)
            if not value:
                raise spice.SpiceError(f"{path} gives no sg13g2_lv_{kind}_{suffix}")
            coefficients[kind, parameter] = float(value[1])
    return coefficients


def devices(netlist, subckt, drain=None):
    """(instance, kind, w, l, m) of every MOS of a subcircuit, or of those with the given drain, w and l in metres."""
    body = re.search(rf"^\.subckt\s+{subckt}\b.*?^\.ends", netlist, re.M | re.S | re.I)
    if not body:
        raise spice.SpiceError(f"the netlist holds no subcircuit {subckt}")
    found = []
    for line in body[0].splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x") or len(words) < 6 or words[5].lower() not in KINDS:
            continue
        if drain and words[1].lower() != drain:
            continue
        sizes = {key.lower(): float(value) * SCALE[unit.lower()] for key, value, unit in SIZE.findall(line)}
        if "w" not in sizes or "l" not in sizes:
            raise spice.SpiceError(f"{subckt}: {words[0]} has no w or l")
        found.append((words[0].lower(), KINDS[words[5].lower()], sizes["w"], sizes["l"], sizes.get("m", 1.0)))
    if not found:
        raise spice.SpiceError(f"{subckt} holds no MOS" + (f" with its drain on {drain}" if drain else ""))
    return found


def sigma(coefficients, kind, parameter, width, length, multiplier):
    """One sigma of a mismatch parameter: Pelgrom's area law for delvto and factuo, absolute for w and l."""
    coefficient = coefficients[kind, parameter]
    if parameter in ("delvto", "factuo"):
        return coefficient / math.sqrt(multiplier * width * length * 1e12)
    return coefficient


def sensitivities():
    """Change of ln(steered current) and ln|gm| at 2 GHz for a one-sigma mismatch of each device that sets the tap's current.

    The schematic tap is used at code 4, because the extraction renames its devices. Its tail
    reference, its fourteen transconductors and its master current copy in dtf_bias are
    perturbed. The cascodes and steering switches are left out, because they carry the current
    without setting it.
    """
    netlist = Path(spice.environment("SIGNOFF_NETLIST")).read_text()
    coefficients = kit_mismatch(spice.environment("SIGNOFF_HEADER"))
    units = [f"xu{index}" for index in range(1, 8)]
    chosen = [(f"xtap.xref.{name}", *rest) for name, *rest in devices(netlist, "dtf_tailref")]
    chosen += [(f"xtap.{unit}.{name}", *rest) for unit in units
               for name, *rest in devices(netlist, "dtf_unit") if name in ("xmcsp", "xmcsn")]
    chosen += [(f"xbias.{name}", *rest) for name, *rest in devices(netlist, "dtf_bias", f"ibias{BIAS['dtf_tap']}")]

    # measure nominal, then each device and parameter at one sigma
    measure = ["op", "let current = -(i(vdrain_p) + i(vdrain_n))", "print current",
               f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
               "let gm = mag((i(vdrain_p) - i(vdrain_n))/(v(line_p) - v(line_n)))", "print gm"]
    steps, labels = list(measure), []
    for path, kind, width, length, multiplier in chosen:
        instance = f"@n.{path}.nsg13_lv_{kind}"
        nominal = {"delvto": 0.0, "factuo": 1.0, "w": width, "l": length}
        for parameter in MISMATCH:
            step = sigma(coefficients, kind, parameter, width, length, multiplier)
            steps += [f"alter {instance}[{parameter}] = {nominal[parameter] + step:.9g}", *measure,
                      f"alter {instance}[{parameter}] = {nominal[parameter]:.9g}"]
            labels.append((path, parameter))
    body = circuit("dtf_tap") + SENSITIVITY.format(steps="\n".join(steps))
    log = spice.run_log("model_mismatch", spice.deck("dtf5 model, tap mismatch sensitivity", body, CELLS["dtf_tap"]))
    currents, transconductances = spice.every(log, "current"), spice.every(log, "gm")
    if len(currents) != len(labels) + 1 or len(transconductances) != len(labels) + 1:
        raise spice.SpiceError(f"model_mismatch: expected {len(labels) + 1} currents and gm, found "
                               f"{len(currents)} and {len(transconductances)}")
    if not all(value > 0 for value in currents + transconductances):
        raise spice.SpiceError("model_mismatch: a current or gm is not positive")
    result = [(path, parameter, math.log(current / currents[0]), math.log(gm / transconductances[0]))
              for (path, parameter), current, gm in zip(labels, currents[1:], transconductances[1:])]
    print(f"model: mismatch sensitivity of {len(chosen)} devices, {len(result)} one-sigma steps")
    return result
