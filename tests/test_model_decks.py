# =============================================================================
# test_model_decks.py           Sources, initial states and decks of the model bench
# =============================================================================

import re

import pytest

import model_decks as decks
from tcrit import BenchError


def pwl_points(line):
    body = re.search(r"pwl\((.*)\)", line).group(1).split()
    return [(float(moment.rstrip("n")), value) for moment, value in zip(body[::2], body[1::2])]


def source(lines, name):
    return next(line for line in lines.splitlines() if line.startswith(f"v{name} "))


# -----------------------------------------------------------------------------
# Sources
# -----------------------------------------------------------------------------

def test_pwl_steps_with_their_edges():
    line = decks.pwl_source("we", "we_src", 1, [(6.0, 0), (16.0, 1)])
    assert line.startswith("vwe we_src 0 pwl(")
    assert pwl_points(line) == [(0.0, "{vdd}"), (6.0, "{vdd}"), (6.1, "0"),
                                (16.0, "0"), (16.1, "{vdd}")]


def test_pwl_skips_a_step_to_the_same_level():
    line = decks.pwl_source("cs", "cs_src", 1, [(3.0, 1)])
    assert pwl_points(line) == [(0.0, "{vdd}")]


def test_pwl_step_out_of_order_fails():
    with pytest.raises(BenchError, match="not after the last step"):
        decks.pwl_source("a0", "a0_src", 0, [(0.0, 1)])


def test_macro_pins_write_row_14_then_read_row_15():
    text = decks.macro_sources(0xA5C3)
    change = decks.WRITE_EDGE_NS + decks.INPUT_DELAY_NS
    assert pwl_points(source(text, "we"))[1:] == [(change, "{vdd}"), (change + 0.1, "0")]
    # 14 is 1110 and 15 is 1111, so only a0 moves
    assert pwl_points(source(text, "a0"))[0] == (0.0, "0")
    assert pwl_points(source(text, "a0"))[-1] == (change + 0.1, "{vdd}")
    assert pwl_points(source(text, "a1")) == [(0.0, "{vdd}")]
    # din holds the inverse word, so d0 (bit 0 of 0xA5C3 is 1) is low
    assert pwl_points(source(text, "d0")) == [(0.0, "0")]
    assert pwl_points(source(text, "d15")) == [(0.0, "0")]
    assert pwl_points(source(text, "d2")) == [(0.0, "{vdd}")]


def test_path_latches_open_after_reset_and_take_the_read():
    text = decks.path_sources(0xA5C3)
    opened, read = decks.LATCH_OPEN_NS, decks.WRITE_EDGE_NS + decks.LATCH_READ_NS
    assert pwl_points(source(text, "we_l")) == [(0.0, "0"), (opened, "0"), (opened + 0.1, "{vdd}"),
                                               (read, "{vdd}"), (read + 0.1, "0")]
    assert pwl_points(source(text, "a_l0"))[-1] == (read + 0.1, "{vdd}")
    assert read < decks.READ_EDGE_NS
    assert pwl_points(source(text, "din_l2"))[-1] == (opened + 0.1, "{vdd}")


def test_clock_edges_at_the_write_and_the_read():
    fields = decks.clock_source().split("pulse(")[1].rstrip(")").split()
    delay, rise, width, period = (float(fields[index].rstrip("n")) for index in (2, 3, 5, 6))
    assert delay + rise / 2 == pytest.approx(decks.WRITE_EDGE_NS)
    assert delay + rise / 2 + period == pytest.approx(decks.READ_EDGE_NS)
    assert width + rise == pytest.approx(period / 2)


# -----------------------------------------------------------------------------
# Initial states
# -----------------------------------------------------------------------------

