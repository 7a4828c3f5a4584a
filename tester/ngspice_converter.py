"""The transistor-level macro in one interactive ngspice session, driven probe by probe."""

import os
import re

from ngspice_session import NgspiceSession, SimulationError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEVELS = ["speedwindow.spice", "sw_core.spice", "sw_reference.spice", "sw_array.spice", "sw_encoder_cosim.spice"]

DECK = """* speedwindow in an interactive trim session
{header}
.include {netlist}
{levels}
.model sw_encoder_logic d_cosim simulation="{root}/build/cosim/sw_encoder_cosim.so"
.param period={period} t0=20n
vdd vdd 0 {{vdd}}
vref_source vref_source 0 {{vref}}
rvref vref_source vref 10k
vinput vsource 0 dc {{vref}}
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


class NgspiceConverter(NgspiceSession):
    """Whole converter at one process corner and mismatch sample; supply and temperature can move.

    Each probe applies VIN 12 ns after a rising edge, and the comparators decide at the next edge.
    A probe reads the output of comparator 8, which alone makes the 7-to-8 transition, 11 ns after
    that edge, since a decision near balance at ss can take several nanoseconds to reach Q, and
    again 19 ns after it where Q was still between the rails. DOUT would carry the same decision
    one clock later through the encoder register.

    A wait after a trim change is simulated only when the next probe needs it. A wait for the
    code that the operating point already holds is skipped, and so is a wait that a change of
    supply and temperature overtakes, since each of those starts from a new operating point.
    """

    exempt = "no such vector"
    apply_delay = 12e-9
    read_delay = 11e-9
    late_read_delay = 19e-9
    # operating point by transient from the reference's node sets, as in the benches
    operating_point = "optran 0 0 0 10n 3u 0"
    # waits after a trim change run with the clock stopped, in chunks, until T(8) and the
    # servo of comparator 8 have settled
    settle_first_cycles = 25
    settle_chunk_cycles = 13
    settle_chunks = 8
    settle_tap = 0.5e-3
    settle_servo = 1.0e-3

    def __init__(self, folder, header, netlist, vdd, temp, vin, period=40e-9, log_name="session.log"):
        self.folder = folder
        self.period = period
        self.t0 = 20e-9
        self.vdd = vdd
        self.temp = temp
        self.trim_code = 16
        self.vin = vin
        self.cycles = 0
        self.waited = 0.0
        deck = os.path.join(folder, "session.sp")
        with open(header) as handle:
            # temperature is set by option before each run, so the header's .temp goes
            header_lines = [line.rstrip("\n") for line in handle
                            if not line.lower().startswith(".temp")]
        levels = "\n".join(f".include {os.path.join(ROOT, 'netlist', name)}" for name in LEVELS)
        with open(deck, "w") as handle:
            handle.write(DECK.format(header="\n".join(header_lines), netlist=netlist, levels=levels,
                                     root=ROOT, period=period))
        super().__init__(folder, deck, log_name)
        # the encoder's d_cosim instance would cut trtol to 1 and double the time points of the
        # analog array, so the analog default is kept, as in the decks without the encoder
        self.command("set num_threads=1", "set xtrtol=7", self.operating_point,
                     "save v(xdut.q8) v(xdut.xcore.t8) v(xdut.xcore.xarray.x8)")
        self.start()

    def edge(self, index):
        return self.t0 + index * self.period

    def start(self):
        """A new transient from the operating point at the present supply and temperature.

        VIN rests at its last level through the operating point, because a step from outside the
        window moves every VX, which the servos take microseconds to bring back.
        """
        self.edge_index = 0
        self.owed = None
        self.settled_code = self.trim_code
        self.running = False
        self.command(f"option temp={self.temp}", f"alter vinput dc = {self.vin:.7f}")
        self.run_to(self.edge(2) + self.apply_delay)
        self.advance(2)

    def run_to(self, when):
        lines = ["delete all", f"stop when time > {when:.9e}"]
        if self.running:
            lines.append("resume")
        else:
            lines.append("tran 0.05n 1m 0 5n")
        text = self.command(*lines)
        if not self.running:
            match = re.search(r"TEMP = (\S+)", text)
            if not match or abs(float(match.group(1)) - self.temp) > 1e-6:
                raise SimulationError(f"analysis did not run at {self.temp} C")
        self.running = True
        self.edge_index = int((when - self.t0) // self.period)

    def read_decision(self):
        """1 where comparator 8 finds VIN above its threshold, 0 below, None between the rails."""
        level, = self.last_values("v(xdut.q8)")
        if 0.1 * self.vdd < level < 0.9 * self.vdd:
            return None
        return 1 if level > 0.5 * self.vdd else 0

    def advance(self, cycles):
        self.cycles += cycles
        self.run_to(self.edge(self.edge_index + cycles) + self.apply_delay)

    def clock(self, running):
        high = self.vdd if running else 0.0
        width = 0.5 * self.period - 0.2e-9
        self.command(f"alter @vclock[pulse] = [ 0 {high} {self.t0 - 0.1e-9:.4e} 0.2n 0.2n "
                     f"{width:.4e} {self.period:.4e} ]")

    def levels(self):
        return self.last_values("v(xdut.xcore.t8)", "v(xdut.xcore.xarray.x8)")

    def set_trim(self, code):
        self.trim_code = code
        lines = [f"alter vtrim{bit} dc = {self.vdd if code >> bit & 1 else 0.0}" for bit in range(5)]
        self.command(*lines)

    def settle(self, cycles):
        self.owed = max(self.owed or 0, cycles)

    def pay_settle(self):
        cycles, self.owed = self.owed, None
        if cycles is None:
            return
        if self.trim_code == self.settled_code:
            self.advance(cycles)
            return
        self.wait(cycles)
        self.settled_code = self.trim_code

    def wait(self, cycles):
        """Wait with the clock stopped in its low phase until T(8) and VX of comparator 8 rest."""
        self.run_to(self.edge(self.edge_index) + 0.75 * self.period)
        self.clock(False)
        when = self.edge(self.edge_index) + 0.75 * self.period
        start = when
        when += self.settle_first_cycles * self.period
        self.run_to(when)
        before = self.levels()
        for _ in range(self.settle_chunks):
            when += self.settle_chunk_cycles * self.period
            self.run_to(when)
            after = self.levels()
            if (abs(after[0] - before[0]) < self.settle_tap
                    and abs(after[1] - before[1]) < self.settle_servo):
                break
            before = after
        else:
            raise SimulationError(f"T(8) and VX still moving {(when - start) * 1e6:.1f} us "
                                  f"after trim code {self.trim_code}")
        self.waited += when - start
        self.clock(True)
        self.advance(cycles)

    def code_at(self, vin):
        """Code 8 where VIN is above the 7-to-8 transition, else 7."""
        self.pay_settle()
        self.vin = vin
        self.command(f"alter vinput dc = {vin:.7f}")
        self.cycles += 1
        self.run_to(self.edge(self.edge_index + 1) + self.read_delay)
        decision = self.read_decision()
        if decision is None:
            # at ss, 1.62 V and -40 C a decision can reach Q after the read, so Q is read again
            # before the clock falls, and the next level waits a cycle
            self.run_to(self.edge(self.edge_index) + self.late_read_delay)
            decision = self.read_decision()
            self.cycles += 1
            self.run_to(self.edge(self.edge_index + 1) + self.apply_delay)
        else:
            self.run_to(self.edge(self.edge_index) + self.apply_delay)
        return None if decision is None else 7 + decision

    def conditions(self, vdd, temp):
        self.vdd = vdd
        self.temp = temp
        # trim before the operating point, because the buffer takes microseconds to move the ladder
        self.command("destroy all", f"alterparam vdd={vdd}", "reset", self.operating_point)
        self.set_trim(self.trim_code)
        self.start()
