# =============================================================================
# test_spice.py  ngspice runs of the command benches
# =============================================================================

import pytest

from gumtank import spice

DIVIDER = """divider
v1 a 0 dc 1.2
r1 a b 1k
r2 b 0 3k
.control
op
print v(b)
.endc
.end
"""

def test_top_level_drops_includes():
    text = ".include a.sp\n.INCLUDE b.sp\n.subckt top a b\nr1 a b 1k\n.ends\n"
    assert spice.top_level(text) == ".subckt top a b\nr1 a b 1k\n.ends"


def test_top_level_of_the_project_keeps_its_subcircuit():
    text = spice.top_level()
    assert ".include" not in text.lower()
    assert ".subckt gumtank" in text


def test_run_gives_the_log(tmp_path):
    log = spice.run(tmp_path, "divider", DIVIDER)
    assert "v(b) = 9.000000e-01" in log
    assert (tmp_path / "divider.sp").exists()


def test_error_line_fails(tmp_path):
    broken = DIVIDER.replace("r2 b 0 3k", "x2 b 0 no_such_subcircuit")
    with pytest.raises(spice.SpiceError, match="ngspice failed in broken"):
        spice.run(tmp_path, "broken", broken)


def test_missing_deck_fails(tmp_path):
    run = spice.start(tmp_path, "empty", "")
    with pytest.raises(spice.SpiceError):
        spice.finish(run)
