import cmath
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.measure import MeasureError  # noqa: E402
from sweeps.trace_cancellation import (  # noqa: E402
    CASES,
    TraceError,
    cancellation_miss_deg,
    input_resistance,
    null_estimate,
    variant,
)

CELLS = """* cells
.subckt ffrc_core VIN VSS sum pg enable
X1 a sum VSS sky130_fd_pr__res_high_po_1p41 l=7.5
X2 sum b VSS sky130_fd_pr__res_high_po_0p35 l=100
X3 rfs enable sum VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X4 nbs enable VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends ffrc_core
.subckt error_amp VIN VSS inp inn ea_out ib ramp
XM3 ea_out ramp tail tail sky130_fd_pr__pfet_01v8_lvt l=0.5 w=40
XMI1[0] gn ib VIN VIN sky130_fd_pr__pfet_01v8 l=8 w=2
+ nf=1
XMI2[0] ea_out ib VIN VIN sky130_fd_pr__pfet_01v8 l=8 w=2
XMI1B[0] gn ib VIN VIN sky130_fd_pr__pfet_01v8 l=8 w=2
.ends error_amp
"""


def test_miss_is_the_angle_off_antiphase():
    direct = 0.01 * cmath.exp(0.7j)
    for miss in (10.0, -10.0):
        feed_forward = -0.9 * direct * cmath.exp(1j * math.radians(miss))
        assert cancellation_miss_deg(direct + feed_forward, direct) == pytest.approx(miss, abs=1e-9)


def test_miss_refuses_a_missing_part():
    with pytest.raises(MeasureError):
        cancellation_miss_deg(0.01, 0.01)
    with pytest.raises(MeasureError):
        cancellation_miss_deg(float("nan"), 0.01)


def test_null_of_a_line_with_a_quadrature_residual():
    slope = 0.01 + 0.02j
    residual = 1e-3j * slope / abs(slope)
    codes = [0, 1, 2]
    transfers = [slope * (code - 3.0) + residual for code in codes]
    code, depth = null_estimate(codes, transfers)
    assert code == pytest.approx(3.0, abs=1e-9)
    assert depth == pytest.approx(1e-3, rel=1e-9)


def test_null_needs_two_codes_of_numbers():
    with pytest.raises(MeasureError):
        null_estimate([1], [0.1j])
    with pytest.raises(MeasureError):
        null_estimate([1, 2], [0.1j, "x"])


def test_input_resistance():
    assert input_resistance(1.0, 0.2, 8e-6) == pytest.approx(1e5)
    for garbled in ((0.2, 1.0, 8e-6), (1.0, 0.2, 0.0), (1.0, 0.2, 8e-6j), ("1", 0.2, 8e-6)):
        with pytest.raises(MeasureError):
            input_resistance(*garbled)


def test_variants_edit_only_their_cell():
    plain = variant(CELLS, CASES["as_is"][1])
    assert "X1 a ff_meter VSS" in plain and "rtrace ff_trace sum 1m" in plain

    shorted = variant(CELLS, CASES["switches"][1])
    assert "rshort_X3 rfs sum 1m" in shorted and "rshort_X4 nbs VSS 1m" in shorted
    assert "enable sum VSS sky130" not in shorted

    sources = variant(CELLS, CASES["shift_sources"][1])
    assert "XMI1[0]" not in sources and "XMI2[0]" not in sources and "XMI1B[0]" in sources
    assert "ishift_gn VIN gn dc 2u" in sources and "ishift_out VIN ea_out dc 2u" in sources
    assert "XM3 ea_out" in sources


def test_variant_fails_on_a_part_that_is_not_there():
    with pytest.raises(TraceError):
        variant(CELLS, CASES["clamp"][1])
    with pytest.raises(TraceError):
        variant(CELLS.replace("X1 a sum", "X1 a other"), [])
