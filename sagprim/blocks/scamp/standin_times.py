"""Wall time of each bench at tt on one pinned core: the schematic, the finger-split stand-in, and the stand-in
with KLU. Each run is one `signoff sim`, with the amplifier's netlist swapped by -D netlist=... and KLU from a
configuration that adds it."""
import argparse
import pathlib
import re
import resource
import subprocess
import sys
import time

# column: configuration under signoff/, netlist
FORMS = {"schematic": ("scamp_{kit}.toml", "scamp"), "stand-in": ("scamp_{kit}.toml", "scamp_split"),
         "stand-in with KLU": ("standin/scamp_{kit}_klu.toml", "scamp_split")}
BENCHES = ("ac", "loopgain", "cmloop", "cmprobe", "loops", "psrr", "noise", "supply", "step", "swing", "hold",
           "kick", "fft")
# not run, with the reason
UNSUPPORTED = {("stand-in with KLU", "noise"): "ngspice-45 runs no noise analysis with KLU"}
# hold at tt and two mismatch samples (signoff takes none or at least two): a sample is half the difference
SAMPLE = "hold+2"
CORNER = "tt"


class TimingError(RuntimeError):
    pass


def figures(output, bench):
    """The figures signoff sim printed for one bench at tt, as name: text."""
    found = None
    for line in output.splitlines():
        match = re.match(rf"{re.escape(bench)} {CORNER}: (.*)$", line)
        if match:
            if found is not None:
                raise TimingError(f"{bench} printed twice at {CORNER}")
            found = dict(pair.split("=", 1) for pair in match.group(1).split(", ") if "=" in pair)
    if not found:
        raise TimingError(f"no figures of {bench} at {CORNER} in the output")
    for name, text in found.items():
        try:
            float(text)
        except ValueError:
            raise TimingError(f"{bench}: {name} = {text!r} is not a number") from None
    return found


def command(kit, form, bench, core, out):
    config, netlist = FORMS[form]
    name = "hold" if bench == SAMPLE else bench
    samples = "2" if bench == SAMPLE else "0"
    return ["taskset", "-c", str(core), "signoff", "sim", "signoff/" + config.format(kit=kit), name, "--schematic",
            "--corner", CORNER, "--samples", samples, "-j", "1", "-D", f"netlist={netlist}", "--out", str(out)]


def child_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def timed(kit, form, bench, core, runs):
    """CPU seconds of signoff sim and every process it waited for, and the wall time."""
    out = runs / re.sub(r"\W+", "_", f"{kit} {form} {bench}")
    start, cpu = time.monotonic(), child_seconds()
    done = subprocess.run(command(kit, form, bench, core, out), capture_output=True, text=True)
    wall, seconds = time.monotonic() - start, child_seconds() - cpu
    output = done.stdout + done.stderr
    (runs / f"{out.name}.txt").write_text(output + f"\n# {seconds:.1f} s of CPU, {wall:.1f} s of wall time\n")
    if done.returncode:
        raise TimingError(f"{kit} {form} {bench}: signoff sim exited {done.returncode}; see {out.name}.txt")
    return seconds, figures(output, "hold" if bench == SAMPLE else bench)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit", required=True)
    parser.add_argument("--core", type=int, required=True)
    parser.add_argument("--runs", type=pathlib.Path, default=pathlib.Path("build/standin/runs"))
    parser.add_argument("--bench", action="append", help="one bench (default all, and hold with two samples)")
    parser.add_argument("--form", action="append", choices=list(FORMS), help="one form (default all)")
    options = parser.parse_args(arguments)
    options.runs.mkdir(parents=True, exist_ok=True)
    benches = options.bench or list(BENCHES) + [SAMPLE]
    print(f"# {options.kit}, tt, one run at a time on core {options.core}; CPU seconds of signoff sim and its runs")
    forms = options.form or list(FORMS)
    print("bench," + ",".join(forms))
    status = 0
    for bench in benches:
        row = []
        for form in forms:
            if (form, bench) in UNSUPPORTED:
                row.append("not run")
                continue
            try:
                seconds, _ = timed(options.kit, form, bench, options.core, options.runs)
                row.append(f"{seconds:.1f}")
            except TimingError as error:
                print(f"standin_times: {error}", file=sys.stderr)
                row.append("failed")
                status = 1
        print(f"{bench}," + ",".join(row), flush=True)
    for (form, bench), reason in UNSUPPORTED.items():
        if bench in benches:
            print(f"# {bench} {form} not run: {reason}")
    return status


if __name__ == "__main__":
    sys.exit(main())
