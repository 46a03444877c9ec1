"""Input noise at the trimmed code."""

import readout
import noise_post

DECK = readout.ROOT / "benches/noise.sp"


def bench():
    vdd = readout.supply()
    code = readout.trim_search(35, 1.3e-3, vdd).code

    # .noise at the code the search picked
    body = DECK.read_text().split("\n", 1)[1] + readout.code_pins(code, vdd)
    control = "\n".join(["noise v(xcore.ccol) vsig lin 1 1.171875meg 1.171875meg 1",
                         "setplot noise1",
                         "let input_noise_nv = inoise_spectrum*1e9",
                         "print input_noise_nv",
                         "print all > contributions.txt"])
    figures, where = readout.run("noise", readout.deck(f"input noise at code {code}", body, control))
    if "input_noise_nv" not in figures:
        raise readout.BenchError("input noise was not printed")
    noise_post.contributions(where / "contributions.txt")
    print(f"input_noise_nv = {figures['input_noise_nv']:.4f}")


readout.main(bench)
