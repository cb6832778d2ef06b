# ------------------------------------------------------------------------------
# test_make.py    Bad inputs stop make before build/lib
# ------------------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

from kuvas import ageing, netlist

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def make(tmp_path, *settings, environment=None):
    build = tmp_path / "build"
    done = subprocess.run(["make", "-C", str(ROOT), "--no-print-directory", "libraries", "SET=sample",
                           f"BUILD={build}", *settings],
                          capture_output=True, text=True, env=dict(os.environ, **(environment or {})))
    return done, build


def stopped(done, build, name):
    text = done.stdout + done.stderr
    assert done.returncode != 0, text
    assert name in text, text
    assert not (build / "lib").exists()
    assert not (build / "cells").exists()


def test_garbled_profile(tmp_path):
    done, build = make(tmp_path, f"PROFILE={CASES / 'profile_garbled.toml'}")
    stopped(done, build, "profile_garbled.toml")


def test_missing_profile(tmp_path):
    done, build = make(tmp_path, f"PROFILE={tmp_path / 'absent.toml'}")
    stopped(done, build, "absent.toml")


def test_missing_kit_file(tmp_path):
    (tmp_path / "flow").mkdir()
    done, build = make(tmp_path, environment={"FLOW_HOME": str(tmp_path / "flow")})
    stopped(done, build, str(tmp_path / "flow"))


def test_cell_the_kit_lacks(tmp_path):
    done, build = make(tmp_path, f"LIBRARY={CASES / 'library_nocell.toml'}", "PROFILE=profiles/test_eol.toml")
    stopped(done, build, "NOCELLx1_ASAP7_75t_R")


def test_older_profile_still_rebuilds_the_aged_netlist(tmp_path):
    """A profile chosen after the build, whose file is older than the netlists, still rebuilds them."""
    build = tmp_path / "build"
    target = build / "netlist" / "tt_aged" / "INVx1_ASAP7_75t_R.sp"
    other = tmp_path / "other.toml"
    other.write_text((ROOT / "profiles" / "test_eol.toml").read_text().replace("A_n  = 0.01559", "A_n  = 0.01000"))
    os.utime(other, (1.0e9, 1.0e9))

    def build_netlist(profile):
        done = subprocess.run(["make", "-C", str(ROOT), "--no-print-directory", f"BUILD={build}",
                               f"PROFILE={profile}", str(target)], capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
        return netlist.netlist_profile_hash(target)

    first = build_netlist(ROOT / "profiles" / "test_eol.toml")
    second = build_netlist(other)
    assert first == ageing.load_profile(ROOT / "profiles" / "test_eol.toml").sha256
    assert second == ageing.load_profile(other).sha256 != first
