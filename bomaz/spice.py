# ----------------------------------------------------------------------------------------------
# spice.py             ngspice runs of the project's decks
# ----------------------------------------------------------------------------------------------
import os
import re
import resource
import subprocess
import sys

from .record import reach

KIT = "ihp-sg13g2"
FIGURE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)\s*$")
CELL_INCLUDE = re.compile(r"^\s*\.include\s+(\.\./cells/\S+)\s*$", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
SOURCE = re.compile(r"^(\s*[VI]\S*\s+\S+\s+\S+\s+)(PULSE|SIN|PWL)\s*\((.*)\)\s*$", re.IGNORECASE)
TRAN = re.compile(r"^(\s*\.tran\s+)(.*)$", re.IGNORECASE)
TIME_ARGUMENT = {"pulse": 2, "sin": 3}


class SpiceError(RuntimeError):
    """A simulation that failed, or printed less than was asked of it."""


def bench_environment(*names):
    """The sign-off's variables that a command bench runs with (DIR, HEADER, NETLIST, TEMP,
    VDDD), in order; VDDD falls back to VDD. A bench without them exits with status 2."""
    values, missing = [], []
    for name in names:
        value = os.environ.get(f"SIGNOFF_{name}")
        if not value and name == "VDDD":
            value = os.environ.get("SIGNOFF_VDD")
        if not value:
            missing.append(f"SIGNOFF_{name}")
        values.append(value)
    if missing:
        print(f"ERROR: {', '.join(missing)} must be set", file=sys.stderr)
        sys.exit(2)
    return values


def corner_deck(deck, header, netlist, title=None, replace=None, options=None):
    """A deck's text for a corner: the sign-off's header and netlist in place of its cell includes.

    A cell file whose subcircuits the netlist does not hold (the top level, which is no listed
    cell) is copied in without its own includes; any other include is given its absolute path,
    since the deck runs in another folder. replace maps a line's start (a .param name) to
    a new line, indented as the old one. options, an .option line, follows the header's own
    and so overrides them (the solver of a long run).
    """
    listed = set(re.findall(r"^\.subckt\s+(\S+)", open(netlist).read(), re.M | re.I))
    lines = open(deck).read().splitlines()
    body = []
    for line in lines[1:]:
        m = CELL_INCLUDE.match(line)
        if m:
            path = os.path.join(os.path.dirname(deck), m.group(1))
            text = open(path).read()
            names = set(re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I))
            if names and not names & listed:
                body += [x for x in text.splitlines() if not x.lower().startswith(".include")]
            continue
        m = INCLUDE.match(line)
        if m and not os.path.isabs(m.group(1)):
            line = f".include {os.path.join(os.path.dirname(os.path.abspath(deck)), m.group(1))}"
        for key, new in (replace or {}).items():
            if line.lstrip().startswith(key):
                line = line[:len(line) - len(line.lstrip())] + new
        body.append(line)
    head = [title or lines[0], f".include {header}", f".include {netlist}"]
    head += [options] if options else []
    return "\n".join(head + body) + "\n"


def spiceinit(run_dir):
    """The kit's start-up file (its OSDI models) with one thread, beside the deck."""
    kit_init = os.path.join(os.environ["PDK_ROOT"], KIT, "libs.tech", "ngspice", ".spiceinit")
    with open(kit_init) as src, open(os.path.join(run_dir, ".spiceinit"), "w") as dst:
        dst.write(src.read())
        dst.write("\nset num_threads=1\n")


def start(text, run_dir, name):
    """Start ngspice on a deck's text in run_dir; returns the process and its log's path."""
    os.makedirs(run_dir, exist_ok=True)
    spiceinit(run_dir)
    deck = os.path.join(run_dir, f"{name}.sp")
    with open(deck, "w") as f:
        f.write(text)
    log = os.path.join(run_dir, f"{name}.log")
    env = dict(os.environ, PDK=KIT)
    with open(log, "w") as out:
        proc = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=run_dir, env=env,
                                stdout=out, stderr=subprocess.STDOUT)
    return proc, log


