import math

import pytest

from conftest import ROOT

import trimmed

CASE = (ROOT / "tests" / "cases" / "search_rc.sp").read_text()


def cutoff(code, unit):
    """Where the gain is 3 dB under its value at 100 Hz"""
    pole = 1 / (2 * math.pi * 10e3 * (24 + code) * unit)
    return pole * math.sqrt(10 ** 0.3 * (1 + (100 / pole) ** 2) - 1)


def search(tmp_path, unit):
    text = CASE.replace("unit=59.91p", f"unit={unit!r}") + ".control\n" + trimmed.SEARCH.format(target=8000) + ".endc\n.end\n"
    return trimmed.search_result(trimmed.simulate(text, tmp_path, "search"))


@pytest.mark.parametrize("unit", [59.91e-12, 52.0e-12, 66.5e-12, 40e-12, 90e-12])
def test_search_picks_the_closest_code(tmp_path, unit):
    expected = min(range(16), key=lambda code: abs(cutoff(code, unit) - 8000))
    code, steps = search(tmp_path, unit)
    print(f"unit {unit:.4g} F: code {code} after {len(steps)} AC runs")
    assert code == expected
    assert len(steps) <= 6
    for step, f3 in steps:
        assert f3 == pytest.approx(cutoff(step, unit), rel=5e-4)


def test_search_between_codes_takes_the_nearer(tmp_path):
    # code 9 gives 8050 Hz and code 10 gives 7813 Hz
    code, _ = search(tmp_path, 59.91e-12)
    assert code == 9


def test_garbled_search_log_fails():
    with pytest.raises(trimmed.RunError, match="no finished trim search"):
        trimmed.search_result("search code 7 f3db 8000\n")
    with pytest.raises(trimmed.RunError, match="chose code"):
        trimmed.search_result("search code 7 f3db 8000\nchosen code 7 after 5 runs\n")


def test_failed_simulation_is_reported(tmp_path):
    with pytest.raises(trimmed.RunError, match="ngspice failed"):
        trimmed.simulate("* broken\nR1 a\n.control\nac dec 10 1 10\n.endc\n.end\n", tmp_path, "broken")


def test_noise_summary_adds_each_devices_sources():
    total, devices = trimmed.contributions(ROOT / "tests" / "cases" / "summary.raw")
    assert total == pytest.approx(5e-6)
    # the summary's own per-device lines (9.9 uV) are not used
    assert devices == pytest.approx({"xr1.nr1": 3e-6, "xm1.nsg13_hv_nmos": 4e-6})


def test_truncated_noise_summary_fails(tmp_path):
    text = (ROOT / "tests" / "cases" / "summary.raw").read_text()
    (tmp_path / "cut.raw").write_text(text[: text.rindex("\t3.0e-06")])
    with pytest.raises(trimmed.RunError, match="variables but"):
        trimmed.contributions(tmp_path / "cut.raw")


def test_search_takes_the_higher_code_when_it_is_nearer(tmp_path):
    # code 9 gives about 8200 Hz and code 10 about 7960 Hz
    code, _ = search(tmp_path, 58.82e-12)
    assert cutoff(9, 58.82e-12) > 8150 and abs(cutoff(10, 58.82e-12) - 8000) < 60
    assert code == 10


def test_search_step_at_a_false_operating_point_fails():
    log = "search code 7 f3db 8000 gain 3.42\nsearch code 11 f3db 8100 gain -75.4\nchosen code 7 after 2 runs\n"
    with pytest.raises(trimmed.RunError, match="code 11 has a gain of -75.4 dB"):
        trimmed.search_result(log)


def test_search_step_without_its_gain_fails():
    with pytest.raises(trimmed.RunError, match="code 7 logged no gain"):
        trimmed.search_result("search code 7 f3db 8000\nchosen code 7 after 1 runs\n")


def test_search_at_the_passband_gain_passes():
    code, steps = trimmed.search_result("search code 7 f3db 8000 gain 3.42\nchosen code 7 after 1 runs\n")
    assert code == 7 and steps == [(7, 8000.0)]
