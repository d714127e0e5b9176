# ======================================================================
# test_stability_driver.py  the staged stability bench fails when a stage cannot run
# ======================================================================
# benches/stability.sh is run here with a stand-in ngspice on PATH, a shell script that
# writes what a stage of the real bench writes (or less), so no circuit is simulated.

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DRIVER = ROOT / "benches" / "stability.sh"

# A stage as ngspice runs it: node voltages for the next stage and eight phase margins.
GOOD_STAGE = """#!/bin/sh
deck=$2
echo "Circuit: $(head -1 "$deck")"
printf '.ic v(vdd) = 1.2\\n.ic v(iref) = 0.531673\\n' > next.ic
if grep -q stability_loops "$deck"; then
  for n in 1 2 3 4 5 6 7 8; do echo "ac1.phase_margin_deg = 7.0e+01"; done
  echo "tail_margin_cas = 4.9e-01"
  grep -q 'code_from=63 code_to=63' "$deck" && rm -f next.ic
fi
exit 0
"""


def run_driver(tmp_path, ngspice=GOOD_STAGE, env_drop=(), header=True):
    tools = tmp_path / "bin"
    tools.mkdir(exist_ok=True)
    stub = tools / "ngspice"
    stub.write_text(ngspice)
    stub.chmod(0o755)
    run = tmp_path / "run"
    run.mkdir(exist_ok=True)
    if header:
        (run / "header.spice").write_text("* header\n")
    (run / "cells.spice").write_text("* cells\n")
    env = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", SIGNOFF_DIR=str(run),
               SIGNOFF_HEADER=str(run / "header.spice"), SIGNOFF_NETLIST=str(run / "cells.spice"))
    for name in env_drop:
        env.pop(name)
    return subprocess.run(["bash", str(DRIVER)], env=env, capture_output=True, text=True)


def test_four_stages_that_print_their_margins_pass(tmp_path):
    result = run_driver(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.count("phase_margin_deg") == 24
    decks = sorted(p.name for p in (tmp_path / "run").glob("*.sp"))
    assert decks == ["code0.sp", "code32.sp", "code63.sp", "start.sp"]
    # each loop stage starts from the node voltages of the stage before, as nodesets
    assert ".nodeset v(iref) = 0.531673" in (tmp_path / "run" / "code32.sp").read_text()


def test_missing_header_fails(tmp_path):
    result = run_driver(tmp_path, header=False)
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_missing_environment_fails(tmp_path):
    result = run_driver(tmp_path, env_drop=("SIGNOFF_DIR",))
    assert result.returncode != 0


def test_ngspice_crash_fails(tmp_path):
    result = run_driver(tmp_path, ngspice="#!/bin/sh\nexit 3\n")
    assert result.returncode != 0
    assert "exited with 3" in result.stderr


def test_error_line_fails(tmp_path):
    stage = GOOD_STAGE.replace("exit 0", "echo 'Error: no such vector gain'\nexit 0")
    result = run_driver(tmp_path, ngspice=stage)
    assert result.returncode != 0
    assert "reported an error" in result.stderr


def test_stage_without_node_voltages_fails(tmp_path):
    stage = GOOD_STAGE.replace("> next.ic", "> /dev/null")
    result = run_driver(tmp_path, ngspice=stage)
    assert result.returncode != 0
    assert "wrote no node voltages" in result.stderr


def test_stage_with_missing_margins_fails(tmp_path):
    stage = GOOD_STAGE.replace("1 2 3 4 5 6 7 8", "1 2 3 4 5 6 7")
    result = run_driver(tmp_path, ngspice=stage)
    assert result.returncode != 0
    assert "printed 7 phase margins, not 8" in result.stderr
