# ------------------------------------------------------------------------------
# record.py    Case results and unknown-bit checks of the logic bench
# ------------------------------------------------------------------------------

import json
import os


def record(case, passed, detail):
    """Append one case result to the file the runner reads."""
    line = json.dumps({"case": case, "passed": bool(passed), "detail": detail})
    with open(os.environ["LOGIC_RESULTS"], "a") as results:
        results.write(line + "\n")


def unknown_outputs(handles):
    """Names of the outputs that hold an X or Z bit."""
    return [name for name, handle in handles.items() if not handle.value.is_resolvable]