def finish(proc, log, wanted=()):
    """Wait for a run; its figures by name. Fails on a non-zero exit, an error line or a
    missing figure (a failed meas keeps no value here, so it is missing)."""
    status = proc.wait()
    text = open(log).read()
    if status != 0:
        raise SpiceError(f"{log}: ngspice exited with {status}")
    # Each `stop when` of a chunked run also prints this line; only one without a stop is a failure.
    low = text.lower()
    if low.count("simulation interrupted") > low.count("condition met: stop"):
        raise SpiceError(f"{log}: 'Simulation interrupted'")
    for bad in ("timestep too small", "simulation(s) aborted", "singular matrix",
                "no such vector", "no such variable", "ERROR:"):
        if bad.lower() in text.lower():
            raise SpiceError(f"{log}: '{bad}'")
    figures = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m:
            figures[m.group(1).lower()] = float(m.group(2))
    missing = [w for w in wanted if w not in figures]
    if missing:
        raise SpiceError(f"{log}: no value for {', '.join(missing)}")
    return figures


def chunked_control(vectors, record, tclk, clocks, chunk, offset=0.0):
    """Control lines that run a transient of `clocks` clocks in pieces of `chunk` clocks and
    rewrite the whole record after each, so a run that stops leaves every clock it reached.

    Each piece ends a quarter clock before a rising edge and leaves a checkpoint beside the
    record: every node's voltage (record.ic, ngspice's wrnodev) and its exact time (record.t).
    offset is the time at which a resumed run starts; pieces that end before it are left out.
    Files go through a temporary name and a rename, so they are never read half written.
    After a piece that ends early (an aborted step) the run quits: a `resume` would restart the
    transient from time zero. reached is cleared before each check, because a piece that
    aborts at its operating point leaves no time vector and a failed `let` keeps the old value.
    """
    lines = ["set numdgt=17"]
    ends = [(e - 0.25) * tclk - offset for e in range(chunk, clocks, chunk)]
    ends = [e for e in ends if e > 0] + [None]
    for k, end in enumerate(ends):
        if end is not None:
            lines.append(f"stop when time > {end:.9e}")
        lines.append("run" if k == 0 else "resume")
        lines.append(f"wrdata {record}.part {vectors}")
        lines.append(f"shell mv {record}.part {record}")
        if end is not None:
            lines.append("let reached = 0")
            lines.append("let reached = time[length(time) - 1]")
            lines.append(f"if reached < {end:.9e}")
            lines.append("  quit")
            lines.append("end")
            lines.append(f"wrnodev {record}.ic.part")
            lines.append(f"print reached > {record}.t.part")
            lines.append(f"shell mv {record}.ic.part {record}.ic")
            lines.append(f"shell mv {record}.t.part {record}.t")
            lines.append("delete all")
    return "\n".join(lines)


def arguments(text):
    """A source's arguments, split at blanks outside braces."""
    out, depth, word = [], 0, ""
    for ch in text:
        depth += (ch == "{") - (ch == "}")
        if ch.isspace() and depth == 0:
            if word:
                out.append(word)
            word = ""
        else:
            word += ch
    return out + ([word] if word else [])


def earlier(value, t0):
    """An argument as an expression t0 seconds earlier."""
    return f"{{({value.strip('{}')}) - {t0!r}}}"


