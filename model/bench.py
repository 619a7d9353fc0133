import json
import os
import sys
from pathlib import Path

from model import blocks, gain
from model.errors import ModelError
from pga import post
from pga.measure import MeasureError, gain_steps
from pga.record import figures as printed

CHAIN_DECKS = {"chain_gain": "benches/gain.sp", "chain_noise": "benches/noise.sp"}


def worst_step_error(gains_db):
    """The largest distance of a step from 1 dB, in magnitude."""
    steps = gain_steps(gains_db)
    return max(abs(steps["step_min_db"] - 1), abs(steps["step_max_db"] - 1))


def worst_gain_error(gains_db):
    steps = gain_steps(gains_db)
    return max(abs(steps["gain_error_min_db"]), abs(steps["gain_error_max_db"]))


def read_parameters(path):
    """The parameter file that the block simulations wrote."""
    try:
        parameters = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ModelError(f"{path}: no parameter file") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error.msg})") from None
    gain.gains_db(parameters)
    gain.input_noise(parameters)
    return parameters


def model_figures(parameters):
    gains = gain.gains_db(parameters)
    figures = {
        "model_step_error_db": worst_step_error(gains),
        "model_gain_error_db": worst_gain_error(gains),
        "model_code0_gain_db": gains[0],
        "model_code31_gain_db": gains[-1],
        "model_loop_loss_code0_db": gain.loop_loss_db(parameters, 0),
        "model_loop_loss_code31_db": gain.loop_loss_db(parameters, 31),
        "model_irn_v_rthz": gain.input_noise(parameters),
    }
    for short in ("gain16", "gain8", "fine"):
        units = gain.stage_units(parameters[short]["groups"])
        figures[f"model_{short}_beta"] = units["beta"]
        figures[f"model_{short}_k"] = units["k"]
    return figures, gains


def chain(folder, header, netlist):
    """The 32-code chain and its noise on transistors, from the gain and noise testbenches."""
    folder = Path(folder)
    figures = {}
    (folder / "gain_codes.txt").unlink(missing_ok=True)
    for name, deck in CHAIN_DECKS.items():
        lines = Path(deck).read_text().splitlines()
        body = "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")
        try:
            figures.update(printed(blocks.run_deck(folder, name, lines[0], body, header, netlist)))
        except MeasureError as error:
            raise ModelError(f"{name}: {error}") from None
    try:
        gains = [value for key, value in sorted(post.gain(folder).items()) if key.startswith("gain_code")]
    except MeasureError as error:
        raise ModelError(f"chain_gain: {error}") from None
    if "irn_v_rthz" not in figures:
        raise ModelError("chain_noise: no irn_v_rthz")
    return gains, figures["irn_v_rthz"]


def run(folder, header, netlist, with_chain=True):
    parameters = blocks.parameters(folder, header, netlist)
    path = Path(folder) / "parameters.json"
    path.write_text(json.dumps(parameters, indent=1))
    parameters = read_parameters(path)
    figures, model_gains = model_figures(parameters)
    with open(Path(folder) / "model_gains.txt", "w") as output:
        for code, value in enumerate(model_gains):
            output.write(f"{code} {value:.6f}\n")
    if with_chain:
        chain_gains, chain_noise = chain(folder, header, netlist)
        figures["chain_step_error_db"] = worst_step_error(chain_gains)
        figures["chain_irn_v_rthz"] = chain_noise
        figures["step_error_diff_db"] = abs(figures["model_step_error_db"] - figures["chain_step_error_db"])
    return figures


def main(argv):
    with_chain = True
    if argv[1:] == ["--blocks"]:
        with_chain = False
    elif argv[1:]:
        print("usage: python3 -m model.bench [--blocks]", file=sys.stderr)
        return 2
    try:
        folder, header, netlist = (os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as error:
        print(f"model: {error.args[0]} is not set", file=sys.stderr)
        return 2
    try:
        figures = run(folder, header, netlist, with_chain)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return post.print_figures(figures, "model")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
