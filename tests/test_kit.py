# ------------------------------------------------------------------------------
# test_kit.py    Kit facts from the Liberty headers, cells and LEF
# ------------------------------------------------------------------------------

import gzip
import json
import os
import re
from pathlib import Path

import pytest

from kuvas import KuvasError
from kuvas import cli
from kuvas import kit

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases"
LIBRARY = ROOT / "library.toml"
SLEWS   = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
LOADS   = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]

# Numbers from INVx1_ASAP7_75t_R cell_rise and cell_fall values of the RVT TT kit file.
TABLE_NUMBERS = ("6.90715", "185.841", "6.00518", "153.031")

SMALL_LIBRARY = """\
flavours = ["R"]
corners  = ["tt"]
profile  = "profiles/test_eol.toml"

[corner.tt]
process = "tt"
vdd     = {vdd}
temp    = {temp}
aged    = false

[library]
cells = ["INVx1"]
"""


def write_library(folder, vdd=0.7, temp=25):
    path = folder / "library.toml"
    path.write_text(SMALL_LIBRARY.format(vdd=vdd, temp=temp))
    return path


def fake_kit(tmp_path, monkeypatch, liberty="kit_small.lib", lef="kit_small.lef",
             families=kit.FAMILIES, texts=None, stamp="220122"):
    """A kit tree with one flavour and process, pointed to by $PDK_ROOT and $FLOW_HOME."""
    pdk = tmp_path / "pdk"
    flow = tmp_path / "flow"
    (pdk / "asap7").mkdir(parents=True)
    folder = flow / "platforms" / "asap7" / "lib" / "NLDM"
    folder.mkdir(parents=True)
    (flow / "platforms" / "asap7" / "lef").mkdir()
    texts = texts or {}
    for family in families:
        text = texts.get(family, (CASES / liberty).read_text())
        name = f"asap7sc7p5t_{family}_RVT_TT_nldm_{stamp}.lib.gz"
        (folder / name).write_bytes(gzip.compress(text.encode()))
    if lef:
        (flow / "platforms" / "asap7" / "lef" / kit.LEF_NAME.format(flavour="R")).write_text(
            (CASES / lef).read_text())
    monkeypatch.setenv("PDK_ROOT", str(pdk))
    monkeypatch.setenv("FLOW_HOME", str(flow))
    return write_library(tmp_path)


@pytest.fixture(scope="module")
def facts():
    return kit.build_facts(LIBRARY)


# ---- real kit: headers and cells ---------------------------------------------

def test_header_of_rvt_typical(facts):
    header = facts["headers"]["R/tt"]
    assert header["file"] == "asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz"
    assert header["time_unit"] == "1ps"
    assert header["capacitive_load_unit"] == [1, "ff"]
    assert header["slew_lower_threshold_pct_rise"] == 10
    assert header["slew_upper_threshold_pct_fall"] == 90
    assert header["nom_voltage"] == 0.7
    assert header["operating_conditions"] == {"name": "PVT_0P7V_25C", "process": 1,
                                              "temperature": 25, "voltage": 0.7}
    assert header["voltage_map"] == {"VDD": 0.7, "VSS": 0, "GND": 0}
    assert header["input_voltage"]["vih"] == 0.7
    assert header["output_voltage"]["name"] == "default_VDD_VSS_output"
    assert sorted(facts["headers"]) == ["L/tt", "R/tt", "SL/tt"]


def test_default_cells_are_library_and_sample(facts):
    bases = ["NAND3xp33", "AOI22xp33", "OAI21xp5", "MAJIxp5", "XNOR2xp5", "INVx8", "NAND2xp33", "NOR2xp33", "INVx1"]
    expected = {f"{base}_ASAP7_75t_{flavour}" for base in bases for flavour in ("R", "L", "SL")}
    assert set(facts["cells"]) == expected


