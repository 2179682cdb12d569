# Miss rows of the pending list

import pytest

from conftest import PENDING, misses

ROW = "miss:model_ripple        tests/test_model.py::test_ripple_against_bench is 26.3 % off, over its 25 % band"


def test_committed_list_reads():
    found = misses(PENDING.read_text())
    print(f"listed misses: {sorted(found)}")


def test_row_names_its_test():
    assert list(misses(ROW)) == ["tests/test_model.py::test_ripple_against_bench"]


def test_row_with_a_case():
    row = "miss:x   tests/test_design.py::test_bad_size_is_refused[path0-0-positive] fails"
    assert list(misses(row)) == ["tests/test_design.py::test_bad_size_is_refused[path0-0-positive]"]


def test_other_rows_are_left_alone():
    assert misses("sizer:search   the search is not built yet\nmiss:*   own test cases that fail") == {}


@pytest.mark.parametrize("row, words", [
    ("miss:gone   tests/test_model.py::test_no_such_test fails", "does not exist"),
    ("miss:file   tests/test_nothing.py::test_ripple_against_bench fails", "does not exist"),
    ("miss:bare   the ripple is off", "exactly one test"),
    ("miss:two    tests/test_model.py::test_vout_against_bench and tests/test_model.py::test_ripple_against_bench",
     "exactly one test"),
])
def test_bad_row_fails(row, words):
    with pytest.raises(ValueError, match=words):
        misses(row)
