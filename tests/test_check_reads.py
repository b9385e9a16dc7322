# =============================================================================
# test_check_reads.py           Read-back count and access time measures
# =============================================================================

import json
import math

import numpy as np
import pytest

import check_reads
from check_reads import MeasureError

VDD = 1.8
WIDTH = 16


# -----------------------------------------------------------------------------
# Synthetic waveforms
# -----------------------------------------------------------------------------

def ramp(time, start, level_from, level_to, edge=50e-12):
    fraction = np.clip((time - start) / edge, 0.0, 1.0)
    return level_from + (level_to - level_from) * fraction


def clock(time, edges):
    wave = np.zeros_like(time)
    for edge in edges:
        wave = np.maximum(wave, ramp(time, edge - 25e-12, 0.0, VDD) * (time < edge + 2e-9))
    return wave


def make_waves(reads, delays):
    """dout bit b of read k moves to its value delays[k][b] after the edge."""
    time = np.arange(0.0, 20e-9, 5e-12)
    waves = {"clk": clock(time, [read["edge_ns"] * 1e-9 for read in reads])}
    for bit in range(WIDTH):
        wave = np.full_like(time, 0.0)
        level = 0.0
        for read, delay in zip(reads, delays):
            target = VDD if (read["word"] >> bit) & 1 else 0.0
            start = read["edge_ns"] * 1e-9 + delay[bit] - 25e-12
            wave = np.where(time >= start - 1e-15, ramp(time, start, level, target), wave)
            level = target
        waves["dout%d" % bit] = wave
    return time, waves


def two_reads():
    return [{"edge_ns": 5.0, "sample_ns": 9.8, "word": 0xA5C3},
            {"edge_ns": 10.0, "sample_ns": 14.8, "word": 0x5A3C}]


def write_table(path, time, waves):
    names = ["clk"] + ["dout%d" % bit for bit in range(WIDTH)]
    columns = []
    for name in names:
        columns += [time, waves[name]]
    np.savetxt(path, np.column_stack(columns))


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_access_time_is_the_slowest_bit():
    reads = two_reads()
    delays = [[0.8e-9] * WIDTH, [0.9e-9] * WIDTH]
    delays[0][7] = 1.234e-9
    time, waves = make_waves(reads, delays)
    times = check_reads.access_times(time, waves, reads, WIDTH, VDD)
    assert times[0] == pytest.approx(1.234e-9, abs=5e-12)
    assert times[1] == pytest.approx(0.9e-9, abs=5e-12)


@pytest.mark.parametrize("slow_read", [0, 1])
def test_worst_read_is_found_in_either_order(slow_read):
    reads = two_reads()
    delays = [[0.7e-9] * WIDTH, [0.7e-9] * WIDTH]
    delays[slow_read][7] = 1.5e-9
    time, waves = make_waves(reads, delays)
    times = check_reads.access_times(time, waves, reads, WIDTH, VDD)
    assert max(times) == pytest.approx(1.5e-9, abs=5e-12)
    assert min(times) == pytest.approx(0.7e-9, abs=5e-12)


def test_swapped_edge_is_not_an_access():
    # A bit that moves the wrong way never reaches its read value.
    reads = two_reads()
    time, waves = make_waves(reads, [[0.8e-9] * WIDTH] * 2)
    waves["dout0"] = VDD - waves["dout0"]
    assert check_reads.crossing_after(time, waves["dout0"], VDD / 2, 5e-9, True) is not None
    assert check_reads.bits_correct(time, waves, reads, WIDTH, VDD) == 2 * WIDTH - 2


def test_bits_correct_counts_each_wrong_bit():
    reads = two_reads()
    time, waves = make_waves(reads, [[0.8e-9] * WIDTH] * 2)
    assert check_reads.bits_correct(time, waves, reads, WIDTH, VDD) == 32
    waves["dout5"] = np.zeros_like(time)
    expected = 32 - sum(((read["word"] >> 5) & 1) for read in reads)
    assert check_reads.bits_correct(time, waves, reads, WIDTH, VDD) == expected


def test_crossing_interpolates_and_keeps_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 0.0, 1.8, 0.0])
    assert check_reads.crossing_after(time, wave, 0.9, 0.0, True) == pytest.approx(1.5)
    assert check_reads.crossing_after(time, wave, 0.9, 0.0, False) == pytest.approx(2.5)
    assert check_reads.crossing_after(time, wave, 0.45, 0.0, True) == pytest.approx(1.25)


# -----------------------------------------------------------------------------
# Whole command and bad inputs
# -----------------------------------------------------------------------------

def test_main_prints_figures(tmp_path, capsys):
    reads = two_reads()
    delays = [[1.1e-9] * WIDTH, [1.2e-9] * WIDTH]
    time, waves = make_waves(reads, delays)
    write_table(tmp_path / "dout.txt", time, waves)
    (tmp_path / "expect.json").write_text(json.dumps({"width": WIDTH, "reads": reads}))
    check_reads.main([str(tmp_path / "dout.txt"), str(tmp_path / "expect.json"),
                      "--vdd", str(VDD), "--access"])
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "bits_correct = 32"
    assert math.isclose(float(lines[1].split("=")[1]), 1.2, abs_tol=0.005)


def test_missing_file_fails(tmp_path):
    (tmp_path / "expect.json").write_text(json.dumps({"width": WIDTH, "reads": two_reads()}))
    with pytest.raises(MeasureError, match="no waveform file"):
        check_reads.main([str(tmp_path / "none.txt"), str(tmp_path / "expect.json"), "--vdd", "1.8"])


