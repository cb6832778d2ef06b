# ------------------------------------------------------------------------------
# test_pending.py    Accuracy rows on the pending list
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from kuvas import KuvasError, pending

ROOT = Path(__file__).resolve().parents[1]


def test_project_list_holds_no_accuracy_row():
    assert pending.main([str(ROOT / "signoff" / "pending")]) == 0


@pytest.mark.parametrize("key, code", [("kuvas:arcs:INVx1_ASAP7_75t_R/tt/delay/A-Y/fall", 1),
                                       ("kuvas_full:reference:tt/plain", 1), ("kuvas*:arcs", 1), ("kuvas:arcs", 1),
                                       ("kuvas:liberty:NAND3xp33_ASAP7_75t_R/tt_aged/present", 0),
                                       ("decoder:path", 1), ("decoder:path:SL/tt_aged", 1),
                                       ("decoder:pathway", 0), ("edge:start", 1), ("edge:start:maji", 1),
                                       ("sigma:check", 1), ("sigma:check:nand2_r_last", 1), ("sigma:checks", 0),
                                       # the path spread gate is not built yet, so its row stands
                                       ("sigma:path", 0),
                                       ("sample:arcsine_cell", 0), ("kuvas:logic:INVx1", 0)])
def test_accuracy_rows_and_others(tmp_path, key, code):
    path = tmp_path / "pending"
    path.write_text(f"# a list\nkuvas:liberty:ss_aged/present  not built\n{key}  a reason\n")
    assert pending.main([str(path)]) == code


@pytest.mark.parametrize("line", ["kuvas:liberty:ss_aged/present", "no_key_here  a reason"])
def test_garbled_row(line):
    with pytest.raises(KuvasError, match="is no 'KEY reason' row"):
        pending.rows(line + "\n")


def test_missing_list(tmp_path):
    assert pending.main([str(tmp_path / "absent")]) == 1
