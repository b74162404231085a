"""Routed block: the fault check of the RTL and the sweep of the power grid."""

import os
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


def config_value(name):
    found = re.search(rf"^export {name} = (.+)$", (FLOW / "config.mk").read_text(), re.M)
    assert found, f"flow/config.mk sets no {name}"
    return found.group(1).strip()


def sweep(folder, pitch=None, floorplan=True):
    """Sweep flop0 of the one-flop floorplan in R0 along one row and return the exit code and output."""
    require("openroad")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        pytest.fail("FLOW_HOME is not set")
    env = dict(os.environ, FLOW_HOME=flow_home, COLSER_ROOT=str(ROOT), RESULTS_DIR=str(folder),
               PDN_TCL=str(FLOW / "pdn.tcl"), TAPCELL_TCL=str(FLOW / "tapcell.tcl"),
               MACRO_PLACE_HALO=config_value("MACRO_PLACE_HALO"),
               COLSER_STRAP_PITCH=pitch or config_value("COLSER_STRAP_PITCH"),
               COLSER_STRAP_WIDTH=config_value("COLSER_STRAP_WIDTH"),
               SWEEP_ORIENTATIONS="R0", SWEEP_SPAN="0.42")
    openroad = ["openroad", "-no_init", "-no_splash", "-exit"]
    if floorplan:
        subprocess.run([*openroad, str(BLOCK / "floorplan.tcl")], cwd=folder, env=env, check=True,
                       capture_output=True)
    result = subprocess.run([*openroad, str(FLOW / "sweep.tcl")], cwd=folder, env=env, capture_output=True, text=True)
    output = result.stdout + result.stderr
    for line in output.splitlines():
        if line.startswith("sweep:"):
            print(line)
    return result.returncode, output


def test_grid_of_the_flow_reaches_every_position(tmp_path):
    code, output = sweep(tmp_path)
    assert code == 0
    assert "sweep: 121 positions of flop0, 0 grids with a loose shape or pin" in output


def test_pitch_one_step_wider_than_the_flop_is_caught(tmp_path):
    # At 25.68 um a strap of each net misses the 25.44 um flop at some position along the row
    code, output = sweep(tmp_path, pitch="25.68")
    assert code != 0
    assert "sweep: VDD at" in output
    assert "sweep: VSS at" in output


def test_sweep_without_a_floorplan_fails(tmp_path):
    code, output = sweep(tmp_path, floorplan=False)
    assert code != 0
    assert "2_2_floorplan_macro.odb is missing" in output


def test_sweep_of_a_garbled_floorplan_fails(tmp_path):
    (tmp_path / "2_2_floorplan_macro.odb").write_bytes(b"not an odb\n" * 100)
    code, output = sweep(tmp_path, floorplan=False)
    assert code != 0
    assert "positions of flop0" not in output
