"""Whole-filter sessions for the DC reading, trim search and 2 GHz gain of each tap."""

import sys

from . import equations, positions, spice, tap

FREQUENCY = 2e9
TAPS = range(1, 6)
READING_CODE = 4
# The specification's 0.25 mA per unit half at the reading code. The trim never sets the mean
# tap current above it, because fast devices with low resistors raise the master current by up
# to 35 % and the drain line would then drop below its headroom at the low supply.
CURRENT_CEILING = 0.25e-3 * READING_CODE
SEARCH_STEPS = 10
TRIM_RANGE = (0.2, 1.0)


def set_code(tap, code):
    levels = [(code >> bit) & 1 for bit in range(3)]
    return "\n".join(f"alter vcode{tap}_{bit} dc = {'$supply' if level else '0'}" for bit, level in enumerate(levels))


def set_trims(trims):
    return "\n".join(f"alter vtrim{tap} dc = {trim:.6g}" for tap, trim in zip(TAPS, trims))


def baseline():
    """Output level with every tap at code 0, kept in $base."""
    return "\n".join(["op", "let base = (v(out_p) + v(out_n))/2", "set base = $&base"])


def reading_and_gain(tap, label):
    """DC reading from code 0 to code 4 and |S21| at 2 GHz, tap alone, printed under the label."""
    return "\n".join([
        set_code(tap, READING_CODE), "op",
        f"let reading_{label}{tap} = $base - (v(out_p) + v(out_n))/2", f"print reading_{label}{tap}",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"let gain_{label}{tap} = mag(v(out_p) - v(out_n))", f"print gain_{label}{tap}",
        set_code(tap, 0)])


def trim_search(tap, target):
    """Bisection of the tap's trim until its reading meets the target, a fixed count of steps."""
    low, high = TRIM_RANGE
    return "\n".join([
        set_code(tap, READING_CODE), f"set low = {low}", f"set high = {high}",
        f"repeat {SEARCH_STEPS}",
        "  let middle = ($low + $high)/2", "  set middle = $&middle", f"  alter vtrim{tap} dc = $middle", "  op",
        "  let reading = $base - (v(out_p) + v(out_n))/2",
        f"  if reading < {target:.9g}", "    set low = $middle", "  else", "    set high = $middle", "  end",
        "end",
        f"let trim{tap} = ($low + $high)/2", f"alter vtrim{tap} dc = $&trim{tap}", f"print trim{tap}",
        f"echo \"search_steps{tap} = {SEARCH_STEPS}\"",
        set_code(tap, 0)])


def session(name, steps):
    """Run the whole filter with the fixture's sources and loads, the termination trimmed first."""
    # Every operating point of the whole filter needs gmin stepping at slow_cold, so skip the
    # direct Newton attempt that fails first. The solution is the same, found in 30 % less time.
    body = "\n".join([f".include {spice.ROOT}/benches/fixture.sp", ".options noopiter", ".control",
                      f".include {spice.ROOT}/benches/term_trim.inc", *steps, ".endc"])
    return spice.run_log(name, spice.deck(f"dtf5 {name}", body))


def taps_measured(log, label):
    names = [f"{kind}_{label}{tap}" for kind in ("reading", "gain") for tap in TAPS]
    values = spice.values(log, names)
    return [values[f"reading_{label}{tap}"] for tap in TAPS], [values[f"gain_{label}{tap}"] for tap in TAPS]


def untrimmed_targets(label="before"):
    """Read every tap untrimmed and give the readings, the 2 GHz gains and each tap's trim target."""
    steps = [baseline()] + [reading_and_gain(position, label) for position in TAPS]
    log = session(f"trim_{label}", steps)
    readings, gains = taps_measured(log, label)
    block, transresistances, transfers = factors(spice.values(log, ["term_code"])["term_code"])
    targets = equations.trim_targets(readings, transresistances, transfers, block["exponent"], CURRENT_CEILING)
    current = equations.mean(equations.tap_currents(readings, transresistances))
    print(f"trim: mean tap current {current * 1e3:.3f} mA against a ceiling of {CURRENT_CEILING * 1e3:.3f} mA")
    print(f"trim: readings {listed([value * 1e3 for value in readings], '.2f')} mV, "
          f"targets {listed([value * 1e3 for value in targets], '.2f')} mV")
    return readings, gains, targets


def search_steps(targets):
    """Steps that search every tap's trim to its target, after a fresh baseline."""
    return [baseline()] + [trim_search(position, target) for position, target in zip(TAPS, targets)]


def factors(term_code=None):
    """The corner's tap figures, R_k and T_k, from the tap block and the loaded lines.

    A tester holds only the corner's table, so in a mismatch sample the factors come from the
    corner's nominal models, at the termination code that the die's own reading chose.
    """
    header = spice.nominal_header()
    if header == spice.environment("SIGNOFF_HEADER"):
        block = tap.characterise()
        transresistances, transfers, _ = positions.factors(block)
        return block, transresistances, transfers

    # Hold the die's own code, which the nominal trim of the lines can miss by one
    if term_code is None or term_code != int(term_code):
        raise spice.SpiceError(f"a mismatch sample needs its own termination code, not {term_code!r}")
    print(f"model: factors from the corner's nominal models ({header}) at the die's term code {term_code:.0f}")
    block = tap.characterise(header=header)
    transresistances, transfers, _ = positions.factors(block, header, int(term_code))
    return block, transresistances, transfers


def listed(values, form="+.2f"):
    return " ".join(f"{value:{form}}" for value in values)


def command(name, main):
    """Run a command bench, exiting non-zero with the reason when a simulation fails."""
    try:
        main()
    except (spice.SpiceError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
