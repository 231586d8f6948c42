import pytest

from exlatt import liberty
from exlatt.benches import capture
from tests.hand import ROOT

RUN = ROOT / "build/signoff/exlatt/spec/slice_paper_capture"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")


def q_after_g(corner):
    """Delay from G rising to Q rising in the capture run, in the access with f = 1 after one with f = 0,
    and G's 20 % to 80 % time."""
    waveform_path = RUN / corner / capture.WAVEFORM
    if not waveform_path.is_file():
        pytest.fail(f"{waveform_path} is missing: run signoff on signoff/exlatt.toml before pytest")
    waveform = capture.read_waveform(waveform_path)
    vdd = max(waveform.clk)
    rises = waveform.crossings("clk", vdd / 2, True)
    index = next(index for index in range(1, len(capture.SEQUENCE))
                 if capture.SEQUENCE[index] and not capture.SEQUENCE[index - 1])
    start, stop = rises[index], rises[index + 1] if index + 1 < len(rises) else waveform.time[-1]
    opened = waveform.crossings("enable", vdd / 2, True, start, stop)[0]
    q = waveform.crossings("q", vdd / 2, True, start, stop)
    assert len(q) == 1, f"Q rises {len(q)} times in access {index + 1}"
    edge = capture.slew(waveform, "enable", vdd, True, opened, start, stop, "G rising", index + 1)
    return q[0] - opened, edge


@pytest.mark.parametrize("corner", CORNERS)
def test_q_after_g_against_the_latch_liberty(corner):
    # the slice's Q carries the bench's 10 fF and its own wiring, so the run reads somewhat slower
    delay, edge = q_after_g(corner)
    library = liberty.Library(ROOT / f"lib/xl12_{corner}.lib")
    timing = [group for group in library.timing("xl_latq_1", "Q", "G") if group.timing_type() == "rising_edge"]
    assert len(timing) == 1
    table = library.table(timing[0], "cell_rise")
    expected = table.at(slew=library.index_of_slew(edge / library.time_scale()),
                        load=0.01 / library.capacitance_scale()) * library.time_scale()
    assert 0.8 <= delay / expected <= 1.25, f"run {delay:.3f} ns against Liberty {expected:.3f} ns"
