"""Transient trials of the whole channel, one injection each, in one ngspice session."""

import os
import re
from pathlib import Path

from . import MeasurementError, nominal
from .edges import firing_time
from .records import read_table
from .search import bisect, search
from .session import Session, signoff_paths
from .trim import MIDDLE, TARGET

ROOT = Path(__file__).resolve().parent.parent
START = 300e-9
LENGTH = 500e-9
RESOLUTION = 10.0
# largest time step of a search trial
# At 1 ns no threshold at tt moved by more than 4 e, and a trial took a third longer.
STEP = 2e-9
# a search starts this close to its guess, and moves no further than the whole range
NARROW = 250.0
WIDE = (50.0, 4500.0)
# the sensor's signal source, whose waveform is scaled between trials that differ only in charge
SIGNAL = "@i.xsensor.isignal[pwl]"


def deck_text(header, netlist):
    lines = ["* Channel trials", f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{ROOT / name}"' for name in ("benches/sensor.spice", "benches/channel_supply.spice", "benches/trial.spice")]
    return "\n".join(lines + [".end", ""])


class Channel:
    """The channel at one sample, with charge, code, leakage, supply, temperature and range setting set for each trial.

    Without a setting, the channel takes the one of its process's nominal channel from the range table, or, where
    the corner sets the parameter measure_range to 1 (passives that the table's process does not have), the one
    that it measures as a chip would.
    """

    def __init__(self, vdd, temp, folder=None, setting=None):
        header, netlist, run_folder = signoff_paths()
        measured = setting is None and os.environ.get("SIGNOFF_MEASURE_RANGE", "0") not in ("0", "0.0")
        if setting is None and not measured:
            if "SIGNOFF_PROCESS" not in os.environ:
                raise MeasurementError("SIGNOFF_PROCESS is not set, so the range setting is not known: run this bench through signoff")
            setting = nominal.setting(os.environ["SIGNOFF_PROCESS"])
        self.folder = Path(folder or run_folder)
        deck = self.folder / "trials.sp"
        deck.write_text(deck_text(header, netlist))
        self.session = Session(deck, self.folder)
        self.session.run(["set num_threads=1", "set wr_singlescale", "set wr_vecnames"])
        self.conditions = {"vdd": vdd, "temp": temp, "setting": setting}
        self.trials = 0
        self.loaded = None
        if measured:
            self.conditions["setting"] = self.chosen_setting()

    def chosen_setting(self):
        """The setting whose threshold at code 16, 27 C and 1.8 V lies nearest the target, as the periphery chooses it."""
        found = {}
        for setting in (0, 1, 2, 3):
            print(f"range setting {setting} at code 16, 27 C and 1.8 V", flush=True)
            found[setting] = self.threshold(MIDDLE, None, setting=setting, vdd=1.8, temp=27.0)
        return min(found, key=lambda setting: abs(found[setting] - TARGET))

    def fire(self, charge, code, leakage=0.0, vdd=None, temp=None, setting=None, length=LENGTH, step=STEP):
        """Delay from injection to the one rising edge of hit, or None. A misfire raises."""
        if not 0 <= code <= 31 or code != int(code):
            raise MeasurementError(f"code {code} is not a 5-bit code")
        vdd = self.conditions["vdd"] if vdd is None else vdd
        temp = self.conditions["temp"] if temp is None else temp
        setting = self.conditions["setting"] if setting is None else setting
        if setting not in (0, 1, 2, 3):
            raise MeasurementError(f"range setting {setting} is not a 2-bit setting")
        self.trials += 1
        record = f"trial{self.trials}.txt"
        print(f"trial {self.trials}: {charge:.0f} e, code {code}, range {setting}, {leakage * 1e9:g} nA, {vdd:g} V, {temp:g} C", flush=True)
        self.load(charge, (int(code), leakage, vdd, temp, setting))
        self.session.run([f"tran {step:g} {START + length:.4g}", f"wrdata {record} hit vdda", "destroy all"])
        time, columns = read_table(self.folder / record, ("hit", "vdda"))
        (self.folder / record).unlink()
        return firing_time(time, columns["hit"], START, 0.5 * vdd)

    def load(self, charge, state):
        """Set the circuit for one trial.

        A reset re-reads the whole netlist and takes about as long as the transient, so a trial that differs from
        the last one in charge alone scales the signal waveform that the last reset made instead.
        """
        if self.loaded and self.loaded[0] == state and self.loaded[1] > 0:
            reference, waveform = self.loaded[1:]
            scaled = [value * charge / reference if index % 2 else value for index, value in enumerate(waveform)]
            self.session.run([f"alter {SIGNAL} = [ " + " ".join(f"{value:.12g}" for value in scaled) + " ]"])
            return
        code, leakage, vdd, temp, setting = state
        printed = self.session.run([
            f"alterparam start={START:g}", f"alterparam charge={charge:.3f}", f"alterparam code={code}", f"alterparam leakage={leakage:.4g}",
            f"alterparam vdd={vdd:g}", f"alterparam range={setting}", "reset", f"option temp={temp:g}", f"print {SIGNAL}",
        ])
        found = re.search(r"=\s*\(([^)]*)\)", printed)
        waveform = [float(word) for word in found.group(1).split()] if found else []
        if len(waveform) < 4 or len(waveform) % 2:
            raise MeasurementError(f"the signal waveform printed as {printed.strip()[-120:]!r} is not a list of time and value pairs")
        self.loaded = (state, charge, waveform)

    def fires(self, code, **conditions):
        """A function of charge alone, for the bisection."""
        return lambda charge: self.fire(charge, code, **conditions) is not None

    def threshold(self, code, guess=None, width=NARROW, resolution=RESOLUTION, **conditions):
        """Threshold in electrons at one code, from guess +- width where there is a guess, else over the whole range."""
        fires = self.fires(code, **conditions)
        if guess is None:
            return bisect(fires, *WIDE, resolution)
        return search(fires, guess, width, resolution, *WIDE)

    def close(self):
        self.session.close()
