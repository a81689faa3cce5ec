import pytest

from caduceusref import extraction

EXTRACTED = """* bgr_core, extracted by Magic
.subckt bgr_core VCORE VBG VTAP C1 C2 C3 E3 VSS
X0 net_1 net_2 VSS rppd l=4.54u w=2u b=0
X1 C1 VBG e VSS npn13g2 nx=1
X2 C2 VBG e2 VSS npn13g2
+ nx=8
X3 C3 VBG E3 VSS npn13g2 nx=1 selft=0
X4 VCORE VSS VSS VSS npn13g2 nx=1 $ a dummy
C0 e VSS 1.5f
.ends bgr_core
"""


def lines(text):
    return text.splitlines()


def test_selft_is_added_to_a_line_without_it():
    text, count = extraction.restore_selft(EXTRACTED)
    assert count == 4
    assert "X1 C1 VBG e VSS npn13g2 nx=1 selft=0" in lines(text)


def test_selft_goes_on_the_last_line_of_a_continued_instance():
    text, _ = extraction.restore_selft(EXTRACTED)
    assert "+ nx=8 selft=0" in lines(text)
    assert "X2 C2 VBG e2 VSS npn13g2" in lines(text)


def test_a_line_that_has_it_already_is_left_alone():
    text, _ = extraction.restore_selft(EXTRACTED)
    assert "X3 C3 VBG E3 VSS npn13g2 nx=1 selft=0" in lines(text)
    assert text.count("selft=0") == 4


def test_a_comment_stays_behind_the_parameters():
    text, _ = extraction.restore_selft(EXTRACTED)
    assert "X4 VCORE VSS VSS VSS npn13g2 nx=1 selft=0 $ a dummy" in lines(text)


def test_resistors_and_capacitors_are_not_touched():
    text, _ = extraction.restore_selft(EXTRACTED)
    assert "X0 net_1 net_2 VSS rppd l=4.54u w=2u b=0" in lines(text)
    assert "C0 e VSS 1.5f" in lines(text)


def test_a_file_with_no_npn13g2_fails():
    without = "\n".join(line for line in lines(EXTRACTED) if "npn13g2" not in line and not line.startswith("+"))
    with pytest.raises(extraction.ExtractionError, match="no npn13G2"):
        extraction.restore_selft(without)


def test_self_heating_switched_on_by_the_extraction_fails():
    with pytest.raises(extraction.ExtractionError, match="selft=1"):
        extraction.restore_selft(EXTRACTED.replace("nx=1 selft=0", "nx=1 selft=1"))
