# LP parameter in the decks of the command testbenches

import pytest

from pumice import budget_deck, command_bench, loop_deck, sparameter_deck, wake_deck, wake_hold_deck

DECKS = {
    "wake": lambda header: wake_deck.deck_text(header, "vddi_low", "tt"),
    "wake_hold": lambda header: wake_hold_deck.deck_text(wake_hold_deck.HOLD_BENCH, header, "tt", hold_us=10),
    "wake_return": lambda header: wake_hold_deck.deck_text(wake_hold_deck.RETURN_BENCH, header, "tt"),
    "budget": lambda header: budget_deck.bench_deck(header, "tt"),
    "loop": lambda header: loop_deck.deck_text(header, "tt"),
    "sparameters": lambda header: sparameter_deck.deck_text(header, "tt"),
}


@pytest.mark.parametrize("name", DECKS)
@pytest.mark.parametrize("level", ["0", "1", None])
def test_lp_follows_signoff_after_the_environment(tmp_path, monkeypatch, name, level):
    # signoff puts the opposite value into the header, which the deck must override
    header = tmp_path / "header.spice"
    expected = int(level) if level else 0
    header.write_text(f".temp 27\n.param vdd=1.8\n.param lp={1 - expected}\n")
    if level is None:
        monkeypatch.delenv("SIGNOFF_LP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_LP", level)
    lines = DECKS[name](header).splitlines()
    print(f"{name} with SIGNOFF_LP {level}: " + ", ".join(line for line in lines if "lp" in line.lower()))

    settings = [index for index, line in enumerate(lines) if line.replace(" ", "").lower().startswith(".paramlp=")]
    assert [lines[index] for index in settings] == [f".param lp={expected}"]
    assert settings[0] > lines.index(f'.include "{header}"')
    assert settings[0] > next(index for index, line in enumerate(lines) if line.startswith("rlowpower"))
    assert sum(line.startswith("vlp lp_source 0") for line in lines) == 1


@pytest.mark.parametrize("value", ["2", "0.5", "high", ""])
def test_bad_signoff_lp_fails(monkeypatch, value):
    monkeypatch.setenv("SIGNOFF_LP", value)
    with pytest.raises(command_bench.SettingError, match="SIGNOFF_LP"):
        command_bench.low_power()
