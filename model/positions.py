"""Per-position line factors: DC transresistance R_k and 2 GHz transfer T_k."""

import math

from . import spice

FREQUENCY = 2e9
GATE_NODES = ["in", "gate1", "gate2", "gate3", "gate4"]
DRAIN_NODES = ["out", "drain1", "drain2", "drain3", "drain4"]

# The line netlists with the testbench ports, each tap replaced by its port admittances
# at 2 GHz from the tap block simulation.
NETLIST = """
.include {root}/benches/ports.sp
xgate in_p gate1_p gate2_p gate3_p gate4_p in_n gate1_n gate2_n gate3_n gate4_n term0 term1 term2 0 dtf_gate_line
xdrain out_p drain1_p drain2_p drain3_p drain4_p out_n drain1_n drain2_n drain3_n drain4_n term0 term1 term2 vdd 0 dtf_drain_line
{standins}
{injections}
"""

BODY = NETLIST + """
.control
{termination}

* DC transresistance, 1 mA sunk at each drain node in turn
op
let base = (v(out_p) + v(out_n))/2
set base = $&base
{dc_steps}

* gate transfer from the source to each tap node
ac lin 1 {frequency} {frequency}
{gate_steps}

* transimpedance from each drain node to the output
alter vpulse_p ac = 0
alter vpulse_n ac = 0
{drain_steps}
.endc
"""


def _standins(tap):
    """Series R and C with each tap's admittance at 2 GHz, so that they draw no DC.

    tap is one block's figures for every position, or a list of five.
    """
    taps = list(tap) if isinstance(tap, (list, tuple)) else [tap] * len(GATE_NODES)
    if len(taps) != len(GATE_NODES):
        raise ValueError("one tap block per position is needed")
    omega = 2 * math.pi * FREQUENCY
    lines = []
    for port, rail, nodes in (("input", "0", GATE_NODES), ("output", "vdd", DRAIN_NODES)):
        for node, block in zip(nodes, taps):
            impedance = 1 / complex(block[f"{port}_conductance"], omega * block[f"{port}_capacitance"])
            resistance, capacitance = impedance.real, -1 / (omega * impedance.imag)
            for half in ("p", "n"):
                lines.append(f"rstandin_{node}_{half} {node}_{half} standin_{node}_{half} {resistance:.6g}")
                lines.append(f"cstandin_{node}_{half} standin_{node}_{half} {rail} {capacitance:.6g}")
    return "\n".join(lines)


def _injections():
    return "\n".join(f"iinject{position}_{half} {node}_{half} 0 dc 0 ac 0"
                     for position, node in enumerate(DRAIN_NODES, 1) for half in ("p", "n"))


def _dc_steps():
    steps = []
    for position in range(1, 6):
        steps += [f"alter iinject{position}_p dc = 1m", f"alter iinject{position}_n dc = 1m", "op",
                  f"let transresistance{position} = ($base - (v(out_p) + v(out_n))/2)/1m",
                  f"print transresistance{position}",
                  f"alter iinject{position}_p dc = 0", f"alter iinject{position}_n dc = 0"]
    return "\n".join(steps)


def _gate_steps():
    return "\n".join(f"let gate{position} = mag(v({node}_p) - v({node}_n))/2\nprint gate{position}"
                     for position, node in enumerate(GATE_NODES, 1))


def _drain_steps():
    steps = []
    for position in range(1, 6):
        steps += [f"alter iinject{position}_p ac = 1", f"alter iinject{position}_n ac = -1",
                  f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                  f"let drain{position} = mag(v(out_p) - v(out_n))/2",
                  f"print drain{position}",
                  f"alter iinject{position}_p ac = 0", f"alter iinject{position}_n ac = 0"]
    return "\n".join(steps)


def termination(root, code=None):
    """Control lines that trim the termination, then hold the given code instead where one is given."""
    lines = [f".include {root}/benches/term_trim.inc"]
    if code is not None:
        if code not in range(8):
            raise ValueError(f"termination code {code!r} is not a code from 0 to 7")
        lines += [f"alter vterm{bit} dc = {'$supply' if (code >> bit) & 1 else '0'}" for bit in range(3)]
        lines.append(f'echo "term_code = {code}"')
    return "\n".join(lines)


