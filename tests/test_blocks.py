# ============================================================================
# test_blocks.py          Device count of an assembled deck
# ============================================================================

import pytest

import blocks

DECK = """title
.include cells.spice
Xdut a b ocast_analog
Xfix a b fixture
.end
"""

CELLS = """.subckt ocast_analog a b
Xleaf a b leaf
Xleaf2 a b leaf
XM1 a b a a sg13_lv_nmos w=1u l=0.13u ng=2
.ends
.subckt leaf a b
XM1 a b a a sg13_lv_pmos w=1u
+ l=0.13u
XR1 a b a rppd w=0.5u l=2u
.ends
.subckt fixture a b
XM1 a b a a sg13_lv_nmos w=1u l=0.13u
.ends
"""


def test_counts_through_the_macro_only(tmp_path):
    (tmp_path / "deck.sp").write_text(DECK)
    (tmp_path / "cells.spice").write_text(CELLS)
    assert blocks.transistor_count(tmp_path / "deck.sp") == 3


def test_missing_macro_is_an_error(tmp_path):
    (tmp_path / "deck.sp").write_text("title\nXfix a b fixture\n.end\n")
    with pytest.raises(blocks.BlockError):
        blocks.transistor_count(tmp_path / "deck.sp")
