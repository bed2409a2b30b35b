import json
import re
import shutil
import subprocess

import pytest

from scripts import logic_bench

SYNCHRONISER = "u_fb_count.u_sync_fb_gray.meta_q"
GRAY_REGISTER = "u_fb_count.gray_q"


def design(root):
    package = root / "rtl" / "pll_ctrl_pkg.sv"
    return [package, *sorted(path for path in (root / "rtl").glob("*.sv") if path != package)]


def test_the_control_logic_lints_clean():
    command = [logic_bench.tool("verilator"), "--lint-only", "-Wall", "--top-module", "pll_ctrl",
               *map(str, design(logic_bench.ROOT))]
    done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "%Warning" not in done.stderr and "%Error" not in done.stderr


# gray register to synchroniser on the synthesised netlist

def synthesise(root, where):
    netlist = where / "pll_ctrl.json"
    script = f"read_slang {' '.join(map(str, design(root)))}; synth -flatten -top pll_ctrl; write_json {netlist}"
    done = subprocess.run([logic_bench.tool("yosys"), "-q", "-p", script], capture_output=True, text=True,
                          timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    return json.loads(netlist.read_text())["modules"]["pll_ctrl"]


def gray_width(root):
    text = (root / "rtl" / "pll_ctrl_pkg.sv").read_text()
    return int(re.search(r"localparam int FB_COUNT_BITS = (\d+);", text)[1])


def first_stage_faults(module, width):
    """Each first synchroniser flop must take its D straight from a Q of the Gray register."""
    nets = module["netnames"]
    if SYNCHRONISER not in nets or GRAY_REGISTER not in nets:
        raise ValueError("the netlist has no Gray register or synchroniser")
    first_stage = set(nets[SYNCHRONISER]["bits"])
    gray = set(nets[GRAY_REGISTER]["bits"])
    flop_outputs = {bit for cell in module["cells"].values() for bit in cell["connections"].get("Q", [])}
    flops = [cell for cell in module["cells"].values() if set(cell["connections"].get("Q", [])) & first_stage]
    if len(flops) != width:
        raise ValueError(f"{len(flops)} first-stage flops, not {width}")
    faults = []
    for cell in flops:
        for bit in cell["connections"]["D"]:
            if bit not in flop_outputs or bit not in gray:
                faults.append(f"{cell['type']} D driven by net bit {bit}, not by a Gray register flop")
    return faults


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return synthesise(logic_bench.ROOT, tmp_path_factory.mktemp("synth"))


def test_the_gray_register_feeds_the_synchroniser_directly(netlist):
    assert first_stage_faults(netlist, gray_width(logic_bench.ROOT)) == []


def test_logic_between_the_gray_register_and_the_synchroniser_is_found(tmp_path):
    shutil.copytree(logic_bench.ROOT / "rtl", tmp_path / "rtl")
    counter = tmp_path / "rtl" / "pll_fb_count.sv"
    text = counter.read_text()
    assert ".d    (gray_q)," in text
    counter.write_text(text.replace(".d    (gray_q),", ".d    (gray_q & {FB_COUNT_BITS{fb_rst_n}}),"))
    faults = first_stage_faults(synthesise(tmp_path, tmp_path), gray_width(tmp_path))
    assert len(faults) == gray_width(tmp_path)


@pytest.mark.parametrize("missing", [SYNCHRONISER, GRAY_REGISTER])
def test_a_netlist_without_the_crossing_fails(netlist, missing):
    garbled = dict(netlist, netnames={name: net for name, net in netlist["netnames"].items() if name != missing})
    with pytest.raises(ValueError):
        first_stage_faults(garbled, gray_width(logic_bench.ROOT))


def test_a_wrong_synchroniser_width_fails(netlist):
    with pytest.raises(ValueError):
        first_stage_faults(netlist, gray_width(logic_bench.ROOT) + 1)
