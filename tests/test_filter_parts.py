"""Tests of the filter part finder on small expanded listings."""

import pytest

from ribclock import filter_parts

# Two sides in the form `listing e` writes. Side p has two segments with a
# parasitic capacitor between them, side n one; x3 is a resistor elsewhere.
LISTING = """\
\tlock test

     1 : lock test
   150 : .model xcore.x1:res_rppd r3_cmc rsh=260
   151 : .model xcore.x2:rmod_rhigh r3_cmc rsh=1360
   152 : .model xcore.x5:res_rppd r3_cmc rsh=260
   153 : .model xcore.x3:res_rppd r3_cmc rsh=260
   154 : .model cmim_core c (cj=1.5e-15)
   155 : .model xcore.x9:sg13g2_lv_nmos_psp psp103va
   200 : n.xcore.x1.nr1 xcore.xfilter_xp 0 xcore.net_7 xcore.x1.dt xcore.x1:res_rppd l=    1e-05     w=5e-07
   201 : n.xcore.x2.nr1 xcore.net_7 0 xcore.xfilter_out_p xcore.x2.dt xcore.x2:rmod_rhigh l=2e-06
   202 : n.xcore.x5.nr1 xcore.xfilter_out_n 0 xcore.xfilter_xn xcore.x5.dt xcore.x5:res_rppd l=1e-05
   203 : n.xcore.x3.nr1 xcore.sp 0 vicm xcore.x3.dt xcore.x3:res_rppd l=1e-05
   204 : n.xcore.x9.nsg13_lv_nmos xcore.xfilter_out_p xcore.pre 0 0 xcore.x9:sg13g2_lv_nmos_psp w=1e-06
   205 : n.xcore.x8.nsg13_lv_nmos xcore.xfilter_out_n xcore.pre 0 0 xcore.x9:sg13g2_lv_nmos_psp w=1e-06
   210 : r.xcore.x11.r1 xcore.xfilter_xp xcore.x11.1 r=55m
   211 : c.xcore.x11.c1 xcore.x11.1 xcore.ap cmim_core l=2.88e+01 w=2.88e+01 scale=1
   212 : r.xcore.x12.r1 xcore.xfilter_xp xcore.x12.1 r=55m
   213 : c.xcore.x12.c1 xcore.x12.1 xcore.ap cmim_core l=2.88e+01 w=2.88e+01 scale=1
   214 : r.xcore.x13.r1 xcore.xfilter_xn xcore.x13.1 r=55m
   215 : c.xcore.x13.c1 xcore.x13.1 xcore.an cmim_core l=2.88e+01 w=2.88e+01 scale=1
   220 : c.xcore.cw1 xcore.net_7 0 3e-17
   221 : c.xcore.cw2 xcore.xfilter_xp xcore.ap 1.5e-14
   300 : .end
"""


def test_each_side_sums_its_segments_and_units():
    text = filter_parts.script(LISTING, "xcore")
    print(text)
    lines = text.splitlines()
    assert lines[0] == "*ng_script"
    assert "let rp = rp + @n.xcore.x1.nr1[r_dc]" in lines
    assert "let rp = rp + @n.xcore.x2.nr1[r_dc]" in lines
    assert "let rn = rn + @n.xcore.x5.nr1[r_dc]" in lines
    assert "let cp = cp + @c.xcore.x11.c1[capacitance]" in lines
    assert "let cp = cp + @c.xcore.x12.c1[capacitance]" in lines
    assert "let cn = cn + @c.xcore.x13.c1[capacitance]" in lines
    assert not any("x3.nr1" in line for line in lines)
    assert sum(line.startswith("let r") for line in lines) == 5


def test_a_side_without_capacitors_fails():
    text = LISTING.replace("xcore.an cmim_core", "xcore.vss cmim_core")
    with pytest.raises(ValueError, match="no cap_cmim"):
        filter_parts.script(text, "xcore")


def test_a_chain_that_drives_nothing_fails():
    text = "\n".join(line for line in LISTING.splitlines() if "x8.nsg13" not in line)
    with pytest.raises(ValueError, match="drives nothing"):
        filter_parts.script(text, "xcore")


def test_a_garbled_listing_fails(tmp_path):
    source = tmp_path / "listing.txt"
    source.write_text("Error: no circuit loaded\n")
    with pytest.raises(ValueError):
        filter_parts.main(["filter_parts", str(source), "xcore", str(tmp_path / "out.ngs")])
    assert not (tmp_path / "out.ngs").exists()


def test_a_missing_listing_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        filter_parts.main(["filter_parts", str(tmp_path / "none.txt"), "xcore", str(tmp_path / "out.ngs")])
