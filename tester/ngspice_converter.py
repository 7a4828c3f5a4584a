"""The transistor-level macro in one interactive ngspice session, driven probe by probe."""

import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEVELS = ["speedwindow.spice", "sw_core.spice", "sw_reference.spice", "sw_comparator_array.spice", "sw_encoder_cosim.spice"]

DECK = """* speedwindow in an interactive trim session
{header}
.include {netlist}
{levels}
.model sw_encoder_logic d_cosim simulation="{root}/build/cosim/sw_encoder_cosim.so"
.param period={period} t0=20n
vdd vdd 0 {{vdd}}
vref_source vref_source 0 {{vref}}
rvref vref_source vref 10k
vinput vsource 0 dc {{vref + 0.3}}
rsource vsource vin 20
csource vin 0 2p
vclock clock_source 0 pulse(0 {{vdd}} {{t0 - 0.1n}} 0.2n 0.2n {{0.5*period - 0.2n}} {{period}})
rclock clock_source clk 100
vreset rst_n 0 pwl(0 0 100n 0 100.2n {{vdd}})
vtrim0 trim0 0 dc 0
vtrim1 trim1 0 dc 0
vtrim2 trim2 0 dc 0
vtrim3 trim3 0 dc 0
vtrim4 trim4 0 dc {{vdd}}
xdut vin vref clk rst_n trim0 trim1 trim2 trim3 trim4 dout0 dout1 dout2 dout3 vdd 0 speedwindow
cdout0 dout0 0 20f
cdout1 dout1 0 20f
cdout2 dout2 0 20f
cdout3 dout3 0 20f
.end
"""


class SimulationError(Exception):
    pass


class NgspiceConverter:
    """Whole converter at one process corner and mismatch sample; supply and temperature can move.

    Each probe applies VIN 10 ns after a rising edge and reads DOUT 10 ns after the fourth
    edge, because a comparator near balance can take up to three cycles to resolve.
    """

    probe_cycles = 4
    # operating point by transient from the reference's node sets, as in the benches
    operating_point = "optran 0 0 0 10n 3u 0"

    def __init__(self, folder, header, netlist, vdd, temp, vin, period=40e-9, log_name="session.log"):
        self.folder = folder
        self.period = period
        self.t0 = 20e-9
        self.vdd = vdd
        self.temp = temp
        self.trim_code = 16
        self.vin = vin
        self.cycles = 0
        deck = os.path.join(folder, "session.sp")
        with open(header) as handle:
            # temperature is set by option before each run, so the header's .temp goes
            header_lines = [line.rstrip("\n") for line in handle
                            if not line.lower().startswith(".temp")]
        levels = "\n".join(f".include {os.path.join(ROOT, 'netlist', name)}" for name in LEVELS)
        with open(deck, "w") as handle:
            handle.write(DECK.format(header="\n".join(header_lines), netlist=netlist, levels=levels,
                                     root=ROOT, period=period))
        self.log = open(os.path.join(folder, log_name), "w")
        self.process = subprocess.Popen(["ngspice", "-p", deck], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.marker = 0
        self.command("set num_threads=1", self.operating_point, "save v(dout0) v(dout1) v(dout2) v(dout3)")
        self.start()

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
                raise SimulationError("ngspice ended during: " + "; ".join(lines))
            if line.strip() == tag:
                break
            output.append(line)
        text = "".join(output)
        self.log.write(text)
        self.log.flush()
        for pattern in ("error", "singular", "timestep too small", "aborted"):
            if re.search(pattern, text, re.IGNORECASE) and "no such vector" not in text:
                raise SimulationError(f"ngspice reported '{pattern}' during: " + "; ".join(lines))
        return text

    def edge(self, index):
        return self.t0 + index * self.period

    def start(self):
        """A new transient from the operating point at the present supply and temperature.

        The operating point is found with VIN parked 300 mV above the window, where no comparator
        hunts, which makes the transient operating point cheap. VIN then moves to its resting
        level for four cycles, the latency of a full-window step.
        """
        self.edge_index = 0
        self.running = False
        self.command(f"option temp={self.temp}")
        self.run_to(self.edge(2) + 10e-9)
        self.command(f"alter vinput dc = {self.vin:.7f}")
        self.advance(4)

    def run_to(self, when):
        lines = ["delete all", f"stop when time > {when:.6e}"]
        if self.running:
            lines.append("resume")
        else:
            lines.append("tran 0.05n 1m 0 1n")
        text = self.command(*lines)
        if not self.running:
            match = re.search(r"TEMP = (\S+)", text)
            if not match or abs(float(match.group(1)) - self.temp) > 1e-6:
                raise SimulationError(f"analysis did not run at {self.temp} C")
        self.running = True
        self.edge_index = int((when - self.t0) // self.period)

    def read_code(self):
        half = 0.5 * self.vdd
        text = self.command(
            "let last = length(time) - 1",
            "let bit0 = v(dout0)[last]",
            "let bit1 = v(dout1)[last]",
            "let bit2 = v(dout2)[last]",
            "let bit3 = v(dout3)[last]",
            'echo "@levels $&bit0 $&bit1 $&bit2 $&bit3"',
        )
        match = re.search(r"^@levels\s+(.*)$", text, re.MULTILINE)
        if not match:
            raise SimulationError("no output levels read")
        try:
            levels = [float(value) for value in match.group(1).split()]
        except ValueError as error:
            raise SimulationError(f"unparsed output levels: {match.group(1)}") from error
        if len(levels) != 4:
            raise SimulationError(f"expected 4 output levels, read {levels}")
        if any(0.1 * self.vdd < level < 0.9 * self.vdd for level in levels):
            return None
        return sum(1 << bit for bit, level in enumerate(levels) if level > half)

    def advance(self, cycles):
        self.cycles += cycles
        self.run_to(self.edge(self.edge_index + cycles) + 10e-9)

    def set_trim(self, code):
        self.trim_code = code
        lines = [f"alter vtrim{bit} dc = {self.vdd if code >> bit & 1 else 0.0}" for bit in range(5)]
        self.command(*lines)

    def settle(self, cycles):
        self.advance(cycles)

    def code_at(self, vin):
        self.vin = vin
        self.command(f"alter vinput dc = {vin:.7f}")
        self.advance(self.probe_cycles)
        return self.read_code()

    def conditions(self, vdd, temp):
        self.vdd = vdd
        self.temp = temp
        # trim before the operating point, because the buffer takes microseconds to move the ladder
        self.command("destroy all", f"alterparam vdd={vdd}", "reset", self.operating_point)
        self.set_trim(self.trim_code)
        self.start()

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        finally:
            if self.process.poll() is None:
                self.process.kill()
            self.log.close()
