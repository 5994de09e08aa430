import numpy as np
import pytest

from muldiv.table import column, read_table

HEADER = " i-sweep         iout           \n"
ROWS = " 1.00000000e-06  2.00000000e-06 \n 3.00000000e-06  4.00000000e-06 \n"


def write(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return path


def test_reads_columns_by_name(tmp_path):
    table = read_table(write(tmp_path, HEADER + ROWS))
    assert list(table) == ["i-sweep", "iout"]
    assert np.allclose(table["iout"], [2e-6, 4e-6])


def test_skips_repeated_header_of_appended_blocks(tmp_path):
    table = read_table(write(tmp_path, HEADER + ROWS + HEADER + ROWS))
    assert len(table["iout"]) == 4


@pytest.mark.parametrize("text", [
    "",
    HEADER,
    ROWS,
    HEADER + ROWS + " i-sweep         vout           \n" + ROWS,
    HEADER + ROWS + "\n",
    HEADER + ROWS + " 5.00000000e-06  nan \n",
    HEADER + ROWS + " 5.00000000e-06  1.0e-0x \n",
    HEADER + ROWS + " 5.00000000e-06 \n",
    HEADER + ROWS + " 5.00000000e-06  6.00000",
    " frequency       iout            iout           \n 1.0e3  1.0e-6  0.0 \n",
])
def test_rejects_malformed_tables(tmp_path, text):
    with pytest.raises(ValueError):
        read_table(write(tmp_path, text))


def test_missing_file_raises(tmp_path):
    with pytest.raises(OSError):
        read_table(tmp_path / "absent.txt")


def test_missing_column_raises(tmp_path):
    table = read_table(write(tmp_path, HEADER + ROWS))
    with pytest.raises(ValueError):
        column(table, "iw")
