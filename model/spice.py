"""ngspice runs for the model, on the sign-off header and netlist of the corner."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such (vector|device)|"
                    r"unable to find definition|cannot (open|alter)|measure .* failed|undefined parameter|"
                    r"is not available or has zero length", re.I | re.M)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SpiceError(RuntimeError):
    """A simulation that failed or printed no figure."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SpiceError(f"{name} is not set; run this through the sign-off command")
    return value


def folder():
    return Path(environment("SIGNOFF_DIR"))


def deck(title, body, includes=(), header=None):
    """A whole deck: the corner's header (or the one given), the listed cells, project files and the body."""
    header = header or environment("SIGNOFF_HEADER")
    lines = [f"* {title}", f".include {header}", f".include {environment('SIGNOFF_NETLIST')}"]
    lines += [f".include {ROOT / path}" for path in includes]
    return "\n".join(lines) + "\n" + body.strip() + "\n.end\n"


def nominal(header):
    """The header's text with each kit library's mismatch section swapped for its nominal section.

    Every other line stays as it was, so the corner's process, passives, temperature and supply
    are kept. A header with no mismatch section comes back unchanged.
    """
    lines = header.splitlines(keepends=True)
    libraries = [line for line in lines if re.match(r"\s*\.lib\b", line, re.I)]
    if not any(re.search(r"cornerMOSlv\.lib\b", line, re.I) for line in libraries):
        raise SpiceError("the header names no cornerMOSlv.lib")
    found = []
    for line in lines:
        if not re.match(r"\s*\.lib\b", line, re.I):
            found.append(line)
            continue
        words = line.split()
        if len(words) != 3 or not re.fullmatch(r"\w+", words[2]):
            raise SpiceError(f"the header has a .lib line that is not a path and a section: {line.strip()!r}")
        found.append(re.sub(r"_mismatch(\s*)$", r"\1", line, flags=re.I))
    return "".join(found)


def nominal_header():
    """Path of a header with the corner's nominal models: the sign-off header itself when it holds no mismatch."""
    header = Path(environment("SIGNOFF_HEADER"))
    if not header.is_file():
        raise SpiceError(f"{header}: no such header")
    text = header.read_text()
    rewritten = nominal(text)
    if rewritten == text:
        return str(header)
    path = folder() / "header_nominal.spice"
    path.write_text(rewritten)
    return str(path)


# The tester's own condition, where a die is read and trimmed once
TEST_TEMP = 27
TEST_VDD = 1.2
# Kit libraries by file, and the section of each that holds typical devices and passives
TYPICAL = {"cornerMOSlv": "mos_tt", "cornerMOShv": "mos_tt", "cornerRES": "res_typ", "cornerCAP": "cap_typ",
           "cornerHBT": "hbt_typ", "cornerDIO": "dio_tt"}


def rewritten(header, sections=None, temp=None, vdd=None):
    """The header's text with kit sections swapped by library file, and the temperature and supply set.

    sections maps a library's file stem (cornerRES) to the section that replaces its own. Every
    other line stays, so the seed and options are kept. A named library that the header does not
    load, or a header without its temperature or supply line, raises.
    """
    sections = dict(sections or {})
    found, text = set(), []
    for line in nominal(header).splitlines(keepends=True) if sections else header.splitlines(keepends=True):
        words = line.split()
        if words and words[0].lower() == ".lib":
            stem = Path(words[1]).stem
            if stem in sections:
                line = f".lib {words[1]} {sections[stem]}\n"
                found.add(stem)
        elif words and words[0].lower() == ".temp" and temp is not None:
            line = f".temp {temp:g}\n"
            found.add(".temp")
        elif words and words[0].lower() == ".param" and re.fullmatch(r"vdd\s*=\s*\S+", " ".join(words[1:])) and vdd is not None:
            line = f".param vdd={vdd:g}\n"
            found.add(".param vdd")
        text.append(line)
    wanted = set(sections) | ({".temp"} if temp is not None else set()) | ({".param vdd"} if vdd is not None else set())
    if wanted - found:
        raise SpiceError(f"the header has no {', '.join(sorted(wanted - found))} to rewrite")
    return "".join(text)


def written_header(name, text):
    """Path of a header written into the run folder."""
    path = folder() / f"header_{name}.spice"
    path.write_text(text)
    return str(path)


