"""One training of the byte logic against the byte model"""

import json
import os
import sys
from pathlib import Path

import cocotb

from closed_loop import ByteLoop

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
from byte import ByteModel  # noqa: E402

TRAIN_LIMIT = 30000


@cocotb.test()
async def training(dut):
    folder = Path(os.environ["TRAIN_FOLDER"])
    half = os.environ["TRAIN_HALF"] == "1"
    seed = int(os.environ["TRAIN_SEED"])
    byte = ByteModel(os.environ["TRAIN_PARAMS"], half=half, seed=seed, phase=int(os.environ["TRAIN_PHASE"]))
    loop = ByteLoop(dut, byte, half=half, seed=seed, log=lambda message: print(f"train: {message}", flush=True))
    await loop.reset()
    ended = await loop.train(limit=TRAIN_LIMIT)
    codes = await loop.codes()
    codes.update({"ended": bool(ended), "phase": int(os.environ["TRAIN_PHASE"]), "seed": seed,
                  "capture_errors": loop.capture_errors,
                  "capture_margin_ps": None if loop.captures == 0 else loop.min_margin_ps})
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "codes.json").write_text(json.dumps(codes, indent=1))
    if hasattr(byte, "save_trace"):
        byte.save_trace(str(folder / "trace.json"))
    print(f"train: {'half' if half else 'full'} speed, done {codes['done']}, fail {codes['fail']} "
          f"({codes['fail_name']}) after {loop.cycle} cycles", flush=True)
