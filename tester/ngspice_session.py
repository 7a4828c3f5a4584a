"""An interactive ngspice session, driven command by command."""

import os
import re
import subprocess


class SimulationError(Exception):
    pass


class NgspiceSession:
    """ngspice -p on a deck; each batch of commands is answered up to a marker echoed after it.

    failures are searched in every answer with flags, unless the answer holds exempt, and each
    raises error.
    """

    failures = ("error", "singular", "timestep too small", "aborted")
    flags = re.IGNORECASE
    exempt = None
    error = SimulationError

    def __init__(self, folder, deck, log_name):
        self.log = open(os.path.join(folder, log_name), "w")
        self.process = subprocess.Popen(["ngspice", "-p", deck], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.marker = 0

    def command(self, *lines):
        """Send commands and return the output up to a marker echoed after them."""
        self.marker += 1
        tag = f"@sync{self.marker}"
        for line in lines + (f'echo "{tag}"',):
            self.process.stdin.write(line + "\n")
        self.process.stdin.flush()
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(output))
                raise self.error("ngspice ended during: " + "; ".join(lines))
            if line.strip() == tag:
                break
            output.append(line)
        text = "".join(output)
        self.log.write(text)
        self.log.flush()
        for pattern in self.failures:
            if re.search(pattern, text, self.flags) and not (self.exempt and self.exempt in text):
                raise self.error(f"ngspice reported '{pattern}' during: " + "; ".join(lines))
        return text

    def last_values(self, *vectors):
        """The last time point of each vector, as floats."""
        lines = ["let last = length(time) - 1"]
        for index, vector in enumerate(vectors):
            lines.append(f"let value{index} = {vector}[last]")
        names = " ".join(f"$&value{index}" for index in range(len(vectors)))
        text = self.command(*lines, f'echo "@values {names}"')
        match = re.search(r"^@values\s+(.*)$", text, re.MULTILINE)
        if not match:
            raise self.error(f"no value read of {', '.join(vectors)}")
        try:
            values = [float(value) for value in match.group(1).split()]
        except ValueError as error:
            raise self.error(f"unparsed values of {', '.join(vectors)}: {match.group(1)}") from error
        if len(values) != len(vectors):
            raise self.error(f"expected {len(vectors)} values, read {match.group(1)}")
        return values

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        finally:
            if self.process.poll() is None:
                self.process.kill()
            self.log.close()
