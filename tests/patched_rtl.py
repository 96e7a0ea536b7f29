import pytest


def patched_sources(folder, check, replacement, bug):
    """Copies of the RTL in folder with check replaced, each patched file marked as a deliberate test bug."""
    from model.cosim import sources

    files, patched = [], False
    for path in sources():
        text = path.read_text()
        if check in text:
            text = f"// Deliberate test bug: {bug}.\n" + text.replace(check, replacement)
            patched = True
        files.append(folder / path.name)
        files[-1].write_text(text)
    if not patched:
        pytest.fail(f"no source holds {check!r}; update this patch")
    return files
