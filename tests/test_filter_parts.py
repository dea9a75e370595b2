"""Tests of the filter part finder on small expanded listings."""

import pytest

from ribclock import filter_parts

# Two sides in the form `listing e` writes. Side p has two segments with a
# parasitic capacitor between them, side n one; x3 is a resistor elsewhere.
# Each side has a five-bit bank on bp0 to bp4 (bn0 to bn4) and the fine trim's
# series capacitor from tp (tn).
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
   222 : r.xcore.xbp0.r1 xcore.bp0 xcore.xbp0.1 r=55m
   223 : c.xcore.xbp0.c1 xcore.xbp0.1 xcore.ap cmim_core l=7e+00 w=7e+00 scale=1
   224 : r.xcore.xbp1.r1 xcore.bp1 xcore.xbp1.1 r=55m
   225 : c.xcore.xbp1.c1 xcore.xbp1.1 xcore.ap cmim_core l=7e+00 w=7e+00 scale=1
   226 : r.xcore.xbp2.r1 xcore.bp2 xcore.xbp2.1 r=55m
   227 : c.xcore.xbp2.c1 xcore.xbp2.1 xcore.ap cmim_core l=7e+00 w=7e+00 scale=1
   228 : r.xcore.xbp3.r1 xcore.bp3 xcore.xbp3.1 r=55m
   229 : c.xcore.xbp3.c1 xcore.xbp3.1 xcore.ap cmim_core l=7e+00 w=7e+00 scale=1
   230 : r.xcore.xbp4.r1 xcore.bp4 xcore.xbp4.1 r=55m
   231 : c.xcore.xbp4.c1 xcore.xbp4.1 xcore.ap cmim_core l=7e+00 w=7e+00 scale=1
   232 : r.xcore.xsp.r1 xcore.tp xcore.xsp.1 r=55m
   233 : c.xcore.xsp.c1 xcore.xsp.1 xcore.ap cmim_core l=5e+00 w=5e+00 scale=1
   234 : r.xcore.xbn0.r1 xcore.bn0 xcore.xbn0.1 r=55m
   235 : c.xcore.xbn0.c1 xcore.xbn0.1 xcore.an cmim_core l=7e+00 w=7e+00 scale=1
   236 : r.xcore.xbn1.r1 xcore.bn1 xcore.xbn1.1 r=55m
   237 : c.xcore.xbn1.c1 xcore.xbn1.1 xcore.an cmim_core l=7e+00 w=7e+00 scale=1
   238 : r.xcore.xbn2.r1 xcore.bn2 xcore.xbn2.1 r=55m
   239 : c.xcore.xbn2.c1 xcore.xbn2.1 xcore.an cmim_core l=7e+00 w=7e+00 scale=1
   240 : r.xcore.xbn3.r1 xcore.bn3 xcore.xbn3.1 r=55m
   241 : c.xcore.xbn3.c1 xcore.xbn3.1 xcore.an cmim_core l=7e+00 w=7e+00 scale=1
   242 : r.xcore.xbn4.r1 xcore.bn4 xcore.xbn4.1 r=55m
   243 : c.xcore.xbn4.c1 xcore.xbn4.1 xcore.an cmim_core l=7e+00 w=7e+00 scale=1
   244 : r.xcore.xsn.r1 xcore.tn xcore.xsn.1 r=55m
   245 : c.xcore.xsn.c1 xcore.xsn.1 xcore.an cmim_core l=5e+00 w=5e+00 scale=1
   300 : .end
"""


def test_each_side_sums_its_segments_and_units():
    text = filter_parts.script(LISTING, "xcore", 13)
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


def test_the_code_selects_the_bank_bits():
    lines = filter_parts.script(LISTING, "xcore", 13).splitlines()
    for bit, chosen in enumerate((True, False, True, True, False)):
        for suffix in "pn":
            line = f"let c{suffix} = c{suffix} + @c.xcore.xb{suffix}{bit}.c1[capacitance]"
            assert (line in lines) == chosen
    assert sum(line.startswith("let cp = cp +") for line in lines) == 2 + 3
    assert sum(line.startswith("let cn = cn +") for line in lines) == 1 + 3
    ends = filter_parts.script(LISTING, "xcore", 0).splitlines()
    assert sum(line.startswith("let cp = cp +") for line in ends) == 2
    ends = filter_parts.script(LISTING, "xcore", 31).splitlines()
    assert sum(line.startswith("let cn = cn +") for line in ends) == 1 + 5


def test_the_fine_trim_capacitor_is_left_out():
    text = filter_parts.script(LISTING, "xcore", 31)
    assert "xsp.c1" not in text and "xsn.c1" not in text


def test_a_bank_with_a_bit_missing_fails():
    text = "\n".join(line for line in LISTING.splitlines() if "xbn3." not in line)
    with pytest.raises(ValueError, match="no capacitor on bit 3"):
        filter_parts.script(text, "xcore", 13)


def test_a_filter_without_a_bank_fails():
    text = "\n".join(line for line in LISTING.splitlines() if ".xbp" not in line and ".xbn" not in line)
    with pytest.raises(ValueError, match="no coarse trim bank"):
        filter_parts.script(text, "xcore", 13)


@pytest.mark.parametrize("code", ["32", "-1", "12.5", "thirteen", ""])
def test_a_bad_code_fails(tmp_path, code):
    source = tmp_path / "listing.txt"
    source.write_text(LISTING)
    with pytest.raises(ValueError, match="coarse code"):
        filter_parts.main(["filter_parts", str(source), "xcore", str(tmp_path / "out.ngs"), code])
    assert not (tmp_path / "out.ngs").exists()


def test_a_missing_code_fails(tmp_path):
    source = tmp_path / "listing.txt"
    source.write_text(LISTING)
    with pytest.raises(SystemExit, match="usage"):
        filter_parts.main(["filter_parts", str(source), "xcore", str(tmp_path / "out.ngs")])


def test_the_command_writes_the_script(tmp_path):
    source = tmp_path / "listing.txt"
    source.write_text(LISTING)
    filter_parts.main(["filter_parts", str(source), "xcore", str(tmp_path / "out.ngs"), "13"])
    assert "@c.xcore.xbp3.c1[capacitance]" in (tmp_path / "out.ngs").read_text()


def test_a_side_without_capacitors_fails():
    text = LISTING.replace("xcore.an cmim_core", "xcore.vss cmim_core")
    with pytest.raises(ValueError, match="no cap_cmim"):
        filter_parts.script(text, "xcore", 13)


def test_a_chain_that_drives_nothing_fails():
    text = "\n".join(line for line in LISTING.splitlines() if "x8.nsg13" not in line)
    with pytest.raises(ValueError, match="drives nothing"):
        filter_parts.script(text, "xcore", 13)


def test_a_garbled_listing_fails(tmp_path):
    source = tmp_path / "listing.txt"
    source.write_text("Error: no circuit loaded\n")
    with pytest.raises(ValueError):
        filter_parts.main(["filter_parts", str(source), "xcore", str(tmp_path / "out.ngs"), "13"])
    assert not (tmp_path / "out.ngs").exists()


def test_a_missing_listing_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        filter_parts.main(["filter_parts", str(tmp_path / "none.txt"), "xcore", str(tmp_path / "out.ngs"), "13"])
