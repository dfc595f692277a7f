"""Training of the byte logic in Icarus against the byte model, for other scripts"""

import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TB = ROOT / "tb"


def train(params_path, half=False, phase=0, seed=1, folder=None):
    """Run one training and return its codes, which are also written to folder/codes.json."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder or ROOT / "build" / "train" / ("half" if half else "full")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    codes_path = folder / "codes.json"
    codes_path.unlink(missing_ok=True)
    runner = get_runner("icarus")
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv")) + [str(TB / "byte_tb.sv")]
    runner.build(sources=sources, hdl_toplevel="byte_tb", build_args=["-g2012"], build_dir=folder / "sim_build",
                 always=True)
    environment = {"TRAIN_PARAMS": str(Path(params_path).resolve()), "TRAIN_HALF": "1" if half else "0",
                   "TRAIN_PHASE": str(int(phase)), "TRAIN_SEED": str(int(seed)), "TRAIN_FOLDER": str(folder),
                   "COCOTB_LOG_LEVEL": "WARNING", "GPI_LOG_LEVEL": "WARNING",
                   "PYTHONPATH": os.pathsep.join([str(TB), str(ROOT / "model"), os.environ.get("PYTHONPATH", "")])}
    runner.test(hdl_toplevel="byte_tb", test_module="train_case", build_dir=folder / "sim_build", test_dir=folder,
                extra_env=environment, results_xml=str(folder / "results.xml"))
    if not codes_path.is_file():
        raise RuntimeError(f"the training wrote no codes to {codes_path}")
    return json.loads(codes_path.read_text())


if __name__ == "__main__":
    import argparse

    parser = argparse.ArgumentParser(description="train the byte logic on the byte model")
    parser.add_argument("params")
    parser.add_argument("--half", action="store_true")
    parser.add_argument("--phase", type=int, default=0)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--folder")
    args = parser.parse_args()
    result = train(args.params, args.half, args.phase, args.seed, args.folder)
    print(json.dumps({key: result[key] for key in ["done", "fail", "fail_code", "preset", "dly", "ctle_cap"]}))
    sys.exit(0 if result["done"] and not result["fail"] else 1)
