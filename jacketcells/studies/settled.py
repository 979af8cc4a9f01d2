"""Lock-in fast reading against a settled transient"""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

from ..kit import KitError
from ..measure import lockin

# Review finding DR5's tolerance at the input
TOLERANCE_MV = 0.05

BENCH = "benches/lockin_settled.sp"
KEPT = re.compile(r"^\s*(?:\.param\s+periods|\.include\s+\$ROOT/benches/lockin_(?:stimulus|reading)\.inc|"
                  r"Xdut\s|\.end\s*$)", re.IGNORECASE)


def extra(bench_text):
    """The settled bench's own lines, without its title, the shared includes, the block's instance
    (which the sample's deck holds), the reading's parameters or .end."""
    lines = [line for line in bench_text.splitlines()[1:] if not KEPT.match(line)]
    if not any(line.startswith(".param settle=") for line in lines):
        raise KitError(f"{BENCH}: no .param settle line")
    return "\n".join(lines) + "\n"


def deck(run_text, bench_text):
    """The sample's own deck from signoff with the settled bench's lines before its last .end."""
    lines = run_text.splitlines()
    ends = [number for number, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not ends:
        raise KitError("the sample's deck has no .end")
    last = ends[-1]
    return "\n".join(lines[:last]) + "\n" + extra(bench_text) + "\n".join(lines[last:]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jacketcells.studies.settled",
                                     description="one sample of an offset run against a 1 ms transient at LO phase 0")
    parser.add_argument("sample", help="a sample folder of signoff sim ... offset, such as "
                                       "build/dr5/spec/offset/ss_temp_-40.0_sample_35")
    parser.add_argument("--out", default="build/settled")
    args = parser.parse_args(argv)
    sample = Path(args.sample).resolve()
    out = Path(args.out).resolve()
    try:
        paths = {name: sample / name for name in ("run.sp", "cells.spice", "run.log")}
        paths["init"] = sample.parents[2] / "spice/.spiceinit"
        missing = [str(path) for path in paths.values() if not path.is_file()]
        if missing:
            raise KitError(f"no such file: {', '.join(missing)}")
        text = deck(paths["run.sp"].read_text(), Path(BENCH).read_text())
        if out.exists():
            shutil.rmtree(out)
        out.mkdir(parents=True)
        shutil.copy(paths["cells.spice"], out / "cells.spice")
        shutil.copy(paths["init"], out / ".spiceinit")
        (out / "run.sp").write_text(text)

        # Run the deck, one thread, and read it as the offset bench does
        print(f"settled: running {sample.name} for 2000 LO periods", flush=True)
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (out / "run.log").write_text(log)
        if done.returncode:
            raise KitError(f"ngspice exited with {done.returncode}; see {out / 'run.log'}")
        lockin.solutions(log, str(out / "run.log"))
        values = lockin.parse(log, str(out / "run.log"))
        first = lockin.parse(paths["run.log"].read_text(), str(paths["run.log"]))
        if abs(values["d0"] - first["d0"]) > 1e-6:
            raise KitError(f"d0 is {values['d0']:g} V here and {first['d0']:g} V in the offset run, "
                           "so the sample's draw differs")
        result = lockin.demodulate(values)
        figures = lockin.settled(values, result)
    except (KitError, lockin.ReadingError, OSError) as error:
        print(f"settled: {error}", file=sys.stderr)
        return 1

    # Print the comparison against the tolerance
    verdict = "within" if abs(figures["difference_mv"]) <= TOLERANCE_MV else "outside"
    print(f"conv_gain = {result['conv_gain']:.6g}")
    print(f"difference_mv = {figures['difference_mv']:.6g}")
    print(f"drift_mv = {figures['drift_mv']:.6g}")
    print(f"settled: {figures['difference_mv']:+.4f} mV at the input, {verdict} {TOLERANCE_MV} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
