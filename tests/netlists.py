"""A copy of a circuit file with some of its text replaced, for the layout scripts' tests."""


def edited(source, tmp_path, *changes):
    """source with each (old, new) replaced, written under tmp_path with the same name. Every old
    text must be there, so that a test never runs on an unchanged netlist."""
    text = source.read_text()
    for old, new in changes:
        assert old in text, old
        text = text.replace(old, new)
    path = tmp_path / source.name
    path.write_text(text)
    return path
