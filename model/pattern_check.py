#!/usr/bin/env python3
"""Pattern check of the model's slicer input"""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import measure  # noqa: E402
from byte import ByteModel, load_params  # noqa: E402
from lane import pwl_bits  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DATA_START = 3e-9


def log(message):
    print(f"pattern_check: {message}", file=sys.stderr, flush=True)


def make_deck(settings, params, byte, preset, count):
    """The pulse deck's channel and receiver at the pulse runs' bank code, driven by PRBS7 on the victim and
    the lane's patterns on the neighbours."""
    speed = "half" if byte.half else "full"
    cap = int(params["pulse"][speed]["cap"])
    values = blocks.pulse_values(settings, {"replica": {"tuned_cap": cap, "tuned_cap_half": cap}}, speed)
    unit = byte.ui * 1e-9
    victim = byte.prbs7[np.arange(count) % byte.prbs7.size]
    neighbour_a, neighbour_b = byte.neighbours[0]
    vdd = settings["vdd"]
    stop = DATA_START + count * unit
    lines = ["reset"] + [f"alter vp{bit} dc = {vdd if (preset >> bit) & 1 else 0}" for bit in (2, 1, 0)]
    lines += [f"tran 5p {stop:.4e} 0 {blocks.PULSE_STEP}", "write pattern.raw"]
    values.update(VICTIM=pwl_bits(victim, DATA_START, vdd, unit=unit),
                  NEIGHBOUR_A=pwl_bits(neighbour_a[np.arange(count) % neighbour_a.size], DATA_START, vdd, unit=unit),
                  NEIGHBOUR_B=pwl_bits(neighbour_b[np.arange(count) % neighbour_b.size], DATA_START, vdd, unit=unit),
                  STOP=f"{stop:.4e}", RUNS="\n".join(lines))
    return blocks.fill("pulse.sp", values)


def compare(raw, byte, codes):
    """Transistor and model slicer inputs at the trained sampling instants of the model's eye."""
    values, bits, edges = byte.sample_values(codes)
    offsets = np.array([byte.sample_offset(codes["dly"], 0), byte.sample_offset(codes["dly"], 1)])
    instants = (edges * byte.ui + offsets[edges % 2]) * 1e-9 + DATA_START
    differential = raw["v(outp)"] - raw["v(outn)"]
    transistors_mv = measure.sample(raw["time"], differential, instants) * 1e3
    return transistors_mv, values, bits


def main():
    parser = argparse.ArgumentParser(description="compare the model's slicer input with the transistors on PRBS7")
    parser.add_argument("--corner", required=True, help="corner of the locked limits to build the netlist at")
    parser.add_argument("--params", required=True, help="block parameters of that corner")
    parser.add_argument("--codes", required=True, help="codes.json of a training, for the preset and delay code")
    parser.add_argument("--preset", type=int, help="preset instead of the trained one")
    parser.add_argument("--half", action="store_true")
    parser.add_argument("--folder", default=str(ROOT / "build" / "pattern"))
    args = parser.parse_args()
    try:
        params = load_params(args.params)
        codes = json.loads(Path(args.codes).read_text())
        if args.preset is not None:
            codes["preset"] = args.preset
        byte = ByteModel(params, half=args.half)
        _, _, edges = byte.sample_values(codes)
        count = int(edges[-1] + abs(byte.cursor(codes["preset"], codes["dly"])) + 4)
        folder = Path(args.folder).resolve()
        settings = blocks.write_corner_files(args.corner, folder / "corner")
        log(f"corner {args.corner}, preset {codes['preset']}, dly {codes['dly']}, {count} bits of PRBS7 at "
            f"{'half' if args.half else 'full'} speed")

        def make(run_settings, results):
            return make_deck(run_settings, params, byte, int(codes["preset"]), count)

        def analyse(run_folder, text, run_settings, results):
            return measure.read_raw(run_folder / "pattern.raw")

        job = blocks.Job("pattern", make, analyse)
        raw = blocks.run_jobs([job], folder, settings, 1)["pattern"]
    except (blocks.BlockError, measure.MeasureError, OSError, ValueError) as error:
        log(f"FAILED: {error}")
        sys.exit(1)

    transistors, model, bits = compare(raw, byte, codes)
    difference = model - transistors
    eye = measure.eye_height(transistors, bits)
    model_eye = measure.eye_height(model, bits)

    # the same model without the fall correction, a linear receiver
    linear = json.loads(json.dumps(params))
    for rate in ["full", "half"]:
        linear["pulse"][rate].pop("fall_mv", None)
    _, linear_values, _ = compare(raw, ByteModel(linear, half=args.half), codes)
    print(f"eye_mv = {eye:.2f}")
    print(f"eye_model_mv = {model_eye:.2f}")
    print(f"eye_model_error_pct = {abs(model_eye - eye) / eye * 100:.2f}")
    print(f"eye_linear_mv = {measure.eye_height(linear_values, bits):.2f}")
    print(f"rms_difference_mv = {np.sqrt(np.mean(difference ** 2)):.2f}")
    print(f"ones_difference_mv = {difference[bits == 1].mean():.2f}")
    print(f"zeros_difference_mv = {difference[bits == 0].mean():.2f}")


if __name__ == "__main__":
    main()
