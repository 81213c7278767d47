# ----------------------------------------------------------------------------------------------
# test_datasheet.py: datasheet results from a hand-written sign-off
# ----------------------------------------------------------------------------------------------
import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import datasheet  # noqa: E402

# a cut-down sign-off run (two corners, five rows); expected.md is its rendering, checked line by
# line against the hand-written values and limits when it was written
CASE = os.path.join(ROOT, "tests", "cases", "datasheet")
WHEN = 1798027200  # 2026-12-23 12:00 UTC, set on the copy's report.json


@pytest.fixture
def case(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    root = tmp_path / "case"
    os.utime(root / "runs/autern/report.json", (WHEN, WHEN))
    return root


def run(root):
    return datasheet.main(["--root", str(root), "--signoff", str(root / "runs"),
                           "--out", str(root / "doc/datasheet.md"), "--config", "autern"])


def rows(root):
    text = (root / "doc/datasheet.md").read_text()
    return {line.split("(`")[1].split("`)")[0]: line
            for line in text.splitlines() if line.startswith("| ") and "(`" in line}


def test_renders_the_case(case):
    assert run(case) == 0
    assert (case / "doc/datasheet.md").read_text() == open(os.path.join(CASE, "expected.md")).read()


def test_met_missed_pending(case):
    assert run(case) == 0
    found = rows(case)
    assert "| 1.06 | -1.03 | — | met; margin 1.97 at ss_hot |" in found["pout"]
    assert "missed by 4.98 at tt (stretch)" in found["eta_typ"]
    assert "| 5.30 | — | — | pending: missed by 0.300 at tt (note 1) |" in found["pdc"]
    assert "Note 1, from signoff/pending: `autern:spec:pdc`: over its limit by 0.3 mW at tt" in \
        (case / "doc/datasheet.md").read_text()
    assert "50.9–52.8 at tt, 3 samples" in found["duty_mismatch"]
    assert "3.45 at ss_hot temp=-40" in found["von_cold"]
    assert "core extracted" in found["pout"]


def test_rows_grouped_under_numbered_headings(case):
    assert run(case) == 0
    text = (case / "doc/datasheet.md").read_text()
    assert "### 4.1 The amplifier on its board" in text
    wave, crossings = text.index("**Continuous wave.**"), text.index("**Crossings kept as rows.**")
    assert wave < text.index("(`pout`)") < crossings < text.index("(`von_cold`)")


def test_text_outside_the_markers_is_kept(case):
    before = (case / "doc/datasheet.md").read_bytes()
    assert run(case) == 0
    after = (case / "doc/datasheet.md").read_bytes()
    begin, end = datasheet.BEGIN.encode() + b"\n", datasheet.END.encode()
    assert after.split(begin)[0] == before.split(begin)[0]
    assert after.split(end)[1] == before.split(end)[1]
    assert run(case) == 0 and (case / "doc/datasheet.md").read_bytes() == after


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize("fault", [
    ("runs/autern/spec/values.csv", "pdc,tt,5.3,mW,schematic\n", ""),                 # a row missing
    ("runs/autern/spec/values.csv", "pout,ss_hot,-1.0349,", "pout,ss_hot,-1.O349,"),  # garbled value
    ("runs/autern/spec/values.csv", "pout,ss_hot,-1.0349,", "pout,ss_hot,nan,"),      # not finite
    ("runs/autern/spec/values.csv", "pout,ss_hot,-1.0349,dBm,schematic\n", ""),       # a corner missing
    ("runs/autern/spec/values.csv", "tt sample 3", "tt sample 2"),                    # a sample missing
    ("runs/autern/spec/values.csv", "eta_typ,tt,40.02,%", "eta_typ,tt,40.02,mW"),     # another unit
    ("runs/autern/report.json", '"name": "pout", "status": "pass"',
     '"name": "pout", "status": "fail"'),                                             # disagreeing report
    ("runs/autern/report.json", '"verdict": "OPEN",', ""),                            # no verdict
    ("doc/datasheet.md", "<!-- end of results -->\n", ""),                            # a marker missing
    ("doc/datasheet.md", "## 4. Results\n", "## Results\n"),                          # no numbered section
])
def test_fails_on_bad_input(case, fault, capsys):
    edit(case / fault[0], fault[1], fault[2])
    before = (case / "doc/datasheet.md").read_bytes()
    assert run(case) == 1
    assert "datasheet:" in capsys.readouterr().err
    assert (case / "doc/datasheet.md").read_bytes() == before


@pytest.mark.parametrize("name", ["runs/autern/spec/values.csv", "runs/autern/report.json",
                                  "signoff/autern.limits.toml", "doc/datasheet.md"])
def test_fails_on_a_missing_file(case, name, capsys):
    os.remove(case / name)
    assert run(case) == 1
    assert "no such file" in capsys.readouterr().err


def test_pending_keys():
    assert datasheet.covers("autern:spec:pdc", "autern", "pdc")
    assert datasheet.covers("autern:spec", "autern", "pdc")
    assert datasheet.covers("autern:spec:p*", "autern", "pdc")
    assert datasheet.covers("aut*:spec:pdc/schematic", "autern", "pdc")
    assert not datasheet.covers("autern_core:spec:pdc", "autern", "pdc")
    assert not datasheet.covers("autern:lvs:pdc", "autern", "pdc")
    assert not datasheet.covers("autern:spec:pdc", "autern", "pdc_typ")
    assert not datasheet.covers("datasheet", "autern", "pdc")
