import os
import re
import select
import shutil
import subprocess
import time
from pathlib import Path

from .. import BuildError
from ..kit import environment, kit_root
from ..spice import FATAL, check_threads, fatal_line

SENTINEL = "@@end@@"
RESULT = re.compile(r"^@@ (\w+) (\S+)\s*$")
# A measurement that found no crossing; the caller decides whether that is an error.
MISSED = re.compile(r"^Error: measure\b|^\s*meas\w*\s.*\bfailed!|^Error: &\w+: no such variable|"
                    r"^\s*$|out of interval", re.I)
ANSWER_S = 600  # a hung ngspice, not a limit on any search


class Session:
    """One ngspice process in pipe mode, on one deck, in its own run folder.

    The models load once; each run changes parameters with alterparam, resets
    and runs again. Every line ngspice prints is kept in the folder's log.
    """

    def __init__(self, deck: str, run_dir: Path, name: str):
        check_threads(deck, name)
        self.name = name
        self.run_dir = Path(run_dir)
        self.run_dir.mkdir(parents=True, exist_ok=True)
        spiceinit = kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
        if not spiceinit.is_file():
            raise BuildError(f"{spiceinit} is missing")
        shutil.copyfile(spiceinit, self.run_dir / ".spiceinit")
        (self.run_dir / f"{name}.sp").write_text(deck)
        self.log = open(self.run_dir / f"{name}.log", "w")
        self.runs = 0
        self.seconds = 0.0
        self.buffer = b""
        try:
            self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.run_dir, env=environment(),
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT)
        except FileNotFoundError:
            self.log.close()
            raise BuildError("ngspice is not on PATH") from None
        try:
            self.command([])
        except BuildError:
            self.close()
            raise

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def close(self) -> None:
        if self.process.poll() is None:
            try:
                self.process.stdin.write(b"quit\n")
                self.process.stdin.close()
                self.process.wait(timeout=30)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()

    # LINES
    def readline(self) -> str:
        while b"\n" not in self.buffer:
            ready, _, _ = select.select([self.process.stdout], [], [], ANSWER_S)
            if not ready:
                self.process.kill()
                raise BuildError(f"{self.name}: ngspice did not answer in {ANSWER_S} s; log in {self.log.name}")
            chunk = os.read(self.process.stdout.fileno(), 65536)
            if not chunk:
                raise BuildError(f"{self.name}: ngspice stopped (exit {self.process.wait()}); log in {self.log.name}")
            self.buffer += chunk
        line, self.buffer = self.buffer.split(b"\n", 1)
        return line.decode(errors="replace")

    def command(self, lines: list[str]) -> list[str]:
        """Send lines, return what ngspice printed for them; any sign of a failed run raises."""
        try:
            self.process.stdin.write(("\n".join([*lines, f"echo {SENTINEL}"]) + "\n").encode())
            self.process.stdin.flush()
        except BrokenPipeError:
            raise BuildError(f"{self.name}: ngspice stopped; log in {self.log.name}") from None
        output = []
        while True:
            line = self.readline()
            self.log.write(line + "\n")
            if line.strip() == SENTINEL:
                break
            if line.startswith("ngspice ") and "->" in line:
                continue
            output.append(line)
        self.log.flush()
        text = "\n".join(line for line in output if not MISSED.search(line))
        fatal = FATAL.search(text)
        if fatal:
            raise BuildError(f"{self.name}: ngspice failed ({fatal_line(text, fatal)}); log in {self.log.name}")
        return output

    # RUNS
    def voltages(self, analysis: str) -> dict[str, float]:
        """Every node voltage at the last time point of one run, by name as ngspice gives it (v(xdut.net1))."""
        raw = self.run_dir / f"{self.name}.raw"
        raw.unlink(missing_ok=True)
        self.command([analysis, "set filetype=ascii", f"write {raw.name}"])
        self.runs += 1
        return last_point(raw)

    def run(self, parameters: dict[str, float], analysis: str, measures: list[str],
            results: list[str]) -> dict[str, float | None]:
        """One run: set parameters, reset, analyse, measure. A result that was not measured is None."""
        lines = [f"alterparam {key}={value:.6g}" for key, value in parameters.items()]
        if parameters:
            lines.append("reset")
        lines += [analysis, *measures, *(f"echo @@ {name} $&{name}" for name in results)]
        start = time.monotonic()
        output = self.command(lines)
        self.seconds += time.monotonic() - start
        self.runs += 1
        values: dict[str, float | None] = {name: None for name in results}
        for line in output:
            match = RESULT.match(line)
            if match and match.group(1) in values:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise BuildError(f"{self.name}: unreadable result line {line!r}") from None
        return values


def last_point(path: Path) -> dict[str, float]:
    """Voltages at the last point of an ASCII raw file."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise BuildError(f"{path.name}: ngspice wrote no raw file") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
        names = [lines[names_at + index].split() for index in range(count)]
        values = [line.split()[-1] for line in lines[values_at:] if line.strip()]
        if points < 1 or len(values) != count * points:
            raise ValueError(f"{len(values)} values for {count} variables at {points} points")
        last = [float(value) for value in values[-count:]]
    except (StopIteration, ValueError, IndexError) as error:
        raise BuildError(f"{Path(path).name}: unreadable raw file ({error})") from None
    return {name[1]: value for name, value in zip(names, last) if name[2] == "voltage"}
