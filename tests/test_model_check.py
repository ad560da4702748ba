"""Tests of the model's own check on its committed card."""

import pytest

from model import check
from saclna.wrdata import BenchDataError


def test_committed_card_gives_the_bench_gain(tmp_path):
    # the model bench printed 15.4985 dB (high) and -0.400265 dB (low) for this card at tt; the
    # same model run here must read them again, far inside a factor of 2 (6 dB)
    print("the committed tt card through the model's ports deck")
    gains = check.gains(check.read_card(check.CARD), tmp_path)
    assert gains["high"] == pytest.approx(15.4985, abs=0.01)
    assert gains["low"] == pytest.approx(-0.400265, abs=0.01)


def test_check_passes_on_the_product(capsys):
    assert check.main([]) == 0
    assert "model-check: PASS" in capsys.readouterr().out


def card_text(replace=None, drop=None):
    text = check.CARD.read_text()
    line = next(line for line in text.splitlines() if line.startswith(".model "))
    words = line.split()
    if drop:
        words = [word for word in words if not word.startswith(drop + "=")]
    if replace:
        words = [replace[1] if word.startswith(replace[0] + "=") else word for word in words]
    return text.replace(line, " ".join(words))


@pytest.mark.parametrize("text, message", [
    (card_text(drop="qtank"), "lacks qtank"),
    (card_text(replace=("gm", "gm=fast")), "cannot read"),
    (card_text() + "\n.model saclna_fit saclna rin=1\n", "one .model line"),
    (card_text().replace("saclna_fit saclna", "saclna_fit nokit"), "kind saclna"),
])
def test_bad_card_fails(tmp_path, text, message):
    print(f"a card that fails: {message}")
    path = tmp_path / "card.spice"
    path.write_text(text)
    with pytest.raises(BenchDataError, match=message):
        check.read_card(path)


def test_missing_card_fails(tmp_path, capsys):
    assert check.main(["--card", str(tmp_path / "none.spice")]) == 1
    assert "model-check" in capsys.readouterr().err


def test_card_off_the_transistors_fails(tmp_path, capsys):
    # the tank's Q a tenth of the fit's takes the gain about 20 dB down, past the 0.5 dB bound
    text = card_text()
    q = float(text.split("qtank=")[1].split()[0])
    path = tmp_path / "card.spice"
    path.write_text(card_text(replace=("qtank", f"qtank={q / 10:.9g}")))
    assert check.main(["--card", str(path)]) == 1
    assert "model-check: FAIL" in capsys.readouterr().out
