#!/usr/bin/env python3
"""Share of 1,000 model samples with the corner within 6 %, the tuner's mismatch drawn from transistor decks."""

import numpy as np

import frontend
import model

CORE_SEEDS = range(1001, 1005)        # four core decks, each about 36 s alone
RESISTOR_SEEDS = range(1001, 1021)    # twenty resistor decks, each under a second
MODEL_SAMPLES = 1000
MODEL_SEED = 7


def sigmas(cores, resistors):
    """Relative or absolute sigma of each tuner figure over the transistor samples."""
    spread = {
        "offset_v": np.std([core["offset_mv"] / 1e3 for core in cores], ddof=1),
        "eps_i": np.std([core["ramp_error_pct"] / 100 for core in cores], ddof=1),
        "rn_ohm": np.std([resistor["rn_r1_pct"] / 100 for resistor in resistors], ddof=1),
    }
    banks = [(model.bank(core, "cm"), model.bank(core, "cs")) for core in cores]
    ratios = np.array([[cm0 / cs0] + [m / s for m, s in zip(cm_bits, cs_bits)]
                       for (cm0, cm_bits), (cs0, cs_bits) in banks])
    relative = np.std(ratios, axis=0, ddof=1) / np.mean(ratios, axis=0)
    spread["cm0_f"] = relative[0]
    spread.update({f"cm_bit{b}_f": relative[b + 1] for b in range(model.BITS)})
    return spread


def draws(params, spread, count, seed):
    """Tuner samples about the block figures: offsets absolute, everything else relative."""
    rng = np.random.default_rng(seed)
    names = ["offset_v", "eps_i", "rn_ohm", "cm0_f"] + [f"cm_bit{b}_f" for b in range(model.BITS)]
    rows = []
    for _ in range(count):
        row = [params["offset_v"] + rng.normal(0, spread["offset_v"]),
               params["eps_i"] + rng.normal(0, spread["eps_i"])]
        row += [params[name] * (1 + rng.normal(0, spread[name])) for name in names[2:]]
        rows.append(row)
    return names, rows


def main():
    corner = frontend.Corner()
    image = model.compile_model(corner.folder)
    params = model.block_parameters(corner, image)

    cores = [model.core_figures(model.drawn(corner, seed), f"core_seed{seed}") for seed in CORE_SEEDS]
    resistors = [model.resistor_figures(model.drawn(corner, seed), f"resistors_seed{seed}")
                 for seed in RESISTOR_SEEDS]
    spread = sigmas(cores, resistors)

    names, rows = draws(params, spread, MODEL_SAMPLES, MODEL_SEED)
    path = corner.folder / "draws.txt"
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{v:.10g}" for v in row) + "\n" for row in rows))
    params_path = corner.folder / "yield.params"
    model.write_params(params_path, params)
    result = model.run_model(image, params_path, ["samples", "yield_pct", "fc_low_khz", "fc_high_khz"],
                             [f"+draws={path}"])
    if result["samples"] != MODEL_SAMPLES:
        raise frontend.BenchError(f"the model ran {result['samples']:.0f} samples, not {MODEL_SAMPLES}")

    print(f"offset_sigma_mv = {spread['offset_v'] * 1e3:.4g}")
    print(f"ramp_sigma_pct = {spread['eps_i'] * 100:.4g}")
    print(f"rn_r1_sigma_pct = {spread['rn_ohm'] * 100:.4g}")
    print(f"bank_sigma_pct = {max(spread[name] for name in names[3:]) * 100:.4g}")
    print(f"fc_low_khz = {result['fc_low_khz']:.4f}")
    print(f"fc_high_khz = {result['fc_high_khz']:.4f}")
    print(f"yield_pct = {result['yield_pct']:.4g}")


if __name__ == "__main__":
    frontend.bench_main("yield", main)
