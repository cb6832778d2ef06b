# ------------------------------------------------------------------------------
# test_netlist.py    Kit netlist conversion, gate sources and stamp
# ------------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from kuvas import KuvasError
from kuvas import ageing
from kuvas import netlist
from test_ageing import EOL_DVTH_N, EOL_DVTH_P

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases"
LIBRARY = ROOT / "library.toml"
EOL     = ROOT / "profiles" / "test_eol.toml"
CELLS   = ["INVx1_ASAP7_75t_R", "NAND2xp33_ASAP7_75t_R"]


def run(*words):
    parser = argparse.ArgumentParser()
    netlist.add_arguments(parser)
    return netlist.command(parser.parse_args([str(word) for word in words]))


def files_under(folder):
    return sorted(path for path in Path(folder).rglob("*") if path.is_file())


# ---- independent reading of netlists -------------------------------------------------

def kind(line):
    """Element letter of a statement, empty for a blank line."""
    return line[:1].upper()


def statements(text):
    """Lines joined with their '+' continuations, $ comments cut."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [re.sub(r"\s\$.*", "", line).strip() for line in joined]


def blocks(text):
    """Subcircuit name -> its statements, .subckt line first."""
    found = {}
    name = None
    for line in statements(text):
        words = line.split()
        if words[:1] == [".subckt"]:
            name = words[1]
            found[name] = []
        if name:
            found[name].append(line)
        if words[:1] == [".ends"]:
            name = None
    return found


def kit_devices(body):
    """Kit device name -> (gate net, polarity) of one subcircuit."""
    devices = {}
    for line in body:
        words = line.split()
        if kind(line) == "M":
            devices[words[0]] = (words[2], words[5][0])
    return devices


@pytest.fixture(scope="module")
def kit_text():
    return (Path(os.environ["PDK_ROOT"]) / "asap7" / "netlist" /
            "asap7sc7p5t_28_R.sp").read_text()


@pytest.fixture(scope="module")
def kit_blocks(kit_text):
    return blocks(kit_text)


@pytest.fixture(scope="module")
def kit():
    return netlist.read_kit("R")


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """Fresh and aged netlists of both cells, written once through the command."""
    out = tmp_path_factory.mktemp("netlist")
    run("--corner", "tt_aged", "--cells", *CELLS, "--library", LIBRARY, "--out", out)
    run("--corner", "tt", "--cells", *CELLS, "--library", LIBRARY, "--out", out)
    return out


# ---- conversion ---------------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_conversion(kit, kit_blocks, cell):
    text = netlist.cell_netlist(kit, cell, "tt")
    ours = blocks(text)
    body = [line for line in statements(text) if line and not line.startswith("*")]

    assert not [line for line in body if kind(line) == "M"]
    assert not [line for line in body if any(word.upper().startswith("W=")
                                             for word in line.split())]
    assert ours[cell][0] == kit_blocks[cell][0]

    used = {line.split()[-1] for line in kit_blocks[cell] if kind(line) == "X"}
    assert used and all(name.startswith(f"PM_{cell}%") for name in used)
    for name in used:
        assert ours[name] == kit_blocks[name]
    assert set(ours) == used | {cell}

    # every device kept, renamed M -> N with its other fields
    devices = [line.split() for line in kit_blocks[cell] if kind(line) == "M"]
    converted = {line.split()[0]: line.split() for line in ours[cell] if kind(line) == "N"}
    assert len(converted) == len(devices)
    for words in devices:
        expected = ["N" + words[0][1:]] + [word for word in words[1:] if not word.startswith("W=")]
        assert converted[expected[0]] == expected


def test_conversion_keeps_continuations(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(CASES / "netlist_pdk"))
    text = netlist.cell_netlist(netlist.read_kit("R"), "TESTx1_ASAP7_75t_R", "tt")
    lines = text.splitlines()
    assert lines.count(".subckt PM_TESTx1_ASAP7_75t_R%A vss 3 1") == 1
    assert "+ $layer=M1" in lines
    device = lines.index("N0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=3 $X=0.071")
    assert lines[device + 1] == "+ $Y=0.027"


def test_aged_source_follows_continuation(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(CASES / "netlist_pdk"))
    profile = ageing.load_profile(EOL)
    lines = netlist.cell_netlist(netlist.read_kit("R"), "TESTx1_ASAP7_75t_R", "tt_aged",
                                 profile).splitlines()
    device = lines.index("N0 Y N0_gate_aged VSS VSS nmos_rvt L=2e-08 nfin=3 $X=0.071")
    assert lines[device + 1] == "+ $Y=0.027"
    words = lines[device + 2].split()
    assert words[:4] == ["VAGE_N0", "N_M0_g", "N0_gate_aged", "DC"]
    assert float(words[4]) == pytest.approx(EOL_DVTH_N, rel=1e-8)


@pytest.mark.parametrize("cell, words", [
    ("BADMODELx1_ASAP7_75t_R", ["resistor_rvt", "neither", "kit netlist", "asap7sc7p5t_28_R.sp"]),
    ("MISSINGx1_ASAP7_75t_R", ["PM_MISSINGx1_ASAP7_75t_R%A", "not in kit netlist"]),
    ("NOCELLx1_ASAP7_75t_R", ["NOCELLx1_ASAP7_75t_R", "not found"]),
])
def test_kit_faults(monkeypatch, cell, words):
    monkeypatch.setenv("PDK_ROOT", str(CASES / "netlist_pdk"))
    with pytest.raises(KuvasError) as caught:
        netlist.cell_netlist(netlist.read_kit("R"), cell, "tt")
    for word in words:
        assert word in str(caught.value)


def test_gate_node_clash(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(CASES / "netlist_pdk"))
    with pytest.raises(KuvasError, match="N0_gate_aged or VAGE_N0 clashes"):
        netlist.cell_netlist(netlist.read_kit("R"), "CLASHx1_ASAP7_75t_R", "tt_aged",
                             ageing.load_profile(EOL))


@pytest.mark.parametrize("cell", ["INVx1", "INVx1_ASAP7_75t_X", "INVx1_ASAP7_75t_RR"])
def test_cell_name_without_flavour(cell):
    with pytest.raises(KuvasError, match=f"cell {cell}: not a full ASAP7 cell name"):
        netlist.cell_flavour(cell)


def test_cell_flavours():
    assert [netlist.cell_flavour(f"INVx1_ASAP7_75t_{flavour}") for flavour in ("R", "L", "SL")] \
        == ["R", "L", "SL"]


# ---- written netlists -------------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_aged_sources_read_back(written, kit_blocks, cell):
    text = (written / "tt_aged" / f"{cell}.sp").read_text()
    body = blocks(text)[cell]
    devices = kit_devices(kit_blocks[cell])
    assert {polarity for _, polarity in devices.values()} == {"n", "p"}

    sources = [line.split() for line in body if kind(line) == "V"]
    assert len(sources) == len(devices)

    for name, (gate, polarity) in devices.items():
        converted = [line.split() for line in body if line.split()[:1] == ["N" + name[1:]]]
        assert len(converted) == 1
        terminal = converted[0][2]
        assert terminal != gate

        # exactly one source on the gate terminal, and nothing else on that node
        touching = [words for words in sources if terminal in words[1:3]]
        assert len(touching) == 1
        source = touching[0]
        assert source[1:3] == [gate, terminal]
        assert source[3].upper() == "DC"
        expected = EOL_DVTH_N if polarity == "n" else -EOL_DVTH_P
        assert float(source[4]) == pytest.approx(expected, rel=1e-8), \
            (f"{cell} {name} ({polarity} device): gate source {float(source[4]):+.6f} V, "
             f"hand calculation {expected:+.6f} V")
        users = [line for line in body if terminal in line.split()]
        assert len(users) == 2


def test_aged_header(written):
    text = (written / "tt_aged" / "INVx1_ASAP7_75t_R.sp").read_text()
    header = [line for line in text.splitlines() if line.startswith("*")][:5]
    assert header[0] == "* generated by kuvas netlist"
    assert header[1].startswith("* kit netlist asap7sc7p5t_28_R.sp sha256 ")
    assert header[2] == "* corner tt_aged"
    assert "name test_eol" in header[3]
    words = header[4].split()
    assert words[1::3] == ["dVth_n", "dVth_p"]
    assert float(words[2]) == pytest.approx(EOL_DVTH_N, rel=1e-8)
    assert float(words[5]) == pytest.approx(EOL_DVTH_P, rel=1e-8)


@pytest.mark.parametrize("cell", CELLS)
def test_fresh_has_no_source(written, cell):
    text = (written / "tt" / f"{cell}.sp").read_text()
    assert not [line for line in statements(text) if kind(line) == "V"]
    assert "gate_aged" not in text
    assert "* corner tt" in text.splitlines()
    assert netlist.netlist_profile_hash(written / "tt" / f"{cell}.sp") is None


def test_mobility_on_every_aged_device(tmp_path, kit_blocks):
    out = tmp_path / "out"
    run("--corner", "tt_aged", "--cells", *CELLS, "--library", LIBRARY,
        "--profile", CASES / "profile_mission.toml", "--out", out)
    for cell in CELLS:
        text = (out / "tt_aged" / f"{cell}.sp").read_text()
        assert "* U0MULT 0.9 on every device" in text.splitlines()
        devices = [line.split() for line in blocks(text)[cell] if kind(line) == "N"]
        assert len(devices) == len(kit_devices(kit_blocks[cell]))
        for words in devices:
            assert [word for word in words if word.lower().startswith("u0mult")] \
                == ["u0mult=0.9"], words


def test_no_mobility_without_ratio(written):
    for cell in CELLS:
        assert "u0mult" not in (written / "tt_aged" / f"{cell}.sp").read_text().lower()


def test_profile_hash_read_back(written):
    recorded = netlist.netlist_profile_hash(written / "tt_aged" / "INVx1_ASAP7_75t_R.sp")
    assert recorded == ageing.load_profile(EOL).sha256


def test_profile_hash_of_foreign_file(tmp_path):
    path = tmp_path / "other.sp"
    path.write_text("* some netlist\n")
    with pytest.raises(KuvasError, match="other.sp: not written by kuvas netlist"):
        netlist.netlist_profile_hash(path)
    with pytest.raises(KuvasError, match="absent.sp: cannot be read"):
        netlist.netlist_profile_hash(tmp_path / "absent.sp")


def test_rewrite_leaves_no_temporary(written):
    names = [path.name for path in files_under(written)]
    assert sorted(names) == sorted([f"{cell}.sp" for cell in CELLS] * 2)


# ---- inputs that stop the step ------------------------------------------------------------------

def stopped(tmp_path, *words, expect):
    out = tmp_path / "out"
    with pytest.raises(KuvasError) as caught:
        run("--library", LIBRARY, "--out", out, *words)
    for word in expect:
        assert word in str(caught.value)
    assert not out.exists()


def test_missing_profile(tmp_path):
    absent = tmp_path / "absent.toml"
    stopped(tmp_path, "--corner", "tt_aged", "--cells", *CELLS, "--profile", absent,
            expect=[str(absent), "cannot be read"])


def test_garbled_profile(tmp_path):
    garbled = CASES / "profile_garbled.toml"
    stopped(tmp_path, "--corner", "tt_aged", "--cells", *CELLS, "--profile", garbled,
            expect=[str(garbled), "not valid TOML"])


def test_profile_past_half_supply(tmp_path):
    strong = CASES / "netlist_profile_too_strong.toml"
    stopped(tmp_path, "--corner", "tt_aged", "--cells", *CELLS, "--profile", strong,
            expect=[str(strong), "dVth_p = 0.350288", "VDD/2"])


def test_profile_tail_past_an_unbuilt_aged_corner(tmp_path):
    # s_p = 0.0468 puts the one-fin p 99.9th percentile at 0.3151 V (tests/test_ageing.py),
    # inside VDD/2 = 0.35 V of tt_aged but past 0.315 V of ss_aged, which is not built
    library = CASES / "netlist_library_unbuilt_aged.toml"
    for s_p in ("0.0467", "0.0468"):
        profile = tmp_path / f"wide_{s_p}.toml"
        profile.write_text(EOL.read_text().replace("s_p  = 0.0388", f"s_p  = {s_p}"))
    run("--library", library, "--stamp", tmp_path / "profile.stamp",
        "--profile", tmp_path / "wide_0.0467.toml")

    out = tmp_path / "out"
    with pytest.raises(KuvasError) as caught:
        run("--library", library, "--out", out, "--corner", "tt_aged", "--cells", *CELLS,
            "--profile", tmp_path / "wide_0.0468.toml")
    assert "VDD/2 = 0.315 V at corner ss_aged" in str(caught.value)
    assert not out.exists()


def test_cell_missing_from_kit(tmp_path):
    stopped(tmp_path, "--corner", "tt_aged", "--cells", "INVx1_ASAP7_75t_R",
            "NOCELLx1_ASAP7_75t_R", expect=["NOCELLx1_ASAP7_75t_R", "asap7sc7p5t_28_R.sp"])


def test_missing_kit_file(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    stopped(tmp_path, "--corner", "tt", "--cells", "INVx1_ASAP7_75t_R",
            expect=[str(tmp_path / "nokit" / "asap7" / "netlist" / "asap7sc7p5t_28_R.sp"),
                    "cannot be read"])


def test_unknown_corner(tmp_path):
    stopped(tmp_path, "--corner", "nocorner", "--cells", "INVx1_ASAP7_75t_R",
            expect=["'nocorner'", str(LIBRARY)])


def test_missing_library(tmp_path):
    absent = tmp_path / "absent.toml"
    with pytest.raises(KuvasError, match="absent.toml does not exist"):
        run("--library", absent, "--corner", "tt", "--cells", "INVx1_ASAP7_75t_R",
            "--out", tmp_path / "out")


# ---- profile stamp ----------------------------------------------------------------------

def test_stamp_follows_profile_content(tmp_path):
    profile = tmp_path / "profile.toml"
    shutil.copyfile(EOL, profile)
    stamp = tmp_path / "stamp" / "profile.stamp"

    run("--library", LIBRARY, "--stamp", stamp, "--profile", profile)
    first = netlist.read_stamp(stamp)
    assert first == {"profile": str(profile), "sha256": ageing.load_profile(profile).sha256}
    before = os.stat(stamp)

    # same content, stamp untouched
    os.utime(profile)
    run("--library", LIBRARY, "--stamp", stamp, "--profile", profile)
    after = os.stat(stamp)
    assert (after.st_ino, after.st_mtime_ns) == (before.st_ino, before.st_mtime_ns)

    # one byte changed, stamp rewritten
    data = bytearray(profile.read_bytes())
    position = data.index(b"test_eol")
    data[position] = ord("T")
    profile.write_bytes(bytes(data))
    run("--library", LIBRARY, "--stamp", stamp, "--profile", profile)
    changed = os.stat(stamp)
    assert changed.st_ino != before.st_ino
    assert netlist.read_stamp(stamp)["sha256"] != first["sha256"]


def test_stamp_of_garbled_profile(tmp_path):
    stamp = tmp_path / "profile.stamp"
    with pytest.raises(KuvasError, match="profile_garbled.toml: not valid TOML"):
        run("--library", LIBRARY, "--stamp", stamp, "--profile",
            CASES / "profile_garbled.toml")
    assert not stamp.exists()


def test_stamp_form_takes_no_cells(tmp_path):
    with pytest.raises(KuvasError, match="--stamp takes no --corner or --cells"):
        run("--library", LIBRARY, "--stamp", tmp_path / "s", "--corner", "tt")


def test_read_stamp_faults(tmp_path):
    with pytest.raises(KuvasError, match="absent.stamp: cannot be read"):
        netlist.read_stamp(tmp_path / "absent.stamp")
    garbled = tmp_path / "garbled.stamp"
    garbled.write_text("profile = \n")
    with pytest.raises(KuvasError, match="garbled.stamp: not valid TOML"):
        netlist.read_stamp(garbled)


# ==============================================================================
# ngspice run, three operating points in under 1 s: converted and aged INVx1 hold a rail
# ==============================================================================

def test_ngspice_reads_fresh_and_aged_inverter(written, tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH, so the netlists cannot be checked"
    pdk = Path(os.environ["PDK_ROOT"])
    osdi = pdk / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")

    # the mission profile adds u0mult, which the model must take as an instance parameter
    mission = tmp_path / "mission"
    run("--corner", "tt_aged", "--cells", "INVx1_ASAP7_75t_R", "--library", LIBRARY,
        "--profile", CASES / "profile_mission.toml", "--out", mission)

    for corner, folder in (("tt", written), ("tt_aged", written), ("tt_aged", mission)):
        deck = tmp_path / f"{corner}.cir"
        deck.write_text(
            f"INVx1 operating point {corner}\n"
            f".include {pdk / 'asap7' / 'models' / 'ngspice' / '7nm_TT.pm'}\n"
            f".include {folder / corner / 'INVx1_ASAP7_75t_R.sp'}\n"
            "VDD vdd 0 0.7\n"
            "VIN a 0 0\n"
            "X1 0 vdd a y INVx1_ASAP7_75t_R\n"
            ".control\nop\nprint v(y)\n.endc\n.end\n")
        result = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True,
                                text=True, timeout=60,
                                env={**os.environ, "OMP_NUM_THREADS": "1"})
        output = result.stdout + result.stderr
        assert result.returncode == 0, output
        assert "error" not in output.lower(), output
        value = re.search(r"^v\(y\)\s*=\s*(\S+)", output, re.MULTILINE)
        assert value, output
        assert float(value.group(1)) == pytest.approx(0.7, rel=0.01)
