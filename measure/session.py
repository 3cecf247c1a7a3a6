"""An ngspice process that keeps its circuit loaded between trials."""

import os
import re
import subprocess
from pathlib import Path

from . import MeasurementError

FAILURE = re.compile(r"^\s*(Error\b|error:|Fatal)|simulation\(s\) aborted|Timestep too small|no such vector|doAnalyses", re.I | re.M)


def signoff_paths():
    """The header, netlist and run folder that the sign-off gives a command bench."""
    try:
        return tuple(Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        raise MeasurementError(f"{missing} is not set: run this bench through signoff") from None


class Session:
    """ngspice in pipe mode on one deck. Each call waits for its own marker, and any error line fails it."""

    def __init__(self, deck, folder, log_name="session.log"):
        self.folder = Path(folder)
        self.count = 0
        self.log = open(self.folder / log_name, "w")
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", str(deck)], cwd=self.folder, text=True, bufsize=1,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.run([])

    def run(self, commands):
        self.count += 1
        marker = f"@@done{self.count}"
        self.process.stdin.write("\n".join([*commands, f"echo {marker}"]) + "\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                text = "".join(lines)
                if found := FAILURE.search(text):
                    raise MeasurementError(f"ngspice failed: {found.string[found.start():].splitlines()[0].strip()}; see {self.log.name}")
                return text
            lines.append(line)
        raise MeasurementError(f"ngspice ended before it finished {commands[:3]}; see {self.log.name}")

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait(60)
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
