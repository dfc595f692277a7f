"""Cases of the byte logic closed around the byte model"""

import json
import math
import os
import sys
import time
import traceback
from pathlib import Path

import cocotb
import numpy as np

from closed_loop import (CONTROL, DQS, FAILURES, HALF, IDLE, LOCKS, MARGIN_PS, RECAPTURE, SETTLE,
                         SETTLE_HALF_RESET, SETTLE_RESET, START, STATUS, STEPS, TIMEOUT, ByteLoop, field)

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
from byte import LOCK_SHIFT_PER_MV, SLICERS, TARGET_RC_NS, ByteModel, load_params  # noqa: E402

PARAMS = load_params(os.environ["LOGIC_PARAMS"])
PARAMS_FAST = load_params(os.environ["LOGIC_PARAMS_FAST"])
RESULTS = Path(os.environ["LOGIC_RESULTS"])
SEED = 1
TRAIN_LIMIT = 30000
TIE_DECISIONS = 16


def log(message):
    print(f"logic: {message}", flush=True)


def record(name, passed, detail, started, loop=None):
    """Write one case's verdict for the bench script."""
    result = {"case": name, "passed": bool(passed), "detail": detail, "seconds": round(time.time() - started, 1)}
    if loop is not None:
        result["cycles"] = loop.cycle
    RESULTS.mkdir(parents=True, exist_ok=True)
    (RESULTS / f"{name}.json").write_text(json.dumps(result, indent=1))
    log(f"{name}: {'pass' if passed else 'FAIL'}: {detail}")


async def guarded(name, body):
    """Run a case; an exception is a failure of that case, never of the bench."""
    started = time.time()
    log(f"{name}: start")
    try:
        await body(started)
    except Exception as error:
        traceback.print_exc()
        record(name, False, f"raised {type(error).__name__}: {error}", started)


def training_verdict(loop, codes, ended):
    """Problems of a training that should have passed."""
    problems = []
    if not ended:
        problems.append("no done flag within the cycle limit")
    if codes["fail"]:
        problems.append(f"failure code {codes['fail_code']} ({codes['fail_name']}) at step {codes['step']}, "
                        f"DQs {codes['fail_dq']:#04x}")
    if loop.capture_errors:
        problems.append(f"{loop.capture_errors} captures inside a word change")
    if loop.min_margin_ps < MARGIN_PS:
        problems.append(f"capture {loop.min_margin_ps} ps from a word change")
    return problems


async def check_traffic(loop, cycles, expected=None):
    """Words in traffic: error-free, every DQ on the same DRAM word in each cycle, words in order."""
    counts = {"words": 0, "errors": 0, "split": 0, "misaligned": 0, "order": 0, "invalid": 0}
    previous = None
    for _ in range(cycles):
        await loop.step()
        if not loop.state["rx_valid"] or loop.captured is None:
            counts["invalid"] += 1
            previous = None
            continue
        firsts = {first for _, first in loop.captured}
        if len(firsts) != 1 or None in firsts:
            counts["split"] += 1
            previous = None
            continue
        first = firsts.pop()
        if first < 0 or first % 16:
            counts["misaligned"] += 1
        if previous is not None and first != previous + 16:
            counts["order"] += 1
        previous = first
        for got, _ in loop.captured:
            counts["words"] += 1
            want = loop.byte.sent_word(first) if expected is None else expected(first)
            if first < 0 or got != want:
                counts["errors"] += 1
    return counts


def traffic_problems(counts, minimum):
    problems = [f"{counts[key]} {key}" for key in ["errors", "split", "misaligned", "order"] if counts[key]]
    if counts["words"] < minimum:
        problems.append(f"only {counts['words']} words compared")
    return problems


async def snapshot(loop):
    """Every code the logic drives, and the trained codes of its registers."""
    codes = await loop.codes()
    keep = ["preset", "ctle_cap", "tune_cap", "dly", "thr", "force", "swap", "capture", "residual_steps", "window"]
    return {key: codes[key] for key in keep}


def byte_period(half):
    return 20.0 if half else 10.0


def model(half=False, **changes):
    return ByteModel(PARAMS, half=half, seed=SEED, phase=0, **changes)


