"""Tap block simulation: port admittances and the gain exponent n."""

import math

from . import equations, spice

FREQUENCY = 2e9
TRIMS = (0.5, 0.7)

# The drain nodes are held near the drain line's DC level so that the tap sees its own load
BODY = """
vsupply vdd 0 {{vdd}}
xbias ibias1 ibias2 ibias3 ibias4 ibias5 vcas vdd 0 dtf_bias
xload2 0 0 load2_p load2_n trim ibias2 vdd 0 dtf_tailref
xload3 0 0 load3_p load3_n trim ibias3 vdd 0 dtf_tailref
xload4 0 0 load4_p load4_n trim ibias4 vdd 0 dtf_tailref
xload5 0 0 load5_p load5_n trim ibias5 vdd 0 dtf_tailref
vtrim trim 0 0.6
vbit0 b0 0 0
vbit1 b1 0 0
vbit2 b2 0 {{vdd}}
vline_p line_p 0 dc 0 ac 1
vline_n line_n 0 dc 0 ac 1 180
vdrain_p drain_p 0 dc {{vdd-0.1}} ac 0
vdrain_n drain_n 0 dc {{vdd-0.1}} ac 0
xtap line_p line_n drain_p drain_n b0 b1 b2 trim ibias1 vcas vdd 0 dtf_tapcore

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


def characterise():
    """Tap admittances per half at 2 GHz, the steered current at code 4 and n."""
    body = BODY.format(trims=" ".join(f"{trim:g}" for trim in TRIMS), frequency=f"{FREQUENCY:g}")
    text = spice.deck("dtf5 model, tap block", body)
    log = spice.run_log("model_tap", text)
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
    print(f"model: tap n = {result['exponent']:.3f}, input {result['input_capacitance'] * 1e15:.1f} fF, "
          f"output {result['output_capacitance'] * 1e15:.1f} fF per half")
    return result
