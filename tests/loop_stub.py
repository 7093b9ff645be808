"""The loop's command line with its candidate step replaced by a short wait, for the resume test:
python tests/loop_stub.py LOOP_FOLDER RECORD evaluate CELL --vector ..."""

import sys
import time
from pathlib import Path

from hatch_sizer.loop import evaluate, log
from hatch_sizer.loop.__main__ import main


def candidate(work, label, vector, seed=evaluate.SEED, reason=None):
    time.sleep(1.0)
    with open(RECORD, "a") as record:
        record.write(label + "\n")
    return {"step": "evaluate", "label": label, "vector": vector, "seed": seed, "worker": work.name,
            "result": "pass", "rule": None, "reason": None, "seconds": 1.0}


if __name__ == "__main__":
    log.LOOP = Path(sys.argv[1])
    RECORD = sys.argv[2]
    evaluate.candidate = candidate
    evaluate.W.prepare_parts = lambda folder: folder
    sys.exit(main(sys.argv[3:]))