def factors(tap, header=None, code=None):
    """R_k in ohm and T_k (gate transfer times transimpedance, ohm) for the five positions.

    The lines run on the given header or the corner's, at the given termination code or the
    one that their own trim finds.
    """
    body = BODY.format(standins=_standins(tap), injections=_injections(), root=spice.ROOT,
                       termination=termination(spice.ROOT, code),
                       dc_steps=_dc_steps(), gate_steps=_gate_steps(), drain_steps=_drain_steps(),
                       frequency=f"{FREQUENCY:g}")
    log = spice.run_log("model_lines", spice.deck("dtf5 model, loaded lines", body,
                                                  ["cells/dtf_gate_line.sp", "cells/dtf_drain_line.sp"], header))
    names = [f"{kind}{position}" for kind in ("transresistance", "gate", "drain") for position in range(1, 6)]
    values = spice.values(log, names)
    code = spice.values(log, ["term_code"])["term_code"]
    transresistances = [values[f"transresistance{position}"] for position in range(1, 6)]
    transfers = [values[f"gate{position}"] * values[f"drain{position}"] for position in range(1, 6)]
    print(f"model: term code {code:.0f}, R_k " + " ".join(f"{value:.2f}" for value in transresistances)
          + " ohm, T_k " + " ".join(f"{value:.3f}" for value in transfers) + " ohm")
    return transresistances, transfers, code


SPECTRA = NETLIST + """
{transconductors}

.control
.include {root}/benches/term_trim.inc
{steps}
.endc
"""


def _transfer_steps(sweep):
    """Gate transfer H_k = v_gate,diff / v_source,diff and transimpedance Z_k = v_out,diff / i_sink,diff."""
    steps = [f"ac {sweep}"]
    steps += [f"let gate = (v({node}_p) - v({node}_n))/2\nwrdata model_gate{position}.txt real(gate) imag(gate)"
              for position, node in enumerate(GATE_NODES, 1)]
    steps += ["alter vpulse_p ac = 0", "alter vpulse_n ac = 0"]
    for position in range(1, 6):
        steps += [f"alter iinject{position}_p ac = 1", f"alter iinject{position}_n ac = -1", f"ac {sweep}",
                  "let drain = (v(out_p) - v(out_n))/2",
                  f"wrdata model_drain{position}.txt real(drain) imag(drain)",
                  f"alter iinject{position}_p ac = 0", f"alter iinject{position}_n ac = 0"]
    return "\n".join(steps)


def _sweep(frequencies):
    points, start, stop = spice.grid(frequencies)
    return f"lin {points} {start:.9g} {stop:.9g}"


def transfers(taps, frequencies):
    """Complex H_k(f) and Z_k(f) of the five positions, with each tap standing in by its own block's figures."""
    body = SPECTRA.format(standins=_standins(taps), injections=_injections(), transconductors="", root=spice.ROOT,
                          steps=_transfer_steps(_sweep(frequencies)))
    spice.run_log("model_line_spectra", spice.deck("dtf5 model, line spectra", body,
                                                    ["cells/dtf_gate_line.sp", "cells/dtf_drain_line.sp"]))
    gates = [spice.complex_record(f"model_gate{position}.txt", frequencies) for position in range(1, 6)]
    drains = [spice.complex_record(f"model_drain{position}.txt", frequencies) for position in range(1, 6)]
    return gates, drains


def _transconductors(transconductances):
    """Noiseless VCCS from each tap's gate node to its drain node, per half, so that the gate line's noise reaches the output."""
    lines = []
    for position, (gate, drain, value) in enumerate(zip(GATE_NODES, DRAIN_NODES, transconductances), 1):
        for half in ("p", "n"):
            lines.append(f"gtap{position}_{half} {drain}_{half} 0 {gate}_{half} 0 {value:.6g}")
    return "\n".join(lines)


def line_noise(taps, transconductances, frequencies):
    """Differential output noise density of the lines, sources, loads and terminations, in V/sqrt(Hz).

    Each tap is its standin admittance and a plain transconductance, so that the noise of the
    gate line and the sources is amplified to the output as the signal is.
    """
    if len(transconductances) != len(GATE_NODES):
        raise ValueError("one transconductance per position is needed")
    steps = f"noise v(out_p, out_n) vpulse_p {_sweep(frequencies)}\nsetplot previous\nwrdata model_line_noise.txt onoise_spectrum"
    body = SPECTRA.format(standins=_standins(taps), injections=_injections(), root=spice.ROOT,
                          transconductors=_transconductors(transconductances), steps=steps)
    spice.run_log("model_line_noise", spice.deck("dtf5 model, line noise", body,
                                                  ["cells/dtf_gate_line.sp", "cells/dtf_drain_line.sp"]))
    return spice.real_record("model_line_noise.txt", frequencies)
