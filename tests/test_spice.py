# ------------------------------------------------------------------
# test_spice.py : ngspice runner and its failures
# ------------------------------------------------------------------

from concurrent.futures import ThreadPoolExecutor

import pytest

from kantri import spice


def test_typical_section_is_written_out():
    text = spice.models("tt")
    assert ".lib" not in text and "parameters_fet_tt.spice" in text
    assert "rescap/res_typical__cap_typical.spice" in text and "parameters_res_nom.spice" in text


def test_passive_corner_is_swapped_in():
    text = spice.models("ss", "high")
    assert "parameters_res_high.spice" in text and "parameters_cap_high.spice" in text
    assert "res_nom" not in text and "parameters_fet_ss.spice" in text


@pytest.mark.parametrize("process, passive", [("nokit", "nom"), ("tt", "nokit")])
def test_unknown_corner_is_refused(process, passive):
    with pytest.raises(spice.SpiceError, match="unknown"):
        spice.models(process, passive)


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SpiceError, match="PDK_ROOT"):
        spice.models("tt")


def test_kit_not_at_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SpiceError, match="no model library"):
        spice.models("tt")


def test_values_keeps_numbers_and_last_line():
    log = "gain = 5.4\nnode_v = 3.7e-01\nnode_v = 0.38\nmeas failed!\ntitle = ec preamp\n"
    assert spice.values(log) == {"gain": 5.4, "node_v": 0.38}


def test_run_reads_printed_values(tmp_path):
    # 325 ohm/sq over 0.326 um of effective width, plus one contact head
    body = "xr a 0 0 sky130_fd_pr__res_high_po_0p35 l=25.2\nva a 0 1\n.control\nop\nlet r = 1/abs(i(va))\nprint r\n.endc"
    found = spice.run(body, tmp_path)
    assert found["r"] == pytest.approx(325 / 0.326 * 25.447 + 720, rel=0.02)


def test_run_fails_on_unknown_model(tmp_path):
    body = "xm d g 0 0 sky130_fd_pr__nokit w=1 l=1\nvd d 0 1\nvg g 0 1\n.control\nop\n.endc"
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        spice.run(body, tmp_path)


def test_run_fails_on_unknown_vector(tmp_path):
    body = "r1 a 0 1k\nva a 0 1\n.control\nop\nprint v(nokit)\n.endc"
    with pytest.raises(spice.SpiceError):
        spice.run(body, tmp_path)


def test_run_fails_on_failed_measure(tmp_path):
    body = "r1 a 0 1k\nva a 0 pwl(0 0 1u 1)\n.control\ntran 10n 1u\nmeas tran t1 when v(a)=2 cross=1\n.endc"
    with pytest.raises(spice.SpiceError, match="failed"):
        spice.run(body, tmp_path)


def test_deck_body_drops_title_and_end(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* bench : title\nr1 a 0 1k\n.END\n")
    assert spice.deck_body(deck) == "r1 a 0 1k"


def test_pool_takes_the_cores_this_process_may_use(monkeypatch):
    # taskset and CI runners give fewer cores than the machine holds
    monkeypatch.setattr(spice.os, "sched_getaffinity", lambda pid: {0, 1})
    assert spice.cores() == 2
    seen = []

    def pool(max_workers):
        seen.append(max_workers)
        return ThreadPoolExecutor(max_workers)

    monkeypatch.setattr(spice, "ThreadPoolExecutor", pool)
    results, failures = spice.parallel({"one": lambda: 1}, None, "test", lambda line: None)
    assert results == {"one": 1} and not failures and seen == [2]
    spice.parallel({"one": lambda: 1}, 3, "test", lambda line: None)
    assert seen == [2, 3]
