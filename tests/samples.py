from pathlib import Path

SAMPLE = Path(__file__).parent / "cases" / "xl12_sample.lib"


def variant(tmp_path, old, new):
    """A copy of the sample library with one unique piece of text replaced."""
    text = SAMPLE.read_text()
    assert text.count(old) == 1
    path = tmp_path / "variant.lib"
    path.write_text(text.replace(old, new))
    return path
