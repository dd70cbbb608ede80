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
                                       env["dir"], os.environ["SIGNOFF_PROCESS"], strict=False)
    with open(os.path.join(env["dir"], "params.json"), "w") as handle:
        json.dump(params, handle, indent=2)
        handle.write("\n")

    channel = Channel.from_parameters(params)
    model_hz = channel.pole_hz()
    channel_hz = trim.l0_pole(env, code, env["temp"], env["vdd"], "point")
    print(f"code = {code}")
    print(f"model_hz = {model_hz:.5g}")
    print(f"channel_hz = {channel_hz:.5g}")
    print(f"pole_err_pct = {100 * abs(model_hz / channel_hz - 1):.4g}")

    # the stage whose sweep, which gives the model its tanh limits, is furthest from its g in the channel
    print(f"stage_g_err_pct = {params['stage_g_err_pct']:.3g}")
    print(f"{params['stage_g_worst']}: sweep g {params['stage_g_err_pct']:.3g} % off the channel's", file=sys.stderr)

    # DC gain of each all-pass section in the model, (g1 / g2)(g3 / g4) - g5 / g4
    for section in channel.allpass:
        core = section.core.gm1.g / section.core.gm2.g
        print(f"ap_gain = {(core * section.gm3.g - section.gm5.g) / section.gm4.g:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, characterise.FitError) as error:
        sys.exit(f"model bench: {error}")
