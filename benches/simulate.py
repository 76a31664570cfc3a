# ----------------------------------------------------------------------------
# simulate.py   shared pieces of the Python command benches
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lact_meas import MeasurementError  # noqa: E402

SOURCE = 1e3
IMAGE = "lact_ctrl.vvp"


class BenchError(RuntimeError):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def bits(code):
    return [(code >> index) & 1 for index in range(6)]


def includes(work, core_only):
    """Model, cell and level includes for a deck written by a bench in work."""
    # Every path is relative to the run folder, and the controller image is
    # linked into it, because ngspice lowercases the .model line that names
    # the image and a checkout path with capitals is then not found.
    def relative(path):
        return os.path.relpath(Path(path).resolve(), Path(work).resolve())

    lines = [".include %s" % relative(setting("SIGNOFF_HEADER")),
             ".include %s" % relative(setting("SIGNOFF_NETLIST")),
             ".include %s" % relative(ROOT / "spice" / "lact_dac.spice"),
             ".include %s" % relative(ROOT / "spice" / "lact_core.spice")]
    if not core_only:
        image = ROOT / "build" / "rtl" / "lact_ctrl.vvp"
        if not image.is_file():
            raise BenchError(f"{image} is missing; run make rtl")
        link = Path(work) / IMAGE
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(image)
        lines += [".include %s" % relative(ROOT / "spice" / "lact.spice"),
                  '.model lact_ctrl d_cosim simulation="ivlng" sim_args=["%s"] delay=1n' % IMAGE]
    return "\n".join(lines)


# ngspice says this when a failed operating point fell back to a transient one
FALLBACK = re.compile(r"transient op", re.IGNORECASE)
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|unable to open|can't find|could not find",
                   re.IGNORECASE | re.MULTILINE)


def run(work, name, deck, allow_fallback=False):
    """Run one deck with ngspice in batch mode; return its log text."""
    path = Path(work) / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=work, capture_output=True, text=True,
                            timeout=3000)
    log = result.stdout + result.stderr
    (Path(work) / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}; see {name}.log")
    if ERROR.search(log):
        raise BenchError(f"{name}: ngspice reported an error; see {name}.log")
    if not allow_fallback and FALLBACK.search(log):
        raise BenchError(f"{name}: the operating point needed a transient fallback; see {name}.log")
    return log


def device(netlist, cell, drain, gate, source, model):
    """Name of the one MOS of subcircuit cell with these drain, gate and
    source nets and model. Drain and source may be written either way
    round, as an extraction can."""
    try:
        text = Path(netlist).read_text().lower()
    except OSError as problem:
        raise BenchError(f"cannot read {netlist}: {problem}") from problem
    text = re.sub(r"\n\+", " ", text)
    body = re.search(r"^\.subckt\s+%s\s.*?^\.ends" % re.escape(cell.lower()), text,
                     re.MULTILINE | re.DOTALL)
    if not body:
        raise BenchError(f"{netlist} has no subcircuit {cell}")
    wanted = f"sky130_fd_pr__{model}".lower()
    drain, gate, source = drain.lower(), gate.lower(), source.lower()
    found = []
    for line in body.group(0).splitlines():
        words = line.split()
        if len(words) < 6 or words[0][0] not in "xm" or words[5] != wanted:
            continue
        d, g, s = words[1:4]
        if g == gate and {d, s} == {drain, source}:
            found.append(words[0])
    if len(found) != 1:
        what = "no" if not found else f"{len(found)} devices as"
        raise BenchError(f"{cell} has {what} {model} with drain {drain}, gate {gate} and source {source}")
    return found[0]


def measured(log, name):
    """A value printed by .meas or print as 'name = value'."""
    match = re.search(r"^%s\s*=\s*([-+0-9.eE]+)" % re.escape(name), log, re.MULTILINE)
    if not match:
        raise BenchError(f"{name} was not printed")
    return float(match.group(1))


def print_figures(figures, digits=6):
    for name, value in figures.items():
        print(f"{name} = {value:.{digits}g}")


def bench_entry(name, main):
    """Run a command bench's main; a failed simulation or measurement exits non-zero."""
    try:
        main()
    except (BenchError, MeasurementError) as problem:
        print(f"{name}: {problem}", file=sys.stderr)
        sys.exit(1)
