# deliberate test bug: the Q half's load resistor (LP, Q to VDD) one grid step longer: its VDD head, contacts and pad moved 0.005 µm away from the body, the body, SalBlock, EXTBlock and implants stretched with it
# design: leaf psg_cml_dlatch
# caught by: QA pair symmetry deck (symmetry: PolyRes of pair LN/LP differs between the halves)
# test: tests/test_limits_qa.py::test_pair_one_step_fails[dlatch_lp_longer_1step]
import sys
from pathlib import Path

HERE = Path(__file__).resolve()
sys.path[:0] = [str(HERE.parents[4]), str(HERE.parents[3]), str(HERE.parents[2] / "limits_qa")]   # checkout, tests/, fixtures

import faults  # noqa: E402
import qa_edits  # noqa: E402

DL = 0.005    # µm, one grid step

faults.edit_gds(lambda cell: qa_edits.res_far_end(cell, "Q", DL))
