# Reading the SIZE of one macro back from a LEF file

from pathlib import Path

import pytest

from rerow.lef import LefError, read_area, read_size

CELLS = Path(__file__).resolve().parent / "cases" / "lef" / "cells.lef"


def test_size_of_each_macro():
    assert read_size(CELLS, "nokit_inv_1") == (1.38, 2.72)
    assert read_size(CELLS, "nokit_tap_1") == (0.46, 2.72)


def test_area_is_the_product_of_the_size():
    assert read_area(CELLS, "nokit_inv_1") == float("1.380") * float("2.720")
    assert read_area(CELLS, "nokit_tap_1") == float("0.460") * float("2.720")


def test_area_of_a_macro_without_size_fails(tmp_path):
    with pytest.raises(LefError, match="no SIZE for nokit_fill_1"):
        read_area(CELLS, "nokit_fill_1")
    with pytest.raises(LefError, match="No such file"):
        read_area(tmp_path / "missing.lef", "nokit_inv_1")


def test_macro_without_size_does_not_take_the_next_one():
    # nokit_tap_1 follows with a SIZE of its own, which a search across macros would pick up
    with pytest.raises(LefError, match="no SIZE for nokit_fill_1"):
        read_size(CELLS, "nokit_fill_1")


@pytest.mark.parametrize("name", ["nokit_buf_1", "nokit_buf_2", "nokit_buf_4"])
def test_garbled_size_fails(name):
    with pytest.raises(LefError, match=f"SIZE of {name} is not read"):
        read_size(CELLS, name)


@pytest.mark.parametrize("name", ["nokit_nand2_1", "nokit_inv", "nokit_inv_1_x"])
def test_macro_that_is_not_there_fails(name):
    with pytest.raises(LefError, match=f"no SIZE for {name}"):
        read_size(CELLS, name)


def test_missing_file_fails(tmp_path):
    with pytest.raises(LefError, match="No such file"):
        read_size(tmp_path / "missing.lef", "nokit_inv_1")


def test_macro_without_its_end_line_fails(tmp_path):
    path = tmp_path / "unended.lef"
    path.write_text("MACRO nokit_fill_1\n  CLASS CORE ;\nMACRO nokit_tap_1\n  SIZE 0.460 BY 2.720 ;\nEND nokit_tap_1\n")
    with pytest.raises(LefError):
        read_size(path, "nokit_fill_1")
