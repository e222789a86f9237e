import re
import subprocess
from pathlib import Path

import numpy as np

SENTINEL = "@@virga_trim_done@@"

# ngspice reports most failures as text and carries on, so these are fatal.
# A failed gmin stepping is followed by source stepping, so it is not.
FAILURE_PATTERN = re.compile(
    r"error|aborted|too small|singular|no such|not available|can't find|cannot|failed|not found",
    re.IGNORECASE,
)
RECOVERED_PATTERN = re.compile(r"stepping failed", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


class NgspiceSession:
    """One interactive ngspice process on one deck, driven through its pipe."""

    def __init__(self, deck, workdir, executable="ngspice"):
        self.workdir = Path(workdir)
        self.log = []
        self.process = subprocess.Popen(
            [executable, "-p", str(deck)],
            cwd=self.workdir,
            stdin=subprocess.PIPE,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            bufsize=1,
        )
        self.process_id = self.process.pid
        self.dump_count = 0

    def command(self, *lines):
        if self.process.poll() is not None:
            raise SimulationError(f"ngspice has exited with status {self.process.returncode}")
        try:
            self.process.stdin.write("\n".join(lines) + f"\necho {SENTINEL}\n")
            self.process.stdin.flush()
        except BrokenPipeError as error:
            raise SimulationError("ngspice closed its input") from error

        # stderr is merged into stdout and written unbuffered, so every message of
        # these commands is in the pipe before the sentinel
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.extend(output)
                raise SimulationError("ngspice stopped during: " + "; ".join(lines))
            line = line.rstrip("\n")
            if line.strip() == SENTINEL:
                break
            output.append(line)
        self.log.extend(output)

        failures = [
            line
            for line in output
            if FAILURE_PATTERN.search(line) and not RECOVERED_PATTERN.search(line) and "->" not in line
        ]
        if failures:
            raise SimulationError("ngspice: " + " | ".join(failures[:5]))
        return output

    def value(self, expression):
        name = "virga_trim_value"
        output = self.command(f"let {name} = {expression}", f"print {name}")
        for line in output:
            match = re.match(rf"^\s*{name}\s*=\s*(\S+)\s*$", line)
            if match:
                return float(match.group(1))
        raise SimulationError(f"ngspice printed no value for {expression}")

    def variable(self, name):
        tag = "virga_trim_variable"
        output = self.command(f"echo {tag} ${name}")
        for line in output:
            match = re.match(rf"^{tag} (\S+)$", line.strip())
            if match:
                return match.group(1)
        raise SimulationError(f"ngspice printed no variable {name}")

    def vectors(self, *names, scale="time"):
        self.dump_count += 1
        path = self.workdir / f"virga_trim_vectors_{self.dump_count}.txt"
        self.command("set wr_singlescale", "set wr_vecnames", "wrdata " + path.name + " " + " ".join(names))
        try:
            with path.open() as stream:
                header = stream.readline().split()
                table = np.loadtxt(stream, ndmin=2)
        except (OSError, ValueError) as error:
            raise SimulationError(f"unreadable vector dump {path.name}: {error}") from error
        finally:
            path.unlink(missing_ok=True)

        expected = [scale] + [name.lower() for name in names]
        if [name.lower() for name in header] != expected or table.shape[1] != len(expected):
            raise SimulationError(f"vector dump has columns {header}, expected {expected}")
        if not np.all(np.isfinite(table)):
            raise SimulationError("vector dump holds NaN or infinite values")
        return {name: table[:, column] for column, name in enumerate(expected)}

    def close(self):
        try:
            if self.process.poll() is None:
                self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        self.process.wait()
        self.process.stdout.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
