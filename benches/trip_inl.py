"""Post script of the trip bench: endpoint INL of the nine trip errors."""

import os
import sys
from pathlib import Path

from menwil import analysis

POINTS = 9

log = Path(os.environ["SIGNOFF_DIR"], "run.log")
try:
    errors = analysis.indexed(analysis.figures(log.read_text(), "trip_error_"), "trip_error_{}_lsb")
    if len(errors) != POINTS:
        raise analysis.MeasurementError(f"{len(errors)} trip errors in {log}, not {POINTS}")
    print(f"inl_lsb = {analysis.endpoint_inl(errors):.6g}")
except (OSError, analysis.MeasurementError) as error:
    print(f"trip_inl: {error}", file=sys.stderr)
    sys.exit(1)
