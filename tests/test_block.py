"""Routed block: the fault check of the RTL."""

import re
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT

BLOCK = CASES / "block"
FLOW = ROOT / "flow"
VIEWS = [ROOT / "verilog" / "hzinv_1.v", ROOT / "verilog" / "hzlat_1.v"]


def require(*tools):
    for tool in tools:
        if not shutil.which(tool):
            pytest.fail(f"{tool} is not on PATH")


def simulate(folder, rtl=FLOW / "colser_block.v", defines=()):
    """Run the block testbench and return the fault, the cycles run and the first faulty cycle."""
    require("iverilog", "vvp")
    sources = [BLOCK / "colser_block_tb.v", rtl, BLOCK / "hzdff_1.v", BLOCK / "kit_cells.v", *VIEWS]
    command = ["iverilog", "-g2012", "-o", "bench.vvp", *[f"-D{define}" for define in defines], *map(str, sources)]
    subprocess.run(command, cwd=folder, check=True)
    output = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=folder, capture_output=True, text=True, check=True).stdout
    found = re.search(r"block: fault (\S+) after (\d+) cycles, first raised in cycle (-?\d+)", output)
    if not found:
        pytest.fail(f"the block testbench printed no verdict:\n{output}")
    print(found.group(0))
    return found.group(1), int(found.group(2)), int(found.group(3))


def test_clean_register_never_raises_fault(tmp_path):
    # Both HZ flip-flops power up unknown, so an ungated comparison would leave fault unknown
    assert simulate(tmp_path) == ("0", 254, -1)


@pytest.mark.parametrize("instance", ["flop0", "flop1"])
def test_flop_that_powers_up_split_is_not_judged(tmp_path, instance):
    assert simulate(tmp_path, defines=[f"INIT_INSTANCE={instance}"]) == ("0", 254, -1)


@pytest.mark.parametrize("kind", ["stuck", "split"])
@pytest.mark.parametrize("instance", ["flop0", "flop1"])
def test_flop_that_does_not_capture_raises_fault(tmp_path, instance, kind):
    fault, cycles, first = simulate(tmp_path, defines=[f"FAULT_INSTANCE={instance}", f'FAULT_KIND="{kind}"'])
    assert fault == "1"
    assert 0 <= first < 20


def test_flop1_judged_one_cycle_early_is_caught(tmp_path):
    rtl = (FLOW / "colser_block.v").read_text()
    shifted = "valid    <= {valid[0], 1'b1};"
    assert shifted in rtl
    early = tmp_path / "colser_block.v"
    early.write_text(rtl.replace(shifted, "valid    <= 2'b11;"))
    fault, _, first = simulate(tmp_path, rtl=early)
    assert fault != "0"
    assert first == 1
