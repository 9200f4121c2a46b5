import pytest

from igura import spice


def test_run_key_follows_included_text(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt a x\nR1 x 0 1k\n.ends\n")
    deck = f'* bench\n.include "{cells}"\n.end\n'
    first = spice.run_key(deck)
    assert spice.run_key(deck) == first

    cells.write_text(".subckt a x\nR1 x 0 2k\n.ends\n")
    assert spice.run_key(deck) != first


def test_run_key_ignores_where_the_included_file_lies(tmp_path):
    one, two = tmp_path / "one.spice", tmp_path / "two.spice"
    one.write_text("R1 a 0 1k\n")
    two.write_text("R1 a 0 1k\n")
    assert spice.run_key(f'.include "{one}"\n.end\n') == spice.run_key(f'.include "{two}"\n.end\n')
    assert spice.run_key(f'.include "{one}"\n.end\n') != spice.run_key(f'.include "{one}"\n.tran 1p 1n\n.end\n')


def test_run_key_ignores_comments_in_included_files(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* The cells of bench lane\nR1 a 0 1k\n")
    first = spice.run_key(f'.include "{cells}"\n.end\n')
    cells.write_text("* The cells of bench model\nR1 a 0 1k\n")
    assert spice.run_key(f'.include "{cells}"\n.end\n') == first


def test_run_key_fails_on_a_missing_include(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run_key(f'.include "{tmp_path / "absent.spice"}"\n.end\n')
