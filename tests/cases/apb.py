"""APB master for the logic bench: one transfer at a time on pclk."""

from cocotb.triggers import FallingEdge, ReadOnly
from cocotb.utils import get_sim_time

WAIT_MAX = 16  # pclk cycles a transfer may wait for pready


class ApbError(AssertionError):
    pass


class Apb:
    """Drives psel/penable/pwrite/paddr/pwdata on pclk's falling edge; pready and prdata are
    read on the falling edge, so the rising edge between sees the same values (no race)."""

    def __init__(self, dut, half_ps):
        self.dut = dut
        self.half_ps = half_ps  # half a pclk period
        self.log = []  # (op, addr, data, time of the pclk edge that completed it, ps)
        self.on_write = None  # callback(addr, data, t_commit_ps)

    def idle(self):
        d = self.dut
        d.psel.value = 0
        d.penable.value = 0
        d.pwrite.value = 0
        d.paddr.value = 0
        d.pwdata.value = 0

    async def _transfer(self, addr, write, data):
        d = self.dut
        await FallingEdge(d.pclk)
        # setup
        d.psel.value = 1
        d.penable.value = 0
        d.pwrite.value = int(write)
        d.paddr.value = addr & 0xFF
        d.pwdata.value = (data if write else 0) & 0xFFFF
        await FallingEdge(d.pclk)
        # access
        d.penable.value = 1
        for _ in range(WAIT_MAX):
            await ReadOnly()
            ready = d.pready.value
            rdata = d.prdata.value
            t_commit = get_sim_time("ps") + self.half_ps  # the rising pclk edge that takes it
            if not ready.is_resolvable:
                raise ApbError(f"pready is {ready} at 0x{addr:02x}")
            if int(ready) and write and self.on_write is not None:
                self.on_write(addr, data, t_commit)  # before that edge
            await FallingEdge(d.pclk)
            if int(ready):
                break
        else:
            raise ApbError(f"no pready in {WAIT_MAX} pclk cycles at 0x{addr:02x}")
        d.psel.value = 0
        d.penable.value = 0
        if write:
            self.log.append(("w", addr, data, t_commit))
            return None
        if not rdata.is_resolvable:
            raise ApbError(f"prdata is {rdata} at 0x{addr:02x}")
        self.log.append(("r", addr, int(rdata), t_commit))
        return int(rdata)

    async def write(self, addr, data):
        await self._transfer(addr, True, data)

    async def read(self, addr):
        return await self._transfer(addr, False, 0)
