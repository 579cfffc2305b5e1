"""Damage suite (issue 7, psg/verify/damage.py): each damaged copy, made fresh in the test's own folder,
is reported by every check named for it, and its undamaged original passes the same checks.
Each result is recorded in build/measured/damage/; the session writes build/measured/damage.md from them
(tests/conftest.py). The committed reports/damage.md is refreshed only by `make damage`."""
import json

import pytest

from conftest import require_tools
from psg import targets
from psg.verify import damage as D


@pytest.fixture(autouse=True)
def _magic_ngspice():
    require_tools("magic", "ngspice")


# the damages inside the 8/9 block read the undamaged block of their worker (prescaler.shared_build), as the
# block tests of tests/test_prescaler.py do: one xdist group keeps them on one worker
@pytest.mark.parametrize("damage_id", [pytest.param(i, marks=pytest.mark.xdist_group("block_8_9")) if d.custom else i
                                       for i, d in D.BY_ID.items()])
def test_damage_is_caught(damage_id, tmp_path):
    r = D.run(damage_id, tmp_path / damage_id)
    (targets.MEASURED / "damage").mkdir(parents=True, exist_ok=True)
    (targets.MEASURED / "damage" / f"{damage_id}.json").write_text(json.dumps(r, indent=2) + "\n")
    d = D.BY_ID[damage_id]
    assert r["rows"], "no check ran"
    named = {x["check"] for x in r["rows"] if x["required"]}
    assert set(d.checks) <= named or damage_id in D.OWN, (d.checks, named)
    for x in r["rows"]:
        assert x["original_passes"], f"{damage_id}: the undamaged original fails {x['check']}: {x['detail']}"
        if x["required"]:
            assert x["damaged_fails"], f"{damage_id}: {x['check']} does not see it: {x['detail']}"


def test_swap_labels_needs_the_labels():
    """A damage that edits nothing must not pass for one."""
    import klayout.db as db
    ly = db.Layout()
    with pytest.raises(ValueError, match="no label"):
        D.swap_labels("ON", "ONB")(ly.create_cell("empty"))


def test_report_marks_uncaught_and_failing_original():
    rows = [D._row("kit LVS", True, True, "match", True), D._row("kit DRC", False, False, "M1.b", True)]
    text = D.report([{"id": "x", "what": "w", "cell": "c", "rows": rows, "note": ""}])
    assert "NOT caught" in text and "FAILS" in text and "**caught**" not in text
