"""The logic bench's harness: sib_ctrl in Icarus, the plant in Python, one reference cycle a step."""

import math
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Event, FallingEdge, Timer

from model import regs
from tests.cases.apb import Apb

T_REF_PS = 4000       # 250 MHz
T_PCLK_PS = 10000     # 100 MHz APB clock, asynchronous to the reference
PCLK_START_PS = 1300  # pclk edges never meet reference edges
SAMPLE_PS = 200       # outputs read this long before each rising reference edge
T_EARLY_PS = 150      # `early`, q, f, g driven this long after the rising edge (BBPD: 50-200 ps)

OUTS = ("bias_en", "inj_en", "sync", "cnt_en", "cnt_clr", "ratio", "band", "strobe", "dac")


class CheckFailed(AssertionError):
    """A case's check failed: the case is a listed miss, the bench goes on."""


def check(cond, why):
    if not cond:
        raise CheckFailed(why)


def load_plant(corner, **kw):
    """The phase-domain plant with a corner's committed parameters (model/params/<corner>.json);
    with SIB_PARAMS=synthetic, the model tests' synthetic parameters instead (development)."""
    from model import params, plant
    if os.environ.get("SIB_PARAMS") == "synthetic":
        from tests.standin_ctrl import synthetic_params
        return plant.Plant(synthetic_params(), **kw)
    return plant.Plant(params.load(corner), **kw)


