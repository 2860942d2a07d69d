def edited_copy(source, tmp_path, old=None, new=None):
    """A copy of a file in tmp_path with the first old replaced by new; old must be there."""
    text = source.read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / source.name
    path.write_text(text)
    return path
