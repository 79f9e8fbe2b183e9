"""ngspice runs, in batch mode or through a pipe"""

import re
import subprocess
from pathlib import Path

# ngspice falls back from one operating-point method to the next, and says so on the way.
FALLBACK = re.compile(r"^\s*Warning: (dynamic gmin|true gmin|source) stepping failed", re.I)
VALUE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*(\S+)", re.I | re.M)
ERROR = re.compile(r"error|fatal|timestep too small|aborted|no such|not found|can't|cannot|singular", re.I)


# A singular matrix met on the way through a stepping method ends that method, and the next one is tried.
STEPPING_START = re.compile(r"Starting (dynamic gmin|true gmin|source) stepping", re.I)
STEPPING_END = re.compile(r"(dynamic gmin|true gmin|source) stepping (failed|completed)", re.I)
STEPPING_SINGULAR = re.compile(r"^\s*Warning: singular matrix", re.I)


def error_lines(lines, error=ERROR):
    """Lines that report an error, other than an operating-point fallback or an echoed command."""
    found = []
    stepping = False
    for line in lines:
        if STEPPING_START.search(line):
            stepping = True
        quiet = FALLBACK.match(line) or line.lstrip().startswith("ngspice") or (stepping and STEPPING_SINGULAR.match(line))
        if error.search(line) and not quiet:
            found.append(line.strip())
        if STEPPING_END.search(line):
            stepping = False
    return found


def run_batch(deck, folder, failure, error=ERROR):
    """Run one deck in batch mode into DECK.log, and raise failure on an error line or a bad exit."""
    deck, folder = Path(deck), Path(folder)
    log = folder / (deck.stem + ".log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    bad = error_lines(text.splitlines(), error)
    if status != 0 or bad:
        raise failure(f"{deck.name}: {bad[0] if bad else f'ngspice exited with {status}'}; see {log}")
    return text


class Pipe:
    """An interactive ngspice on one deck; each command returns what ngspice printed for it.

    A line that matches error (other than an operating-point fallback or an
    echoed command) raises failure, and so does a process that stops.
    """

    def __init__(self, name, deck, folder, saves, error, failure):
        self.name, self.error, self.failure = name, error, failure
        self.log = open(Path(folder) / f"{name}.log", "w")
        self.steps = 0
        self.process = subprocess.Popen(["ngspice", "-p", str(Path(deck).resolve())], stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, cwd=folder,
                                        bufsize=1)
        self.command(f"set num_threads=1\nsave {saves}")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=10)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()

    def command(self, text):
        """Send commands, and return what ngspice printed until an echoed marker."""
        self.steps += 1
        marker = f"end of step {self.steps}"
        self.process.stdin.write(f"{text}\necho {marker}\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line)
        else:
            raise self.failure(f"{self.name}: ngspice stopped; see {self.log.name}")
        self.log.flush()
        bad = error_lines(lines, self.error)
        if bad:
            raise self.failure(f"{self.name}: {bad[0]}; see {self.log.name}")
        return "".join(lines)

    def values(self, output, names):
        """The printed values of names, as floats; a missing one raises failure."""
        found = {}
        for name, value in VALUE.findall(output):
            try:
                found[name.lower()] = float(value)
            except ValueError:
                pass
        missing = [name for name in names if name not in found]
        if missing:
            raise self.failure(f"{self.name}: no value for {', '.join(missing)}; see {self.log.name}")
        return {name: found[name] for name in names}
