# ------------------------------------------------------------------------------
# steps.py    CPU seconds of each model step
# ------------------------------------------------------------------------------

import contextlib
import sys
import time


def note(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


@contextlib.contextmanager
def step(name):
    """This process's CPU seconds over one step, on standard error. Decks
    that run beside it are counted by their own runs."""
    begin = time.process_time()
    note(f"{name} starts")
    yield
    note(f"{name} done, {time.process_time() - begin:.1f} CPU s")
