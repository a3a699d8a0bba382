# ==============================================================================
# test_touchstone.py  -  reader, port maps and de-embedding
# ==============================================================================
import numpy as np
import pytest

from channel import build
from model import touchstone


@pytest.fixture(scope="module")
def channel_dir(tmp_path_factory):
    outdir = tmp_path_factory.mktemp("channel")
    build.build(str(outdir))
    return outdir


def short_copy(source, target, records):
    """First `records` frequency records of a 4-port file, header kept."""
    lines = source.read_text().splitlines(keepends=True)
    header = [line for line in lines if line.startswith(("!", "#"))]
    data = [line for line in lines if not line.startswith(("!", "#"))]
    target.write_text("".join(header + data[: 4 * records]))
    return target


def db(value):
    return 20 * np.log10(np.abs(value))


# ------------------------------------------------------------------------------
# Reading and writing
# ------------------------------------------------------------------------------
def test_round_trip(tmp_path):
    rng = np.random.default_rng(11)
    freq = np.array([1e7, 2e7, 5e7])
    s = rng.normal(size=(3, 4, 4)) + 1j * rng.normal(size=(3, 4, 4))
    path = tmp_path / "random.s4p"
    touchstone.write_touchstone(path, freq, s)
    network = touchstone.read_network(str(path))
    assert np.allclose(network.f, freq)
    assert np.allclose(network.s, s, rtol=1e-9, atol=1e-12)


def test_magnitude_angle_in_ghz(tmp_path):
    path = tmp_path / "ma.s2p"
    path.write_text("# GHz S MA R 50\n0.1 0.1 0 0.9 -90 0.9 -90 0.1 0\n"
                    "0.2 0.1 0 0.8 -180 0.8 -180 0.1 0\n")
    network = touchstone.read_network(str(path))
    assert np.allclose(network.f, [1e8, 2e8])
    assert np.isclose(network.s[0, 1, 0], -0.9j)


def test_truncated_inside_a_line_fails(channel_dir, tmp_path):
    text = short_copy(channel_dir / "channel.s4p", tmp_path / "full.s4p", 6).read_text()
    cut = tmp_path / "cut.s4p"
    cut.write_text(text[: len(text) - 40])
    with pytest.raises(ValueError, match="truncated"):
        touchstone.read_network(str(cut))


def test_truncated_inside_a_record_fails(channel_dir, tmp_path):
    text = short_copy(channel_dir / "channel.s4p", tmp_path / "full.s4p", 6).read_text()
    lines = text.splitlines(keepends=True)
    cut = tmp_path / "cut.s4p"
    cut.write_text("".join(lines[:-2]))
    with pytest.raises(ValueError, match="truncated"):
        touchstone.read_network(str(cut))


def test_garbled_number_fails(channel_dir, tmp_path):
    text = short_copy(channel_dir / "channel.s4p", tmp_path / "full.s4p", 6).read_text()
    lines = text.splitlines(keepends=True)
    lines[8] = lines[8].replace("e-0", "e-O", 1)
    garbled = tmp_path / "garbled.s4p"
    garbled.write_text("".join(lines))
    with pytest.raises(ValueError, match="garbled"):
        touchstone.read_network(str(garbled))


def test_missing_option_line_and_file_fail(channel_dir, tmp_path):
    text = short_copy(channel_dir / "channel.s4p", tmp_path / "full.s4p", 3).read_text()
    bare = tmp_path / "bare.s4p"
    bare.write_text("".join(line + "\n" for line in text.splitlines() if not line.startswith("#")))
    with pytest.raises(ValueError):
        touchstone.read_network(str(bare))
    with pytest.raises(ValueError):
        touchstone.read_network(str(tmp_path / "absent.s4p"))


