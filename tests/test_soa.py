import subprocess
import sys

import pytest

from kinline import soa

TABLE = """
 VBIC: Vertical Bipolar Inter-Company Model
     device         q.x2.qnpn13g2         q.x1.qnpn13g2
      model    x2:npn13g2_nx_vbic    x1:npn13g2_nx_vbic
        vbe               0.83000              0.80000
        vbc              -0.58000              0.25000
"""

SECOND = """
     device         q.x3.qnpn13g2
      model    x3:npn13g2_nx_vbic
        vbe               0.90000
        vbc              -0.80000
"""


def test_known_table():
    points = soa.parse_show(TABLE)
    assert points["q.x2.qnpn13g2"] == [(0.83, -0.58)]
    (vce, vce_device), (vbc, vbc_device) = soa.worst(points)
    assert vce == pytest.approx(1.41)
    assert vce_device == "q.x2.qnpn13g2"
    assert vbc == pytest.approx(0.25)
    assert vbc_device == "q.x1.qnpn13g2"


@pytest.mark.parametrize("text", [TABLE + SECOND, SECOND + TABLE])
def test_worst_in_both_orders(text):
    (vce, vce_device), (vbc, vbc_device) = soa.worst(soa.parse_show(text))
    assert vce == pytest.approx(1.70)
    assert vce_device == "q.x3.qnpn13g2"
    assert vbc == pytest.approx(0.25)


def test_garbled_row_fails():
    with pytest.raises(soa.SoaError, match="unreadable vbc"):
        soa.parse_show(TABLE.replace("0.25000", "0.2x5"))


def test_short_row_fails():
    with pytest.raises(soa.SoaError, match="1 values for 2 devices"):
        soa.parse_show(TABLE.replace("-0.58000", ""))


def test_empty_log_fails():
    with pytest.raises(soa.SoaError, match="no npn13G2"):
        soa.parse_show("Note: no show table here\n")


def test_missing_log_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "kinline.soa", str(tmp_path / "run.log")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such log" in result.stderr
