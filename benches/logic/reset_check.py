"""Reset test of spikel_ctrl."""

import cocotb
from cocotb.triggers import Timer

from spikel.harness import BAND, CONFIG, COUNT, CTRL, STATUS, Bench, Figures

OUTPUTS = ["prdata", "pready", "pslverr", "m", "cp_code", "band_t", "band_fast", "cal", "pd"]
REGISTERS = {"CTRL": CTRL, "CONFIG": CONFIG, "BAND": BAND, "STATUS": STATUS, "COUNT": COUNT}


def unknown_ports(dut) -> set[str]:
    return {name for name in OUTPUTS if not getattr(dut.dut, name).value.is_resolvable}


@cocotb.test()
async def reset_outputs(dut):
    figures = Figures()
    bench = Bench(dut)

    # assert reset with pclk and ref running and fb still
    dut.rst_n.value = 0
    await Timer(200, "ns")
    unknown = unknown_ports(dut)
    print(f"reset: during reset, unknown outputs: {sorted(unknown) or 'none'}")

    # release it and let the synchronisers settle
    dut.rst_n.value = 1
    await Timer(400, "ns")
    after = unknown_ports(dut)
    print(f"reset: after release, unknown outputs: {sorted(after) or 'none'}")
    unknown |= after

    # read every register
    for name, address in REGISTERS.items():
        await bench.pclk_edge
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = address
        await bench.pclk_edge
        dut.penable.value = 1
        await bench.pclk_edge
        read = unknown_ports(dut)
        dut.psel.value = 0
        dut.penable.value = 0
        print(f"reset: read {name}: prdata {dut.dut.prdata.value}, unknown outputs: {sorted(read) or 'none'}")
        unknown |= read

    figures["unknown_outputs"] = len(unknown)
    print(f"reset: {len(unknown)} outputs unknown")
    assert not unknown, f"unknown outputs after reset: {sorted(unknown)}"
