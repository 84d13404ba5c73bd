# ------------------------------------------------------------------------------
# train.py    Lane training from reset to ready for the lane bench
# ------------------------------------------------------------------------------

import json
import os

import cocotb

from harness import Lane
from tabrec.parameters import load
from tabrec.plant import Plant


@cocotb.test()
async def train(dut):
    """Reset to ready at 0 ppm on the deck's bits; request and answer are JSON files."""
    request = json.loads(open(os.environ["TRAIN_REQUEST"]).read())
    parameters = load(request["parameters"])
    plant = Plant(parameters, seed=1, ppm=0.0, clock_start=request["clock_start"], light=True,
                  light_at=0.0, pattern=request["victim_bits"],
                  aggressor_patterns=request["aggressor_bits"],
                  aggressor_delay=request["aggressor_delay"])
    lane = Lane(dut, plant)
    await lane.start()
    words = await lane.until_ready(request["limit_words"])

    # Code most often held over the dither
    lane.codes = []
    await lane.words(request["average_words"])
    counts = {code: lane.codes.count(code) for code in set(lane.codes)}
    code = max(sorted(counts), key=counts.get) if counts else lane.code
    status = await lane.status()
    answer = {"code": int(code), "trims": [int(trim) for trim in lane.trims],
              "locked": bool(words is not None and status and status["locked"] and not lane.unknown_cycles),
              "words": int(words if words is not None else -1)}
    open(os.environ["TRAIN_ANSWER"], "w").write(json.dumps(answer) + "\n")
