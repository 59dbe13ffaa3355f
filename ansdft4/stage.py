"""Post script of the stage testbench: wake-up, frame error, bin isolation and power."""

import os
import sys

import numpy as np

from . import stimulus
from .measure import OUTPUTS, MeasureError, frame_error_pct, ideal_outputs, isolation_db, rising_edges, sample, wake_ns
from .record import read_columns, run_folder, run_post

SAMPLE_DELAY_NS = 35.0
SETTLED_FRAMES = 4
SETTLED_AGREEMENT = 0.0005
FULL_RANGE_X0 = 2 * stimulus.FULL_RANGE


def frames_of(record, vdd):
    """Every frame the sequencer read: its start edge, sample instant, slots, code, outputs and valid."""
    time_ns = record["time"] * 1e9
    starts = rising_edges(time_ns, record["frame"], vdd / 2)
    if starts.size < 8:
        raise MeasureError(f"eq rose only {starts.size} times")
    edges = np.round(starts / stimulus.SLOT_NS) * stimulus.SLOT_NS
    if np.max(np.abs(starts - edges)) > 2:
        raise MeasureError("eq does not follow the clock edges")
    if np.any(np.diff(edges) != 4 * stimulus.SLOT_NS):
        raise MeasureError("eq rose other than once a frame")
    instants = edges + SAMPLE_DELAY_NS
    keep = instants <= time_ns[-1]
    edges, instants = edges[keep], instants[keep]
    values = np.column_stack([sample(time_ns, record[name], instants) for name in OUTPUTS])
    valid = sample(time_ns, record["valid"], instants) > vdd / 2
    first_slot = (edges / stimulus.SLOT_NS).astype(int) - 4
    return edges, instants, first_slot, values, valid


def whole_frames(first_slot, section):
    return (first_slot >= section.first) & (first_slot + 4 <= section.last)


def main():
    folder = run_folder()
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise MeasureError("SIGNOFF_VDD is not set")
    record = read_columns(folder / "stage.txt", ["time", *OUTPUTS, "valid", "frame", "supply"])
    slots, sections = stimulus.build()
    section = {part.name: part for part in sections}
    edges, instants, first_slot, values, valid = frames_of(record, vdd)

    inside = (first_slot >= 0) & (first_slot + 4 <= len(slots))
    codes = np.array([stimulus.code_at(edge, sections) for edge in edges])
    ideal = np.array([ideal_outputs(stimulus.FULL_RANGE * slots[first:first + 4], code) if ok else np.full(5, np.nan)
                      for first, code, ok in zip(first_slot, codes, inside)])

    # wake-up against the settled constant frames
    wake = np.flatnonzero(whole_frames(first_slot, section["wake"]))
    if wake.size < SETTLED_FRAMES + 2:
        raise MeasureError("too few constant frames before the end of the wake-up pattern")
    last = values[wake[-SETTLED_FRAMES:]]
    settled = last.mean(axis=0)
    spread = np.max(np.abs(last - settled), axis=0) / np.abs(settled)
    if np.any(spread > SETTLED_AGREEMENT):
        raise MeasureError(f"the last constant frames differ by {100 * spread.max():.3f}%, so the outputs have not settled")
    wake_time = wake_ns(instants[wake], values[wake], settled, stimulus.RELEASE_NS)
    print(f"wake_ns = {wake_time:.1f}")

    valid_frames = np.flatnonzero(valid & inside)
    if valid_frames.size == 0:
        raise MeasureError("valid never rose")
    first_valid = instants[valid_frames[0]] - stimulus.RELEASE_NS
    print(f"valid_ns = {first_valid:.1f}")
    if first_valid < wake_time:
        raise MeasureError(f"valid rose {first_valid:.0f} ns after release, before the outputs settled at {wake_time:.0f} ns")
    if np.any(~valid[valid_frames[0]:][inside[valid_frames[0]:]]):
        raise MeasureError("valid fell after it rose")

    error, gain = frame_error_pct(values[valid_frames], ideal[valid_frames], FULL_RANGE_X0)
    print(f"gain = {gain:.4f}")
    print(f"frame_error_pct = {error:.3f}")
    random = valid_frames[whole_frames(first_slot[valid_frames], section["random"])]
    print(f"random_codes = {''.join(str(code) for code in codes[random])}")

    # alternating-sign reloads against the settled repeating pattern of the same sign
    alternating = section["alternating"]
    block = (first_slot - alternating.first) // 8
    same_block = (first_slot - alternating.first) % 8 <= 4
    reloads = np.flatnonzero(whole_frames(first_slot, alternating) & same_block & (block >= 1))
    repeating = wake[-SETTLED_FRAMES:]
    if reloads.size == 0:
        raise MeasureError("no whole frame inside the alternating blocks")
    alternating_error = 100 * np.max(np.abs(values[reloads] / gain - ideal[reloads])) / FULL_RANGE_X0
    repeating_error = 100 * np.max(np.abs(values[repeating] / gain - ideal[repeating])) / FULL_RANGE_X0
    sign = np.where(block[reloads] % 2, -1.0, 1.0)[:, None]
    memory = (values[reloads] - sign * settled) / gain
    worst = np.unravel_index(np.argmax(np.abs(memory)), memory.shape)
    print(f"alternating_error_pct = {alternating_error:.3f}")
    print(f"repeating_error_pct = {repeating_error:.3f}")
    print(f"alternating_difference_pct = {100 * memory[worst] / FULL_RANGE_X0:.3f}")

    # tone at four phases
    tone = {name: {} for name in OUTPUTS}
    for phase in stimulus.TONE_PHASES:
        frames = np.flatnonzero(whole_frames(first_slot, section[f"tone{phase}"]))[-4:]
        if frames.size < 4:
            raise MeasureError(f"fewer than four whole frames at tone phase {phase}")
        for index, name in enumerate(OUTPUTS):
            tone[name][phase] = values[frames, index].mean()
    print(f"isolation_db = {isolation_db(tone):.2f}")

    # active power over the tone
    time_ns = record["time"] * 1e9
    begin = stimulus.slot_start_ns(section["tone0"].first)
    end = stimulus.slot_start_ns(section["tone270"].last)
    window = (time_ns >= begin) & (time_ns <= end)
    current = np.trapezoid(record["supply"][window], time_ns[window]) / (time_ns[window][-1] - time_ns[window][0])
    print(f"power_mw = {-current * vdd * 1e3:.3f}")

    with (folder / "frames.txt").open("w") as table:
        table.write("start_ns code valid " + " ".join(f"{name}_mv ideal_{name}_mv" for name in OUTPUTS) + "\n")
        for index in range(edges.size):
            pairs = " ".join(f"{1e3 * values[index, k]:8.3f} {1e3 * gain * ideal[index, k]:8.3f}" for k in range(5))
            table.write(f"{edges[index]:8.1f} {codes[index]} {int(valid[index])} {pairs}\n")
    return 0


if __name__ == "__main__":
    sys.exit(run_post(main, "stage"))
