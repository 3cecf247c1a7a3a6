"""Transient trials of the whole channel, one injection each, in one ngspice session."""

from pathlib import Path

from . import MeasurementError
from .edges import firing_time
from .records import read_table
from .search import BracketError, bisect
from .session import Session, signoff_paths

ROOT = Path(__file__).resolve().parent.parent
START = 300e-9
LENGTH = 500e-9
RESOLUTION = 10.0
# a search starts this close to its guess, and falls back to the whole range
NARROW = 250.0
WIDE = (200.0, 3500.0)


def deck_text(header, netlist):
    lines = ["* Channel trials", f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{ROOT / name}"' for name in ("spice/channel.spice", "benches/sensor.spice", "benches/channel_supply.spice", "benches/trial.spice")]
    return "\n".join(lines + [".end", ""])


class Channel:
    """The channel at one sample, with charge, code, leakage, supply and temperature set for each trial."""

    def __init__(self, vdd, temp, folder=None):
        header, netlist, run_folder = signoff_paths()
        self.folder = Path(folder or run_folder)
        deck = self.folder / "trials.sp"
        deck.write_text(deck_text(header, netlist))
        self.session = Session(deck, self.folder)
        self.session.run(["set wr_singlescale", "set wr_vecnames"])
        self.conditions = {"vdd": vdd, "temp": temp}
        self.trials = 0

    def fire(self, charge, code, leakage=0.0, vdd=None, temp=None, length=LENGTH):
        """Delay from injection to the one rising edge of hit, or None. A misfire raises."""
        if not 0 <= code <= 31 or code != int(code):
            raise MeasurementError(f"code {code} is not a 5-bit code")
        vdd = self.conditions["vdd"] if vdd is None else vdd
        temp = self.conditions["temp"] if temp is None else temp
        self.trials += 1
        record = f"trial{self.trials}.txt"
        print(f"trial {self.trials}: {charge:.0f} e, code {code}, {leakage * 1e9:g} nA, {vdd:g} V, {temp:g} C", flush=True)
        self.session.run([
            f"alterparam start={START:g}", f"alterparam charge={charge:.3f}", f"alterparam code={int(code)}", f"alterparam leakage={leakage:.4g}",
            f"alterparam vdd={vdd:g}", "reset", f"option temp={temp:g}",
            f"tran 1n {START + length:.4g}", f"wrdata {record} hit vdda", "destroy all",
        ])
        time, columns = read_table(self.folder / record, ("hit", "vdda"))
        (self.folder / record).unlink()
        return firing_time(time, columns["hit"], START, 0.5 * vdd)

    def fires(self, code, **conditions):
        """A function of charge alone, for the bisection."""
        return lambda charge: self.fire(charge, code, **conditions) is not None

    def threshold(self, code, guess=None, **conditions):
        """Threshold in electrons at one code, by bisection near guess where there is one."""
        fires = self.fires(code, **conditions)
        if guess is not None:
            try:
                return bisect(fires, guess - NARROW, guess + NARROW, RESOLUTION)
            except BracketError as error:
                print(f"{error}; searching the whole range", flush=True)
        return bisect(fires, *WIDE, RESOLUTION)

    def close(self):
        self.session.close()
