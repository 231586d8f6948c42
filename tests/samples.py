from pathlib import Path

SAMPLE = Path(__file__).parent / "cases" / "xl12_sample.lib"
LATCH_SAMPLE = Path(__file__).parent / "cases" / "xl12_latch_sample.lib"
HEAD_SAMPLE = Path(__file__).parent / "cases" / "xl12_head_sample.lib"


def edited(source, tmp_path, *pairs):
    """A copy of a sample library with unique pieces of text replaced."""
    text = source.read_text()
    for old, new in pairs:
        assert text.count(old) == 1
        text = text.replace(old, new)
    path = tmp_path / "variant.lib"
    path.write_text(text)
    return path


def variant(tmp_path, old, new):
    return edited(SAMPLE, tmp_path, (old, new))
