# ---------------------------------------------------------------------------
# test_rules.py  rules.py on the known-answer layouts
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys

import pytest

ROOT   = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SCRIPT = os.path.join(ROOT, "layout", "rules.py")
CASES  = os.path.join(ROOT, "tests", "cases", "rules")

RULES = ["LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f", "M4.e", "M4.f",
         "M5.e", "M5.f", "TM2.bR"]

SUMMARY = re.compile(r"^(\S+)\s+(\d+)\s+(.+?)\s{2,}")


def run(*arguments, **environment):
    settings = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), PDK="ihp-sg13g2")
    settings.update(environment)
    return subprocess.run([sys.executable, SCRIPT, *arguments], cwd=ROOT, env=settings,
                          capture_output=True, text=True, timeout=120)


def summary(stdout):
    """rule to (violations, worst) from the table of a run"""
    table = {}
    for line in stdout.splitlines():
        match = SUMMARY.match(line)
        if match and match.group(1) in RULES:
            table[match.group(1)] = (int(match.group(2)), match.group(3))
    return table


# ---------------------------------------------------------------- cases
# case, violations by rule (others none), worst figure of the rule named first

CASES_TABLE = [
    ("latchup_19um",                 {},                                         "LU.b 19.900 um"),
    ("latchup_21um",                 {"LU.b": 2},                                "LU.b 21.000 um"),
    ("latchup_partly_beyond",        {"LU.b": 1},                                "LU.b 25.000 um"),
    ("latchup_tie_without_contact",  {"LU.b": 1},                                "LU.b 34.000 um"),
    ("m1e_space_0p21",               {"M1.e": 1},                                "M1.e 0.210 um"),
    ("m1e_space_0p23",               {},                                         "M1.e 0.230 um"),
    ("m2e_space_0p23",               {"M2.e": 1},                                "M2.e 0.230 um"),
    ("m2e_space_0p25",               {},                                         "M2.e 0.250 um"),
    ("m2e_run_1um",                  {},                                         "M2.e none within 0.480 um"),
    ("m2e_two_wide_0p23",            {"M2.e": 1},                                "M2.e 0.230 um"),
    ("metaln_each_0p23",             {"M2.e": 1, "M3.e": 1, "M4.e": 1, "M5.e": 1}, "M5.e 0.230 um"),
    ("m3f_space_0p59",               {"M3.f": 1},                                "M3.f 0.590 um"),
    ("m3f_space_0p61",               {},                                         "M3.f 0.610 um"),
    ("tm2br_space_4p9",              {"TM2.bR": 1},                              "TM2.bR 4.900 um"),
    ("tm2br_space_5p1",              {},                                         "TM2.bR 5.100 um"),
    ("tm2br_inductor_4p9",           {},                                         "TM2.bR none within 10.000 um"),
]


@pytest.mark.parametrize("case, violations, worst", CASES_TABLE, ids=[row[0] for row in CASES_TABLE])
def test_case_verdict_count_and_worst(case, violations, worst):
    result = run(os.path.join(CASES, case + ".gds"), case)
    assert result.returncode == (1 if violations else 0), result.stdout + result.stderr
    table = summary(result.stdout)
    assert sorted(table) == sorted(RULES), result.stdout
    assert {rule: table[rule][0] for rule in RULES} == {rule: violations.get(rule, 0) for rule in RULES}
    rule, _, figure = worst.partition(" ")
    assert table[rule][1] == figure


def test_violations_are_listed_with_coordinates():
    result = run(os.path.join(CASES, "m2e_space_0p23.gds"), "m2e_space_0p23")
    assert "M2.e     space 0.230 um over a run of 2.000 um in (0.000, 0.000) to (0.230, 2.000)" \
        in result.stdout


def test_every_case_is_tested():
    drawn = sorted(name[:-4] for name in os.listdir(CASES) if name.endswith(".gds"))
    assert drawn == sorted(row[0] for row in CASES_TABLE)


# ---------------------------------------------------------------- inputs

def test_missing_gds_fails(tmp_path):
    result = run(str(tmp_path / "gt_biquad.gds"), "gt_biquad")
    assert result.returncode == 2
    assert "is missing" in result.stderr
    assert "result" not in result.stdout


def test_unreadable_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a stream\n")
    result = run(str(garbled), "garbled")
    assert result.returncode == 2
    assert "can't be read" in result.stderr


def test_missing_top_cell_fails():
    result = run(os.path.join(CASES, "m2e_space_0p25.gds"), "gt_biquad")
    assert result.returncode == 2
    assert "has no cell gt_biquad" in result.stderr


def test_other_kit_fails():
    result = run(os.path.join(CASES, "m2e_space_0p25.gds"), "m2e_space_0p25", PDK="nokit")
    assert result.returncode == 2
    assert "PDK is nokit" in result.stderr


@pytest.mark.parametrize("text, message", [
    (None,                                       "is missing"),
    ("<layer-properties><properties>",           "can't be read"),
    ("<layer-properties></layer-properties>",    "has no Activ.drawing"),
])
def test_unreadable_layer_map_fails(tmp_path, text, message):
    layer_map = tmp_path / "sg13g2.lyp"
    if text is not None:
        layer_map.write_text(text)
    result = run("--layer-map", str(layer_map), os.path.join(CASES, "m2e_space_0p25.gds"),
                 "m2e_space_0p25")
    assert result.returncode == 2
    assert message in result.stderr


def test_layout_without_the_kit_layers_fails(tmp_path):
    import klayout.db as db
    layout = db.Layout()
    cell = layout.create_cell("other")
    cell.shapes(layout.layer(999, 0)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "other.gds"))
    result = run(str(tmp_path / "other.gds"), "other")
    assert result.returncode == 2
    assert "no shape on any layer" in result.stderr
