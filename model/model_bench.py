#!/usr/bin/env python3
"""Model bench"""

import contextlib
import json
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import link  # noqa: E402
import longrun  # noqa: E402
from byte import DQS, ByteModel, load_params  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SEED = 1
TRAIN_PHASE = 0
JOBS = 2


class StepError(RuntimeError):
    pass


def log(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


@contextlib.contextmanager
def output_to(path):
    """Send this process's stdout and its children's to a file, so that stdout holds only the figures."""
    sys.stdout.flush()
    saved = os.dup(1)
    with open(path, "a") as handle:
        os.dup2(handle.fileno(), 1)
        try:
            yield
        finally:
            sys.stdout.flush()
            os.dup2(saved, 1)
            os.close(saved)


def environment():
    """Corner settings in the form blocks.measure takes, and the run folder, from the sign-off command."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise StepError("missing " + ", ".join(missing))
    settings = {"corner": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"]),
                "vddq": float(os.environ.get("SIGNOFF_VDDQ") or os.environ["SIGNOFF_VDD"]),
                "temp": float(os.environ["SIGNOFF_TEMP"]), "header": os.environ["SIGNOFF_HEADER"],
                "netlist": os.environ["SIGNOFF_NETLIST"]}
    for key in ["header", "netlist"]:
        if not Path(settings[key]).is_file():
            raise StepError(f"{key} names no file: {settings[key]}")
    return settings, Path(os.environ["SIGNOFF_DIR"])


def measure_blocks(settings, folder):
    """Block parameters of this corner through the corner's netlist, written as params.json."""
    import blocks
    with output_to(Path(folder) / "blocks.log"):
        params = blocks.measure(settings, str(folder), jobs=JOBS)
    path = Path(folder) / "params.json"
    path.write_text(json.dumps(params))
    load_params(path)
    log(f"block parameters in {path}")
    return path


def train_rate(params_path, half, folder, phase=TRAIN_PHASE, seed=SEED):
    """The real logic trained in Icarus against the model; its codes, whether or not the training passed."""
    if str(ROOT / "tb") not in sys.path:
        sys.path.insert(0, str(ROOT / "tb"))
    from train import train
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()
    with output_to(folder / "train.log"):
        result = train(str(params_path), half, phase, seed, str(folder))
    if isinstance(result, dict):
        codes = result
    else:
        source = Path(result) if isinstance(result, (str, Path)) else folder / "codes.json"
        codes = json.loads(source.read_text())
    rate = "half" if half else "full"
    log(f"{rate}-speed training took {time.time() - started:.0f} s: done {codes.get('done')}, "
        f"fail {codes.get('fail')}, code {codes.get('fail_code')}")
    if codes.get("done") and not codes.get("fail"):
        missing = [key for key in ["preset", "ctle_cap", "dly", "thr", "force", "swap"] if key not in codes]
        if missing:
            raise StepError(f"{rate}-speed codes lack " + ", ".join(missing))
    return codes


def trained(codes):
    return bool(codes.get("done")) and not codes.get("fail")


def run_training(params_path, half, folder, phase=TRAIN_PHASE, seed=SEED):
    """The codes of a training that passed; a failed training stops the caller."""
    codes = train_rate(params_path, half, folder, phase, seed)
    if not trained(codes):
        raise StepError(f"{'half' if half else 'full'}-speed training failed with code {codes.get('fail_code')}")
    return codes


def prepare(settings, folder):
    """Parameters of the corner and the codes the logic trains on them at both rates, passed or failed."""
    folder = Path(folder)
    params_path = measure_blocks(settings, folder)
    params = load_params(params_path)
    codes_full = train_rate(params_path, False, folder / "train_full")
    codes_half = train_rate(params_path, True, folder / "train_half")
    return params, codes_full, codes_half


def evaluate(params, codes_full, codes_half, seed=SEED):
    """Long runs, latency, idle exit and the eye of the lane's DQ at the codes of each training that passed.
    The figures of a rate whose training failed are left out, and its failure code is given."""
    figures = {}
    errors = []
    rates = [("", "full", codes_full, False), ("_half", "half", codes_half, True)]
    for name, _, codes, _ in rates:
        figures[f"train_fail_code{name}"] = int(codes.get("fail_code", 0)) if not trained(codes) else 0

    def part(label, function, *arguments):
        """Add one part's figures; a part that raises leaves them out and is reported at the end."""
        try:
            figures.update(function(*arguments))
        except Exception as error:
            log(f"{label} FAILED: {type(error).__name__}: {error}")
            errors.append(label)

    for name, rate, codes, half in rates:
        if trained(codes):
            part(f"{rate}-speed long run", long_run_figures, params, codes, half, rate, seed)
            part(f"{rate}-speed latency and idle exit", link.report_rate, params, codes, half, name, seed)

    # threshold range of the slicer DAC, the smaller of its two ends
    figures["dac_range_mv"] = min(-params["slicer"]["dac_mv"][0], params["slicer"]["dac_mv"][-1])

    # the unrolled loop and the demux need each decision at dfe_sel's output within one UI of its clock edge
    loop = params["dfe_sel"]["delay_ps"]
    figures["loop_margin_ps"] = 625.0 - loop
    if loop > 625.0:
        log(f"the clock edge to de and do takes {loop:.0f} ps, more than one UI, so the model's unrolled loop and "
            f"demux timing do not hold at this corner")

    # eye and strobe-delay window of the lane's DQ
    for name, rate, codes, half in rates:
        if trained(codes):
            part(f"{rate}-speed eye", eye_figures, params, codes, half, name, seed)

    # the rows of a failed training have no figure
    for name, rate, codes, _ in rates:
        if not trained(codes):
            absent = [f"{rate}_errors", f"{rate}_bits", f"latency{name}_ns", f"wake{name}_ns", f"eye{name}_mv",
                      f"window{name}_ps"]
            log(f"{rate}-speed training failed with code {codes.get('fail_code')} ({codes.get('fail_name')}), "
                f"so these figures are absent: " + ", ".join(absent))
    return figures, errors


def long_run_figures(params, codes, half, rate, seed=SEED):
    """Errors and bits of the byte's long run at one rate."""
    started = time.time()
    results = longrun.long_run(params, codes, half, seed=seed)
    for row in results:
        log(f"{rate} speed DQ {row['dq']}: {row['errors']} errors in {row['bits']} bits")
    log(f"{rate} speed long runs took {time.time() - started:.1f} s; an estimate assuming "
        f"{longrun.NOISE_MV} mV rms noise and {longrun.JITTER_PS} ps rms jitter, PRBS15, seed {seed}")
    return {f"{rate}_errors": sum(row["errors"] for row in results),
            f"{rate}_bits": min(row["bits"] for row in results)}


def eye_figures(params, codes, half, name, seed=SEED):
    """Eye, strobe-delay window and the pulse record's error of the lane's DQ at one rate."""
    figures = {}
    byte = ByteModel(params, half=half, seed=seed)
    figures[f"eye{name}_mv"] = byte.eye(codes)
    figures[f"eye{name}_worst_dq_mv"] = min(byte.eye(codes, dq=dq) for dq in range(DQS))
    # delay codes either side of the trained one with an estimated error rate under 1e-12
    passing = [row["log10_ber"] < -12 for row in byte.margin_scan(codes)]
    low = high = int(codes["dly"])
    while low > 0 and passing[low - 1]:
        low -= 1
    while high < len(passing) - 1 and passing[high + 1]:
        high += 1
    window = (byte.dly_ns[high] - byte.dly_ns[low]) * 1e3 if passing[int(codes["dly"])] else 0.0
    figures[f"window{name}_ps"] = window
    figures[f"dly{name}"] = int(codes["dly"])
    figures[f"preset{name}"] = int(codes["preset"])
    figures[f"sampling{name}_ns"] = byte.sample_offset(codes["dly"])

    # the pulse record ends before the step has settled, so superposed pulses miss this much of a long run
    rate = params["pulse"]["half" if half else "full"]
    if "ones_mv" in rate and "step_end_mv" in rate:
        preset = int(codes["preset"])
        figures[f"record_dc_error{name}_mv"] = rate["step_end_mv"][preset] - (rate["ones_mv"][preset]
                                                                             - rate["level_mv"][preset])
    figures[f"cursor{name}"] = byte.cursor(codes["preset"], codes["dly"])

    # the logic resets the strobe delay to 0, so training sets DQ 0's divider phase at code 0
    moved = link.first_load_edge(params, half, 0) != link.first_load_edge(params, half, codes["dly"])
    figures[f"reset_load_moves{name}"] = int(moved)
    if moved:
        log(f"code {codes['dly']} moves the first load after the demux reset by one clkf edge against code 0, "
            f"so a lane that applies the trained code before its reset release is two bits off")
    log(f"eye{name} of DQ 0 {figures[f'eye{name}_mv']:.1f} mV at dly {codes['dly']}, preset {codes['preset']}, "
        f"codes {low} to {high} under an estimated error rate of 1e-12")
    return figures


def main():
    try:
        settings, folder = environment()
        log(f"corner {settings['corner']}")
        params, codes_full, codes_half = prepare(settings, folder)
        figures, errors = evaluate(params, codes_full, codes_half)
    except Exception as error:
        log(f"FAILED: {type(error).__name__}: {error}")
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    if errors:
        log("FAILED: " + ", ".join(errors))
        sys.exit(1)


if __name__ == "__main__":
    main()
