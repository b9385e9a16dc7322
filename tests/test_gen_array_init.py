# =============================================================================
# test_gen_array_init.py        Initial states for schematic and drawn columns
# =============================================================================

import re

import gen_array_init


def ic_nodes(lines):
    return [node for line in lines for node in re.findall(r"v\(([^)]+)\)", line)]


def test_drawn_columns_use_flat_names():
    lines = gen_array_init.init_lines("xsram.xcore", 2, split=False, drawn=True)
    nodes = ic_nodes(lines)
    assert "xsram.xcore.xarray.xcol15.xcell15_q" in nodes
    assert "xsram.xcore.xarray.xcol0.xsense_hold_b" in nodes
    assert not any(re.search(r"xcell\d+\.|xsense\.", node) for node in nodes)
    assert not any("xreplica" in node for node in nodes)
    assert "xsram.xcore.xarray.xcol0.xsense_out_t" in nodes
    assert len(nodes) == 2 * (256 + 16 + 16)


def test_schematic_keeps_dotted_names_and_dummy_cells():
    lines = gen_array_init.init_lines("xcore", 2, split=False)
    nodes = ic_nodes(lines)
    assert "xcore.xarray.xcol3.xcell7.qb" in nodes
    assert "xcore.xreplica.xdummy15.q" in nodes
    assert "xcore.xarray.xcol3.xsense.out_c" in nodes
    assert len(nodes) == 2 * (256 + 16 + 16 + 16)


def test_split_bench_mixes_load_and_drawn_columns():
    nodes = ic_nodes(gen_array_init.init_lines("xsram.xcore", 2, split=True, drawn=True))
    assert "xsram.xcore.xarray.xcol14.xcell15.q" in nodes
    assert "xsram.xcore.xarray.xcol14.xsense.hold" in nodes
    assert "xsram.xcore.xarray.xcol15.xcell15_q" in nodes
    assert "xsram.xcore.xarray.xcol15.xsense_hold" in nodes
    assert "xsram.xcore.xarray.xcol14.xcell0.q" not in nodes
    assert len(nodes) == 2 * (15 + 16 + 16 + 16)


def test_pattern_sets_even_and_odd_cells():
    lines = gen_array_init.init_lines("x", 2, split=False, drawn=True)
    even = next(line for line in lines if "xcol0.xcell0_q)" in line)
    odd = next(line for line in lines if "xcol0.xcell1_q)" in line)
    assert even == ".ic v(x.xarray.xcol0.xcell0_q)=0 v(x.xarray.xcol0.xcell0_qb)={vdd}"
    assert odd == ".ic v(x.xarray.xcol0.xcell1_q)={vdd} v(x.xarray.xcol0.xcell1_qb)=0"


def test_sense_outputs_start_precharged():
    lines = gen_array_init.init_lines("x", 0, split=False, drawn=False)
    line = next(line for line in lines if "xcol4.xsense.out_t" in line)
    assert line == ".ic v(x.xarray.xcol4.xsense.out_t)={vdd} v(x.xarray.xcol4.xsense.out_c)={vdd}"
