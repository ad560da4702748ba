"""The model's own check: a committed fit at tt, run through the model alone, gives the gain that
the transistors had where it was fitted.

The model bench refits the model at every corner and compares it with the transistors (rows
model_gain and model_gain_low); that takes minutes a corner. This check takes seconds: it compiles
model/saclna.va, loads the card in tests/cases/model_fit_tt.spice, runs the ports deck of the model
bench on it, and holds its gain at 2.44 GHz, in high and in low gain, within the rows' 0.5 dB of the
transistors' figures of that fit. A slip in the model's equations moves the gain far past that.
"""

import argparse
import re
import sys
import tempfile
from pathlib import Path

from model import fit
from saclna import decks, sparams
from saclna.wrdata import BenchDataError

CARD = Path(__file__).parent.parent / "tests" / "cases" / "model_fit_tt.spice"

# the transistors' gain at 2.44 GHz where the card was fitted (tt, 27 C, 1.2 V), from the model
# bench's output of that run, and the rows' bound
TEMP_C, VDD = 27.0, 1.2
TRANSISTOR_GAIN_DB = 15.6682
TRANSISTOR_GAIN_LOW_DB = -0.400266
LIMIT_DB = 0.5


def read_card(path):
    """The parameters of the card's one '.model saclna_fit saclna' line, as floats."""
    lines = [line for line in Path(path).read_text().splitlines() if line.startswith(".model ")]
    if len(lines) != 1:
        raise BenchDataError(f"{path}: expected one .model line, found {len(lines)}")
    words = lines[0].split()
    if words[1:3] != ["saclna_fit", "saclna"]:
        raise BenchDataError(f"{path}: the .model line is not of saclna_fit, kind saclna")
    parameters = {}
    for word in words[3:]:
        match = re.fullmatch(r"([a-z0-9_]+)=([-+0-9.eE]+)", word)
        if not match:
            raise BenchDataError(f"{path}: cannot read '{word}' as name=number")
        parameters[match.group(1)] = float(match.group(2))
    missing = sorted(set(fit.RANGES) - set(parameters))
    if missing:
        raise BenchDataError(f"{path}: the card lacks {', '.join(missing)}")
    return parameters


def gains(parameters, folder):
    """The model's gain at 2.44 GHz in high and in low gain, from the model bench's ports deck."""
    osdi = fit.compile_model(folder)
    deck = fit.model_deck("saclna model check: ports", fit.MODEL_AC_BODY, parameters, osdi, TEMP_C, VDD)
    decks.run(deck, folder, "model_ports", osdi=[osdi])
    result = {}
    for mode, name in (("high", "model"), ("low", "model_low")):
        frequency, z = fit.two_port(folder, name)
        result[mode] = sparams.value_at(frequency, sparams.gain_db(z), fit.CENTRE_HZ)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--card", default=str(CARD))
    arguments = parser.parse_args(argv)
    try:
        parameters = read_card(arguments.card)
        with tempfile.TemporaryDirectory(prefix="model_check_") as folder:
            model = gains(parameters, folder)
    except (BenchDataError, decks.SimulationError, OSError, ValueError) as problem:
        print(f"model-check: {problem}", file=sys.stderr)
        return 1
    failed = False
    for mode, transistor in (("high", TRANSISTOR_GAIN_DB), ("low", TRANSISTOR_GAIN_LOW_DB)):
        error = model[mode] - transistor
        print(f"model-check: {mode} gain, model {model[mode]:.4f} dB, transistors {transistor:.4f} dB, "
              f"error {error:+.4f} dB (limit {LIMIT_DB} dB)")
        failed |= abs(error) > LIMIT_DB
    print("model-check: FAIL" if failed else "model-check: PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
