#!/usr/bin/env python3
"""Bias sink bench: names the core netlist that loaded the sink loops."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from eiswave import bench  # noqa: E402


def main():
    bench.print_core_netlist(pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")))


if __name__ == "__main__":
    bench.run("bias_sink", main)
