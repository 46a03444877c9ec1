"""Input noise at the trimmed code."""

import readout
import noise_post


def bench():
    vdd = readout.supply()
    code = readout.trim_search(35, 1.3e-3, vdd).code

    # .noise at the code the search picked
    density, where = readout.input_noise(code, vdd)
    noise_post.contributions(where / "contributions.txt")
    print(f"input_noise_nv = {density * 1e9:.4f}")


readout.main(bench)
