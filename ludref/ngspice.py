"""One ngspice process driven through its pipe mode."""

import os
import re
import subprocess

MARKER = "__ludref_done__"

# Lines that void a run. Gmin and source stepping messages are not listed,
# because ngspice recovers from them and reports its own abort when it cannot.
FAILURES = re.compile(
    r"^\s*Error\b|error:|simulation\(s\) aborted|Timestep too small|iteration limit reached"
    r"|no such vector|singular matrix.*abort",
    re.IGNORECASE | re.MULTILINE,
)


class SimulationError(RuntimeError):
    """ngspice reported a failure, or its output could not be read."""


class Session:
    """Runs one ngspice process with one thread, command by command."""

    def __init__(self, netlist, workdir, log_name="ngspice.log"):
        self.workdir = workdir
        self.log = open(os.path.join(workdir, log_name), "w")
        self.process = subprocess.Popen(
            ["stdbuf", "-oL", "-eL", "ngspice", "-p"],
            cwd=workdir,
            stdin=subprocess.PIPE,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
        )
        self.command(f"source {netlist}")

    def command(self, text):
        """Send commands, wait for them to finish and return what they printed."""
        self.log.write(f"> {text}\n")
        self.process.stdin.write(f"{text}\necho {MARKER}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.flush()
                raise SimulationError(f"ngspice ended during: {text}")
            if MARKER in line and not line.lstrip().startswith("ngspice"):
                break
            lines.append(line)
            self.log.write(line)
        output = "".join(lines)
        failure = FAILURES.search(output)
        if failure:
            self.log.flush()
            raise SimulationError(f"ngspice failed during '{text}': {failure.group(0).strip()}")
        return output

    def figure(self, text, name):
        """Run commands and return the number that they print under name."""
        output = self.command(text)
        match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", output, re.MULTILINE)
        if not match:
            raise SimulationError(f"ngspice printed no {name} during '{text}'")
        return float(match.group(1))

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait()
        self.log.close()
        if self.process.returncode not in (0, 1):
            raise SimulationError(f"ngspice exited with {self.process.returncode}")


def read_table(path):
    """Read a wrdata file of x and y columns into two lists."""
    xs, ys = [], []
    with open(path) as table:
        for line in table:
            fields = line.split()
            if not fields:
                continue
            if len(fields) < 2:
                raise SimulationError(f"unreadable line in {path}: {line.strip()}")
            xs.append(float(fields[0]))
            ys.append(float(fields[1]))
    if not xs:
        raise SimulationError(f"{path} holds no data")
    return xs, ys
