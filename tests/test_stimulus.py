# =============================================================================
# test_stimulus.py              Pin sequences and the reset inside a write
# =============================================================================

import pytest

import stimulus


def test_reset_falls_inside_the_interrupted_write():
    cycles = stimulus.reset_write_sequence()
    index = [cycle[0] for cycle in cycles].index("reset_write")
    edge = stimulus.first_edge_ns() + index * stimulus.PERIOD_NS
    points = stimulus.reset_points(cycles, stimulus.first_edge_ns())
    assert edge == pytest.approx(30.0)
    assert points[3:] == [(31.2, 1), (31.2 + stimulus.EDGE_NS, 0), (32.2, 0), (32.2 + stimulus.EDGE_NS, 1)]
    low, high = stimulus.WRITE_RESET_NS
    assert 0 < low < high < stimulus.PERIOD_NS / 2


def test_only_power_on_reset_elsewhere():
    points = stimulus.reset_points(stimulus.typical_sequence(), stimulus.first_edge_ns())
    assert points == [(0.0, 0), (stimulus.RESET_NS, 0), (stimulus.RESET_NS + stimulus.EDGE_NS, 1)]


def test_interrupted_write_drives_its_data():
    cycles = stimulus.reset_write_sequence(row=9, old=0x00FF)
    levels = stimulus.pin_levels(cycles)
    index = [cycle[0] for cycle in cycles].index("reset_write")
    assert levels["we"][index] == 1 and levels["cs"][index] == 1
    word = sum(levels["d%d" % bit][index] << bit for bit in range(16))
    address = sum(levels["a%d" % bit][index] << bit for bit in range(4))
    assert (word, address) == (0xFF00, 9)


def test_expected_reads_of_reset_sequence():
    reads = stimulus.expected_reads(stimulus.reset_write_sequence())
    assert [read["row"] for read in reads] == [0, 9, 9, 0]
    assert reads[2]["words"] == [0x00FF, 0xFF00]
    assert "word" not in reads[2]
    assert reads[3]["word"] == 0x5A5A
    assert reads[3]["sample_ns"] == pytest.approx(reads[3]["edge_ns"] + 4.8)


def test_deck_has_one_reset_source(tmp_path):
    lines = stimulus.deck_lines(stimulus.reset_write_sequence(), 2.5)
    text = "\n".join(lines)
    assert text.count("vrst rst_src 0 pwl(") == 1
    assert "31.2n {vdd} 31.3n 0 32.2n 0 32.3n {vdd}" in text