def test_header():
    """The die's own header, mismatch included, at the tester's temperature and supply."""
    text = Path(environment("SIGNOFF_HEADER")).read_text()
    return written_header("test", rewritten(text, temp=TEST_TEMP, vdd=TEST_VDD))


def tester_header(res="typ", cap="typ"):
    """A header for the tester's table: typical devices, the given resistor and capacitor corner
    (typ, bcs or wcs), no mismatch, at the tester's temperature and supply."""
    if res not in ("typ", "bcs", "wcs") or cap not in ("typ", "bcs", "wcs"):
        raise ValueError(f"no kit corner res_{res} or cap_{cap}")
    text = Path(environment("SIGNOFF_HEADER")).read_text()
    sections = dict(TYPICAL, cornerRES=f"res_{res}", cornerCAP=f"cap_{cap}")
    return written_header(f"tester_{res}_{cap}", rewritten(text, sections, TEST_TEMP, TEST_VDD))


def run_log(name, text):
    """Run a deck in the run folder and return its log; any ngspice error raises."""
    path = folder() / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True)
    log = done.stdout + done.stderr
    path.with_suffix(".log").write_text(log)
    found = ERRORS.search(log)
    if done.returncode != 0 or found:
        reason = found[0] if found else f"exit code {done.returncode}"
        raise SpiceError(f"{name}: ngspice failed ({reason.strip()}); see {path.with_suffix('.log')}")
    return log


def every(log, name):
    """Every value printed as 'name = number', in order."""
    return [float(value) for value in re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", log)]


def values(log, names):
    """The last value printed under each name; a name never printed raises."""
    found = {}
    for name in names:
        printed = every(log, name)
        if not printed:
            raise SpiceError(f"the run printed no {name}")
        found[name] = printed[-1]
    return found


def section(log, marker):
    """The parts of a log between lines that echo 'marker NAME', by NAME; the part before the first is ''."""
    parts = re.split(rf"(?m)^{re.escape(marker)}\s+(\S+)\s*$", log)
    found = {"": parts[0]}
    for name, text in zip(parts[1::2], parts[2::2]):
        if name in found:
            raise SpiceError(f"the run printed {marker} {name} twice")
        found[name] = text
    return found


def matching(text, pattern):
    """Every 'name = number' line whose name matches the pattern whole, as a dict; none found raises."""
    found = {}
    for name, value in re.findall(rf"(?m)^\s*(\S+)\s*=\s*({NUMBER})\s*$", text):
        if re.fullmatch(pattern, name, re.I):
            found[name] = float(value)
    if not found:
        raise SpiceError(f"the run printed no value named like {pattern}")
    return found


def wrdata_rows(path, columns):
    """The rows of an ngspice wrdata file of the given vector count, as an array; a bad file raises."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: no such record")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise SpiceError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
    widths = {len(row) for row in rows}
    if rows and widths != {2 * columns}:
        raise SpiceError(f"{path}: rows of {sorted(widths)} numbers, expected {2 * columns}")
    data = np.array(rows, float).reshape(-1, 2 * columns)
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path}: holds a value that is not finite")
    return data


def record(name, columns, frequencies):
    """The y columns of a wrdata file in the run folder, checked against the expected x grid."""
    data = wrdata_rows(folder() / name, columns)
    expected = np.asarray(frequencies, float)
    if len(data) != len(expected) or not np.allclose(data[:, 0], expected, rtol=1e-6):
        raise SpiceError(f"{name}: its frequencies are not the model's grid")
    return [data[:, 2 * index + 1] for index in range(columns)]


def complex_record(name, frequencies):
    real, imaginary = record(name, 2, frequencies)
    return real + 1j * imaginary


def real_record(name, frequencies):
    (values,) = record(name, 1, frequencies)
    return values


def grid(frequencies):
    """(points, start, stop) of a uniform frequency grid, which ngspice's ac lin reproduces."""
    frequencies = list(frequencies)
    if len(frequencies) < 3 or frequencies[0] <= 0:
        raise ValueError("the grid needs three or more positive frequencies")
    step = (frequencies[-1] - frequencies[0]) / (len(frequencies) - 1)
    if any(abs(frequency - (frequencies[0] + index * step)) > 1e-6 * step for index, frequency in enumerate(frequencies)):
        raise ValueError("the frequency grid is not uniform")
    return len(frequencies), frequencies[0], frequencies[-1]