def step_watch(loop):
    """Record the cycle at which each training step begins."""
    step = STEPS.get(loop.state["step"], "unknown")
    if not loop.step_starts or loop.step_starts[-1][0] != step:
        loop.step_starts.append((step, loop.cycle))


def step_lengths(loop):
    starts = loop.step_starts
    return {step: end - begin for (step, begin), (_, end) in zip(starts, starts[1:])}


async def trained_loop(dut, half=False, byte=None, observers=(), **options):
    byte = byte or model(half)
    loop = ByteLoop(dut, byte, half=half, seed=SEED, log=log, **options)
    loop.step_starts = []
    loop.observers += [step_watch, *observers]
    await loop.reset()
    ended = await loop.train(limit=TRAIN_LIMIT)
    codes = await loop.codes()
    log(f"training ended after {loop.cycle} cycles: done {codes['done']}, fail {codes['fail']} "
        f"({codes['fail_name']}), preset {codes['preset']}, dly {codes['dly']}, ctle {codes['ctle_cap']}, "
        f"{codes['capture']} capture; steps {step_lengths(loop)}")
    return loop, codes, ended


# Full speed, then idle and the tie of the capture edges on the same byte

@cocotb.test()
async def full_speed(dut):
    state = {}

    async def training(started):
        loop, codes, ended = await trained_loop(dut)
        state["loop"] = loop
        problems = training_verdict(loop, codes, ended)
        counts = await check_traffic(loop, 64)
        problems += traffic_problems(counts, 64 * DQS)
        (RESULTS / "codes_full.json").write_text(json.dumps(codes, indent=1))
        state["trained"] = bool(codes["done"] and not codes["fail"])
        record("full_speed_training", not problems, "; ".join(problems) or
               f"error-free: {counts['words']} words, {loop.cycle} cycles, margin {loop.min_margin_ps} ps",
               started, loop)

    await guarded("full_speed_training", training)
    if "loop" not in state:
        return
    loop = state["loop"]

    async def idle(started):
        # program the bias settling from the model's wake time, one more than the reset value at least
        before = await snapshot(loop)
        settle = max(4, math.ceil(PARAMS["bias"]["wake_ns"] / byte_period(loop.half)))
        loop.write(SETTLE, SETTLE_HALF_RESET << 8 | settle)
        loop.write(CONTROL, IDLE)
        problems = []
        entered = await loop.run_until(lambda l: not l.controls["clk_en"] and not l.controls["bias_en"], 16)
        if not entered:
            problems.append("clk_en and bias_en not both low after the request")
        for _ in range(20):
            await loop.step()
            if loop.state["rx_valid"] or loop.controls["clk_en"] or loop.controls["bias_en"]:
                problems.append(f"activity in idle at cycle {loop.cycle}")
                break
        inside = await snapshot(loop)
        if inside != before:
            problems.append("codes changed on idle entry")

        # leave idle and count the cycles of the exit
        loop.write(CONTROL, 0)
        await loop.step()
        written = loop.cycle
        events = {}
        for _ in range(40):
            await loop.step()
            for name, value in [("bias", loop.controls["bias_en"]), ("clock", loop.controls["clk_en"]),
                                ("valid", loop.state["rx_valid"])]:
                if value and name not in events:
                    events[name] = loop.cycle - written
            if "valid" in events:
                words = loop.captured or []
                firsts = {first_bit for _, first_bit in words}
                if (len(firsts) != 1 or None in firsts or min(firsts) < 0
                        or any(got != loop.byte.sent_word(first_bit) for got, first_bit in words)):
                    problems.append("the first valid word after the exit is not the sent word on every DQ")
                break
        if set(events) != {"bias", "clock", "valid"}:
            problems.append(f"exit incomplete: {events}")
        elif events["clock"] - events["bias"] != settle:
            problems.append(f"clk_en {events['clock'] - events['bias']} cycles after bias_en, {settle} written")
        after = await snapshot(loop)
        if after != before:
            problems.append("codes changed over idle")
        counts = await check_traffic(loop, 64)
        problems += traffic_problems(counts, 64 * DQS)
        loop.write(SETTLE, SETTLE_HALF_RESET << 8 | SETTLE_RESET)
        record("idle", not problems, "; ".join(problems) or
               f"codes and alignment kept, SETTLE {settle}, exit: bias_en {events['bias']}, clk_en "
               f"{events['clock']}, rx_valid {events['valid']} cycles after the write edge, the first valid word and "
               f"{counts['words']} more words error-free",
               started, loop)

    async def idle_mode(started):
        # Give each mode its own count, change the mode while idle, and check that each exit waits the count
        # of the mode it leaves idle in
        counts_written = {"half": 7, "full": 5}
        loop.write(SETTLE, counts_written["half"] << 8 | counts_written["full"])
        problems = []
        waits = {}
        for mode, before, after in (("half", 0, HALF), ("full", HALF, 0)):
            loop.write(CONTROL, IDLE | before)
            entered = await loop.run_until(lambda l: not l.controls["clk_en"] and not l.controls["bias_en"], 16)
            if not entered:
                problems.append(f"clk_en and bias_en not both low before the {mode}-speed exit")
                break
            await loop.run(4)
            loop.write(CONTROL, IDLE | after)
            await loop.run(4)
            if loop.controls["clk_en"] or loop.controls["bias_en"]:
                problems.append(f"the mode change woke the byte before the {mode}-speed exit")
            loop.write(CONTROL, after)
            edges = {}
            for _ in range(40):
                await loop.step()
                for name in ("bias_en", "clk_en"):
                    if loop.controls[name] and name not in edges:
                        edges[name] = loop.cycle
                if "clk_en" in edges:
                    break
            if set(edges) != {"bias_en", "clk_en"}:
                problems.append(f"{mode}-speed exit incomplete: {edges}")
                break
            waits[mode] = edges["clk_en"] - edges["bias_en"]
        if waits != counts_written:
            problems.append(f"clk_en after bias_en: {waits} cycles, {counts_written} written")
        loop.write(SETTLE, SETTLE_HALF_RESET << 8 | SETTLE_RESET)
        if not await loop.run_until(lambda l: l.state["rx_valid"], 16):
            problems.append("rx_valid not high after the full-speed exit")
        counts = await check_traffic(loop, 64)
        problems += traffic_problems(counts, 64 * DQS)
        record("idle_mode_change", not problems, "; ".join(problems) or
               f"half-speed exit after a change to half speed in idle waited {waits.get('half')} cycles, "
               f"full-speed exit after a change back waited {waits.get('full')}, then {counts['words']} words "
               f"error-free", started, loop)

    async def tie(started):
        # Step the word clock so that wclk_q rises exactly half a period after the rising edge, and
        # wclk_rx about a quarter period, where the quarter read at the rising edge flips from the first
        # to the second and the rising and the falling capture register a word one cycle apart. The
        # dither then splits the tie per DQ.
        period_ps = loop.period_ps
        current = int(round(loop.words[0].wclk_q_ns * 1000)) % period_ps
        loop.phase_step((current - period_ps // 2) % period_ps)
        loop.dither_ps = 1
        await loop.run(2)

        # Decide the edge at the new phase; captures before that are not the logic's doing
        loop.write(CONTROL, RECAPTURE)
        await loop.run_until(lambda l: not l.state["rx_valid"], 8)
        await loop.run_until(lambda l: l.state["rx_valid"], 16)
        loop.capture_errors = 0
        loop.min_margin_ps = float("inf")

        # send known words that are not PRBS7 from a DRAM word boundary eight words ahead on
        await loop.run_until(lambda l: l.captured is not None and l.captured[0][1] is not None, 16)
        first_known = loop.captured[0][1] + 16 * 8
        loop.byte.sent_bits(first_known - 1)
        pattern = np.random.default_rng(7).integers(0, 2, 127).astype(np.int8)
        loop.byte.prbs7 = pattern
        known_words = [0]

        def known(first):
            if first < first_known:
                return loop.byte.sent_word(first)
            known_words[0] += 1
            return sum(int(pattern[(first + i) % 127]) << i for i in range(16))

        problems = []
        edges = set()
        split_decisions = 0
        total = {"words": 0, "errors": 0, "split": 0, "misaligned": 0, "order": 0, "invalid": 0}
        for _ in range(TIE_DECISIONS):
            loop.write(CONTROL, RECAPTURE)
            await loop.run_until(lambda l: not l.state["rx_valid"], 8)
            await loop.run_until(lambda l: l.state["rx_valid"], 16)
            quarters = (await loop.codes())["quarters"]
            if len(set(quarters)) > 1:
                split_decisions += 1
            edges.add(loop.capture_falling)
            counts = await check_traffic(loop, 6, known)
            for key in total:
                total[key] += counts[key]
        loop.dither_ps = 0
        problems += traffic_problems(total, TIE_DECISIONS * 4 * DQS)
        if edges != {0, 1}:
            problems.append(f"only the {'falling' if 1 in edges else 'rising'} edge was chosen at the tie")
        if split_decisions == 0:
            problems.append("the DQs never disagreed at the tie")
        if known_words[0] == 0:
            problems.append("no known word reached the check")
        if loop.capture_errors or loop.min_margin_ps < MARGIN_PS:
            problems.append(f"{loop.capture_errors} capture errors, margin {loop.min_margin_ps} ps")
        record("byte_word_tie", not problems, "; ".join(problems) or
               f"{TIE_DECISIONS} decisions at the tie, both edges chosen, DQs split in {split_decisions}, "
               f"{total['words']} words in order and in one cycle across the byte, {known_words[0]} of them "
               f"known non-PRBS words", started, loop)

    async def ctle(started):
        changes = loop.ctle_changes
        problems = []
        if loop.ctle_violations:
            problems.append(f"{loop.ctle_violations} changes in traffic: {changes}")
        if not any(reason == "tuning end" for *_, reason in changes):
            problems.append("no load at the end of tuning")
        record("ctle_register", not problems, "; ".join(problems) or
               f"changes {[(cycle, old, new, reason) for cycle, old, new, reason in changes]}, none in traffic",
               started, loop)

    # idle and the tie need a trained byte
    for case, body in (("idle", idle), ("idle_mode_change", idle_mode), ("byte_word_tie", tie)):
        if state.get("trained"):
            await guarded(case, body)
        else:
            record(case, False, "not run, because the full-speed training failed", time.time(), loop)
    await guarded("ctle_register", ctle)


@cocotb.test()
async def half_speed(dut):
    async def body(started):
        loop, codes, ended = await trained_loop(dut, half=True)
        problems = training_verdict(loop, codes, ended)
        counts = await check_traffic(loop, 64)
        problems += traffic_problems(counts, 64 * DQS)
        if loop.ctle_violations:
            problems.append(f"{loop.ctle_violations} CTLE code changes in traffic")
        (RESULTS / "codes_half.json").write_text(json.dumps(codes, indent=1))
        record("half_speed_training", not problems, "; ".join(problems) or
               f"error-free: {counts['words']} words, {loop.cycle} cycles, margin {loop.min_margin_ps} ps",
               started, loop)

    await guarded("half_speed_training", body)


@cocotb.test()
async def delay_sweep(dut):
    async def body(started):
        # Place the word clock so that the grouped loads sit late in the first quarter, and stretch
        # the strobe delay table twice, so that the delay search carries every load from the
        # rising-edge quarter into the falling-edge one.
        eighth = byte_period(False) / 8
        probe = model()
        controls = {"preset": 0, "ctle_cap": probe.tuned_cap, "half": False, "dly": 0, "thr": [[0] * 4] * DQS,
                    "force": 0, "slip": [False] * DQS, "swap": [False] * DQS, "clk_en": True, "bias_en": True,
                    "pattern": 0}
        for _ in range(6):
            words = probe.cycle(controls)
        grid = words[0].wclk_rx_ns % eighth
        shift = (grid - 0.92 * eighth) % eighth
        byte = model(wclk_rise_ns=2.5 + shift)
        byte.dly_ns = byte.dly_ns * 2.0
        loop, codes, ended = await trained_loop(dut, byte=byte)
        problems = training_verdict(loop, codes, ended)
        in_search = [change for change in loop.edge_changes if STEPS.get(change[2]) in ("delay", "recentre")]
        if not in_search:
            problems.append("the capture edge never changed during a delay search")
        counts = await check_traffic(loop, 32)
        problems += traffic_problems(counts, 32 * DQS)
        record("delay_sweep", not problems, "; ".join(problems) or
               f"{len(in_search)} edge changes while the delay was searched (first at code {in_search[0][1]}), "
               f"no capture inside a word change, margin {loop.min_margin_ps} ps, window {codes['window']}, "
               f"error-free after training", started, loop)

    await guarded("delay_sweep", body)


# Slicer offset taken up by the threshold trim, slicer by slicer

TRIM_OFFSET_MV = 40.0
FAST_OFFSET_SIGMA_MV = 26.6
FAST_OFFSET_SEED = 2466
FAST_LOW_OFFSET_MV = -72.0
TRIM_LIMIT_MV = 5.0
UNKNOWN_RESIDUAL = 127
EYE_BITS = 1016


def conditioned_edges(byte, preset, dly, dq):
    """Highest zero and lowest one of each slicer's own conditioned eye, mV: the p slicers on bits after a
    one, the n slicers on bits after a zero."""
    values, bits, edges = byte.sample_values({"preset": preset, "dly": dly}, dq, count=EYE_BITS)
    previous, values, bits, edges = bits[:-1], values[1:], bits[1:], edges[1:]
    eyes = []
    for slicer in range(len(SLICERS)):
        chosen = (edges % 2 == slicer // 2) & (previous == (1 - slicer % 2))
        eyes.append((values[chosen & (bits == 0)].max(), values[chosen & (bits == 1)].min()))
    return eyes


def dac_code(byte, threshold_mv):
    """Fractional DAC code of a threshold, through the model's DAC table."""
    codes = np.arange(-127, 128)
    return float(np.interp(threshold_mv, [byte.dac(code) for code in codes], codes))


def searched_codes(searched):
    """Observer that records the preset and delay of the threshold searches."""
    def watch(loop):
        if STEPS.get(loop.state["step"]) in ("threshold_p", "threshold_n"):
            searched[STEPS[loop.state["step"]]] = (loop.controls["preset"], loop.controls["dly"])
    return watch


def trim_problems(byte, codes, searched):
    """Thresholds that miss the middle of their own slicer's conditioned eye, with the worst error in mV and the
    error of every slicer. A threshold must lie within 5 mV and within its residual register of its middle,
    and a register that reads unknown is a miss."""
    problems = []
    if set(searched) != {"threshold_p", "threshold_n"} or len(set(searched.values())) != 1:
        return [f"threshold searches at {searched}"], 0.0, []
    worst = 0.0
    errors = []
    preset, dly = searched["threshold_p"]
    for dq in range(DQS):
        eyes = conditioned_edges(byte, preset, dly, dq)
        row = []
        for slicer, name in enumerate(SLICERS):
            code = codes["thr"][dq][slicer]
            offset = byte.offsets_mv[dq][slicer]
            low, high = eyes[slicer]
            error = byte.dac(code) + offset - (low + high) / 2.0
            middle_code = (dac_code(byte, low - offset) + dac_code(byte, high - offset)) / 2.0
            register = codes["residual_steps"][dq][slicer]
            worst = max(worst, abs(error))
            row.append(round(float(error), 1))
            if register == UNKNOWN_RESIDUAL:
                problems.append(f"DQ{dq} {name}: code {code}, residual register unknown")
            elif abs(code - middle_code) > register:
                problems.append(f"DQ{dq} {name}: code {code} is {code - middle_code:+.2f} steps from its "
                                f"eye's middle, the residual register says {register}")
            if abs(error) > TRIM_LIMIT_MV:
                problems.append(f"DQ{dq} {name}: code {code} is {error:+.1f} mV from its eye's middle")
        errors.append(row)
    return problems, worst, errors


def silence_neighbours(byte):
    """Zero the crosstalk, so that the slicer input repeats with PRBS7 and each probe's words hold every
    sample of the eye; the middle is then exact, where crosstalk moves the eye's edges by a few mV."""
    byte.xtalk_a = [np.zeros_like(row) for row in byte.xtalk_a]
    byte.xtalk_b = [np.zeros_like(row) for row in byte.xtalk_b]


async def trimmed_loop(dut, byte):
    """Train with the neighbours silent, and check every threshold against its own eye."""
    silence_neighbours(byte)
    searched = {}
    loop, codes, ended = await trained_loop(dut, byte=byte, observers=[searched_codes(searched)])
    problems = training_verdict(loop, codes, ended)
    worst, errors = 0.0, []
    if not problems:
        found, worst, errors = trim_problems(byte, codes, searched)
        problems += found
    return loop, codes, searched, problems, worst, errors


@cocotb.test()
async def offset_trim(dut):
    async def body(started):
        # Put +40 mV on the even_plus slicer of every DQ. Each trained threshold, with its slicer's offset,
        # must sit in the middle of that slicer's own conditioned eye at the preset and delay of the threshold
        # search.
        byte = model()
        byte.offsets_mv[:, 0] += TRIM_OFFSET_MV
        loop, codes, searched, problems, worst, errors = await trimmed_loop(dut, byte)
        log(f"offset_trim: searched at {searched}, codes {codes['thr']}, threshold errors in mV, slicers "
            f"{', '.join(SLICERS)}: {errors}")
        record("offset_trim", not problems, "; ".join(problems) or
               f"even_plus codes {[row[0] for row in codes['thr']]}, odd_plus {[row[2] for row in codes['thr']]}, "
               f"worst {worst:.2f} mV from the middle of its own eye, residual registers "
               f"{sorted({r for row in codes['residual_steps'] for r in row})} steps", started, loop)

    await guarded("offset_trim", body)


@cocotb.test()
async def offset_trim_fast(dut):
    async def body(started):
        # Train on the fast corner's blocks with slicer offsets of the transistors' mismatch spread, one p and
        # one n slicer at the low end of it. The fast eye reaches furthest above VREF, so a search that runs
        # into the top of the DAC range leaves part of an offset in place.
        byte = ByteModel(PARAMS_FAST, seed=SEED, phase=0)
        spread = np.random.default_rng(FAST_OFFSET_SEED)
        byte.offsets_mv = spread.normal(0.0, FAST_OFFSET_SIGMA_MV, byte.offsets_mv.shape)
        byte.offsets_mv[1, SLICERS.index("even_plus")] = FAST_LOW_OFFSET_MV
        byte.offsets_mv[2, SLICERS.index("odd_minus")] = FAST_LOW_OFFSET_MV
        loop, codes, searched, problems, worst, errors = await trimmed_loop(dut, byte)
        log(f"offset_trim_fast: searched at {searched}, codes {codes['thr']}, offsets "
            f"{np.round(byte.offsets_mv, 1).tolist()}, threshold errors in mV: {errors}")
        record("offset_trim_fast", not problems, "; ".join(problems) or
               f"worst {worst:.2f} mV from the middle of its own eye, "
               f"residual registers {sorted({r for row in codes['residual_steps'] for r in row})} steps",
               started, loop)

    await guarded("offset_trim_fast", body)


# Calibrations that cannot succeed

async def expect_failure(dut, name, started, code, byte=None, replica=None, setup=None, dq=None):
    byte = byte or model()
    loop = ByteLoop(dut, byte, seed=SEED, log=log)
    if replica is not None:
        loop.replica = replica
    await loop.reset()
    if setup is not None:
        setup(loop)
    ended = await loop.train(limit=TRAIN_LIMIT)
    codes = await loop.codes()
    problems = []
    if not ended:
        problems.append("no done flag within the cycle limit (hang)")
    if not codes["fail"] or codes["fail_code"] != code:
        problems.append(f"ended with fail {codes['fail']}, code {codes['fail_code']} ({codes['fail_name']}), "
                        f"{FAILURES[code]} expected")
    if dq is not None and codes["fail_dq"] != dq:
        problems.append(f"failing DQs {codes['fail_dq']:#04x}, {dq:#04x} expected")
    record(name, not problems, "; ".join(problems) or
           f"{FAILURES[code]} at step {codes['step']} after {loop.cycle} cycles, DQs {codes['fail_dq']:#04x}, "
           f"replica locks {codes['rise_code']} and {codes['fall_code']}", started, loop)
    return codes


@cocotb.test()
async def tune_end(dut):
    async def body(started):
        # a replica too fast for every bank code asks for more capacitance at every code
        await expect_failure(dut, "tune_end", started, 1, replica=lambda code: (1, 1))

    await guarded("tune_end", body)


@cocotb.test()
async def stuck_comparator(dut):
    async def body(started):
        byte = model()
        # the low-half comparator stuck at zero
        await expect_failure(dut, "stuck_comparator", started, 1, byte=byte,
                             replica=lambda code: (byte.replica(code)[0], 0))

    await guarded("stuck_comparator", body)


# Word clock duty at the input limit, and the replica comparators' offset sigma over 16 mismatch samples
DUTY = 0.505
OFFSET_SIGMA_MV = 6.08


@cocotb.test()
async def tune_spread_fast_end(dut):
    async def body(started):
        # Scale the bank so that the locks fall at code 24, the fast end, where a code is 2.5 % of RC. Each
        # lock moves 2 % at 50.5 % duty, so the locks lie 4.0 % apart, and the two comparators' offsets sit
        # three sigma of their difference apart in the direction that adds to it: 7.5 % in all.
        byte = model()
        target = TARGET_RC_NS[False]
        scale = target / byte.rc_ns[24]
        split = 4.0 * (DUTY - 0.5)
        offset = 3.0 * OFFSET_SIGMA_MV * math.sqrt(2.0) / 2.0
        rise_target = target * (1.0 + split) * (1.0 + LOCK_SHIFT_PER_MV * offset)
        fall_target = target * (1.0 - split) * (1.0 - LOCK_SHIFT_PER_MV * offset)

        def replica(code):
            rc = byte.rc_ns[code] * scale
            return int(rc < rise_target), int(rc < fall_target)

        loop = ByteLoop(dut, byte, seed=SEED, log=log)
        loop.replica = replica
        await loop.reset()
        loop.write(CONTROL, START)
        problems = []
        if not await loop.run_until(lambda l: l.state["busy"], 64):
            problems.append("the training did not start")
        tuned = await loop.run_until(lambda l: l.state["step"] != 1 or l.state["done"], 4000)
        status = await loop.read(STATUS)
        locks = await loop.read(LOCKS)
        rise, fall = field(locks, 5, 0), field(locks, 5, 8)
        if not tuned:
            problems.append("the tuning did not end")
        if field(status, 1, 1) and field(status, 4, 8) in (1, 2):
            problems.append(f"tuning failed with code {field(status, 4, 8)} ({FAILURES[field(status, 4, 8)]})")
        if not 22 <= (rise + fall) / 2 <= 26:
            problems.append(f"locks {rise} and {fall} are not at the fast end")
        if abs(rise - fall) < 3:
            problems.append(f"locks {rise} and {fall} are less than three codes apart, short of the old limit")
        record("tune_spread_fast_end", not problems, "; ".join(problems) or
               f"locks {rise} and {fall}, {abs(rise - fall)} codes apart at 50.5 % duty and offsets of "
               f"{offset:.1f} mV either way, no tuning failure", started, loop)

    await guarded("tune_spread_fast_end", body)


@cocotb.test()
async def no_eye(dut):
    async def body(started):
        # DQ3's four slicers sit 1 V above the signal, so it decides zero at every delay and preset
        byte = model()
        byte.offsets_mv[3, :] += 1000.0
        await expect_failure(dut, "no_eye", started, 4, byte=byte, dq=0x08)

    await guarded("no_eye", body)


@cocotb.test()
async def timeout(dut):
    async def body(started):
        # a step limit of 128 word clocks, shorter than the delay search
        await expect_failure(dut, "timeout", started, 9, setup=lambda loop: loop.write(TIMEOUT, 2))

    await guarded("timeout", body)

