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

    A new trim code is settled only when the next probe needs it, and then by an operating point
    of its own at the present supply and temperature, whose 3 us of transient bring T(8) and the
    servos to rest at less cost than clocks with the clock stopped. A settle for the code that the
    operating point already holds is skipped, and so is one that a change of supply and
    temperature overtakes, since each of those starts from a new operating point.
    """

    exempt = "no such vector"
    apply_delay = 12e-9
    read_delay = 11e-9
    late_read_delay = 19e-9
    # operating point by transient from the reference's node sets, as in the benches, in steps of
    # 100 ns, which cost about a fifth less than the benches' 10 ns, and in steps of 10 ns where
    # those fail
    operating_points = ("optran 0 0 0 100n 3u 0", "optran 0 0 0 10n 3u 0")

    def __init__(self, folder, header, netlist, vdd, temp, vin, period=40e-9, log_name="session.log"):
        self.folder = folder
        self.period = period
        self.t0 = 20e-9
        self.vdd = vdd
        self.temp = temp
        self.trim_code = 16
        self.vin = vin
        self.cycles = 0
        self.operating_point_retries = 0
        deck = os.path.join(folder, "session.sp")
        with open(header) as handle:
            # temperature is set by option before each run, so the header's .temp goes, and the
            # supply is the session's, not the corner's, so the header's vdd goes too
            header_lines = [line.rstrip("\n") for line in handle
                            if not line.lower().startswith(".temp")
                            and not re.match(r"\.param\s+vdd\s*=", line, re.IGNORECASE)]
        header_lines.append(f".param vdd={vdd}")
        levels = "\n".join(f".include {os.path.join(ROOT, 'netlist', name)}" for name in LEVELS)
        with open(deck, "w") as handle:
            handle.write(DECK.format(header="\n".join(header_lines), netlist=netlist, levels=levels,
                                     root=ROOT, period=period))
        super().__init__(folder, deck, log_name)
        # the encoder's d_cosim instance would cut trtol to 1 and double the time points of the
        # analog array, so the analog default is kept, as in the decks without the encoder
        self.command("set num_threads=1", "set xtrtol=7", "save v(xdut.q8)")
        self.start()

    def edge(self, index):
        return self.t0 + index * self.period

    def start(self):
        """A new transient from the operating point at the present supply and temperature.

        VIN rests at its last level through the operating point, because a step from outside the
        window moves every VX, which the servos take microseconds to bring back.
        """
        self.owed = None
        self.settled_code = self.trim_code
        for attempt, operating_point in enumerate(self.operating_points):
            if attempt:
                self.command("destroy all", "reset")
                self.set_trim(self.trim_code)
            self.command(operating_point)
            self.edge_index = 0
            self.running = False
            self.command(f"option temp={self.temp}", f"alter vinput dc = {self.vin:.7f}")
            # the first probe follows the first edge after the operating point, so the comparators
            # have reset and decided once before it
            try:
                self.run_to(self.edge(1) + self.apply_delay)
            except SimulationError:
                if attempt == len(self.operating_points) - 1:
                    raise
                self.operating_point_retries += 1
            else:
                break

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
        if self.trim_code != self.settled_code:
            self.conditions(self.vdd, self.temp)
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
        self.command("destroy all", f"alterparam vdd={vdd}", "reset")
        self.set_trim(self.trim_code)
        self.start()
