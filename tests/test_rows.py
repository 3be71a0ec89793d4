# ------------------------------------------------------------------------------
# test_rows.py: rows of a signoff sim log sorted against signoff/pending
# ------------------------------------------------------------------------------

import pytest

from sitka import InputError, rows

LOG = """\
leakage tt: leak_na=1.0013
row leakage, met on the schematic: 1.0013 nA (at least 0.98, at most 1.02) at tt
row enc_high_stretch, missed on the schematic: 534.494 e (at most 500) at tt
row model_noise_floor_low, measured on the schematic: 5547.5 e (no limit) at tt
row headroom_low, not measured: 1 of 1 runs gave no value: at tt
row hold, missed on the schematic: 88.06 % (at least 90) at ff_cold
"""

LIMITS = """\
[[spec]]
name = "enc_high_stretch"
stretch = true
"""

PENDING = """\
# open rows
sitka:spec:headroom_low      tool: renumbered devices
grain_midway_share           listed miss
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def limits(tmp_path):
    return [str(write(tmp_path, "limits.toml", LIMITS)),
            str(write(tmp_path, "channel.toml", '[[spec]]\nname = "baseline"\n'))]


def test_rows_sort_into_met_stretch_listed_and_unlisted(tmp_path):
    log = rows.read_rows(LOG)
    sorted_rows = rows.sort_rows(log, rows.stretch_rows(limits(tmp_path)), rows.pending_rows(PENDING, "sitka:spec:"))
    assert [name for name, _, _ in sorted_rows["met"]] == ["leakage", "model_noise_floor_low"]
    assert [name for name, _, _ in sorted_rows["stretch"]] == ["enc_high_stretch"]
    assert [name for name, _, _ in sorted_rows["listed"]] == ["headroom_low"]
    assert [name for name, _, _ in sorted_rows["unlisted"]] == ["hold"]


def test_main_fails_on_an_unlisted_miss_and_passes_when_it_is_listed(tmp_path, capsys):
    log = write(tmp_path, "channel.log", LOG)
    arguments = [str(log), "--limits", *limits(tmp_path), "--prefix", "sitka:spec:", "--pending"]
    assert rows.main(arguments + [str(write(tmp_path, "pending", PENDING))]) == 1
    assert "MISS NOT LISTED hold" in capsys.readouterr().out
    listed = PENDING + "sitka:spec:hold              88.06 % at ff_cold\n"
    assert rows.main(arguments + [str(write(tmp_path, "pending", listed))]) == 0


def test_log_without_rows_fails():
    with pytest.raises(InputError, match="no row line"):
        rows.read_rows("leakage tt: leak_na=1.0013\n")


def test_garbled_row_line_fails():
    with pytest.raises(InputError, match="unparsed row line"):
        rows.read_rows("row leakage met\n")


def test_missing_log_fails(tmp_path, capsys):
    arguments = [str(tmp_path / "none.log"), "--limits", *limits(tmp_path),
                 "--pending", str(write(tmp_path, "pending", PENDING)), "--prefix", "sitka:spec:"]
    assert rows.main(arguments) == 1
    assert "file not found" in capsys.readouterr().err