def test_empty_file_says_empty(channel_dir, tmp_path):
    empty = tmp_path / "empty.s4p"
    for text in ("", "\n\n"):
        empty.write_text(text)
        with pytest.raises(ValueError, match="file is empty"):
            touchstone.read_network(str(empty))

    # option line and comments but no record
    header = tmp_path / "header.s4p"
    short_copy(channel_dir / "channel.s4p", header, 0)
    with pytest.raises(ValueError, match="no frequency records"):
        touchstone.read_network(str(header))


# ------------------------------------------------------------------------------
# Port maps
# ------------------------------------------------------------------------------
def test_port_maps_of_built_files(channel_dir):
    assert touchstone.port_map(touchstone.read_network(str(channel_dir / "channel.s4p"))) == "13"
    assert touchstone.port_map(touchstone.read_network(str(channel_dir / "fixture.s4p"))) == "13"
    assert touchstone.port_map(touchstone.read_network(str(channel_dir / "measured.s4p"))) == "12"


def test_swapped_port_map_detected_with_same_sdd21(channel_dir, tmp_path):
    network = touchstone.read_network(str(channel_dir / "channel.s4p"))
    order = touchstone.TO_13_FROM_12
    swapped = tmp_path / "swapped.s4p"
    touchstone.write_touchstone(swapped, network.f, network.s[:, order][:, :, order])
    swapped_network = touchstone.read_network(str(swapped))
    assert touchstone.port_map(swapped_network) == "12"
    _, sdd21 = touchstone.mixed_mode_sdd21(network)
    _, sdd21_swapped = touchstone.mixed_mode_sdd21(swapped_network)
    assert np.allclose(sdd21, sdd21_swapped, rtol=1e-9, atol=1e-12)


def test_port_map_needs_exactly_one_through(tmp_path):
    freq = np.array([1e7, 2e7])
    for through in ([], [(2, 0), (3, 1), (1, 0), (3, 2)]):
        s = np.full((2, 4, 4), 0.05 + 0j)
        for row, col in through:
            s[:, row, col] = s[:, col, row] = 0.95
        path = tmp_path / "neither.s4p"
        touchstone.write_touchstone(path, freq, s)
        with pytest.raises(ValueError, match="port map"):
            touchstone.port_map(touchstone.read_network(str(path)))


# ------------------------------------------------------------------------------
# De-embedding
# ------------------------------------------------------------------------------
def test_deembedded_fixture_gives_channel(channel_dir):
    measured = touchstone.read_network(str(channel_dir / "measured.s4p"))
    fixture = touchstone.read_network(str(channel_dir / "fixture.s4p"))
    channel = touchstone.read_network(str(channel_dir / "channel.s4p"))
    freq, sdd21 = touchstone.mixed_mode_sdd21(touchstone.deembed(measured, fixture))
    _, reference = touchstone.mixed_mode_sdd21(channel)
    band = freq <= 1e9
    assert np.max(np.abs(db(sdd21[band]) - db(reference[band]))) < 0.1
    assert np.max(np.abs(np.angle(sdd21[band] / reference[band], deg=True))) < 2.0

    # the fixture is not negligible, so the check above has teeth
    _, raw = touchstone.mixed_mode_sdd21(measured)
    assert np.max(np.abs(db(raw[band]) - db(reference[band]))) > 0.5


def test_deembed_takes_fixture_in_either_map(channel_dir, tmp_path):
    measured = touchstone.read_network(str(channel_dir / "measured.s4p"))
    fixture = touchstone.read_network(str(channel_dir / "fixture.s4p"))
    order = touchstone.TO_13_FROM_12
    swapped = tmp_path / "fixture_12.s4p"
    touchstone.write_touchstone(swapped, fixture.f, fixture.s[:, order][:, :, order])
    fixture_12 = touchstone.read_network(str(swapped))
    _, first = touchstone.mixed_mode_sdd21(touchstone.deembed(measured, fixture))
    _, second = touchstone.mixed_mode_sdd21(touchstone.deembed(measured, fixture_12))
    assert np.allclose(first, second, rtol=1e-9, atol=1e-12)
