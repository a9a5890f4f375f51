# ==============================================================================
# test_closed_loop_agreement.py   Table of the closed-loop method against the probe
# ==============================================================================

import os

import pytest

from scripts import closed_loop_agreement as agreement
from scripts.closed_loop_agreement import AgreementError, LEVELS, LOADS


def loop_log(figures):
    lines = []
    for level, (pm, fc) in zip(LEVELS, figures):
        lines += [f"in_v = {level}", f"pm_deg = {pm:.2f}", "gm_db = 20.00", f"gbw_mhz = {fc:.4f}",
                  "dc_gain_db = 100.00", "f180_mhz = 30"]
    return lines


def closed_log(figures):
    lines = []
    for level, (pm, fc) in zip(LEVELS, figures):
        lines += [f"in_v = {level}", f"pm_deg = {pm:.2f}", f"gbw_mhz = {fc:.4f}",
                  f"note: |L| at 0.001 Hz reads 90.0 dB at in = {level} V"]
    return lines


def write_log(folder, bench, corner, load, lines):
    path = agreement.post_log(str(folder), bench, corner, load)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def write_corner(folder, corner, tian, closed):
    for load in LOADS:
        write_log(folder, "loop", corner, load, loop_log(tian[load]))
        write_log(folder, "closed_loop", corner, load, closed_log(closed[load]))


TIAN = {"20p":  [(70.0, 4.0), (71.0, 4.2), (72.0, 4.4)],
        "150p": [(60.0, 3.5), (61.0, 3.7), (62.0, 3.9)]}


# ------------------------------------------------------------------------------
# Leads and errors
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("leads", [(0.5, 0.9), (0.9, 0.5)])
def test_lead_is_closed_minus_probe(tmp_path, leads):
    closed = {load: [(pm + lead, fc * 1.002) for pm, fc in TIAN[load]]
              for load, lead in zip(LOADS, leads)}
    write_corner(tmp_path, "tt", TIAN, closed)

    rows = agreement.agreement(str(tmp_path), ["tt"])

    assert len(rows) == 6
    for row, lead in zip(rows, [leads[0]] * 3 + [leads[1]] * 3):
        assert row["pm_lead"] == pytest.approx(lead, abs=1e-6)
        assert row["fc_error"] == pytest.approx(0.2, abs=0.01)
        assert row["inside"]
    summary = agreement.table(rows)[-2]
    assert summary.startswith("pm lead from +0.50 deg to +0.90 deg")


def test_a_lead_outside_the_band_is_marked(tmp_path):
    closed = {load: [(pm + 0.6, fc) for pm, fc in TIAN[load]] for load in LOADS}
    closed["150p"][1] = (TIAN["150p"][1][0] - 0.6, TIAN["150p"][1][1])
    write_corner(tmp_path, "ss_hot", TIAN, closed)

    lines = agreement.table(agreement.agreement(str(tmp_path), ["ss_hot"]))

    marked = [line for line in lines if line.endswith("outside")]
    assert len(marked) == 1
    assert marked[0].split()[:3] == ["ss_hot", "150p", "0.45"]
    assert "-0.60" in marked[0]
    assert lines[-1] == "outside 0.3 deg to 1.0 deg: 1 of 6"


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_a_missing_run_fails(tmp_path, capsys):
    write_corner(tmp_path, "tt", TIAN, TIAN)
    os.remove(agreement.post_log(str(tmp_path), "closed_loop", "tt", "150p"))
    assert agreement.main(["closed_loop_agreement", str(tmp_path), "tt"]) == 1
    assert "closed_loop/tt_cload_150p/post.log" in capsys.readouterr().err


def test_a_missing_corner_fails(tmp_path):
    write_corner(tmp_path, "tt", TIAN, TIAN)
    with pytest.raises(AgreementError):
        agreement.agreement(str(tmp_path), ["tt", "ff_hot"])


def test_a_garbled_line_fails(tmp_path):
    lines = loop_log(TIAN["20p"])
    lines[5] = "pm_deg = 6x.1"
    path = write_log(tmp_path, "loop", "tt", "20p", lines)
    with pytest.raises(AgreementError, match="not numeric"):
        agreement.read_figures(path)


def test_a_missing_level_fails(tmp_path):
    path = write_log(tmp_path, "closed_loop", "tt", "20p", closed_log(TIAN["20p"])[:8])
    with pytest.raises(AgreementError, match="levels"):
        agreement.read_figures(path)


def test_a_level_without_its_margin_fails(tmp_path):
    lines = [line for line in closed_log(TIAN["20p"]) if line != "pm_deg = 71.00"]
    path = write_log(tmp_path, "closed_loop", "tt", "20p", lines)
    with pytest.raises(AgreementError, match="no pm_deg"):
        agreement.read_figures(path)