def test_drawn_columns_start_with_the_word_and_dout_inverse():
    text = decks.initial_states("xsram.xcore.xarray", "_", range(16), 0xA5C3)
    assert ".ic v(xsram.xcore.xarray.xcol15.xcell15_q)={vdd} v(xsram.xcore.xarray.xcol15.xcell15_qb)=0" in text
    assert ".ic v(xsram.xcore.xarray.xcol14.xcell14_q)=0 v(xsram.xcore.xarray.xcol14.xcell14_qb)={vdd}" in text
    # dout15 starts at 0, so its latch holds 0
    assert ".ic v(xsram.xcore.xarray.xcol15.xsense_hold)=0 v(xsram.xcore.xarray.xcol15.xsense_hold_b)={vdd}" in text
    assert ".ic v(xsram.xcore.xarray.xcol15.xsense_out_t)={vdd} v(xsram.xcore.xarray.xcol15.xsense_out_c)={vdd}" in text
    assert text.count(".ic") == 16 * 16 + 16 + 16


def test_load_columns_keep_schematic_names():
    text = decks.initial_states("xcore.xarray", "_", (14, 15), 0xA5C3)
    assert ".ic v(xcore.xarray.xcol0.xcell15.q)={vdd} v(xcore.xarray.xcol0.xcell15.qb)=0" in text
    assert "xcore.xarray.xcol0.xcell14" not in text
    assert "xcore.xarray.xcol3.xsense.hold)=" in text
    assert "xcore.xarray.xcol14.xsense_hold)=" in text


def test_lone_column_reads_zero_on_bl():
    text = decks.column_states(".")
    assert ".ic v(xcolumn.xcell15.q)=0 v(xcolumn.xcell15.qb)={vdd}" in text


# -----------------------------------------------------------------------------
# Support files and decks
# -----------------------------------------------------------------------------

LIBRARY = """* kit
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
"""


def test_kit_cells_taken_whole_and_alone():
    text = decks.subcircuits(LIBRARY, ["sky130_fd_sc_hd__buf_2"])
    assert "w=650000u" in text and "w=420000u" not in text
    assert text.rstrip().endswith(".ends")


def test_missing_kit_cell_fails():
    with pytest.raises(BenchError, match="nokit_cell"):
        decks.subcircuits(LIBRARY, ["nokit_cell"])


def test_sequencer_copy_names_the_library_and_drops_includes():
    text = ('.include $PDK_ROOT/x.spice\n'
            '.model seq_core d_cosim simulation="$ROOT/build/sram_ctrl_cosim.so"\n')
    copy = decks.sequencer_copy(text, "/project")
    assert 'simulation="/project/build/sram_ctrl_cosim.so"' in copy
    assert ".include" not in copy


def test_sequencer_without_its_library_fails():
    with pytest.raises(BenchError):
        decks.sequencer_copy(".model seq_core d_cosim simulation=\"x.so\"\n", "/project")


def test_path_deck_matches_the_macro_step_control():
    files = {name: f"/run/{name}.sp" for name in ("kit", "path_sources", "path_states")}
    deck, names = decks.path_deck("/run/header.spice", "/run/cells.spice", files, "_")
    assert deck.splitlines()[0].startswith("model bench")
    assert ".option trtol=1" in deck
    assert f"tran 50p {decks.PATH_STOP_NS:g}n 0 50p uic" in deck
    assert "xcore.xarray.xcol15.xsense_hold_b" in deck
    assert names[0] == "clk" and "dbl" in names and "dout14" in names


def test_bitline_column_cells_hold_a_pattern():
    text = decks.column_states(".")
    assert ".ic v(xbitline.xcell0.q)=0 v(xbitline.xcell0.qb)={vdd}" in text
    assert ".ic v(xbitline.xcell15.q)={vdd} v(xbitline.xcell15.qb)=0" in text


def test_units_deck_sweeps_to_the_supply_in_numbers():
    deck = decks.units_deck("/h.spice", "/n.spice", 1.62)
    assert "dc vsweep 0 1.6200 0.01" in deck
    assert "wrdata units.txt i(vone) i(vtwo) i(vsix)" in deck


def test_units_deck_refuses_a_supply_that_is_not_one():
    with pytest.raises(BenchError):
        decks.units_deck("/h.spice", "/n.spice", 0.0)