def shifted(text, t0):
    """A deck's text with every PULSE, SIN and PWL source, and the transient's end, moved t0
    seconds earlier, so that a run from time zero continues one that reached t0. ngspice takes
    negative delays and PWL times, so waveforms already under way start at their phase.
    Continuation lines are joined first."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    out = []
    for line in joined:
        if re.match(r"^\s*[VI]\S*\s.*\b(PULSE|SIN|PWL)\b", line, re.I) and not SOURCE.match(line):
            raise SpiceError(f"'{line.strip()}' cannot be resumed")
        m = SOURCE.match(line)
        if m:
            kind, args = m.group(2).lower(), arguments(m.group(3))
            times = range(0, len(args), 2) if kind == "pwl" else [TIME_ARGUMENT[kind]]
            if max(times) >= len(args):
                raise SpiceError(f"no delay given in '{line.strip()}': it cannot be resumed")
            args = [earlier(a, t0) if i in times else a for i, a in enumerate(args)]
            line = f"{m.group(1)}{m.group(2)}({' '.join(args)})"
        m = TRAN.match(line)
        if m:
            args = arguments(m.group(2))
            args[1] = earlier(args[1], t0)
            line = f"{m.group(1)}{' '.join(args)}"
        out.append(line)
    return "\n".join(out) + "\n"


def resumed(text, t0, state):
    """A deck that starts from a checkpoint: its sources moved t0 earlier and every node that
    no top-level voltage source drives held at its recorded voltage for the operating point."""
    driven = set(re.findall(r"^V\S*\s+(\S+)\s+0\s", text, re.M | re.I))
    held = []
    for line in open(state):
        m = re.match(r"^\.ic v\((\S+)\) = (\S+)$", line.strip())
        if m and m.group(1) not in driven:
            held.append(line.strip())
    if not held:
        raise SpiceError(f"{state}: no node voltages")
    body = shifted(text, t0).splitlines()
    at = next(i for i, x in enumerate(body) if x.strip().lower() == ".control")
    return "\n".join(body[:at] + held + body[at:]) + "\n"


def run_all(jobs):
    """Run decks side by side, one thread each: jobs is a list of (text, run_dir, name, wanted).
    Returns each run's figures in order; every run is waited for before any failure is raised.
    BOMAZ_SPICE_JOBS, if set, caps how many run at once (a shared machine); CI leaves it unset."""
    cap = int(os.environ.get("BOMAZ_SPICE_JOBS") or 0) or len(jobs)
    results, errors = [], []
    for first in range(0, len(jobs), cap):
        batch = jobs[first:first + cap]
        started = [(start(text, run_dir, name), wanted) for text, run_dir, name, wanted in batch]
        for (proc, log), wanted in started:
            try:
                results.append(finish(proc, log, wanted))
            except SpiceError as err:
                errors.append(str(err))
                results.append(None)
    if errors:
        raise SpiceError("; ".join(errors))
    return results


# Long runs on KLU first. Either solver now and then stops a long run with 'timestep too small'
# (design notes, failure 89), so a run that stops resumes from its last checkpoint on the other
# solver, which takes it past the instant.
LONG_RUN_SOLVERS = (".option klu", ".option sparse")
LONG_RUN_ATTEMPTS = 16


def stitched(segments, path):
    """One record from the segments of a resumed run: (record, start time) pairs in order, each
    segment's times moved by its start and kept up to the next segment's start."""
    rows = []
    for k, (record, t0) in enumerate(segments):
        if not os.path.exists(record):
            continue
        upto = segments[k + 1][1] if k + 1 < len(segments) else float("inf")
        for line in open(record):
            words = line.split()
            if not words:
                continue
            t = float(words[0]) + t0
            if (rows and t <= rows[-1][0]) or t > upto:
                continue
            rows.append((t, words))
    with open(path, "w") as f:
        for t, words in rows:
            f.write(" ".join(f"{t:.15e}" if i % 2 == 0 else w for i, w in enumerate(words)))
            f.write("\n")
    return path


def run_recorded(deck, header, netlist, run_dir, name, vectors, tclk, clocks, chunk,
                 replace=None):
    """Run a long deck whose record (name.dat) is rewritten every chunk clocks; a run that stops
    resumes from its last checkpoint on the other solver, up to LONG_RUN_ATTEMPTS runs in all.
    Prints the runs' processor time, the attempts and where each resumed; returns the whole
    record's path. replace adds to the deck's lines that corner_deck replaces."""
    stops, segments, checkpoint = [], [], (None, 0.0)
    try:
        for k in range(LONG_RUN_ATTEMPTS):
            solver = LONG_RUN_SOLVERS[k % len(LONG_RUN_SOLVERS)]
            folder = os.path.join(run_dir, f"attempt{k + 1}")
            record = os.path.join(folder, f"{name}.dat")
            state, t0 = checkpoint
            text = corner_deck(deck, header, netlist, options=solver, replace=dict(
                replace or {}, run=chunked_control(vectors, f"{name}.dat", tclk, clocks, chunk,
                                                   t0), **{"wrdata ": ""}))
            if state:
                text = resumed(text, t0, state)
                print(f"note: attempt {k + 1} resumes at {t0 * 1e6:.6f} us on '{solver}'")
            segments.append((record, t0))
            try:
                run_all([(text, folder, name, [])])
                print(f"attempts = {k + 1}")
                return stitched(segments, os.path.join(run_dir, f"{name}.dat"))
            except SpiceError as err:
                stops.append(f"{err}; {reach(record, tclk, clocks)} from {t0 * 1e6:.6f} us")
                if "timestep too small" not in str(err):
                    break
                print(f"note: '{solver}' stopped: {stops[-1]}")
                if os.path.exists(f"{record}.ic") and os.path.exists(f"{record}.t"):
                    words = open(f"{record}.t").read().split()
                    checkpoint = (os.path.join(run_dir, f"checkpoint{k + 1}.ic"),
                                  t0 + float(words[-1]))
                    os.replace(f"{record}.ic", checkpoint[0])
        raise SpiceError(" / ".join(stops))
    finally:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"ngspice_cpu_s = {used.ru_utime + used.ru_stime:.0f}")
