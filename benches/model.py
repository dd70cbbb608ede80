"""Model bench: the Python model's L0 pole against the channel's, at the pole bench's trim code."""

import json
import os
import sys

sys.path.insert(0, os.getcwd())

from lagwell import bench, characterise, trim  # noqa: E402
from lagwell.model import Channel  # noqa: E402


def main():
    env = bench.environment()
    code, _ = trim.search(env)
    params = characterise.characterise(env["header"], env["netlist"], code, env["temp"], env["vdd"],
                                       env["dir"], os.environ["SIGNOFF_PROCESS"])
    with open(os.path.join(env["dir"], "params.json"), "w") as handle:
        json.dump(params, handle, indent=2)
        handle.write("\n")

    model_hz = Channel.from_parameters(params).pole_hz()
    channel_hz = trim.l0_pole(env, code, env["temp"], env["vdd"], "point")
    print(f"code = {code}")
    print(f"model_hz = {model_hz:.5g}")
    print(f"channel_hz = {channel_hz:.5g}")
    print(f"pole_err_pct = {100 * abs(model_hz / channel_hz - 1):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, characterise.FitError) as error:
        sys.exit(f"model bench: {error}")