def test_inverter_arc_and_grid(facts):
    cell = facts["cells"]["INVx1_ASAP7_75t_R"]
    assert cell["liberty"] == "asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz"
    assert cell["lef"] == "asap7sc7p5t_28_R_1x_220121a.lef"
    assert cell["area"] == 0.04374
    assert (cell["inputs"], cell["outputs"]) == (["A"], ["Y"])
    assert cell["kit_function"] == {"Y": "!A"}
    assert (cell["index_1"], cell["index_2"]) == (SLEWS, LOADS)
    assert cell["arcs"] == [{"pin": "Y", "related_pin": "A", "timing_sense": "negative_unate",
                             "timing_type": "combinational", "when": None, "sdf_cond": None,
                             "index_1": SLEWS, "index_2": LOADS}]


def test_nand_arcs(facts):
    cell = facts["cells"]["NAND2xp33_ASAP7_75t_SL"]
    assert cell["liberty"] == "asap7sc7p5t_SIMPLE_SLVT_TT_nldm_211120.lib.gz"
    assert [(arc["related_pin"], arc["timing_sense"], arc["when"]) for arc in cell["arcs"]] == [
        ("A", "negative_unate", None), ("B", "negative_unate", None)]
    assert cell["index_1"] == SLEWS


def test_no_table_values_in_facts(facts, tmp_path):
    path = tmp_path / "facts.json"
    kit.write_facts(facts, path)
    text = path.read_text()
    for number in TABLE_NUMBERS:
        assert number not in text
    assert "values" not in text


def test_search_reaches_the_oa_family():
    reader = kit.KitReader(kit.find_kit())
    cell = reader.cell("OAI21xp5_ASAP7_75t_R", "tt")
    assert cell["liberty"] == "asap7sc7p5t_OA_RVT_TT_nldm_211120.lib.gz"
    assert [arc["when"] for arc in cell["arcs"] if arc["related_pin"] == "B"] == [
        "(A1 * A2)", "(A1 * !A2)", "(!A1 * A2)", None]


# ---- command line ------------------------------------------------------------

def test_command_writes_facts(tmp_path):
    out = tmp_path / "kit" / "facts.json"
    assert cli.main(["kit", "--library", str(LIBRARY), "--out", str(out),
                     "--cells", "INVx1_ASAP7_75t_R"]) == 0
    facts = json.loads(out.read_text())
    assert list(facts["cells"]) == ["INVx1_ASAP7_75t_R"]
    assert [path.name for path in out.parent.iterdir()] == ["facts.json"]
    umask = os.umask(0)
    os.umask(umask)
    assert out.stat().st_mode & 0o777 == 0o666 & ~umask


@pytest.mark.parametrize("cell, words", [
    ("INVx1_ASAP7_75t_Q", ["INVx1_ASAP7_75t_Q", "flavour 'Q'"]),
    ("NOCELLx1_ASAP7_75t_R", ["NOCELLx1_ASAP7_75t_R", "asap7sc7p5t_INVBUF_RVT_TT_nldm_220122",
                              "asap7sc7p5t_OA_RVT_TT_nldm_211120"]),
    ("NOCELLx1", ["NOCELLx1", "not a full cell name"]),
])
def test_unknown_cell_writes_nothing(tmp_path, capsys, cell, words):
    out = tmp_path / "facts.json"
    assert cli.main(["kit", "--library", str(LIBRARY), "--out", str(out),
                     "--cells", "INVx1_ASAP7_75t_R", cell]) == 1
    message = capsys.readouterr().err
    for word in words:
        assert word in message
    assert not out.exists()
    assert list(tmp_path.iterdir()) == []


# ---- kit location ------------------------------------------------------------

def test_unknown_kit():
    with pytest.raises(KuvasError, match="unknown kit 'nokit'"):
        kit.find_kit("nokit")


