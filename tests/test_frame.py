# ----------------------------------------------------------------------------
# test_frame.py   serial frame decoder of the duty counter
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from odedrive import frame

VDD = 1.8
TCLK = 16 / 2049 / 450e3
EDGE = 0.5e-9
DELAY = 2.5e-9


def clock(cycles, start=5e-9):
    time, value = [0.0], [0.0]
    for k in range(cycles):
        rise = start + k * TCLK
        fall = rise + TCLK / 2
        time += [rise, rise + EDGE, fall, fall + EDGE]
        value += [0.0, VDD, VDD, 0.0]
    return np.array(time), np.array(value)


def digital(levels, start=5e-9, delay=DELAY):
    """Output launched by each rising TCLK edge, after the bridges' delay."""
    time, value = [0.0], [0.0]
    level = 0
    for k, bit in enumerate(levels):
        if bit != level:
            change = start + k * TCLK + delay
            time += [change, change + EDGE]
            value += [level * VDD, bit * VDD]
            level = bit
    time.append(start + (len(levels) + 1) * TCLK)
    value.append(level * VDD)
    return np.array(time), np.array(value)


def bits_of(code):
    return [int(bit) for bit in f"{code:012b}"]


def waveforms(words, lead=10, gap=3, tail=10):
    data, valid = [0] * lead, [0] * lead
    for k, word in enumerate(words):
        if k:
            data += [0] * gap
            valid += [0] * gap
        data += word
        valid += [1] * len(word)
    data += [0] * tail
    valid += [0] * tail
    return clock(len(data) + 1), digital(data), digital(valid)


@pytest.mark.parametrize("codes", [(615, 1281), (1281, 615), (0, 2049), (2049, 1)])
def test_known_frame(codes):
    word = bits_of(codes[0]) + bits_of(codes[1])
    assert frame.decode(*waveforms([word]), VDD / 2) == codes


def test_bit_is_read_before_the_edge_moves_it():
    word = [1, 0] * 12
    assert frame.decode(*waveforms([word]), VDD / 2) == (0b101010101010, 0b101010101010)


@pytest.mark.parametrize("length", [23, 25])
def test_wrong_length_is_refused(length):
    word = (bits_of(615) + bits_of(1281) + [1])[:length]
    with pytest.raises(frame.FrameError, match=f"{length} bits"):
        frame.decode(*waveforms([word]), VDD / 2)


def test_missing_frame_is_refused():
    with pytest.raises(frame.FrameError, match="no frame"):
        frame.decode(*waveforms([]), VDD / 2)


def test_two_frames_are_refused():
    word = bits_of(615) + bits_of(1281)
    with pytest.raises(frame.FrameError, match="2 frames"):
        frame.decode(*waveforms([word, word]), VDD / 2)


def test_cut_frame_is_refused():
    word = bits_of(615) + bits_of(1281)
    _, sdo, valid = waveforms([word])
    with pytest.raises(frame.FrameError, match="end of the waveform"):
        frame.decode(clock(10 + 20), sdo, valid, VDD / 2)
    late = clock(30, start=5e-9 + 12 * TCLK)
    with pytest.raises(frame.FrameError, match="start of the waveform"):
        frame.decode(late, sdo, valid, VDD / 2)


def test_data_moving_on_the_edge_is_refused():
    word = bits_of(615) + bits_of(1281)
    data = [0] * 10 + word + [0] * 10
    tclk, _, valid = waveforms([word])
    with pytest.raises(frame.FrameError, match="in transition"):
        frame.decode(tclk, digital(data, delay=0), valid, VDD / 2)


def test_no_clock_is_refused():
    word = bits_of(615) + bits_of(1281)
    _, sdo, valid = waveforms([word])
    flat = (np.array([0.0, 1e-6]), np.array([0.0, 0.0]))
    with pytest.raises(frame.FrameError, match="never rises"):
        frame.decode(flat, sdo, valid, VDD / 2)
