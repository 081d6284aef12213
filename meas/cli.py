import argparse
import os
import sys

from . import frequency, transient
from .records import Manifest, MeasError
from .report import Report

BENCHES = {
    "regulate": transient.regulate,
    "sense_open": transient.regulate,
    "dc": transient.dc,
    "loop": frequency.loop,
    "inner_loops": frequency.inner_loops,
    "boost_loop": frequency.boost_loop,
    "clamp_loop": frequency.clamp_loop,
    "psrr": frequency.psrr,
    "load_step": transient.load_step,
    "startup": transient.startup,
    "quiescent": transient.quiescent,
    "bias_start": transient.bias_start,
    "line_transient": transient.line_transient,
}


def measure(bench, directory):
    manifest = Manifest(directory, bench)
    report = Report()
    BENCHES[bench](manifest, report)
    return report


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m meas", description="Print a bench's figures from its records.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    directory = arguments.dir or os.environ.get("SIGNOFF_DIR")
    try:
        if not directory:
            raise MeasError("no run folder: set SIGNOFF_DIR or give --dir")
        if not os.path.isdir(directory):
            raise MeasError(f"run folder {directory} does not exist")
        text = measure(arguments.bench, directory).text()
    except MeasError as error:
        print(f"meas {arguments.bench}: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0
