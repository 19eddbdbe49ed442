import os
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loopmeasure as lm  # noqa: E402
import spicerun  # noqa: E402

DIVIDER = """divider
v1 top 0 0.7
r1 top mid 1k
r2 mid 0 3k
.control
op
print v(mid)
.endc
.end
"""


def test_run_returns_the_log_of_a_good_deck(tmp_path):
    output, seconds = spicerun.run(str(tmp_path), "divider", DIVIDER)
    value = float(re.search(r"v\(mid\)\s*=\s*(\S+)", output).group(1))
    assert value == pytest.approx(0.525, abs=1e-6)
    assert seconds >= 0


def test_run_fails_on_a_missing_include(tmp_path):
    with pytest.raises(lm.MeasureError):
        spicerun.run(str(tmp_path), "missing", "missing\n.include no_such_file.sp\n.end\n")


def test_run_fails_on_a_bad_element(tmp_path):
    with pytest.raises(lm.MeasureError):
        spicerun.run(str(tmp_path), "garbled", "garbled\nr1 a\n.op\n.end\n")
