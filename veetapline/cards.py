import argparse
import subprocess
from pathlib import Path

from .spice import CORNERS


def main():
    parser = argparse.ArgumentParser(description="Copy the model cards of a model_card run into model/cards/.")
    parser.add_argument("--run", default="build/cards/spec/model_card", help="the bench folder of the run")
    parser.add_argument("--output", default="model/cards")
    arguments = parser.parse_args()
    run, output = Path(arguments.run), Path(arguments.output)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    output.mkdir(parents=True, exist_ok=True)
    for corner in CORNERS:
        source = run / corner / "card.lib"
        if not source.is_file():
            raise SystemExit(f"cards: {source} is missing, so no card was written")
        header = [f"* veetapline model card, corner {corner}: written by make model-cards (veetapline/cards.py) from",
                  f"* the model_card bench at commit {commit or 'unknown'}, schematic cells with the extracted delay line.",
                  "* Instantiate with the 45 pins of the transistor top level, for example",
                  f"* nveetapline vdd vss rfin isum iref tap0_sign ... tune3_3 veetapline_{corner}"]
        (output / f"veetapline_{corner}.lib").write_text("\n".join(header) + "\n" + source.read_text())
    print(f"cards written to {output}")


if __name__ == "__main__":
    main()
