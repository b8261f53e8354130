# ============================================================================
# harness.py             cocotb harness: sequencer closed around the plant
# ============================================================================

import numpy as np
from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

from bausel.plant import Plant

PERIOD_PS  = 4000
READ_DELAY = 1
OUTPUTS    = ("band", "p_sel", "hold", "freeze", "oe", "div_rstb", "en", "rdata", "locked", "cal_fail",
              "ref_lost")

ADDR_CTRL   = 0
ADDR_BAND   = 1
ADDR_STATUS = 2
ADDR_COUNT  = 3


def bits(handle):
    return str(handle.value).lower()


def known(handle):
    return all(bit in "01" for bit in bits(handle))


def number(handle):
    text = bits(handle)
    if not all(bit in "01" for bit in text):
        raise ValueError(f"{handle._name} is unknown ({text})")
    return int(text, 2)

# ----------------------------------------------------------------------------
# Harness
# ----------------------------------------------------------------------------


class Harness:
    """Drives clk, rst_n, the register bus and fb_clk from one coroutine.

    One coroutine owns every input, so each clk edge and fb_clk toggle is
    placed in time order and no two drivers race at the same time step.
    The outputs are read READ_DELAY after each rising clk edge and steer the
    plant over the following reference period.
    """

    def __init__(self, dut, plant=None, fb_mode="plant", fb_period_ps=None, monitor_offset=0.0,
                 fb_after_clk=False):
        self.dut = dut
        self.plant = plant
        self.fb_mode = fb_mode
        self.fb_period_ps = fb_period_ps
        self.monitor_offset = float(monitor_offset)
        self.fb_after_clk = fb_after_clk
        self.now_ps = 0
        self.cycle = 0
        self.writes = []
        self.reset_cycles = 0
        self.fb_level = 0
        self.fb_next_ps = None
        self.pending = []
        self.release_ps = None
        self.last_freeze = "0"
        self.drive_reset = True

        # Record, one entry a reference cycle, and one a step while ref_clk is stopped
        self.history = []
        self.stopped = []
        self.release_cycle = None
        self.psel_changes_unheld = 0
        self.unknown_cycles = 0

    async def _wait_until(self, time_ps):
        if time_ps > self.now_ps:
            await Timer(time_ps - self.now_ps, unit="ps")
            self.now_ps = time_ps

    async def start(self, drive_reset=True):
        """Inputs to rest. Without drive_reset rst_n is left undriven until reset() is called."""
        dut = self.dut
        self.drive_reset = drive_reset
        dut.clk.value = 0
        if drive_reset:
            dut.rst_n.value = 0
        dut.fb_clk.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        dut.we.value = 0
        dut.vctl_hi.value = 0
        dut.vctl_lo.value = 0
        dut.phase_ok.value = 1
        await Timer(PERIOD_PS // 2, unit="ps")
        self.now_ps = int(get_sim_time(unit="ps"))
        self.next_edge_ps = self.now_ps + PERIOD_PS // 2
        self.pending = []
        if self.plant is not None:
            self.plant.start_time = self.plant.time = self.next_edge_ps * 1e-12

    def write(self, addr, data):
        self.writes.append((addr, data))

    def reset(self, cycles=4):
        self.reset_cycles = cycles
        self.drive_reset = True

    async def read_bits(self, addr):
        """rdata at addr as text, read between edges."""
        self.dut.addr.value = addr
        await self._wait_until(self.now_ps + READ_DELAY)
        return bits(self.dut.rdata)

    async def read(self, addr):
        await self.read_bits(addr)
        return number(self.dut.rdata)

    def outputs(self):
        dut = self.dut
        state = {name: bits(getattr(dut, name)) for name in OUTPUTS}
        state["known"] = all(known(getattr(dut, name)) for name in OUTPUTS)
        return state

    # ------------------------------------------------------------------------
    # Run
    # ------------------------------------------------------------------------

    async def run(self, cycles, hook=None):
        dut = self.dut
        for _ in range(cycles):
            edge = self.next_edge_ps
            await self._fb_until(edge - 1 if self.fb_after_clk else edge)
            await self._wait_until(edge)
            dut.clk.value = 1
            if self.fb_after_clk:
                await self._fb_until(edge)

            # Bus and reset for the next edge
            await self._wait_until(edge + READ_DELAY)
            if not self.drive_reset:
                pass
            elif self.reset_cycles > 0:
                dut.rst_n.value = 0
                self.reset_cycles -= 1
                self.release_cycle = None
            else:
                if str(dut.rst_n.value) != "1":
                    self.release_cycle = self.cycle
                    self.release_ps = edge + READ_DELAY
                dut.rst_n.value = 1
            if self.writes:
                addr, data = self.writes.pop(0)
                dut.addr.value, dut.wdata.value, dut.we.value = addr, data, 1
            else:
                dut.we.value = 0
            await self._wait_until(edge + 2 * READ_DELAY)

            # Outputs after the edge
            state = self.outputs()
            state["cycle"] = self.cycle
            state["time_ps"] = edge
            previous = self.history[-1] if self.history else None
            if previous and state["known"] and previous["known"]:
                if state["p_sel"] != previous["p_sel"] and not (state["hold"] == "1" and previous["hold"] == "1"):
                    self.psel_changes_unheld += 1
            if not state["known"] and self.release_cycle is not None and self.cycle > self.release_cycle + 2:
                self.unknown_cycles += 1
            self.history.append(state)

            # Plant over the coming period. A reference edge that meets freeze
            # high is lost to the pfd even when freeze falls on that edge.
            toggles = []
            if self.fb_mode == "plant" and self.plant is not None:
                self.plant.time = edge * 1e-12
                toggles = self._plant_step(state, ref_edge=self.last_freeze != "1")
                self._drive_monitor()
            self.last_freeze = state["freeze"]
            self.pending = [(max(round(time * 1e12), edge + 2 * READ_DELAY + 1), level)
                            for time, level in toggles]

            if hook is not None:
                await hook(self, state)

            # Falling clk edge
            fall = edge + PERIOD_PS // 2
            await self._fb_until(fall)
            await self._wait_until(fall)
            dut.clk.value = 0
            self.next_edge_ps = edge + PERIOD_PS
            self.cycle += 1

    def _plant_step(self, state, ref_edge=True, span=None):
        if not state["known"]:
            return self.plant.cycle(0, None, hold=True, div_rstb=False, en=False, ref_edge=ref_edge,
                                    span=span, oe=False, ref_present=True)
        return self.plant.cycle(int(state["band"], 2), int(state["p_sel"], 2),
                                hold=state["hold"] == "1", div_rstb=state["div_rstb"] == "1",
                                en=state["en"] == "1", freeze=state["freeze"] == "1",
                                ref_edge=ref_edge and state["freeze"] != "1", span=span,
                                oe=state["oe"] == "1", ref_present=True)

    def _drive_monitor(self):
        """vctl_mon and lock_det outputs from the plant's last step."""
        high, low = self.plant.monitor(self.monitor_offset)
        self.dut.vctl_hi.value = int(high)
        self.dut.vctl_lo.value = int(low)
        self.dut.phase_ok.value = int(self.plant.phase_ok)

    async def run_stopped(self, duration_ps, step_ps=1000):
        """ref_clk held low for duration_ps from its next rising edge.

        The plant runs on in steps of step_ps with no reference edge and
        follows freeze, which the fb_clk domain drives while clk is stopped.
        """
        if self.fb_mode != "plant" or self.plant is None or not self.history:
            raise ValueError("a stopped reference needs the plant and a running record")
        if duration_ps % PERIOD_PS or duration_ps <= 0:
            raise ValueError("the stop must last whole reference periods")
        start = self.next_edge_ps
        await self._fb_until(start)
        await self._wait_until(start)
        state = dict(self.history[-1])
        for begin in range(start, start + duration_ps, step_ps):
            live = self.outputs()
            for name in ("freeze", "locked", "ref_lost"):
                state[name] = live[name]
            self.stopped.append({"time_ps": begin, **{name: live[name] for name in
                                                       ("freeze", "locked", "ref_lost", "hold",
                                                        "div_rstb", "oe")}})
            self.plant.time = begin * 1e-12
            toggles = self.plant.cycle(int(state["band"], 2), int(state["p_sel"], 2),
                                       hold=state["hold"] == "1", div_rstb=state["div_rstb"] == "1",
                                       en=state["en"] == "1", freeze=state["freeze"] == "1",
                                       ref_edge=False, span=step_ps * 1e-12, oe=state["oe"] == "1",
                                       ref_present=False)
            self.pending += [(max(round(time * 1e12), begin + 1), level) for time, level in toggles]
            self.pending.sort()
            await self._fb_until(begin + step_ps)
            await self._wait_until(begin + step_ps)
        self._drive_monitor()
        self.last_freeze = bits(self.dut.freeze)
        self.next_edge_ps = start + duration_ps

    async def _fb_until(self, limit_ps):
        """fb_clk toggles up to and including limit_ps."""
        dut = self.dut
        if self.fb_mode == "plant":
            while self.pending and self.pending[0][0] <= limit_ps:
                time_ps, level = self.pending.pop(0)
                await self._wait_until(time_ps)
                dut.fb_clk.value = level
        elif self.fb_mode == "clock":
            if self.fb_next_ps is None:
                self.fb_next_ps = self.now_ps + self.fb_period_ps // 2
            while self.fb_next_ps <= limit_ps:
                await self._wait_until(self.fb_next_ps)
                self.fb_level ^= 1
                dut.fb_clk.value = self.fb_level
                self.fb_next_ps += self.fb_period_ps // 2

    # ------------------------------------------------------------------------
    # Record queries
    # ------------------------------------------------------------------------

    def rise_cycles(self, name, start=0):
        """Cycles at which a one-bit output rose, from cycle start on."""
        rises = []
        for before, after in zip(self.history[start:], self.history[start + 1:]):
            if before[name] == "0" and after[name] == "1":
                rises.append(after["cycle"])
        return rises

    def fall_cycles(self, name, start=0):
        falls = []
        for before, after in zip(self.history[start:], self.history[start + 1:]):
            if before[name] == "1" and after[name] == "0":
                falls.append(after["cycle"])
        return falls


def make_plant(fit, n, seed=1, **options):
    """Plant with a start phase drawn from a fixed seed."""
    generator = np.random.default_rng(seed)
    return Plant(fit, n, start_phase=float(generator.uniform(0, n)), **options)