class Bench:
    """Drives refclk, div, early, q, f, g from the plant and the APB from the case.

    Each reference cycle k: the outputs are read SAMPLE_PS before rising edge k (the codes
    launched at falling edge k-1, sync as launched at rising edge k-1), the plant runs cycle k
    on them, and its `early`, q, f, g are driven t_early_ps after rising edge k. `div` toggles
    on its own at the plant's divider period, also while the reference is stopped."""

    def __init__(self, dut, seed=1):
        self.dut = dut
        self.seed = seed
        self.apb = Apb(dut, T_PCLK_PS // 2)
        self.plant = None
        self.t_early_ps = T_EARLY_PS
        self.early_force = None    # 0 or 1: `early` held there instead of the plant's
        self.k = 0                 # rising reference edges since the loop started
        self.trace = []            # (k, out, res) per cycle while keep_trace
        self.keep_trace = False
        self.on_cycle = None       # callback(k, out, res) after the plant's step
        self.fault = None          # first X/Z seen on an output, or a plant error
        self.div_period_ps = T_REF_PS
        self.ref_running = False
        self._stop = None          # (dt_s, phase_s, runt_s) requested
        self._ref_back = Event()
        self._stopped = Event()
        self.t_lost_ps = None
        self._edge = Event()
        self.out = None
        self.res = None
        self.k_release = None
        self.t_edge_ps = None
        self._started = False

    # ------------------------------------------------------------------ set-up
    async def power_on(self, plant, reset_cycles=4):
        """Inputs to rest, both resets low, clocks running, then both resets released
        (rst_n 1000 ps after a falling reference edge, clear of both edges)."""
        d = self.dut
        self.plant = plant
        self.k_release = None
        d.rst_n.value = 0
        d.presetn.value = 0
        d.early.value = 0
        d.q.value = 0
        d.f.value = 0
        d.g.value = 0
        self.apb.idle()
        if not self._started:
            d.refclk.value = 0
            d.div.value = 0
            d.pclk.value = 0
            await Timer(PCLK_START_PS, unit="ps")
            Clock(d.pclk, T_PCLK_PS, unit="ps").start()
            cocotb.start_soon(self._div_loop())
            cocotb.start_soon(self._ref_loop())
            self._started = True
        self.k = 0
        self.trace = []
        await self.wait_cycles(reset_cycles)
        d.presetn.value = 1
        # the same pclk phase at every release, so runs after a reset repeat cycle for cycle
        for _ in range(2 * T_PCLK_PS // T_REF_PS + 2):
            await FallingEdge(d.refclk)
            if (cocotb.utils.get_sim_time("ps") - PCLK_START_PS) % T_PCLK_PS < T_REF_PS // 2:
                break
        await Timer(1000, unit="ps")
        d.rst_n.value = 1
        self.k_release = self.k  # the last rising edge before the release
        await FallingEdge(d.pclk)

    # ------------------------------------------------------------------ outputs
    def sample(self):
        """Every sib_ctrl output as ints; the first X or Z is kept as the bench's fault."""
        out = {}
        for name in OUTS:
            v = getattr(self.dut, name).value
            if not v.is_resolvable:
                if self.fault is None:
                    self.fault = f"{name} = {v} at {cocotb.utils.get_sim_time('ns'):.1f} ns"
                out[name] = 0
            else:
                out[name] = int(v)
        return out

    def unresolved(self, names=OUTS + ("prdata", "pready")):
        """Names of outputs holding an X or Z now."""
        return [n for n in names if not getattr(self.dut, n).value.is_resolvable]

    # ------------------------------------------------------------------ the loop
    async def _ref_loop(self):
        d = self.dut
        while True:
            if self._stop is not None:
                await self._pause()
            out = self.sample()
            res = None
            used = self.plant
            if used is not None:
                try:
                    e_inj = used.error(used.freq(out))  # against the zero-pull point, before the pull
                    res = used.cycle(out)
                    res = dict(res, e_inj_s=e_inj)
                except Exception as exc:  # the plant could not take this cycle
                    if self.fault is None:
                        self.fault = f"plant: {type(exc).__name__}: {exc}"
                    res = None
            await Timer(SAMPLE_PS, unit="ps")
            d.refclk.value = 1
            self.k += 1
            self.t_edge_ps = cocotb.utils.get_sim_time("ps")
            self.out, self.res = out, res
            if res is not None:
                p = res.get("div_period_s")
                if p is not None and math.isfinite(p) and p > 0:
                    self.div_period_ps = max(2, round(p * 1e12))
                else:
                    self.div_period_ps = None
            if self.keep_trace:
                self.trace.append((self.k, out, res))
            if self.on_cycle is not None and used is self.plant and res is not None:
                self.on_cycle(self.k, out, res)
            self._edge.set()
            self._edge = Event()
            t_e = self.t_early_ps
            if t_e > 0:
                await Timer(t_e, unit="ps")
            if self.early_force is not None:
                d.early.value = self.early_force
            if res is not None:
                if self.early_force is None:
                    d.early.value = int(res["early"])
                d.q.value = int(res["q"]) & 0x3FF
                d.f.value = int(res["f"]) & 0xFF
                d.g.value = int(res["g"]) & 0xFF
            await Timer(T_REF_PS // 2 - t_e, unit="ps")
            d.refclk.value = 0
            await Timer(T_REF_PS // 2 - SAMPLE_PS, unit="ps")

    async def _pause(self):
        """The reference stops (low) for dt_s, then comes back at phase_s, after a runt."""
        d = self.dut
        dt_s, phase_s, runt_s = self._stop
        self._stop = None
        self.ref_running = False
        self.t_lost_ps = cocotb.utils.get_sim_time("ps") + SAMPLE_PS  # the edge that does not come
        self._stopped.set()
        dt_ps = round(dt_s * 1e12)
        await Timer(dt_ps, unit="ps")
        if self.plant is not None:
            self.plant.advance(dt_s)
            self.plant.restart(phase_s, runt_s)
        ph_ps = round(phase_s * 1e12) % T_REF_PS
        if ph_ps:
            await Timer(ph_ps, unit="ps")
        if runt_s > 0:
            d.refclk.value = 1
            await Timer(round(runt_s * 1e12), unit="ps")
            d.refclk.value = 0
            await Timer(T_REF_PS - round(runt_s * 1e12) - SAMPLE_PS, unit="ps")
        self.ref_running = True
        self._ref_back.set()
        self._ref_back = Event()

    async def _div_loop(self):
        d = self.dut
        while True:
            p = self.div_period_ps
            if p is None:  # ring stopped: div holds
                await Timer(T_REF_PS, unit="ps")
                continue
            d.div.value = 1
            await Timer(p // 2, unit="ps")
            d.div.value = 0
            await Timer(p - p // 2, unit="ps")

    # ------------------------------------------------------------------ waiting
    def _check_fault(self):
        if self.fault is not None:
            raise CheckFailed(self.fault)

    async def wait_cycles(self, n):
        for _ in range(n):
            await self._edge.wait()
            self._check_fault()

    async def wait_until(self, pred, max_cycles):
        """Cycles until pred() holds at a rising edge (checked after the plant's step), or None."""
        for i in range(max_cycles):
            await self._edge.wait()
            self._check_fault()
            if pred():
                return i + 1
        return None

    async def stop_ref(self, dt_s, phase_s, runt_s=100e-12):
        """The reference stops before its next rising edge (returns then, t_lost_ps set) for
        dt_s; returns the event set when it is back."""
        self._stopped = Event()
        self._stop = (dt_s, phase_s, runt_s)
        back = self._ref_back
        await self._stopped.wait()
        return back

    # ------------------------------------------------------------------ registers
    async def write(self, name, value):
        await self.apb.write(regs.addr(name), value)

    async def read(self, name):
        return await self.apb.read(regs.addr(name))

    async def status(self):
        """STATUS read over APB, decoded into its fields."""
        return decode("STATUS", await self.read("STATUS"))

    async def start(self, ratio, **ctrl):
        """RATIO, then CTRL with enable and start (other CTRL fields at their reset values
        unless given)."""
        await self.write("RATIO", ratio)
        fields = {f: v[2] for f, v in regs.REGS["CTRL"][1].items()}
        fields.update(enable=1, start=1, **ctrl)
        await self.write("CTRL", regs.word("CTRL", **fields))


def decode(name, value):
    return {f: regs.field(name, f, value) for f in regs.REGS[name][1]}


def case_seed(name, base=1):
    """A fixed seed a case, from its name (same on every run)."""
    return base + sum(ord(c) * (i + 1) for i, c in enumerate(name)) % 9973


def env_case():
    return os.environ.get("SIB_CASE", "")
