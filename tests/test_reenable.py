import re

import pytest

from hueboostpump import circuit


def deck(tmp_path, **settings):
    options = dict(code=8, load_ua=20.0, stop_ns=9000.0, vdd_value=1.8, t_disable_ns=1000.0)
    options.update(settings)
    return circuit.write_deck(tmp_path / "deck.sp", "header.spice", "cells.spice", **options).read_text()


def test_en_falls_and_rises_again(tmp_path):
    text = deck(tmp_path, t_reenable_ns=3000.0)
    source = re.search(r"^ven .*$", text, re.M).group(0)
    assert source.endswith("pwl(0 0 20.0n 0 22.0n {vdd} 1000.0n {vdd} 1002.0n 0 3000.0n 0 3002.0n {vdd})")


def test_en_rises_again_only_after_it_has_fallen(tmp_path):
    with pytest.raises(ValueError, match="only after it has fallen"):
        deck(tmp_path, t_reenable_ns=900.0)
    with pytest.raises(ValueError, match="only after it has fallen"):
        deck(tmp_path, t_disable_ns=None, t_reenable_ns=3000.0)


def test_run_stops_on_the_rise_after_its_pause(tmp_path):
    text = deck(tmp_path, t_reenable_ns=3000.0, stop_rise=(3000.0, 4.55))
    pause = text.index("stop when time > 3000.0e-9")
    tran = text.index("tran ")
    stop = text.index("stop when v(vlcd) > 4.55")
    assert pause < tran < text.index("delete all") < stop < text.index("resume")


def test_one_way_to_end_the_run(tmp_path):
    with pytest.raises(ValueError, match="give one"):
        deck(tmp_path, run_on_ns=1000.0, stop_rise=(3000.0, 4.55))


def test_extra_bench_lines_go_in(tmp_path):
    text = deck(tmp_path, extra="rextra vlcd 0 1meg\n")
    assert "\nrextra vlcd 0 1meg\n" in text
    assert text.index("rextra") < text.index(".control")
