"""Agreement of the model with the transistors: bin isolation on the 25 MHz tone and the frame-by-frame
difference on two half-scale tones, both from the stage's agreement part at the same corner.

Run as `python3 -m model.agreement` from a signoff command bench, which sets SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD.
"""

import copy
import math
import os
import sys
import threading

import numpy as np

from ansdft4 import stage, stimulus
from ansdft4.measure import OUTPUTS, MeasureError, frame_error_pct
from ansdft4.record import run_command, run_folder

from . import blocks
from .stage import frames as stage_frames

PART = stimulus.TONE_PART
NOISE_SEED = 20261220


def aligned_slots(part):
    """The slots from the first sample of the first frame read inside the record, so that the model's
    frame k holds slots 4k to 4k + 3, the code of each of those frames, and the bank that loaded frame 0."""
    inside = np.flatnonzero(part.inside)
    if inside.size == 0:
        raise MeasureError(f"no frame of the {part.name} part lies inside its stimulus")
    first = part.first_slot[inside[0]]
    count = (len(part.slots) - first) // stimulus.FRAME_SLOTS
    codes = np.full(count, stimulus.WAKE_CODE, dtype=int)
    for index in inside:
        frame = (part.first_slot[index] - first) // stimulus.FRAME_SLOTS
        if frame < count:
            codes[frame] = part.codes[index]

    # eq first rises as frame 0 starts loading bank A, so the frame read at the i-th rise came from bank A when i is odd
    first_bank = (inside[0] - 1) % 2
    return first, part.slots[first:first + count * stimulus.FRAME_SLOTS], codes, first_bank


def model_part(part, frames):
    """The record's frames with the model's outputs in place of the transistors', frame for frame."""
    first, slots, _, _ = aligned_slots(part)
    frames = np.asarray(frames, float)
    if frames.ndim != 2 or frames.shape[1] != len(OUTPUTS) or frames.shape[0] != slots.size // stimulus.FRAME_SLOTS:
        raise MeasureError(f"the model gave outputs of shape {frames.shape} for {slots.size // stimulus.FRAME_SLOTS} frames")
    values = np.full_like(part.values, np.nan)
    for index in np.flatnonzero(part.inside):
        offset = part.first_slot[index] - first
        if offset % stimulus.FRAME_SLOTS:
            raise MeasureError(f"a frame of the record starts at slot {part.first_slot[index]}, off the frame grid")
        if offset // stimulus.FRAME_SLOTS < frames.shape[0]:
            values[index] = frames[offset // stimulus.FRAME_SLOTS]
    twin = copy.copy(part)
    twin.values = values
    return twin


def largest_difference(measured, predicted, full_range):
    """Largest difference of any output in any frame, as a share of full_range."""
    if measured.size == 0:
        raise MeasureError("no whole frame to compare")
    return np.max(np.abs(predicted - measured)) / full_range


def decibels(share):
    return 20 * math.log10(share) if share > 0 else -math.inf


def compare(part, quiet, noisy):
    """Figures of the transistor record against the model's outputs on the same frames, without and with noise."""
    valid = part.valid_frames()
    needed = np.concatenate(list(stage.tone_frames(part).values()))
    _, gain = frame_error_pct(part.values[valid], part.ideal[valid], stage.FULL_RANGE_X0)

    quiet_part, noisy_part = model_part(part, quiet), model_part(part, noisy)
    for twin in (quiet_part, noisy_part):
        if not np.all(np.isfinite(twin.values[needed])):
            raise MeasureError("the model gave no number for a tone frame")
    transistor_db = stage.tone_isolation_db(part)
    model_db = stage.tone_isolation_db(quiet_part)
    noise_db = stage.tone_isolation_db(noisy_part)

    # differences as a share of X(0)'s full range at the outputs, with the transistors' gain
    full_range = gain * stage.FULL_RANGE_X0
    ratio = np.sum(quiet_part.values[needed] * part.values[needed]) / np.sum(part.values[needed] ** 2)
    tone = largest_difference(part.values[needed], quiet_part.values[needed], full_range)
    return {
        "agreement_db": abs(model_db - transistor_db),
        "transistor_isolation_db": transistor_db,
        "model_isolation_db": model_db,
        "model_noise_isolation_db": noise_db,
        "noise_shift_db": noise_db - model_db,
        "gain": gain,
        "model_gain_ratio": ratio,
        "tone_difference_pct": 100 * tone,
        "tone_difference_db": decibels(tone),
    }


def check_draws(tone_log, block_draws):
    """The transistor deck must draw what the block runs drew, device for device."""
    drawn = blocks.same_draws({"transistor tone": tone_log})
    differ = [label for label, value in block_draws.items() if drawn.get(label) != value]
    if differ:
        listed = ", ".join(f"{label} {drawn.get(label)!r} against {block_draws[label]!r}" for label in differ)
        raise MeasureError(f"the transistor deck drew other values than the block runs: {listed}")


def model_outputs(parameters, slots, codes, first_bank, noise):
    """The model's five outputs of every frame, frame k from slots 4k to 4k + 3."""
    try:
        return stage_frames(parameters, slots, codes, noise=noise, seed=NOISE_SEED, first_bank=first_bank)
    except ValueError as error:
        raise MeasureError(f"the model refused the record: {error}") from None


class Background(threading.Thread):
    """A call run beside the main thread, whose error is raised again when it is joined."""

    def __init__(self, call):
        super().__init__()
        self.call, self.error = call, None

    def run(self):
        try:
            self.call()
        except Exception as error:
            self.error = error

    def finish(self):
        self.join()
        if self.error:
            raise self.error


def main():
    folder = run_folder()
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise MeasureError("SIGNOFF_VDD is not set")

    # transistor deck and the model's block runs side by side, each printing the same devices' draws
    draws = blocks.draw_lines(os.environ.get("SIGNOFF_NETLIST", ""), prefix="xdut.")
    transistors = Background(lambda: stage.simulate([PART], folder, extra=draws))
    transistors.start()
    try:
        parameters = blocks.fit(folder / "model")
    finally:
        transistors.finish()

    check_draws((folder / PART / "run.log").read_text(errors="replace"), parameters.draws)
    part = stage.Part(PART, folder, vdd)
    _, slots, codes, first_bank = aligned_slots(part)
    quiet = model_outputs(parameters, slots, codes, first_bank, noise=False)
    noisy = model_outputs(parameters, slots, codes, first_bank, noise=True)
    figures = compare(part, quiet, noisy)
    figures["model_memory_pct"] = 100 * parameters.memory[np.argmax(np.abs(parameters.memory))]
    stage.report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(run_command(main, "agreement"))
