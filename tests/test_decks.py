"""Bench deck helper tests"""

import pytest

from bectil import decks


def write_raw(path, names, rows):
    lines = ["Title: test", f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tnone" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]}")
        lines += [f"\t{value}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_raw_file_read_and_refused(tmp_path):
    write_raw(tmp_path / "good.raw", ["time", "i(vsense)"], [[0.0, 1e-9], [1e-6, 2e-9]])
    columns = decks.read_raw(tmp_path / "good.raw")
    assert columns["i(vsense)"] == [1e-9, 2e-9]
    assert decks.value_at(columns, "i(vsense)", 0.5e-6) == pytest.approx(1.5e-9, rel=1e-12)
    with pytest.raises(decks.DeckError, match="not sampled"):
        decks.value_at(columns, "i(vsense)", 2e-6)

    # cut short and garbled
    text = (tmp_path / "good.raw").read_text().splitlines()
    (tmp_path / "cut.raw").write_text("\n".join(text[:-1]) + "\n")
    with pytest.raises(decks.DeckError, match="whole number"):
        decks.read_raw(tmp_path / "cut.raw")
    (tmp_path / "header.raw").write_text("Title: test\nValues:\n")
    with pytest.raises(decks.DeckError, match="header"):
        decks.read_raw(tmp_path / "header.raw")
    (tmp_path / "garbled.raw").write_text((tmp_path / "good.raw").read_text().replace("2e-09", "2e-0x"))
    with pytest.raises(decks.DeckError, match="not a number"):
        decks.read_raw(tmp_path / "garbled.raw")
    with pytest.raises(decks.DeckError, match="was not written"):
        decks.read_raw(tmp_path / "missing.raw")
