# Transistor data for the model fit

import sys
from pathlib import Path

from . import command_bench
from .model_bench import ModelBenchError, collect
from .netlist import NetlistError


def main(argv=None):
    return command_bench.main(
        "model_data", "Simulate the transistors for the model fit at one corner.", collect,
        (ModelBenchError, NetlistError, OSError), lambda folder: Path(folder) / "transistors.log",
        lambda folder: f"kept the transistor files in {folder}", argv)


if __name__ == "__main__":
    sys.exit(main())