@pytest.mark.parametrize("variable", ["PDK_ROOT", "FLOW_HOME"])
def test_unset_variable(monkeypatch, variable):
    monkeypatch.delenv(variable, raising=False)
    with pytest.raises(KuvasError, match=f"{variable} is not set"):
        kit.find_kit()


def test_flow_home_without_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(KuvasError, match=re.escape(str(tmp_path / "platforms" / "asap7"))):
        kit.find_kit()


def test_missing_family_file(tmp_path, monkeypatch):
    library = fake_kit(tmp_path, monkeypatch, families=("INVBUF", "SIMPLE", "AO"))
    with pytest.raises(KuvasError, match=r"missing kit Liberty file .*asap7sc7p5t_OA_RVT_TT"):
        kit.build_facts(library)


def test_missing_lef_file(tmp_path, monkeypatch):
    library = fake_kit(tmp_path, monkeypatch, lef=None)
    with pytest.raises(KuvasError, match="missing kit LEF file .*asap7sc7p5t_28_R_1x_220121a.lef"):
        kit.build_facts(library)


# ---- small kit cases ---------------------------------------------------------

def test_small_kit_reads(tmp_path, monkeypatch):
    library = fake_kit(tmp_path, monkeypatch)
    facts = kit.build_facts(library, ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"])
    inverter = facts["cells"]["INVx1_ASAP7_75t_R"]
    # rise_transition has no index of its own and takes the template's
    assert (inverter["index_1"], inverter["index_2"]) == ([5.0, 10.0, 20.0], [0.72, 1.44, 2.88])
    assert facts["cells"]["INVx2_ASAP7_75t_R"]["index_2"] == [1.44, 2.88, 5.76]
    assert facts["cells"]["INVx2_ASAP7_75t_R"]["area"] == 0.05832


@pytest.mark.parametrize("case, cell, words", [
    ("kit_garbled_syntax.lib",   "INVx1", "does not parse near line 57"),
    ("kit_garbled_index.lib",    "INVx1", "index '0.72, 1.44, 2.8.8' is not a list of numbers"),
    ("kit_garbled_unclosed.lib", "INVx1", "cell group is not closed before the next cell"),
    ("kit_garbled_last.lib",     "INVx2", "cell group is not closed before the library ends"),
    ("kit_garbled_grid.lib",     "INVx1", "cell_fall index differs from cell_rise"),
])
def test_garbled_liberty_piece(tmp_path, monkeypatch, case, cell, words):
    library = fake_kit(tmp_path, monkeypatch, liberty=case)
    name = f"{cell}_ASAP7_75t_R"
    with pytest.raises(KuvasError, match=re.escape(words)) as error:
        kit.build_facts(library, [name])
    assert f"cell {name}" in str(error.value)


def test_lef_area_mismatch(tmp_path, monkeypatch):
    library = fake_kit(tmp_path, monkeypatch, lef="kit_area_mismatch.lef")
    with pytest.raises(KuvasError, match="area 0.04374 .* differs from 0.05832"):
        kit.build_facts(library)


@pytest.mark.parametrize("area, passes", [
    ("0.0437409", True), ("0.0437411", False), ("0.0437391", True), ("0.0437389", False),
])
def test_area_limit(tmp_path, monkeypatch, area, passes):
    text = (CASES / "kit_small.lib").read_text().replace("area : 0.04374\n", f"area : {area}\n", 1)
    library = fake_kit(tmp_path, monkeypatch, texts={family: text for family in kit.FAMILIES})
    if passes:
        assert kit.build_facts(library)["cells"]["INVx1_ASAP7_75t_R"]["area"] == 0.04374
    else:
        with pytest.raises(KuvasError, match=f"area {area} "):
            kit.build_facts(library)


def test_families_disagree_on_units(tmp_path, monkeypatch):
    text = (CASES / "kit_small.lib").read_text().replace('"1ps"', '"1ns"')
    library = fake_kit(tmp_path, monkeypatch, texts={"AO": text})
    with pytest.raises(KuvasError, match="disagree on time_unit: '1ps' .* '1ns' in asap7sc7p5t_AO"):
        kit.build_facts(library)


def test_recorded_header_needs_input_voltage(tmp_path, monkeypatch):
    text = re.sub(r"  input_voltage \(default_VDD_VSS_input\) \{.*?\}\n", "",
                  (CASES / "kit_small.lib").read_text(), flags=re.S)
    library = fake_kit(tmp_path, monkeypatch, texts={"INVBUF": text})
    with pytest.raises(KuvasError, match="INVBUF.*input_voltage group is missing"):
        kit.build_facts(library)


# ---- dated files -------------------------------------------------------------

@pytest.mark.parametrize("stamps", [("211120", "250407"), ("250407", "211120")])
def test_newest_stamp_is_chosen(stamps):
    paths = [Path(f"asap7sc7p5t_SIMPLE_RVT_FF_nldm_{stamp}.lib.gz") for stamp in stamps]
    assert kit.choose_liberty(paths).name.endswith("_250407.lib.gz")


@pytest.mark.parametrize("newer_garbled", [False, True])
def test_newest_stamp_is_read(tmp_path, monkeypatch, newer_garbled):
    library = fake_kit(tmp_path, monkeypatch, liberty="kit_garbled_grid.lib", stamp="211120")
    folder = tmp_path / "flow" / "platforms" / "asap7" / "lib" / "NLDM"
    older = folder / "asap7sc7p5t_INVBUF_RVT_TT_nldm_211120.lib.gz"
    newer = folder / "asap7sc7p5t_INVBUF_RVT_TT_nldm_250407.lib.gz"
    good, bad = (CASES / "kit_small.lib").read_text(), (CASES / "kit_garbled_grid.lib").read_text()
    older.write_bytes(gzip.compress((good if newer_garbled else bad).encode()))
    newer.write_bytes(gzip.compress((bad if newer_garbled else good).encode()))
    if newer_garbled:
        with pytest.raises(KuvasError, match="_250407.lib.gz: cell INVx1"):
            kit.build_facts(library)
    else:
        cell = kit.build_facts(library)["cells"]["INVx1_ASAP7_75t_R"]
        assert cell["liberty"] == newer.name


# ---- corners and library description -----------------------------------------

@pytest.mark.parametrize("vdd, temp, words", [
    (0.7,    25.001, "temp 25.001 in .* does not match nom_temperature 25 "),
    (0.7,    24.999, "temp 24.999 in .* does not match nom_temperature 25 "),
    (0.7001, 25,     "vdd 0.7001 in .* does not match nom_voltage 0.7 "),
])
def test_corner_off_the_kit_header(tmp_path, vdd, temp, words):
    library = write_library(tmp_path, vdd=vdd, temp=temp)
    with pytest.raises(KuvasError, match=words):
        kit.build_facts(library, ["INVx1_ASAP7_75t_R"])


def test_corner_on_the_kit_header(tmp_path):
    library = write_library(tmp_path, vdd=0.7, temp=25.0)
    assert list(kit.build_facts(library)["cells"]) == ["INVx1_ASAP7_75t_R"]


def test_missing_library(tmp_path):
    with pytest.raises(KuvasError, match="library.toml does not exist"):
        kit.read_library(tmp_path / "library.toml")


@pytest.mark.parametrize("old, new, words", [
    ('flavours = ["R"]', 'flavours = ["Q"]',  "flavour 'Q'"),
    ('process = "tt"',   'process = "typ"',   "process 'typ'"),
    ('temp    = 25',     'temp    = "25"',    "temp must be a number"),
    ('[library]',        '[library',          "library.toml: "),
])
def test_garbled_library(tmp_path, old, new, words):
    path = write_library(tmp_path)
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(KuvasError, match=re.escape(words)):
        kit.read_library(path)


# ---- when and sdf_cond -------------------------------------------------------

def with_conditions(when=None, sdf_cond=None):
    """kit_small.lib with a when and an sdf_cond on the inverter's timing group."""
    lines = "".join(f'        {key} : "{value}";\n' for key, value in (("when", when), ("sdf_cond", sdf_cond))
                    if value is not None)
    text = (CASES / "kit_small.lib").read_text()
    marker = '        related_pin : "A";\n'
    assert text.count(marker) >= 1
    return text.replace(marker, marker + lines, 1)


@pytest.mark.parametrize("when, sdf_cond", [("A", "A"), ("!A", "~A"), ("A'", "A == 1'b0 || A != 1'b1 && A")])
def test_conditions_that_agree_read(tmp_path, monkeypatch, when, sdf_cond):
    text = with_conditions(when, sdf_cond)
    library = fake_kit(tmp_path, monkeypatch, texts={family: text for family in kit.FAMILIES})
    (arc,) = kit.build_facts(library, ["INVx1_ASAP7_75t_R"])["cells"]["INVx1_ASAP7_75t_R"]["arcs"]
    assert (arc["when"], arc["sdf_cond"]) == (when, sdf_cond)


@pytest.mark.parametrize("when, sdf_cond, words", [
    ("A &",  "A",       "when 'A &': can't read expression"),
    ("(A",   "A",       "when '(A': can't read expression"),
    ("A",    "A ==",    "sdf_cond 'A ==': can't read SDF condition"),
    ("A",    "A $ 1",   "sdf_cond 'A $ 1': can't read SDF condition"),
    ("B",    "B",       "names B, which is no input"),
    ("A",    "~A",      "differ in logic"),
    ("A",    None,      "when is given without sdf_cond"),
    ("A",    "A && B",  "sdf_cond 'A && B': expression 'A && B' names B, which is no input"),
    (None,   "A",       "sdf_cond is given without when"),
])
def test_garbled_condition_names_the_cell(tmp_path, monkeypatch, when, sdf_cond, words):
    text = with_conditions(when, sdf_cond)
    library = fake_kit(tmp_path, monkeypatch, texts={family: text for family in kit.FAMILIES})
    with pytest.raises(KuvasError, match=re.escape(words)) as error:
        kit.build_facts(library, ["INVx1_ASAP7_75t_R"])
    assert "cell INVx1_ASAP7_75t_R" in str(error.value)


def test_state_dependent_arcs_of_the_kit(facts):
    # AOI22xp33: three when arcs and a default per pin; XNOR2xp5: a unate arc under
    # each level of the other pin, no default and no non_unate arc.
    aoi = facts["cells"]["AOI22xp33_ASAP7_75t_L"]["arcs"]
    assert len(aoi) == 16
    for pin in ("A1", "A2", "B1", "B2"):
        whens = [arc["when"] for arc in aoi if arc["related_pin"] == pin]
        assert len(whens) == 4 and whens[-1] is None and None not in whens[:3]
    xnor = facts["cells"]["XNOR2xp5_ASAP7_75t_SL"]["arcs"]
    assert [(arc["related_pin"], arc["timing_sense"], arc["when"], arc["sdf_cond"]) for arc in xnor] == [
        ("A", "positive_unate", "B", "B"), ("A", "negative_unate", "!B", "~B"),
        ("B", "positive_unate", "A", "A"), ("B", "negative_unate", "!A", "~A")]


def test_related_pin_that_is_no_input(tmp_path, monkeypatch):
    text = (CASES / "kit_small.lib").read_text().replace('related_pin : "A";', 'related_pin : "B";', 1)
    library = fake_kit(tmp_path, monkeypatch, texts={family: text for family in kit.FAMILIES})
    with pytest.raises(KuvasError, match="cell INVx1_ASAP7_75t_R: timing from B to Y: related_pin B is no input"):
        kit.build_facts(library, ["INVx1_ASAP7_75t_R"])
