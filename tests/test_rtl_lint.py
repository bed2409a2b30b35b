import subprocess

from scripts import logic_bench


def test_the_control_logic_lints_clean():
    design = [path for path in logic_bench.sources() if path.parent.name == "rtl"]
    command = [logic_bench.tool("verilator"), "--lint-only", "-Wall", "--top-module", "pll_ctrl", *map(str, design)]
    done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "%Warning" not in done.stderr and "%Error" not in done.stderr
