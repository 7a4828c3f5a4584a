"""sw_model in Icarus Verilog: a record of samples, and a converter driven probe by probe."""

import os
import subprocess

MODEL = os.path.dirname(os.path.abspath(__file__))
SOURCES = [os.path.join(MODEL, name) for name in ("sw_code.sv", "sw_model.sv")]


class ModelError(Exception):
    pass


def compile_bench(bench, folder):
    """Compile one bench of the model into folder and return the vvp file."""
    output = os.path.join(folder, f"{bench}.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-I", MODEL, "-s", bench, "-o", output, *SOURCES,
                             os.path.join(MODEL, f"{bench}.sv")], capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(output):
        raise ModelError(f"iverilog failed on {bench}:\n{result.stdout}{result.stderr}")
    return output


def record(vvp, parameters, levels, folder, name="record", vref=0.9, trim=16):
    """Codes of the model for each VIN level, one sample a clock; None for an unknown code."""
    levels_path = os.path.join(folder, f"{name}_levels.txt")
    codes_path = os.path.join(folder, f"{name}_codes.txt")
    with open(levels_path, "w") as handle:
        handle.writelines(f"{level:.9f}\n" for level in levels)
    result = subprocess.run(["vvp", "-n", vvp, f"+sw_model={parameters}", f"+levels={levels_path}",
                             f"+codes={codes_path}", f"+vref={vref}", f"+trim={trim}"],
                            capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise ModelError(f"vvp failed on {name}:\n{result.stdout}{result.stderr}")
    codes = []
    try:
        with open(codes_path) as handle:
            for index, line in enumerate(handle):
                sample, code = line.split()
                if int(sample) != index:
                    raise ModelError(f"{codes_path}: sample {sample} out of order")
                codes.append(int(code) if code.isdigit() else None)
    except (OSError, ValueError) as error:
        raise ModelError(f"unreadable codes in {codes_path}: {error}") from error
    if len(codes) != len(levels):
        raise ModelError(f"{codes_path} holds {len(codes)} codes for {len(levels)} levels")
    return codes


class ModelConverter:
    """The model as the trim procedure sees a converter: set_trim, settle, code_at.

    Each supply and temperature setting is a parameter file of its own, which conditions()
    loads into the running model with the trim code kept.
    """

    def __init__(self, vvp, settings, vref=0.9):
        self.vvp = vvp
        self.settings = settings
        self.vref = vref
        self.process = None
        self.trim_code = 16
        self.probes = 0

    def start(self, parameters):
        self.close()
        self.process = subprocess.Popen(["vvp", "-n", self.vvp, f"+sw_model={parameters}", f"+vref={self.vref}"],
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True)
        self.set_trim(self.trim_code)

    def load(self, parameters):
        self.command(f"parameters {parameters}", "parameters")

    def command(self, line, answer):
        if self.process is None:
            raise ModelError("the model is not started")
        self.process.stdin.write(line + "\n")
        self.process.stdin.flush()
        reply = self.process.stdout.readline().split()
        if len(reply) != 2 or reply[0] != answer:
            raise ModelError(f"model answered {' '.join(reply) or 'nothing'} to {line}")
        return reply[1]

    def set_trim(self, code):
        self.trim_code = code
        self.command(f"trim {code}", "trim")

    def settle(self, cycles):
        self.command(f"cycles {cycles}", "cycles")

    def code_at(self, vin):
        self.probes += 1
        reply = self.command(f"code {vin:.7f}", "code")
        return int(reply) if reply.isdigit() else None

    def conditions(self, vdd, temp):
        self.load(self.settings[(vdd, temp)])

    def close(self):
        if self.process is not None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=30)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
            self.process = None
