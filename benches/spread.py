#!/usr/bin/env python3
"""The model's tuned corner over an R*C spread of -25 % to +25 % around the block figures of one corner."""

import numpy as np

import frontend
import model

# 0.5 % steps, against a least step of C of 1.9 % at code 31, so every code boundary is crossed.
SCALES = np.round(np.linspace(0.75, 1.25, 101), 4)


def sweep(image, folder, params):
    rows = []
    for scale in SCALES:
        spread = dict(params, rn_ohm=params["rn_ohm"] * scale, r1_ohm=params["r1_ohm"] * scale)
        result = model.wake(image, folder, spread, name="spread")
        rows.append((scale, int(result["code"]), result["fc_khz"]))
    return rows


def worst_error(rows):
    """Largest corner error in percent, either side of the target, and the R*C scale where it falls."""
    if not rows:
        raise frontend.BenchError("the spread ran no point")
    errors = [abs(fc / model.TARGET_KHZ - 1) * 100 for _, _, fc in rows]
    worst = int(np.argmax(errors))
    return errors[worst], rows[worst][0]


def main():
    corner = frontend.Corner()
    image = model.compile_model(corner.folder)
    params = model.block_parameters(corner, image)
    rows = sweep(image, corner.folder, params)

    with open(corner.folder / "spread.csv", "w") as table:
        table.write("rc_scale,code,fc_khz\n")
        table.writelines(f"{scale:.4f},{code},{fc:.4f}\n" for scale, code, fc in rows)

    error_pct, scale = worst_error(rows)
    codes = [code for _, code, _ in rows]
    print(f"k_filter = {params['k_filter']:.5f}")
    print(f"code_low = {min(codes)}")
    print(f"code_high = {max(codes)}")
    print(f"worst_rc_scale = {scale:.4f}")
    print(f"fc_error_pct = {error_pct:.4f}")


if __name__ == "__main__":
    frontend.bench_main("spread", main)
