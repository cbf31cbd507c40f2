import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import convert_summary  # noqa: E402

BENCH = """convert: trims, op-amp and comparator started
trim_vco_code = 14
trim_lc_code = 8
code_minus50 = -172468
advance_p_minus50 = 13.6860
model_code_minus50 = -173448.8
code_zero = 1936
model_code_zero = 106.4
fit_model_code_zero = 3008.9
code_plus50 = 173042
model_code_plus50 = 173751.2
even_order_pct = 0.9545
"""

SIM = """convert tt_1v80_27C: code_minus50=-1.7247e+05, code_zero=1936
row code_step, met: 171106 (at least 1) at tt_1v80_27C
row convert_gain, met: -0.4616 % (at least -3, at most 3) at tt_1v80_27C
row even_order, missed: 0.9545 % (at most 0.5) at tt_1v80_27C
row tapq_settle, met: 1.5844 ns (at most 2.8) at tt_1v80_27C
Not a sign-off. Extracted netlists; runs in build/signoff/dowsa.sim.convert/spec
"""

PENDING = """dowsa:spec:ring_settle       out of reach
dowsa:spec:even_order       the three-code figure scatters by about 0.5 %
dowsa:spec:saff_*            a few decisions are wrong
cmp_delay                    comparator delay is 1.2 ns at tt
"""


def test_pending_miss_passes_and_is_named():
    lines, failed = convert_summary.summary(SIM, BENCH, PENDING, status=1)
    assert not failed
    assert any("even_order missed" in line and "dowsa:spec:even_order" in line for line in lines)
    assert "-172468, 1936 and 173042" in lines[0] and "TRIM_VCO 14 and TRIM_LC 8" in lines[0]
    assert lines[-1].startswith("convert: 3 of 4 rows met")


def test_models_codes_shown_only_when_all_three_printed():
    lines, _ = convert_summary.summary(SIM, BENCH, PENDING, status=1)
    assert lines[1] == "convert: model from the block runs: -173449, 106, 173751"
    assert not any("fitted" in line for line in lines)
    full = BENCH + "fit_model_code_minus50 = -170219.5\nfit_model_code_plus50 = 176220.3\n"
    lines, _ = convert_summary.summary(SIM, full, PENDING, status=1)
    assert lines[2] == "convert: model fitted to the DC runs: -170220, 3009, 176220"


def test_miss_off_the_list_fails_in_both_orders():
    off = PENDING.replace("dowsa:spec:even_order", "dowsa:spec:other")
    reordered = "\n".join(reversed(SIM.splitlines())) + "\n"
    for sim in (SIM, reordered):
        lines, failed = convert_summary.summary(sim, BENCH, off, status=1)
        assert failed
        assert any("even_order" in line and "not on the pending list" in line for line in lines)


def test_wildcard_key_covers_only_its_rows():
    assert convert_summary.covering(["dowsa:spec:saff_*"], "dowsa", "saff_rising") == "dowsa:spec:saff_*"
    assert convert_summary.covering(["dowsa:spec:saff_*"], "dowsa", "even_order") is None
    assert convert_summary.covering(["dowsa:spec:even_order"], "other", "even_order") is None


def test_failed_run_fails():
    # No codes printed: the bench stopped before its figures
    lines, failed = convert_summary.summary(SIM, "convert bench failed: ngspice failed\n", PENDING, status=1)
    assert failed and "no codes" in lines[0]
    # Every row met, and still a non-zero exit: a run broke
    clean = SIM.replace("row even_order, missed", "row even_order, met")
    assert convert_summary.summary(clean, BENCH, PENDING, status=0)[1] is False
    assert convert_summary.summary(clean, BENCH, PENDING, status=1)[1] is True


def test_not_measured_row_fails_unless_pending():
    broken = SIM.replace("row tapq_settle, met", "row tapq_settle, not measured")
    assert convert_summary.summary(broken, BENCH, PENDING, status=1)[1] is True
    covered = PENDING + "dowsa:spec:tapq_settle    slow SAFF decisions\n"
    assert convert_summary.summary(broken, BENCH, covered, status=1)[1] is False


def test_garbled_input_fails(tmp_path):
    with pytest.raises(ValueError):
        convert_summary.rows("signoff: CannotRun: there is no bench convert\n")
    with pytest.raises(ValueError):
        convert_summary.rows("row even_order, exploded: 1 %\n")
    sim, bench, pending = tmp_path / "sim.log", tmp_path / "command.log", tmp_path / "pending"
    sim.write_text("garbled\n")
    bench.write_text(BENCH)
    pending.write_text(PENDING)
    assert convert_summary.main([str(sim), str(bench), str(pending), "--status", "1"]) == 1
    assert convert_summary.main([str(sim), str(tmp_path / "missing.log"), str(pending)]) == 1
    sim.write_text(SIM)
    assert convert_summary.main([str(sim), str(bench), str(pending), "--status", "1"]) == 0
