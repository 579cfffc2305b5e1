"""Hang guards (params/guards.yaml, psg/guards.py): a tool past its guard is stopped with its process group
and the run fails naming it; a tool within it runs as subprocess.run would; a broken guard file is refused
naming the key. The guard is a stop for a hung tool, never a verdict on a figure."""
import os
import subprocess
import time

import pytest
import yaml

from psg import guards, paths
from psg.params import ParamError


def test_project_guards_load_and_cover_every_unguarded_tool():
    g = guards.load()
    assert g.kit_drc_s >= 1200 and g.kit_lvs_s >= 1200 and g.orfs_s >= 1800      # above the measured runs
    assert g.openroad_sta_s > 0 and g.iverilog_s > 0


def test_run_within_its_guard_returns_like_subprocess_run(tmp_path):
    r = guards.run(["bash", "-c", "echo out; echo err >&2; exit 3"], "stand-in", 60, capture_output=True,
                   text=True, cwd=tmp_path)
    assert (r.returncode, r.stdout, r.stderr) == (3, "out\n", "err\n")


def test_tool_past_its_guard_is_stopped_with_its_children(tmp_path):
    pidfile = tmp_path / "child.pid"
    with pytest.raises(guards.HangGuard, match=r"stand-in tool still running after 0.5 s"):
        guards.run(["bash", "-c", f"sleep 300 & echo $! > {pidfile}; wait"], "stand-in tool", 0.5,
                   capture_output=True, text=True)
    child = int(pidfile.read_text())
    for _ in range(100):                          # the killed child is reaped by init: wait until it is gone
        if not os.path.exists(f"/proc/{child}") or "Z" in open(f"/proc/{child}/stat").read().split()[2]:
            break
        time.sleep(0.05)
    assert not os.path.exists(f"/proc/{child}") or open(f"/proc/{child}/stat").read().split()[2] == "Z"


@pytest.mark.parametrize("change,says", [({"kit_lvs_s": 0}, "'kit_lvs_s' must be a positive number"),
                                         ({"orfs_s": "long"}, "'orfs_s' must be a positive number"),
                                         ({"drc_s": 10}, "unknown key(s) ['drc_s']"),
                                         ({"kit_drc_s": None}, "missing key 'kit_drc_s'")])
def test_broken_guard_file_is_refused_naming_the_key(tmp_path, change, says):
    data = yaml.safe_load((paths.PARAMS / "guards.yaml").read_text())
    for k, v in change.items():
        if v is None:
            del data[k]
        else:
            data[k] = v
    f = tmp_path / "guards.yaml"
    f.write_text(yaml.safe_dump(data))
    with pytest.raises(ParamError) as e:
        guards.read(f)
    assert says in str(e.value) and str(f) in str(e.value)


def test_smallest_positive_guard_is_accepted(tmp_path):
    data = yaml.safe_load((paths.PARAMS / "guards.yaml").read_text())
    data["iverilog_s"] = 0.001
    f = tmp_path / "guards.yaml"
    f.write_text(yaml.safe_dump(data))
    assert guards.read(f).iverilog_s == 0.001