def test_garbled_table_fails(tmp_path):
    (tmp_path / "dout.txt").write_text("0 1 2\nthis is not a number\n")
    (tmp_path / "expect.json").write_text(json.dumps({"width": WIDTH, "reads": two_reads()}))
    with pytest.raises(MeasureError):
        check_reads.main([str(tmp_path / "dout.txt"), str(tmp_path / "expect.json"), "--vdd", "1.8"])


def test_short_table_and_nan_fail(tmp_path):
    reads = two_reads()
    time, waves = make_waves(reads, [[0.8e-9] * WIDTH] * 2)
    waves["dout7"][100] = np.nan
    write_table(tmp_path / "nan.txt", time, waves)
    with pytest.raises(MeasureError, match="not finite"):
        check_reads.load_waves(str(tmp_path / "nan.txt"), ["clk"] + ["dout%d" % b for b in range(WIDTH)])
    with pytest.raises(MeasureError, match="columns"):
        check_reads.load_waves(str(tmp_path / "nan.txt"), ["clk", "dout0"])


def test_missing_supply_and_expectation_fail(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    (tmp_path / "expect.json").write_text("{}")
    with pytest.raises(MeasureError, match="supply"):
        check_reads.main(["x", str(tmp_path / "expect.json")])
    with pytest.raises(MeasureError, match="unreadable expectation"):
        check_reads.main(["x", str(tmp_path / "expect.json"), "--vdd", "1.8"])


def test_read_without_movement_has_no_access_time(tmp_path):
    reads = two_reads()
    reads[1]["word"] = reads[0]["word"]
    time, waves = make_waves(reads, [[0.8e-9] * WIDTH] * 2)
    assert check_reads.access_times(time, waves, reads, WIDTH, VDD)[1] is None


# -----------------------------------------------------------------------------
# Reads that may return one of several words
# -----------------------------------------------------------------------------

OLD, NEW = 0x00FF, 0xFF00


def one_read(word):
    reads = [{"edge_ns": 5.0, "sample_ns": 9.8, "word": word}]
    return reads, make_waves(reads, [[0.8e-9] * WIDTH])


@pytest.mark.parametrize("returned", [OLD, NEW])
@pytest.mark.parametrize("words", [[OLD, NEW], [NEW, OLD]])
def test_either_word_counts_in_full(returned, words):
    reads, (time, waves) = one_read(returned)
    expected = [{"edge_ns": 5.0, "sample_ns": 9.8, "words": words}]
    assert check_reads.bits_correct(time, waves, expected, WIDTH, VDD) == WIDTH


@pytest.mark.parametrize("words", [[OLD, NEW], [NEW, OLD]])
def test_mix_of_two_words_loses_bits(words):
    # low byte of the new word, high byte of the old one
    reads, (time, waves) = one_read(0x0000)
    expected = [{"edge_ns": 5.0, "sample_ns": 9.8, "words": words}]
    assert check_reads.bits_correct(time, waves, expected, WIDTH, VDD) == WIDTH // 2
    reads, (time, waves) = one_read(0x00FE)
    assert check_reads.bits_correct(time, waves, expected, WIDTH, VDD) == WIDTH - 1


def test_single_word_list_is_a_plain_read():
    reads, (time, waves) = one_read(0xA5C3)
    expected = [{"edge_ns": 5.0, "sample_ns": 9.8, "words": [0xA5C3]}]
    assert check_reads.bits_correct(time, waves, expected, WIDTH, VDD) == WIDTH
    assert check_reads.access_times(time, waves, expected, WIDTH, VDD)[0] == pytest.approx(0.8e-9, abs=5e-12)


def test_read_of_several_words_has_no_access_time():
    reads, (time, waves) = one_read(OLD)
    expected = [{"edge_ns": 5.0, "sample_ns": 9.8, "words": [OLD, NEW]}]
    with pytest.raises(MeasureError, match="several words"):
        check_reads.access_times(time, waves, expected, WIDTH, VDD)


@pytest.mark.parametrize("read", [
    {"edge_ns": 5.0, "sample_ns": 9.8, "words": []},
    {"edge_ns": 5.0, "sample_ns": 9.8, "words": ["0x00FF", 65280]},
    {"edge_ns": 5.0, "sample_ns": 9.8, "words": 255},
    {"edge_ns": 5.0, "sample_ns": 9.8},
    {"edge_ns": 5.0, "word": 255},
    {"edge_ns": "soon", "sample_ns": 9.8, "word": 255},
])
def test_garbled_expected_read_fails(tmp_path, read):
    (tmp_path / "expect.json").write_text(json.dumps({"width": WIDTH, "reads": [read]}))
    with pytest.raises(MeasureError, match="unreadable read"):
        check_reads.load_expect(str(tmp_path / "expect.json"))


def test_stimulus_marks_the_read_after_a_reset(tmp_path):
    import stimulus
    deck, expect = tmp_path / "reset.sp", tmp_path / "reset.json"
    stimulus.main(["reset_write", "--deck", str(deck), "--expect", str(expect)])
    width, reads = check_reads.load_expect(str(expect))
    assert [len(check_reads.read_words(read)) for read in reads] == [1, 1, 2, 1]
    assert sorted(reads[2]["words"]) == [OLD, NEW]
