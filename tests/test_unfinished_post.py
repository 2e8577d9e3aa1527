"""The unfinished post script's own code (benches/unfinished_post.py): the deck's lines, with known
answers and garbled input."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import unfinished_post as post  # noqa: E402
from meas import MeasError  # noqa: E402

LOG = """Reference value :  1.00000e-09
probe 0 50 1.08

timed 11 1 1

timed 12 -1 1

timed 13 1 3
cut 10 2593.75 1.08
cut 12 2562.5 -1.9e-07
boundary 2594.24
step 29 3
step 31 10
"""


def test_parse_log_known_answer():
    got = post.parse_log(LOG)
    assert got["timed"] == [(11, 1.0, 1.0), (12, -1.0, 1.0), (13, 1.0, 3.0)]
    assert got["cut"] == [(10, 2593.75, 1.08), (12, 2562.5, -1.9e-07)]
    assert got["step"] == [(29, 3.0), (31, 10.0)]
    assert got["boundary_uv"] == pytest.approx(2594.24)
    assert post.edge_s(3) == pytest.approx(16e-9)


@pytest.mark.parametrize("bad", [
    LOG.replace("boundary 2594.24\n", ""),                      # no boundary
    LOG + "boundary 1.0\n",                                      # two boundaries
    LOG.replace("step 29 3\nstep 31 10\n", ""),                  # no steps
    "\n".join(ln for ln in LOG.splitlines() if not ln.startswith("timed")),
    LOG.replace("timed 13 1 3", "timed 13 2 3"),                 # a sign other than +-1
    LOG.replace("timed 13 1 3", "timed 13 1 -3"),                # a negative overdrive
    LOG.replace("step 31 10", "step 29 10"),                     # a conversion twice
    LOG.replace("cut 12 2562.5", "cut 29 2562.5"),               # a cut on a step's conversion
])
def test_parse_log_refuses_garbled_output(bad):
    with pytest.raises(MeasError):
        post.parse_log(bad)


def test_parse_log_refuses_a_non_string():
    with pytest.raises(MeasError):
        post.parse_log(None)
