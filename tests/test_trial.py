"""Range setting choice tests"""

import pytest

from measure.search import BracketError
from measure.trial import Channel


def channel_with(thresholds):
    """A channel whose threshold at code 16 is given for each range setting, with the calls it took."""
    channel = object.__new__(Channel)
    calls = []

    def threshold(code, guess, setting, vdd, temp):
        calls.append((code, setting, vdd, temp))
        found = thresholds[setting]
        if isinstance(found, Exception):
            raise found
        return found
    channel.threshold = threshold
    return channel, calls


def test_the_setting_nearest_the_target_is_chosen():
    print("choosing among settings 0 to 3", flush=True)
    channel, calls = channel_with({0: 2100, 1: 1630, 2: 1380, 3: 1180})
    assert channel.chosen_setting() == 2
    assert calls == [(16, setting, 1.8, 27.0) for setting in (0, 1, 2, 3)]


def test_the_nearest_setting_wins_from_either_side():
    assert channel_with({0: 1900, 1: 1540, 2: 1420, 3: 1200})[0].chosen_setting() == 1
    assert channel_with({0: 1900, 1: 1580, 2: 1460, 3: 1200})[0].chosen_setting() == 2


def test_a_setting_whose_search_fails_gives_no_choice():
    channel, _ = channel_with({0: 1900, 1: BracketError("the channel did not fire at the high end, 4500"), 2: 1460, 3: 1200})
    with pytest.raises(BracketError):
        channel.chosen_setting()
