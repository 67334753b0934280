#!/usr/bin/env python3
"""The model's tuned corner for one mismatch sample: the sample's core and resistor decks, the rest nominal."""

import frontend
import model


def main():
    corner = frontend.Corner()
    image = model.compile_model(corner.folder)

    # THE SAMPLE'S DRAW
    core = model.core_figures(corner, "core")
    resistors = model.resistor_figures(corner, "resistors")

    # NOMINAL FIGURES OF THE CORNER
    # The mm_ok=0 segments of a drawn header read 0.1 % off the plain corner's, so the factor takes the plain deck.
    plain = model.nominal(corner)
    params = model.parameters(core, resistors, model.opamp_figures(plain, "opamp"), drawn=True)
    nominal = dict(params, r1_ohm=model.resistor_figures(plain, "nominal_resistors")["r1_nominal_ohm"])
    params["k_filter"] = model.filter_factor(plain, image, nominal, model.slave_at_factor_code(plain, "nominal_slave"))
    result = model.wake(image, corner.folder, params)
    code = int(result["code"])

    (corner.folder / "mismatch.csv").write_text(f"sample,code,fc_khz\n{corner.seed},{code},{result['fc_khz']:.4f}\n")
    print(f"code = {code}")
    print(f"offset_mv = {core['offset_mv']:.5g}")
    print(f"ramp_error_pct = {core['ramp_error_pct']:.5g}")
    print(f"rn_r1_pct = {resistors['rn_r1_pct']:.5g}")
    for name in model.BANK_FIGURES:
        print(f"{name} = {core[name]:.5g}")
    print(f"k_filter = {params['k_filter']:.5f}")
    print(f"fc_khz = {result['fc_khz']:.4f}")


if __name__ == "__main__":
    frontend.bench_main("mismatch", main)
