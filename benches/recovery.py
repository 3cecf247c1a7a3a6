"""Recovery after a large hit"""

import os
from pathlib import Path

import numpy as np

from measure import MeasurementError
from measure.edges import rising_edges
from measure.enc import peak_gain
from measure.records import figure, read_table, run
from measure.recovery import departure, falling_edges, large_hit, mean_shift, pulses, rest_value
from measure.session import Session, signoff_paths
from measure.trial import Channel
from measure.trim import ClippedCode, tune

ROOT = Path(__file__).resolve().parent.parent
START = 300e-9
LARGE, SMALL = 20000.0, 1700.0
# test charge for the gain, well inside the small-signal range
TEST = 100.0
# the large hit's ToT must end this long after its injection
ALLOWANCE = 1.5e-6
# the small hit follows the end of the large hit's ToT after this delay
DELAY = 1e-6
WINDOW = 500e-9
# the undershoot is searched over this span from the small hit's time
SPAN = 8e-6
# a train of large hits at a pixel's expected rate, long enough for vbl to settle within 1 %
RATE = 75e3
TRAIN = 9
# each run goes on a little past the last time it is read at
MARGIN = 20e-9
VECTORS = ("hit", "vout", "vbl", "vdda")


def deck_text(header, netlist):
    lines = ["* Recovery trials", f'.include "{header}"', f'.include "{netlist}"']
    names = ("benches/sensor.spice", "benches/channel_supply.spice", "benches/trial.spice", "benches/recovery.spice")
    lines += [f'.include "{ROOT / name}"' for name in names]
    points = ["0 0"]
    for index in range(TRAIN):
        moment = START + index / RATE
        points += [f"{moment:.12g} 0", f"{moment + 0.5e-9:.12g} {{train_charge*1.602e-19/1n}}", f"{moment + 2e-9:.12g} 0"]
    lines += ["* train of hits, each the sensor's triangle", f"Itrain in 0 pwl({' '.join(points)})"]
    return "\n".join(lines + [".end", ""])


class Trials:
    """The channel with two hits or a train of hits, at one code, supply and temperature."""

    def __init__(self, code, vdd, temp, folder):
        self.folder = Path(folder)
        deck = self.folder / "recovery.sp"
        deck.write_text(deck_text(*signoff_paths()[:2]))
        self.session = Session(deck, self.folder, "recovery.log")
        self.session.run(["set wr_singlescale", "set wr_vecnames"])
        self.settings = {"code": int(code), "vdd": vdd, "temp": temp}
        self.count = 0

    def record(self, stop, step="1n", charge=0.0, second_charge=0.0, second_start=2e-6, train_charge=0.0):
        self.count += 1
        name = f"recovery{self.count}.txt"
        print(f"run {self.count}: {charge:.0f} e at {START * 1e9:.0f} ns, {second_charge:.0f} e at {second_start * 1e6:.3f} us, "
              f"{train_charge:.0f} e a hit of the train, to {stop * 1e6:.2f} us", flush=True)
        self.session.run([
            f"alterparam start={START:g}", f"alterparam charge={charge:.3f}", f"alterparam code={self.settings['code']}",
            "alterparam leakage=0", f"alterparam second_charge={second_charge:.3f}", f"alterparam second_start={second_start:.6g}",
            f"alterparam train_charge={train_charge:.3f}", f"alterparam vdd={self.settings['vdd']:g}",
            "reset", f"option temp={self.settings['temp']:g}", f"tran {step} {stop + MARGIN:.6g}",
            "let vout = xchannel.vout", "let vbl = xchannel.xcomparator.vbl",
            f"wrdata {name} {' '.join(VECTORS)}", "destroy all",
        ])
        time, columns = read_table(self.folder / name, VECTORS)
        (self.folder / name).unlink()
        return time, columns

    def close(self):
        self.session.close()


def main():
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # Choose the code at 27 C and 1.8 V on this process, as a chip is tuned once
    channel = Channel(vdd, temp)
    try:
        try:
            code, tuned = tune(lambda code, guess: channel.threshold(code, guess, vdd=1.8, temp=27.0))
        except ClippedCode as clipped:
            print(figure("clipped_code", clipped.code))
            raise
    finally:
        channel.close()
    print(f"code {code} tuned to {tuned:.0f} e", flush=True)

    trials = Trials(code, vdd, temp, folder)
    try:
        # Take the gain from a small test pulse
        time, columns = trials.record(START + WINDOW, step="0.2n", charge=TEST)
        gain = peak_gain(time, columns["vout"] - columns["vbl"], TEST, START)

        # Find the large hit's end, and watch vout less vbl after it
        time, columns = trials.record(START + ALLOWANCE + DELAY + SPAN, charge=LARGE)
        level = 0.5 * float(np.median(columns["vdda"]))
        rise, fall = large_hit(time, columns["hit"], START, level)
        if fall > START + ALLOWANCE:
            raise MeasurementError(f"the large hit's ToT ended {(fall - START) * 1e6:.2f} us after its injection, past the bench's span")
        second = fall + DELAY
        difference = columns["vout"] - columns["vbl"]
        rest = rest_value(time, difference, START)
        undershoot = departure(time, difference, rest, second, second + SPAN)
        alone = departure(time, columns["vout"], rest_value(time, columns["vout"], START), second, second + SPAN)
        shift = float(np.interp(second, time, columns["vbl"])) - rest_value(time, columns["vbl"], START)

        # Replay the same large hit, with the small hit 1 us after its end
        time, columns = trials.record(second + WINDOW, charge=LARGE, second_charge=SMALL, second_start=second)
        replay = falling_edges(time, columns["hit"], level)
        if not len(replay) or abs(replay[0] - fall) > 2e-9:
            raise MeasurementError("the replayed large hit did not end where the first one did")
        small = pulses(time, columns["hit"], second, second + WINDOW, level)

        # Let a train of large hits pile vbl up
        # A 2 ns step gives the same shift as a 1 ns step within 1 %, at half the cost.
        end = START + TRAIN / RATE - 1e-9
        time, columns = trials.record(end, step="2n", train_charge=LARGE)
        if np.any(columns["hit"][time <= START] >= level):
            raise MeasurementError("hit was high before the train")
        rises, falls = rising_edges(time, columns["hit"], level), falling_edges(time, columns["hit"], level)
        if len(rises) != TRAIN or len(falls) != TRAIN:
            raise MeasurementError(f"hit rose {len(rises)} and fell {len(falls)} times in a train of {TRAIN} hits")
        rest_vbl = rest_value(time, columns["vbl"], START)
        pileup = mean_shift(time, columns["vbl"], rest_vbl, end - 1 / RATE, end)
        settling = pileup - mean_shift(time, columns["vbl"], rest_vbl, end - 2 / RATE, end - 1 / RATE)
    finally:
        trials.close()

    print(figure("tuned_code", code))
    print(figure("tuned_threshold_e", tuned))
    print(figure("gain_uv_per_e", gain * 1e6))
    print(figure("tot_large_ns", (fall - rise) * 1e9))
    print(figure("small_pulses", small))
    print(figure("undershoot_mv", undershoot * 1e3))
    print(figure("undershoot_e", undershoot / gain))
    print(figure("vout_departure_e", alone / gain))
    print(figure("baseline_shift_e", shift / gain))
    print(figure("pileup_mv", pileup * 1e3))
    print(figure("pileup_last_step_mv", settling * 1e3))


if __name__ == "__main__":
    run(main)
